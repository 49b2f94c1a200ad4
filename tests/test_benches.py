"""Bench measurement tests: each deck runs on a stub with known figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_runner  # noqa: E402

HEADER = """.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
"""

REGULATOR = {
    "stub_offset": 0.0,
    "stub_supply_gain": 0.0,
    "stub_rout": 0.0,
    "stub_drop": 0.2,
    "stub_iq": 50e-6,
    "stub_bias": 2.5e-6,
    "stub_bump_scale": 0.0,
    "stub_ripple": 0.0,
    "stub_sun_vin": 1.7,
    "stub_sun_glitch": 0.0,
    "stub_drive": 10e-9,
    "stub_bump_at": 20e-6,
    "stub_ripple_at": 80e-6,
}

def run_bench(bench, stub, params, tmp_path):
    """Run a bench deck with the stub in place of the cells; return its figures."""
    return bench_runner.run_bench(bench, stub, params, tmp_path, HEADER)


def regulator(**changes):
    params = dict(REGULATOR, vdd=3.3, dvdd=1.2, refpos=0.5)
    params.update(changes)
    return params


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_track_error_has_sign_and_size(tmp_path, offset):
    figures = run_bench("track", "stub_regulator.spice", regulator(stub_offset=offset), tmp_path)
    assert figures["err_mv"] == pytest.approx(1000 * offset, abs=0.05)


@pytest.mark.parametrize("bench", ["track", "psrr", "step", "func"])
@pytest.mark.parametrize("bias", [2.5e-6, 1.2e-6])
def test_operating_point_proof(tmp_path, bench, bias):
    figures = run_bench(bench, "stub_regulator.spice", regulator(stub_bias=bias, vdd=2.4, stub_supply_gain=0.01), tmp_path)
    assert figures["op_bias_ua"] == pytest.approx(1e6 * bias, rel=0.01)
    assert figures["vsg_mv"] == pytest.approx(2400.0, abs=5.0)


@pytest.mark.parametrize("rout", [20.0, 5.0])
def test_track_load_regulation_of_an_output_resistance(tmp_path, rout):
    figures = run_bench("track", "stub_regulator.spice", regulator(stub_rout=rout), tmp_path)
    assert figures["load_reg_mv"] == pytest.approx(-1000 * rout * 5e-3, rel=0.01)


def test_track_skips_load_regulation_in_a_mismatch_sample(tmp_path):
    header = HEADER.replace("mos_tt", "mos_tt_mismatch") + ".option seed=3\n"
    params = regulator(stub_offset=5e-3, stub_rout=20.0)
    figures = bench_runner.run_bench("track", "stub_regulator.spice", params, tmp_path, header)
    assert figures["err_mv"] == pytest.approx(5.0 - 20.0, abs=0.05)
    assert figures["drive_na"] > 0
    assert "load_reg_mv" not in figures


@pytest.mark.parametrize("drive", [40e-9, 1e-6])
def test_track_reads_the_drive_current(tmp_path, drive):
    figures = run_bench("track", "stub_regulator.spice", regulator(stub_drive=drive), tmp_path)
    assert figures["drive_na"] == pytest.approx(1e9 * drive, rel=0.01)


def test_func_takes_largest_error_either_sign(tmp_path):
    figures = run_bench("func", "stub_regulator.spice", regulator(stub_offset=-4e-3), tmp_path)
    assert figures["err_mv"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("offset, bump", [(3e-3, 9e-3), (-9e-3, 3e-3)])
def test_func_picks_worst_in_both_orders(tmp_path, offset, bump):
    # The bump adds +bump between 150 us and 160 us; the offset holds throughout.
    params = regulator(stub_offset=offset, stub_bump_scale=bump, stub_bump_at=150e-6)
    figures = run_bench("func", "stub_regulator.spice", params, tmp_path)
    worst = max(abs(offset), abs(offset + bump))
    assert figures["err_mv"] == pytest.approx(1000 * worst, rel=0.02)


def test_func_leaves_out_the_shutdown_and_restart(tmp_path):
    # EN is low from 10 us to 30 us; a bump there is not the regulator's error.
    params = regulator(stub_offset=2e-3, stub_bump_scale=9e-3, stub_bump_at=20e-6)
    figures = run_bench("func", "stub_regulator.spice", params, tmp_path)
    assert figures["err_mv"] == pytest.approx(2.0, rel=0.02)


def test_dropout_is_the_clip(tmp_path):
    params = regulator(vdd=2.4, stub_drop=0.2)
    figures = run_bench("dropout", "stub_regulator.spice", params, tmp_path)
    assert figures["dropout_mv"] == pytest.approx(200.0, abs=2.0)


def test_dropout_fails_without_a_crossing(tmp_path):
    params = regulator(vdd=2.4, stub_drop=-1.0)
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_bench("dropout", "stub_regulator.spice", params, tmp_path)
        figures["dropout_mv"]


def test_iq_reads_supply_current(tmp_path):
    figures = run_bench("iq", "stub_regulator.spice", regulator(stub_iq=50e-6), tmp_path)
    assert figures["iq_ua"] == pytest.approx(50.0 + 2.5, rel=0.02)


def test_psrr_of_a_known_coupling(tmp_path):
    figures = run_bench("psrr", "stub_regulator.spice", regulator(stub_supply_gain=0.01), tmp_path)
    assert figures["psrr_10k_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["psrr_1m_db"] == pytest.approx(40.0, abs=0.1)


def test_step_undershoot_of_an_output_resistance(tmp_path):
    figures = run_bench("step", "stub_regulator.spice", regulator(stub_rout=20.0), tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(20.0 * 4.9, rel=0.02)
    assert figures["ripple_mv"] == pytest.approx(0.0, abs=1e-3)


def test_step_ripple_peak_to_peak(tmp_path):
    # the ripple starts with the bench's window, 60 to 80 us
    figures = run_bench("step", "stub_regulator.spice", regulator(stub_ripple=1e-3, stub_ripple_at=60e-6), tmp_path)
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=0.02)


def test_start_overshoot_and_bias(tmp_path):
    # the bump runs from 12 to 22 us, after the ramp and before the settle window
    params = regulator(stub_bump_scale=0.05, stub_bump_at=12e-6, stub_offset=2e-3, stub_bias=2.5e-6)
    figures = run_bench("start", "stub_regulator.spice", params, tmp_path)
    assert figures["overshoot_mv"] == pytest.approx(50.0, rel=0.02)
    assert figures["settle_mv"] == pytest.approx(2.0, abs=0.05)
    # The bench's unit copy sits at the full supply, so channel-length
    # modulation lifts it about 17 % above the diode's 2.5 uA.
    assert figures["bias_ua"] == pytest.approx(2.5, rel=0.25)


def test_start_ring_of_a_sustained_ripple(tmp_path):
    # 10 mV at 1 MHz from 12 us to 30 us: 18 cycles of 40 mV travel, less the
    # 20 mV that the ripple adds to the peak's rise and fall
    params = regulator(stub_ripple=10e-3, stub_ripple_at=12e-6)
    figures = run_bench("start", "stub_regulator.spice", params, tmp_path)
    assert figures["ring_mv"] == pytest.approx(18 * 40.0 - 20.0, rel=0.03)
    assert figures["overshoot_mv"] == pytest.approx(10.0, rel=0.05)


def test_start_ring_ignores_one_overshoot(tmp_path):
    params = regulator(stub_bump_scale=0.05, stub_bump_at=12e-6)
    figures = run_bench("start", "stub_regulator.spice", params, tmp_path)
    assert figures["overshoot_mv"] == pytest.approx(50.0, rel=0.02)
    assert figures["ring_mv"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_recover_dip_overshoot_and_settle(tmp_path, offset):
    # VREF at VIN - 0.4 V and a 0.2 V clip: the 0.6 V dip takes VOUT 0.4 V down
    params = regulator(refpos=1, iload=1e-3, stub_offset=offset, stub_bump_scale=0.05, stub_bump_at=33e-6)
    figures = run_bench("recover", "stub_regulator.spice", params, tmp_path)
    assert figures["dip_mv"] == pytest.approx(400.0 + 1000 * offset, abs=1.0)
    assert figures["overshoot_mv"] == pytest.approx(50.0, rel=0.02)
    assert figures["settle_mv"] == pytest.approx(1000 * offset, abs=0.05)


def test_recover_overshoot_only_after_the_supply_returns(tmp_path):
    params = regulator(refpos=1, iload=1e-3, stub_bump_scale=0.05, stub_bump_at=0.5e-6)
    figures = run_bench("recover", "stub_regulator.spice", params, tmp_path)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("sun_vin", [1.7, 1.2])
def test_slowstart_output_while_sun_is_low(tmp_path, sun_vin):
    # The stub follows VIN - 0.2 V until it reaches VREF = 1.65 V, with no hold.
    figures = run_bench("slowstart", "stub_regulator.spice", regulator(stub_sun_vin=sun_vin), tmp_path)
    assert figures["sun_vin_mv"] == pytest.approx(1000 * sun_vin, abs=5.0)
    assert figures["sunlow_mv"] == pytest.approx(1000 * (sun_vin - 0.2), abs=5.0)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.05)


def test_slowstart_window_ends_at_the_last_rise_of_sun(tmp_path):
    figures = run_bench("slowstart", "stub_regulator.spice", regulator(stub_sun_glitch=0.8), tmp_path)
    assert figures["sun_vin_mv"] == pytest.approx(1700.0, abs=5.0)
    assert figures["sunlow_mv"] == pytest.approx(1500.0, abs=5.0)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_vramp_lag_and_ring(tmp_path, offset):
    # The stub follows VREF with a fixed offset and a 1 MHz ripple of 2 mV amplitude.
    params = regulator(stub_offset=offset, stub_ripple=2e-3, stub_ripple_at=0)
    figures = run_bench("vramp", "stub_regulator.spice", params, tmp_path)
    assert figures["lag_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["ramp_pp_mv"] == pytest.approx(4.0, rel=0.02)


def test_slowstart_fails_where_sun_never_rises(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_bench("slowstart", "stub_regulator.spice", regulator(stub_sun_vin=5.0), tmp_path)
        figures["sunlow_mv"]


def stub_loop_gain(frequency):
    """Loop gain of tests/cases/stub_loop.spice, pole by pole."""
    s = 2j * np.pi * frequency
    first = 1e-3 * 1e6 / (1 + s * 1e6 * 159.15e-12)
    second = 1 / (1 + s * 1e3 * 159.15e-12)
    third = 1 / (1 + s * 1e3 * 15.915e-12)
    return first * second * third


def test_loop_crossings_of_three_poles(tmp_path):
    frequency = np.logspace(4, 8, 400001)
    gain = stub_loop_gain(frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    at_unity = phase[np.argmin(np.abs(np.abs(gain) - 1))]
    at_180 = np.abs(gain)[np.argmin(np.abs(phase + 180))]

    figures = run_bench("loop", "stub_loop.spice", regulator(iload=1e-3), tmp_path)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + at_unity, abs=0.5)
    assert figures["f180_hz"] == pytest.approx(np.sqrt(10) * 1e6, rel=0.01)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(at_180), abs=0.1)


def test_loop_reads_the_state_of_its_own_operating_point(tmp_path):
    # the stub's bias unit carries 2.5 uA, and its pass sits at V_SG = 3 - 2 V
    figures = run_bench("loop", "stub_loop.spice", regulator(iload=1e-3), tmp_path)
    assert figures["op_bias_ua"] == pytest.approx(2.5, rel=0.01)
    assert figures["vsg_mv"] == pytest.approx(1000, abs=0.5)


@pytest.mark.parametrize("code", [22, -27])
def test_loop_reads_the_latched_code(tmp_path, code):
    # 22 is 010110 and -27 is 100101: a reversed bit order reads 26 and -23
    figures = run_bench("loop", "stub_loop.spice", regulator(iload=1e-3, code=code), tmp_path)
    assert figures["op_code"] == code


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_loop_reads_the_balance_point(tmp_path, offset):
    # the stub's DC gain of 1000 holds VSNS at 1000/1001 of VREF + offset
    params = regulator(iload=1e-3, stub_offset=offset)
    vref = 0.4 + params["refpos"] * (params["vdd"] - 0.8)
    figures = run_bench("loop", "stub_loop.spice", params, tmp_path)
    assert figures["op_shift_mv"] == pytest.approx(1000 * (1000 * offset - vref) / 1001, abs=0.05)


@pytest.mark.parametrize("drive", [40e-9, 1e-6])
def test_loop_reads_the_drive_current(tmp_path, drive):
    figures = run_bench("loop", "stub_loop.spice", regulator(iload=1e-3, stub_drive=drive), tmp_path)
    assert figures["drive_na"] == pytest.approx(1e9 * drive, rel=0.01)


def test_loop_fails_where_the_phase_never_reaches_180(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench("loop", "stub_loop_two_pole.spice", regulator(iload=1e-3), tmp_path)


def test_loop_fails_on_a_missing_probe_net(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench("loop", "stub_regulator.spice", regulator(iload=1e-3), tmp_path)


@pytest.mark.parametrize("slope", [0.0, 4e-6, -4e-6])
def test_gm_deviation_from_mean(tmp_path, slope):
    params = {"vdd": 3.3, "stub_gm_n": 20e-6, "stub_gm_p": 20e-6 + (abs(slope) * 3.3 if slope < 0 else 0),
              "stub_gm_slope": slope}
    figures = run_bench("gm", "stub_gm.spice", params, tmp_path)
    base = params["stub_gm_n"] + params["stub_gm_p"]
    values = [base + slope * (0.4 + k * 2.5 / 30) for k in range(31)]
    mean = sum(values) / len(values)
    expected = 100 * max(abs(v - mean) for v in values) / mean
    assert figures["dev_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["gm_mean_us"] == pytest.approx(1e6 * mean, rel=0.005)
