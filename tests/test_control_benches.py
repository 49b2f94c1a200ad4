"""Trim, shutdown, enable and DVDD bench tests on a stub with known figures"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_runner  # noqa: E402

HEADER = """.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
"""

CONTROL = {
    "vdd": 3.3,
    "dvdd": 1.2,
    "stub_offset": 0.0,
    "stub_lsb": 0.7e-3,
    "stub_jump_code": 99,
    "stub_jump": 0.0,
    "stub_jump2_code": 99,
    "stub_jump2": 0.0,
    "stub_ref_gain": 0.0,
    "stub_ref_bump": 0.0,
    "stub_ref_bump_at": 1.0,
    "stub_tc_cold": 0.0,
    "stub_tc_hot": 0.0,
    "stub_clamp": 1.0,
    "stub_drop": 0.2,
    "stub_uvlo": 1.0,
    "stub_wake_low": 10.0,
    "stub_wake_high": -10.0,
    "stub_on_delay": 1e-6,
    "stub_on_tau": 0.2e-6,
    "stub_off_tau": 1e-6,
    "stub_off_floor": 0.0,
    "stub_bump": 0.0,
    "stub_bump_at": 100e-6,
    "stub_bump2": 0.0,
    "stub_bump2_at": 100e-6,
    "stub_iq": 50e-6,
    "stub_off_vin": 0.3e-6,
    "stub_iq_dvdd": 1e-6,
    "stub_off_dvdd": 0.2e-6,
    "stub_vsg": 0.8,
    "stub_vsg_off": 0.0,
    "stub_vsg_tc_cold": 0.0,
    "stub_vsg_tc_hot": 0.0,
    "stub_sun_vin": 1.7,
    "stub_sun_glitch": 0.0,
    "stub_bias": 2.5e-6,
    "stub_bias_vin": 0.0,
    "stub_bias_tc_cold": 0.0,
    "stub_bias_tc_hot": 0.0,
    "stub_abort_at": 1.0,
    "stub_fail_code": 99,
}

# ngspice names a vector by its plot when one print mixes plots
PREFIXED = re.compile(r"^\s*[A-Za-z]+[0-9]*\.([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(bench, tmp_path, **changes):
    """Run a bench deck on the control stub; return its figures, plot prefixes dropped."""
    figures = bench_runner.run_bench(bench, "stub_control.spice", dict(CONTROL, **changes), tmp_path, HEADER)
    for line in (tmp_path / "run.log").read_text(errors="replace").splitlines():
        match = PREFIXED.match(line)
        if match:
            figures.setdefault(match.group(1), float(match.group(2)))
    return figures


def stub_error(code, vref, temp=27.0, **changes):
    """VOUT - VREF of the running stub, as tests/cases/stub_control.spice computes it."""
    p = dict(CONTROL, **changes)
    error = p["stub_offset"] + p["stub_lsb"] * code + p["stub_ref_gain"] * vref
    error += p["stub_jump"] * (code >= p["stub_jump_code"]) + p["stub_jump2"] * (code >= p["stub_jump2_code"])
    error += p["stub_ref_bump"] * max(0.0, 1 - abs(vref - p["stub_ref_bump_at"]) / 0.1)
    error += (p["stub_tc_cold"] if temp < 27 else p["stub_tc_hot"]) * (temp - 27)
    return min(error, p["stub_clamp"])


def best_code(vref, **changes):
    """The code with the smallest |VOUT - VREF|, the lower one on a tie."""
    return min(range(-32, 32), key=lambda code: (abs(stub_error(code, vref, **changes)), code))


def mid_range(vdd):
    return 0.4 + 0.5 * (vdd - 0.8)


# trim: binary search at mid-range, then the reference sweeps

@pytest.mark.parametrize("offset, code", [
    (5.0e-3, -7),    # upper neighbour nearer: +0.1 mV against -0.6 mV
    (5.3e-3, -8),    # lower neighbour nearer: -0.3 mV against +0.4 mV
    (-9.0e-3, 13),   # upper neighbour nearer: +0.1 mV against -0.6 mV
    (-8.7e-3, 12),   # lower neighbour nearer: -0.3 mV against +0.4 mV
])
def test_trim_search_keeps_the_nearer_neighbour(tmp_path, offset, code):
    assert best_code(1.65, stub_offset=offset) == code
    figures = run_deck("trim", tmp_path, stub_offset=offset)
    residual = 1000 * stub_error(code, 1.65, stub_offset=offset)
    assert figures["untrimmed_mv"] == pytest.approx(1000 * offset, abs=0.01)
    assert figures["trim_code"] == code
    assert figures["mid_mv"] == pytest.approx(residual, abs=0.01)
    assert figures["err_mv"] == pytest.approx(abs(residual), abs=0.01)


@pytest.mark.parametrize("offset, code", [
    (22.3e-3, -32),  # -32 beats -31 by 0.1 mV against 0.6 mV
    (-21.5e-3, 31),  # 31 beats 30 by 0.2 mV against 0.5 mV
    (-21.2e-3, 30),  # 30 beats 31, which the search tries only after the halving
    (30e-3, -32),    # beyond the range: -32 leaves +7.6 mV
    (-30e-3, 31),    # beyond the range: 31 leaves -8.3 mV
])
def test_trim_search_reaches_each_end_of_the_range(tmp_path, offset, code):
    assert best_code(1.65, stub_offset=offset) == code
    figures = run_deck("trim", tmp_path, stub_offset=offset)
    assert figures["trim_code"] == code
    assert figures["mid_mv"] == pytest.approx(1000 * stub_error(code, 1.65, stub_offset=offset), abs=0.01)


@pytest.mark.parametrize("gain", [4e-3, -4e-3])
def test_trim_error_takes_the_worse_end_of_either_sweep(tmp_path, gain):
    # 4 mV/V over 1.25 V each way from mid-range, on a residual of -0.3 mV: the bottom is
    # worse for a rising gain and the top for a falling one
    changes = {"stub_ref_gain": gain, "stub_offset": 5.3e-3 - gain * 1.65}
    code = best_code(1.65, **changes)
    bottom = 1000 * stub_error(code, 0.4, **changes)
    top = 1000 * stub_error(code, 2.9, **changes)
    figures = run_deck("trim", tmp_path, **changes)
    assert figures["trim_code"] == code == -8
    assert figures["bottom_mv"] == pytest.approx(bottom, abs=0.01)
    assert figures["top_mv"] == pytest.approx(top, abs=0.01)
    assert figures["err_mv"] == pytest.approx(5.3, abs=0.01)


@pytest.mark.parametrize("vdd, dvdd", [(2.4, 1.08), (3.6, 1.32)])
def test_trim_sweeps_end_at_the_ends_of_the_range(tmp_path, vdd, dvdd):
    changes = {"stub_ref_gain": 4e-3, "stub_offset": 0.2e-3 - 4e-3 * mid_range(vdd)}
    figures = run_deck("trim", tmp_path, vdd=vdd, dvdd=dvdd, **changes)
    assert figures["trim_code"] == 0
    assert figures["bottom_mv"] == pytest.approx(1000 * stub_error(0, 0.4, **changes), abs=0.01)
    assert figures["top_mv"] == pytest.approx(1000 * stub_error(0, vdd - 0.4, **changes), abs=0.01)


def test_trim_error_sees_the_middle_of_a_sweep(tmp_path):
    # 3 mV more at VREF = 1.025 V, ten steps below mid-range
    changes = {"stub_offset": 5.3e-3, "stub_ref_bump": 3e-3, "stub_ref_bump_at": 1.025}
    figures = run_deck("trim", tmp_path, **changes)
    assert figures["bottom_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["top_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["err_mv"] == pytest.approx(2.7, abs=0.01)


@pytest.mark.parametrize("cold, hot", [(1e-4, 0.5e-4), (0.5e-4, 1e-4)])
def test_trim_drift_takes_the_worse_temperature(tmp_path, cold, hot):
    # The residual of -0.3 mV at 27 C must drop out of both figures.
    figures = run_deck("trim", tmp_path, drift=1, stub_offset=5.3e-3, stub_tc_cold=cold, stub_tc_hot=hot)
    assert figures["mid_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["cold_mv"] == pytest.approx(-67 * 1000 * cold, abs=0.01)
    assert figures["hot_mv"] == pytest.approx(98 * 1000 * hot, abs=0.01)
    assert figures["drift_mv"] == pytest.approx(max(67 * 1000 * cold, 98 * 1000 * hot), abs=0.01)


@pytest.mark.parametrize("drift", [0, 1])
def test_trim_prints_the_state_of_its_operating_points(tmp_path, drift):
    figures = run_deck("trim", tmp_path, drift=drift, stub_offset=5.3e-3, stub_vsg=0.8, stub_bias=2.5e-6)
    assert figures["op_bias_ua"] == pytest.approx(2.5, rel=0.01)
    assert figures["vsg_mv"] == pytest.approx(800, abs=0.5)


@pytest.mark.parametrize("cold, hot, least", [
    (2e-3, 0.0, 2.5 * (1 - 67 * 2e-3)),    # lowest at -40 C
    (0.0, -2e-3, 2.5 * (1 - 98 * 2e-3)),   # lowest at 125 C
])
def test_trim_drift_takes_the_least_bias_of_either_sweep(tmp_path, cold, hot, least):
    figures = run_deck("trim", tmp_path, drift=1, stub_bias=2.5e-6, stub_bias_tc_cold=cold, stub_bias_tc_hot=hot)
    assert figures["op_bias_ua"] == pytest.approx(least, rel=0.01)


@pytest.mark.parametrize("cold, hot, farthest", [
    (-1e-3, -0.5e-3, 800 + 67),   # +67 mV at -40 C against -49 mV at 125 C
    (-0.5e-3, -1e-3, 800 - 98),   # +33.5 mV at -40 C against -98 mV at 125 C
])
def test_trim_drift_takes_the_gate_farthest_from_the_search(tmp_path, cold, hot, farthest):
    figures = run_deck("trim", tmp_path, drift=1, stub_vsg=0.8, stub_vsg_tc_cold=cold, stub_vsg_tc_hot=hot)
    assert figures["vsg_mv"] == pytest.approx(farthest, abs=0.5)


def test_trim_prints_no_drift_without_the_switch(tmp_path):
    figures = run_deck("trim", tmp_path, stub_tc_cold=1e-4, stub_tc_hot=1e-4)
    assert "drift_mv" not in figures


def test_trim_fails_where_an_operating_point_fails(tmp_path):
    # Code 0 leaves +0.3 mV, so the search tries code -16 next; a stale operating point
    # must not carry on.
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck("trim", tmp_path, stub_offset=0.3e-3, stub_fail_code=-16)
        figures["trim_code"]


def test_trim_prints_its_figures_under_their_own_names(tmp_path):
    run_deck("trim", tmp_path, drift=1)
    lines = (tmp_path / "run.log").read_text(errors="replace").splitlines()
    names = {match.group(1) for match in map(bench_runner.FIGURE.match, lines) if match}
    assert {"trim_code", "err_mv", "drift_mv"} <= names


# trimstep: all 64 codes in one transient

def test_trimstep_lsb_and_range(tmp_path):
    figures = run_deck("trimstep", tmp_path, stub_offset=3e-3, stub_lsb=0.7e-3)
    assert figures["lsb_mv"] == pytest.approx(0.7, abs=0.005)
    assert figures["step_min_mv"] == pytest.approx(0.7, abs=0.005)
    assert figures["step_max_mv"] == pytest.approx(0.7, abs=0.005)
    assert figures["range_low_mv"] == pytest.approx(-32 * 0.7, abs=0.01)
    assert figures["range_high_mv"] == pytest.approx(31 * 0.7, abs=0.01)


@pytest.mark.parametrize("low, high", [(-31, 31), (31, -31)])
def test_trimstep_finds_the_worst_steps_in_both_orders(tmp_path, low, high):
    # -1.5 mV at one code makes a falling step of -0.8 mV, +2 mV at the other a step of 2.7 mV
    figures = run_deck("trimstep", tmp_path, stub_jump_code=low, stub_jump=-1.5e-3,
                       stub_jump2_code=high, stub_jump2=2e-3)
    assert figures["step_min_mv"] == pytest.approx(-0.8, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(2.7, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(0.7, abs=0.005)
    # Each jump lies between code 0 and one end of the range.
    below = -1.5 if low < 0 else 2.0
    above = 2.0 if high > 0 else -1.5
    assert figures["range_low_mv"] == pytest.approx(-22.4 - below, abs=0.01)
    assert figures["range_high_mv"] == pytest.approx(21.7 + above, abs=0.01)


@pytest.mark.parametrize("code, inside", [(-8, False), (-7, True), (8, True), (9, False)])
def test_trimstep_lsb_spans_codes_minus_8_to_8(tmp_path, code, inside):
    figures = run_deck("trimstep", tmp_path, stub_jump_code=code, stub_jump=1.6e-3)
    assert figures["lsb_mv"] == pytest.approx(0.7 + (0.1 if inside else 0.0), abs=0.005)


def test_trimstep_range_of_a_clamped_output(tmp_path):
    figures = run_deck("trimstep", tmp_path, stub_clamp=10e-3)
    assert figures["range_high_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["range_low_mv"] == pytest.approx(-22.4, abs=0.01)
    assert figures["step_min_mv"] == pytest.approx(0.0, abs=0.01)


# shutdown: EN falls at 5 us from the running state

@pytest.mark.parametrize("refpos, tau", [(1, 1e-6), (0, 2e-6)])
def test_shutdown_discharge_time(tmp_path, refpos, tau):
    start = 0.4 + refpos * 2.5
    figures = run_deck("shutdown", tmp_path, refpos=refpos, stub_off_tau=tau)
    assert figures["off_us"] == pytest.approx(1e6 * tau * math.log(start / 0.05), rel=0.01)
    assert figures["vout_off_mv"] == pytest.approx(0.0, abs=0.01)


def test_shutdown_discharge_ends_at_the_last_fall(tmp_path):
    # 200 mV more from 30 us, falling back through 50 mV at 37.75 us
    figures = run_deck("shutdown", tmp_path, stub_bump=0.2, stub_bump_at=30e-6)
    assert figures["off_us"] == pytest.approx(32.75, abs=0.05)


def test_shutdown_output_level_and_gate(tmp_path):
    figures = run_deck("shutdown", tmp_path, stub_off_floor=0.03, stub_vsg_off=0.02)
    assert figures["vout_off_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["gate_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["off_us"] == pytest.approx(math.log(2.87 / 0.02), rel=0.01)


@pytest.mark.parametrize("vin, dvdd", [(0.3e-6, 0.2e-6), (0.05e-6, 0.6e-6)])
def test_shutdown_current_from_both_supplies(tmp_path, vin, dvdd):
    figures = run_deck("shutdown", tmp_path, stub_off_vin=vin, stub_off_dvdd=dvdd)
    assert figures["off_ua"] == pytest.approx(1e6 * (vin + dvdd), rel=0.01)


def test_shutdown_operating_point_proof(tmp_path):
    figures = run_deck("shutdown", tmp_path, stub_bias=1.2e-6, stub_vsg=0.6)
    assert figures["op_bias_ua"] == pytest.approx(1.2, rel=0.01)
    assert figures["vsg_mv"] == pytest.approx(600.0, abs=0.1)


@pytest.mark.parametrize("changes", [{"stub_off_floor": 0.1}, {"stub_uvlo": 10.0}],
                         ids=["never_discharges", "never_running"])
def test_shutdown_fails_without_a_discharge(tmp_path, changes):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck("shutdown", tmp_path, **changes)
        figures["off_us"]


# dvdd: VIN ramps with DVDD absent, or DVDD ramps from 30 us, EN low

@pytest.mark.parametrize("ramp, current", [(0, 0.3), (1, 0.5)])
def test_dvdd_quiet_part(tmp_path, ramp, current):
    figures = run_deck("dvdd", tmp_path, ramp=ramp, stub_vsg_off=0.01)
    assert figures["vout_max_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["gate_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["off_ua"] == pytest.approx(current, rel=0.01)


@pytest.mark.parametrize("ramp", [0, 1])
@pytest.mark.parametrize("refpos", [0, 1])
def test_dvdd_part_that_runs_without_dvdd(tmp_path, ramp, refpos):
    # The stub runs whatever EN says until DVDD passes 0.6 V.
    figures = run_deck("dvdd", tmp_path, ramp=ramp, refpos=refpos, stub_wake_low=-1.0, stub_wake_high=0.6)
    assert figures["vout_max_mv"] == pytest.approx(1000 * (0.4 + refpos * 2.5), abs=0.5)
    assert figures["gate_mv"] == pytest.approx(800.0, abs=0.1)


@pytest.mark.parametrize("vsg, vsg_off", [(0.8, 0.02), (0.05, 0.3)])
def test_dvdd_gate_takes_the_larger_of_glitch_and_rest(tmp_path, vsg, vsg_off):
    # The stub runs for 1.5 us while DVDD passes 0.42 V to 0.6 V on its ramp.
    figures = run_deck("dvdd", tmp_path, ramp=1, stub_wake_low=0.3, stub_wake_high=0.6,
                       stub_vsg=vsg, stub_vsg_off=vsg_off)
    assert figures["gate_mv"] == pytest.approx(1000 * max(vsg, vsg_off), abs=0.1)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_dvdd_output_takes_the_higher_bump(tmp_path, first, second):
    figures = run_deck("dvdd", tmp_path, ramp=1, stub_bump=first, stub_bump_at=15e-6,
                       stub_bump2=second, stub_bump2_at=50e-6)
    assert figures["vout_max_mv"] == pytest.approx(60.0, abs=0.1)


# enable: EN rises at full VIN, mid-ramp, or is tied high while VIN ramps

@pytest.mark.parametrize("ramp, start", [(0, 0.0), (1, 0.0), (2, 1.5 / 3.3 * 10)])
def test_enable_time_from_a_known_delay(tmp_path, ramp, start):
    # With EN tied high the stub waits for VIN to pass 1.5 V, then for its delay; VOUT rises
    # as 1 - exp(-t / 0.5 us) towards 0.4 V and enters the band 15 mV below it.
    figures = run_deck("enable", tmp_path, ramp=ramp, refpos=0, stub_uvlo=1.5,
                       stub_on_delay=3e-6, stub_on_tau=0.5e-6)
    expected = start + 3.0 + 0.5 * math.log(0.4 / 0.015)
    assert figures["on_us"] == pytest.approx(expected, abs=0.02)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_enable_overshoot_takes_the_higher_bump(tmp_path, first, second):
    figures = run_deck("enable", tmp_path, stub_offset=2e-3, stub_bump=first, stub_bump_at=15e-6,
                       stub_bump2=second, stub_bump2_at=26e-6)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.1)
    assert figures["settle_mv"] == pytest.approx(2.0, abs=0.05)
    # The copy sits at the full supply, about 17 % above the diode's 2.5 uA.
    assert figures["bias_ua"] == pytest.approx(2.5, rel=0.25)


def test_enable_time_ends_at_the_last_entry(tmp_path):
    # 50 mV more from 26 us, on a 2 mV offset: VOUT comes back inside at 26 + 1 + 9 * 37/50 us,
    # counted from EN's edge at 12 us
    figures = run_deck("enable", tmp_path, stub_offset=2e-3, stub_bump=0.05, stub_bump_at=26e-6)
    assert figures["on_us"] == pytest.approx(26 + 1 + 9 * 37 / 50 - 12, abs=0.02)


def test_enable_bias_of_a_weaker_unit(tmp_path):
    (tmp_path / "strong").mkdir()
    (tmp_path / "weak").mkdir()
    strong = run_deck("enable", tmp_path / "strong", stub_bias=2.5e-6)
    weak = run_deck("enable", tmp_path / "weak", stub_bias=1.2e-6)
    assert weak["bias_ua"] / strong["bias_ua"] == pytest.approx(1.2 / 2.5, rel=0.05)


def test_enable_fails_where_the_output_never_rises(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck("enable", tmp_path, stub_uvlo=10.0)
        figures["on_us"]


def test_enable_time_fails_where_the_output_settles_outside_the_band(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck("enable", tmp_path, stub_offset=20e-3)
        figures["on_us"]


# slowstart: SUN while the bias copy carries less than 0.5 uA

@pytest.mark.parametrize("changes, expected", [
    ({}, 0.0),                                             # SUN waits for the bias
    ({"stub_sun_vin": 1.2, "stub_bias_vin": 1.5}, 1500.0),  # SUN from 1.2 V, bias from 1.5 V
    ({"stub_sun_glitch": 0.8}, 800.0),                      # SUN glitch to 0.8 V, bias from 1.0 V
    ({"stub_bias": 0.3e-6}, 3300.0),                        # bias copy never reaches 0.5 uA
    ({"stub_bias": 0.8e-6}, 0.0),                           # a weak bias still counts as running
], ids=["waits", "early", "glitch", "dead", "weak"])
def test_slowstart_sun_while_the_bias_is_dead(tmp_path, changes, expected):
    figures = run_deck("slowstart", tmp_path, refpos=0.5, **changes)
    assert figures["sun_dead_mv"] == pytest.approx(expected, abs=5.0)


# a transient that stops early gives no figures

@pytest.mark.parametrize("bench, at", [("trimstep", 150e-6), ("shutdown", 50e-6), ("dvdd", 50e-6),
                                       ("enable", 30e-6), ("slowstart", 0.8e-3)])
def test_a_transient_that_stops_early_fails(tmp_path, bench, at):
    with pytest.raises(RuntimeError):
        run_deck(bench, tmp_path, stub_abort_at=at)
