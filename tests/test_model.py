"""Model tests: equations against answers worked by hand, and broken block outputs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import protrack_model as model  # noqa: E402
import spice  # noqa: E402


# DC: the amplifier's curve, the pass device, the tracking error

def test_offset_and_gain_of_a_straight_curve():
    vd = np.linspace(-5e-3, 5e-3, 1001)
    vsg = 1.2 - 150 * (vd - 2e-3)
    vos, a0 = model.amplifier_offset(vd, vsg, 1.0)
    assert vos == pytest.approx(2e-3 + 0.2 / 150, abs=1e-9)
    assert a0 == pytest.approx(150, rel=1e-6)


def test_inverted_amplifier_is_refused():
    vd = np.linspace(-5e-3, 5e-3, 1001)
    with pytest.raises(ValueError):
        model.amplifier_offset(vd, 1.0 + 150 * vd, 1.0)


def test_curve_that_misses_the_gate_drive_is_refused():
    vd = np.linspace(-5e-3, 5e-3, 101)
    with pytest.raises(ValueError):
        model.amplifier_offset(vd, 2.0 - 10 * vd, 1.0)
    with pytest.raises(ValueError):
        model.input_for_gate(vd, 2.0 - 10 * vd, 1.0)


def test_first_crossing_of_the_gate_drive():
    vd = np.linspace(-0.3, 0.3, 6001)
    vsg = np.clip(1.0 - 200 * (vd + 0.05), 0.1, 3.0)
    assert model.input_for_gate(vd, vsg, 1.0) == pytest.approx(-0.05, abs=1e-7)
    assert model.input_for_gate(vd, vsg, 2.0) == pytest.approx(-0.055, abs=1e-7)


def test_gate_drive_of_a_square_law_pass():
    vsg = np.linspace(0.2, 2.0, 1801)
    current = 10e-3 * np.maximum(vsg - 0.5, 0) ** 2 + 1e-9 * vsg
    need, gm = model.gate_drive_needed(vsg[::-1], current[::-1], 1e-3)
    assert need == pytest.approx(0.5 + np.sqrt(0.1), abs=1e-4)
    assert gm == pytest.approx(2 * 10e-3 * np.sqrt(0.1), rel=1e-2)


def test_pass_that_cannot_carry_the_load_is_refused():
    vsg = np.linspace(0.2, 2.0, 181)
    with pytest.raises(ValueError):
        model.gate_drive_needed(vsg, 1e-6 * vsg, 1e-3)
    with pytest.raises(ValueError):
        model.gate_drive_needed(vsg, 1e-2 - 1e-3 * vsg, 1e-3)


def test_pass_conductance_from_two_sweeps():
    vsg = np.linspace(0.2, 2.0, 181)
    current = 1e-3 * vsg
    assert model.pass_conductance(vsg, current, vsg[::-1], (current - 30e-6 * 10e-3)[::-1], 0.9,
                                  10e-3) == pytest.approx(30e-6)


def test_tracking_error_by_hand():
    # eps_0 = 1 mV + (1.0 - 0.9) V / 200 = 1.5 mV; T_0 = 7 mS * 200 / 30 uS
    t0 = 7e-3 * 200 / 30e-6
    eps = model.tracking_error(1e-3, 200, 1.0, 0.9, 7e-3, 30e-6, 0.0)
    assert eps == pytest.approx(1.5e-3 * t0 / (1 + t0), rel=1e-9)

    # a gate that must go further than V_SG,0 pulls the error the other way
    assert model.tracking_error(1e-3, 200, 1.0, 1.1, 7e-3, 30e-6, 0.0) == pytest.approx(0.5e-3, rel=1e-3)

    # T_0 = 1 halves the error
    assert model.tracking_error(1e-3, 1.0, 1.0, 1.0, 1e-3, 0.5e-3, 0.5e-3) == pytest.approx(0.5e-3)


# small signal: a single-pole loop worked by hand

FREQUENCY = np.logspace(1, 7, 121)
POLE = 10.0
A0 = 1e5


def single_pole():
    return A0 / (1 + 1j * FREQUENCY / POLE)


def test_single_pole_loop_psrr():
    # gm = Y, so T = A; at 10 kHz T = 1e5 / (1 + 1000 j), |1 + T| = 100.006
    a = single_pole()
    gain = model.supply_gain(1e-3, 0.0, a, 0.0, 0.0, 0.0, 1e-3)
    psrr = model.psrr_db(gain)
    assert model.at_frequency(FREQUENCY, psrr, 10e3) == pytest.approx(40.0005, abs=0.01)
    assert psrr[0] == pytest.approx(20 * np.log10(1 + A0 / abs(1 + 1j)), abs=0.01)

    # twice the pass gm doubles T and numerator: the same rejection up high, gm/Y times the numerator
    doubled = model.psrr_db(model.supply_gain(2e-3, 0.0, a, 0.0, 0.0, 0.0, 1e-3))
    assert model.at_frequency(FREQUENCY, doubled, 10e3) == pytest.approx(46.02 - 6.02, abs=0.02)


def test_gate_following_the_supply_improves_psrr():
    a = single_pole()
    plain = model.psrr_db(model.supply_gain(1e-3, 0.0, a, 0.0, 0.0, 0.0, 1e-3))
    half = model.psrr_db(model.supply_gain(1e-3, 0.0, a, 0.5, 0.0, 0.0, 1e-3))
    assert half[60] - plain[60] == pytest.approx(6.02, abs=0.01)


def test_supply_paths_without_loop():
    # no pass gm: v_out / v_in = (g_ds - J - M) / Y
    gain = model.supply_gain(0.0, 1e-3, 0.0, 0.0, 0.5e-3, 0.0, 1e-3)
    assert model.psrr_db(gain) == pytest.approx(6.0206, abs=1e-3)
    gain = model.supply_gain(0.0, 1e-3, 0.0, 0.0, -0.5e-3, 0.0, 1e-3)
    assert model.psrr_db(gain) == pytest.approx(-3.5218, abs=1e-3)
    gain = model.supply_gain(0.0, 1e-3, 0.0, 0.0, 0.0, 0.75e-3, 1e-3)
    assert model.psrr_db(gain) == pytest.approx(12.0412, abs=1e-3)


def test_loop_gain_and_noise_shaping():
    t = model.loop_gain(1e-3, single_pole(), 1e-3)
    assert abs(t[0]) == pytest.approx(A0 / abs(1 + 1j), rel=1e-9)
    shaped = model.output_noise(np.full(3, 10e-9), np.array([1e6, 1.0, -0.5]))
    assert shaped == pytest.approx([10e-9, 5e-9, 10e-9], rel=1e-5)


def test_integrated_white_noise():
    density = np.full_like(FREQUENCY, 10e-9)
    assert model.integrated_noise(FREQUENCY, density, 10, 100e3) == pytest.approx(10e-9 * np.sqrt(99990), rel=1e-9)
    with pytest.raises(ValueError):
        model.integrated_noise(FREQUENCY, density, 1, 100e3)
    with pytest.raises(ValueError):
        model.integrated_noise(FREQUENCY, density, 10, 1e8)


def test_value_at_frequency():
    values = np.log10(FREQUENCY) * 10
    assert model.at_frequency(FREQUENCY, values, 1e3) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        model.at_frequency(FREQUENCY, values, 1.0)


# block simulation outputs

def test_table_reads_known_columns():
    data = spice.table(CASES / "model_table_valid.txt", ["frequency", "a_im"])
    assert data["frequency"] == pytest.approx([10, 100, 1000])
    assert data["a_im"] == pytest.approx([-0.1, -50, -40])


def test_table_reads_a_hash_header(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("# frequency_hz model_nv transistor_nv\n1.0e+01 3.0e+03 3.1e+03\n1.0e+02 9.0e+02 9.5e+02\n")
    data = spice.table(path, ["frequency_hz", "transistor_nv"])
    assert data["frequency_hz"] == pytest.approx([10, 100])
    assert data["transistor_nv"] == pytest.approx([3100, 950])


@pytest.mark.parametrize("name", ["model_table_missing.txt", "model_table_empty.txt", "model_table_garbled.txt",
                                  "model_table_short_row.txt", "model_table_nan.txt"])
def test_broken_table_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / name, ["frequency", "a_re"])


def test_table_without_a_column_fails():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_table_valid.txt", ["frequency", "k_re"])


def test_figures_from_a_log():
    log = (CASES / "model_log_valid.txt").read_text()
    assert spice.figures(log, ["vsg_mv", "op_bias_ua"]) == {"vsg_mv": pytest.approx(914.9095),
                                                           "op_bias_ua": pytest.approx(2.487589)}
    with pytest.raises(spice.SimulationError):
        spice.figures(log, ["vsg_mv", "imin_ua"])
    assert spice.figures("const.trim_code = -1.000000e+00\ndc11.top_mv = 7.025686e-01\n",
                         ["trim_code", "top_mv"]) == {"trim_code": -1.0, "top_mv": pytest.approx(0.7025686)}
    for broken in ("vsg_mv = nan\n", "vsg_mv = high\n", "vsg_mv = 1\nvsg_mv = 2\n", "const.vsg_mv = 1\nvsg_mv = 2\n",
                   "v(vsg_mv) = 1\n"):
        with pytest.raises(spice.SimulationError):
            spice.figures(broken, ["vsg_mv"])


@pytest.mark.parametrize("fake", ["fake_ngspice_fails.sh", "fake_ngspice_error.sh"])
def test_failed_simulation_raises(fake, tmp_path, monkeypatch):
    monkeypatch.setenv("MODEL_NGSPICE", f"sh {CASES / fake}")
    with pytest.raises(spice.SimulationError):
        spice.run(ROOT / "model" / "decks" / "pass_dc.sp", tmp_path / "run", "header.spice", "cells.spice")


def test_compose_puts_parameters_last():
    deck = spice.compose(ROOT / "model" / "decks" / "ea_dc.sp", "/h.spice", "/c.spice", {"refpos": 0.25, "low": -1e-3})
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /c.spice"]
    assert lines[-3:] == [".param refpos=0.25", ".param low=-0.001", ".end"]
    assert f".include {ROOT / 'cells' / 'pt_ea.spice'}" in lines
    assert f".include {ROOT / 'model' / 'decks' / 'ea_block.inc'}" in lines


def test_bench_fails_when_a_simulation_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt", MODEL_NGSPICE=f"sh {CASES / 'fake_ngspice_silent.sh'}")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert "agree_mv" not in result.stdout


def test_bench_outside_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


# agreement: a low-gain case whose every term and block parameter moves the error

def low_gain_blocks():
    curve = spice.table(CASES / "model_low_gain_ea_dc.txt", ["v-sweep", "vsg"])
    swept = spice.table(CASES / "model_low_gain_pass_dc.txt", ["vsg", "ipass"])
    swept_up = spice.table(CASES / "model_low_gain_pass_dc_up.txt", ["vsg", "ipass"])
    load = spice.figures((CASES / "model_low_gain_load.log").read_text(), ["imin_ua", "imin_up_ua"])
    return ({"vd": curve["v-sweep"], "vsg": curve["vsg"]}, swept, swept_up,
            load["imin_ua"] * 1e-6, load["imin_up_ua"] * 1e-6)


def low_gain_transistors():
    return spice.figures((CASES / "model_low_gain_track.log").read_text(), ["err_mv"])["err_mv"] * 1e-3


def agree_mv(amplifier, swept, swept_up, imin, imin_up, dropped=None):
    dc = model.solve_tracking(amplifier, swept, swept_up, imin, imin_up, 1e-3, 10e-3, 1.0)
    eps = dc["eps"] - (dc["terms"][dropped] if dropped else 0.0)
    return 1e3 * model.agreement([eps], [low_gain_transistors()])


def test_low_gain_case_by_hand():
    # V_SG,need = 0.4 + sqrt(1.5 mA / 10 mA/V2) = 0.78730 V, g_m 7.746 mS, T_0 = 7.746 mS * 5 / 20 mS
    # eps_0 = 10 mV + (1 - 0.78730) / 5 = 52.540 mV, eps = eps_0 T_0 / (1 + T_0) = 34.648 mV
    dc = model.solve_tracking(*low_gain_blocks(), 1e-3, 10e-3, 1.0)
    print(f"low-gain case: eps {dc['eps'] * 1e3:.4f} mV, terms {dc['terms']}")
    assert dc["need"] == pytest.approx(0.787298, abs=2e-5)
    assert dc["gm"] == pytest.approx(7.74597e-3, rel=1e-4)
    assert dc["gds"] == pytest.approx(10e-3, rel=1e-6)
    assert dc["gl"] == pytest.approx(10e-3, rel=1e-6)
    assert dc["eps"] == pytest.approx(34.648e-3, abs=2e-6)
    assert low_gain_transistors() == pytest.approx(34.648e-3, abs=5e-6)
    assert agree_mv(*low_gain_blocks()) < 0.01


@pytest.mark.parametrize("term", ["offset", "gate_drive", "loop_gain"])
def test_dropped_term_breaks_agreement(term):
    figure = agree_mv(*low_gain_blocks(), dropped=term)
    print(f"without {term}: agree_mv {figure:.3f}")
    assert figure > 3


def off_by_two(change):
    amplifier, swept, swept_up, imin, imin_up = low_gain_blocks()
    swept_up = dict(swept_up)
    if change == "amplifier gain":
        amplifier = {"vd": amplifier["vd"], "vsg": 1.0 + 2 * (amplifier["vsg"] - 1.0)}
    elif change == "amplifier offset":
        amplifier = {"vd": amplifier["vd"] + 10e-3, "vsg": amplifier["vsg"]}
    elif change == "amplifier offset sign":
        amplifier = {"vd": amplifier["vd"] - 20e-3, "vsg": amplifier["vsg"]}
    elif change == "pass width":
        swept = {"vsg": swept["vsg"], "ipass": 2 * swept["ipass"]}
        swept_up["ipass"] = 2 * swept_up["ipass"]
    elif change == "pass conductance":
        swept_up["ipass"] = swept["ipass"] - 2 * (swept["ipass"] - swept_up["ipass"])
    elif change == "minimum load":
        imin, imin_up = 2 * imin, 2 * imin_up
    elif change == "load conductance":
        imin_up = imin + 2 * (imin_up - imin)
    return amplifier, swept, swept_up, imin, imin_up


@pytest.mark.parametrize("change", ["amplifier gain", "amplifier offset", "amplifier offset sign", "pass width",
                                    "pass conductance", "minimum load", "load conductance"])
def test_block_off_by_two_breaks_agreement(change):
    figure = agree_mv(*off_by_two(change))
    print(f"{change} off: agree_mv {figure:.3f}")
    assert figure > 3


def test_agreement_takes_the_worst_point():
    assert model.agreement([1e-3, 2e-3, -1e-3], [1.5e-3, 2e-3, 3e-3]) == pytest.approx(4e-3)
    assert model.agreement([1e-3, 2e-3, 3e-3], [-3e-3, 2e-3, 1e-3]) == pytest.approx(4e-3)


@pytest.mark.parametrize("model_errors, transistor_errors", [([], []), ([1e-3], [1e-3, 2e-3]),
                                                             ([np.nan], [1e-3]), ([1e-3], [np.inf])])
def test_agreement_that_cannot_be_taken_fails(model_errors, transistor_errors):
    with pytest.raises(ValueError):
        model.agreement(model_errors, transistor_errors)


# pass gate, minimum load and pass drain in the small-signal join

def test_gate_capacitance_of_a_plain_gate():
    omega = 2j * np.pi * FREQUENCY
    cgs, cgd = model.gate_capacitance(FREQUENCY, omega * 0.75e-12, -omega * 0.1e-12)
    assert cgs == pytest.approx(0.65e-12, rel=1e-9)
    assert cgd == pytest.approx(0.1e-12, rel=1e-9)


def broken_gate(case):
    omega = 2j * np.pi * FREQUENCY
    if case == "open":
        return np.zeros_like(omega), np.zeros_like(omega)
    if case == "resistive":
        return np.full_like(omega, 1e-3), np.full_like(omega, -1e-6)
    if case == "rising":
        return omega * 0.75e-12 * (1 + FREQUENCY / 1e6), -omega * 0.1e-12
    return omega * 0.75e-12, omega * 0.1e-12


@pytest.mark.parametrize("case", ["open", "resistive", "rising", "gate-drain sign"])
def test_gate_that_is_not_a_capacitance_fails(case):
    with pytest.raises(ValueError):
        model.gate_capacitance(FREQUENCY, *broken_gate(case))


def test_load_with_bn_following_the_supply():
    # 1 mS from BN, BN following VIN by half and VOUT by a tenth
    y_load, m = model.load_admittance(2e-6, 1e-3, 3e-6, 0.1, 0.5)
    assert y_load == pytest.approx(102e-6)
    assert m == pytest.approx(503e-6)


def test_drain_capacitance_divides_the_supply():
    # no loop: 1 pF from VIN to VOUT against 99 pF to ground gives 40 dB
    omega = 2j * np.pi * FREQUENCY
    gain = model.supply_gain(0.0, omega * 1e-12, 0.0, 0.0, 0.0, 0.0, omega * 100e-12)
    assert model.psrr_db(gain) == pytest.approx(np.full_like(FREQUENCY, 40.0), abs=1e-9)


# offset trim: a DAC worked by hand

UNIT = 25e-9
SHARE = 0.75
T0 = 3.0


def exact_dac():
    """Bits of 1 to 16 units into DN2 and 32 units into DN1, as the DAC is wired."""
    table = np.zeros((6, 2))
    table[:5, 1] = UNIT * 2.0 ** np.arange(5)
    table[5, 0] = 32 * UNIT
    return table


def hand_responses(dn1_gain=-20e3, dn2_gain=30e3, dn2_gain_on=31e3, clamped_gain=20e3):
    """F_0 rises 30 mV/uA to code 8 and 20 mV/uA beyond; F_1 starts at 800 nA times G_DN1."""
    off = model.trim_response([0.0, 8 * UNIT, 31 * UNIT], [0.0, dn2_gain * 8 * UNIT,
                                                         dn2_gain * 8 * UNIT + clamped_gain * 23 * UNIT])
    start = dn1_gain * 32 * UNIT
    on = model.trim_response([0.0, 31 * UNIT], [start, start + dn2_gain_on * 31 * UNIT])
    return off, on


def test_trim_bits_are_twos_complement():
    assert model.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert model.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert model.trim_bits(31) == [1, 1, 1, 1, 1, 0]
    assert model.trim_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert model.trim_bits(-8) == [0, 0, 0, 1, 1, 1]
    assert model.trim_bits(-32) == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [32, -33, 1.5, True, "3", np.nan])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(ValueError):
        model.trim_bits(code)


def test_dac_currents_of_each_side():
    assert model.dac_currents(8, exact_dac()) == pytest.approx((0.0, 8 * UNIT))
    assert model.dac_currents(-8, exact_dac()) == pytest.approx((32 * UNIT, 24 * UNIT))
    assert model.dac_currents(-32, exact_dac()) == pytest.approx((32 * UNIT, 0.0))
    for code in model.CODES:
        assert model.net_dac_current(int(code), exact_dac()) == pytest.approx(code * UNIT, abs=1e-18)


def test_unit_current_of_the_dac():
    assert model.unit_current(exact_dac()) == pytest.approx(UNIT, rel=1e-12)

    # the fit weighs each bit by its units, so the 32-unit bit 10 % high moves the unit by 7.5 %
    table = exact_dac()
    table[5, 0] *= 1.1
    assert model.unit_current(table) == pytest.approx(UNIT * (1 + 0.1 * 1024 / 1365), rel=1e-12)


def test_lsb_range_and_steps_by_hand():
    # code 8 sinks 200 nA from DN2: +6 mV. Code -8 sinks 800 nA from DN1 and 600 nA from DN2:
    # -16 + 31 * 0.6 = +2.6 mV. LSB = (6 - 2.6) / 16 = 0.2125 mV, times T_0 / (1 + T_0) = 0.75.
    levels = model.trim_levels(exact_dac(), hand_responses(), T0)
    assert model.trim_lsb(levels) == pytest.approx(0.2125e-3 * SHARE, rel=1e-9)

    # code -32 is F_1's first knot, code 31 F_0's last: 6 + 20 * 0.575 = 17.5 mV
    assert model.trim_range(levels) == pytest.approx((-16e-3 * SHARE, 17.5e-3 * SHARE), rel=1e-9)

    # TRIM[5] on, each unit 0.775 mV; the carry from -1 to 0 falls from 8.025 mV to 0
    assert model.trim_steps(levels) == pytest.approx((-8.025e-3 * SHARE, 0.775e-3 * SHARE), rel=1e-9)


@pytest.mark.parametrize("case", ["DN1 doubled", "DN1 sign", "DN2 doubled", "DN2 sign", "branches swapped"])
def test_either_side_off_moves_the_lsb(case):
    right = model.trim_lsb(model.trim_levels(exact_dac(), hand_responses(), T0))
    if case == "DN1 doubled":
        responses = hand_responses(dn1_gain=-40e3)
    elif case == "DN1 sign":
        responses = hand_responses(dn1_gain=20e3)
    elif case == "DN2 doubled":
        responses = hand_responses(dn2_gain=60e3, dn2_gain_on=62e3, clamped_gain=40e3)
    elif case == "DN2 sign":
        responses = hand_responses(dn2_gain=-30e3, dn2_gain_on=-31e3, clamped_gain=-20e3)
    else:
        responses = hand_responses()[::-1]
    wrong = model.trim_lsb(model.trim_levels(exact_dac(), responses, T0))
    print(f"{case}: LSB {wrong * 1e3:+.4f} mV against {right * 1e3:+.4f} mV")
    assert abs(wrong - right) > 0.5 * abs(right)


def test_dac_beyond_the_codes_run_fails():
    # DN2's bits doubled sink up to 1.55 uA, where the responses end at 775 nA
    table = exact_dac()
    table[:5, 1] *= 2
    with pytest.raises(ValueError):
        model.trim_levels(table, hand_responses(), T0)


def test_sign_bit_on_the_wrong_node():
    # TRIM[5] into DN2 instead of DN1: the amplifier run at code -32 sees 800 nA at DN2
    table = exact_dac()
    table[5] = [0.0, 32 * UNIT]
    off, _ = hand_responses()
    on = model.trim_response([32 * UNIT, 63 * UNIT], [24e-3, 47.25e-3])
    levels = model.trim_levels(table, (off, on), T0)
    assert model.trim_range(levels)[0] == pytest.approx(24e-3 * SHARE, rel=1e-9)
    assert model.trim_lsb(levels) < 0


@pytest.mark.parametrize("knots", [([0.0], [0.0]), ([0.0, 1e-7], [0.0]), ([0.0, 1e-7, 5e-8], [0.0, 1e-3, 2e-3]),
                                   ([0.0, 1e-7], [0.0, np.nan]), ([np.inf, 1e-7], [0.0, 1e-3])])
def test_broken_response_fails(knots):
    with pytest.raises(ValueError):
        model.trim_response(*knots)


def test_injection_gain_and_its_sign():
    assert model.injection_gain(1e-3, 7e-3, 200e-9) == pytest.approx(30e3)
    assert model.injection_gain(1e-3, -3e-3, 200e-9) == pytest.approx(-20e3)
    for broken in ((1e-3, np.nan, 200e-9), (np.inf, 1e-3, 200e-9), (1e-3, 2e-3, 0.0), (1e-3, 2e-3, -1e-9)):
        with pytest.raises(ValueError):
            model.injection_gain(*broken)


def test_loop_passes_its_share_of_a_trim():
    assert model.closed_loop_share(1.0) == pytest.approx(0.5)
    assert model.trimmed_error(1e-3, 8, exact_dac(), hand_responses(), 1.0) == pytest.approx(4e-3)
    for t0 in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            model.closed_loop_share(t0)
    with pytest.raises(ValueError):
        model.trimmed_error(np.nan, 8, exact_dac(), hand_responses(), 1.0)


@pytest.mark.parametrize("case", ["missing", "nan", "short", "no current"])
def test_broken_dac_table_fails(case):
    table = exact_dac()
    if case == "nan":
        table[2, 1] = np.nan
    elif case == "short":
        table = table[:5]
    elif case == "no current":
        table[4] = 0.0
    with pytest.raises(ValueError):
        model.bit_currents(None if case == "missing" else table)


def ramp(eps, lsb):
    return lambda code: eps + code * lsb


@pytest.mark.parametrize("eps, lsb, code", [(0.9e-3, 0.7e-3, -1), (-0.9e-3, 0.7e-3, 1),
                                             (0.25e-3, 0.7e-3, 0), (0.45e-3, 0.7e-3, -1),
                                             (0.35e-3, 0.7e-3, -1), (100e-3, 0.7e-3, -32),
                                             (-100e-3, 0.7e-3, 31)])
def test_trim_search_by_hand(eps, lsb, code):
    # 0.25 mV keeps the upper neighbour (0.25 against -0.45), 0.45 mV the lower (-0.25 against 0.45),
    # and the tie at 0.35 mV the lower
    assert model.trim_search(ramp(eps, lsb)) == code


def test_trim_search_finds_the_nearest_code():
    for eps in np.linspace(-20e-3, 20e-3, 401):
        errors = [abs(eps + code * 0.71e-3) for code in model.CODES]
        best = model.CODES[int(np.argmin(errors))]
        assert model.trim_search(ramp(eps, 0.71e-3)) == best


def test_trim_search_with_a_missing_error_fails():
    with pytest.raises(ValueError):
        model.trim_search(lambda code: np.nan if code == -1 else code * 1e-3)


def test_predicted_trim_by_hand():
    # F_0 and F_1 give 0.75 mV a unit on both halves, and T_0 is so large that its share is 1.
    # At mid-range eps 0.9 mV: code -1 leaves +0.15 mV and code -2 leaves -0.6 mV.
    off = model.trim_response([0.0, 8 * UNIT, 31 * UNIT], [0.0, 6e-3, 23.25e-3])
    on = model.trim_response([0.0, 31 * UNIT], [-24e-3, -0.75e-3])
    scaled = (model.trim_response(off[0], 0.9 * off[1]), model.trim_response(on[0], 0.9 * on[1]))
    points = {0: (0.4e-3, 1e12, (off, on)), 0.5: (0.9e-3, 1e12, (off, on)), 1: (1.3e-3, 1e12, scaled)}
    code, residuals = model.predict_trim(points, exact_dac())
    assert code == -1
    assert residuals[0] == pytest.approx(-0.35e-3, abs=1e-12)
    assert residuals[0.5] == pytest.approx(0.15e-3, abs=1e-12)
    assert residuals[1] == pytest.approx(1.3e-3 - 0.9 * 0.75e-3, abs=1e-12)
    assert model.worst_magnitude(list(residuals.values())) == pytest.approx(0.625e-3, abs=1e-12)
    with pytest.raises(ValueError):
        model.predict_trim({0: points[0], 1: points[1]}, exact_dac())


def test_worst_residual_in_both_orders():
    assert model.worst_magnitude([0.3e-3, -0.6e-3, 0.5e-3]) == pytest.approx(0.6e-3)
    assert model.worst_magnitude([0.5e-3, -0.6e-3, 0.3e-3]) == pytest.approx(0.6e-3)
    assert model.worst_magnitude([-0.2e-3, 0.7e-3]) == pytest.approx(0.7e-3)
    assert model.worst_magnitude([0.7e-3, -0.2e-3]) == pytest.approx(0.7e-3)
    for broken in ([], [1e-3, np.nan]):
        with pytest.raises(ValueError):
            model.worst_magnitude(broken)


def test_trim_steps_in_both_orders():
    levels = model.CODES * 1e-3
    low, high = levels.copy(), levels.copy()
    low[10:] += 0.5e-3
    high[10:] -= 0.5e-3
    assert model.trim_steps(low) == pytest.approx((1e-3, 1.5e-3))
    assert model.trim_steps(high) == pytest.approx((0.5e-3, 1e-3))
    assert model.trim_steps(low[::-1]) == pytest.approx((-1.5e-3, -1e-3))
    with pytest.raises(ValueError):
        model.trim_steps(levels[:63])
    with pytest.raises(ValueError):
        model.trim_lsb(np.where(model.CODES == 8, np.nan, levels))


# trim block outputs

def test_trim_responses_from_a_straight_amplifier(tmp_path, monkeypatch):
    # an amplifier block whose offset moves -20 mV/uA with DN1's current and +30 mV/uA with DN2's,
    # and whose gain rises from 800 to 8000 at code 31, so a shift read at V_SG,0 would differ
    def amplifier(work, header, netlist, refpos, sunk=None, centre=0.0, sweeps=None):
        _, dn1, dn2, drive = sunk
        # the gate drive's sinks move by the code's units: dn2 - dn1 on an exact DAC
        assert drive == pytest.approx(dn2 - dn1, abs=1e-15)
        vos = 1e-3 - 20e3 * dn1 + 30e3 * dn2
        gain = 8000 if dn2 > 30 * UNIT and dn1 == 0 else 800
        vd = np.linspace(centre - 0.08, centre + 0.08, 160001)
        return {"vd": vd, "vsg": 1.0 - gain * (vd - vos)}

    monkeypatch.setattr(bench, "amplifier_dc", amplifier)
    vd = np.linspace(-0.08, 0.08, 40001)
    untrimmed = {"vos": 1e-3, "need": 0.9, "amplifier": {"vd": vd, "vsg": 1.0 - 800 * (vd - 1e-3)}}
    responses = bench.trim_responses(tmp_path, "header.spice", "cells.spice", 0.5, untrimmed, exact_dac())
    (off_currents, off_shifts), (on_currents, on_shifts) = responses
    assert off_currents == pytest.approx([0.0, 8 * UNIT, 16 * UNIT, 24 * UNIT, 31 * UNIT])
    # at V_SG,need = 0.9 V code 31 sits 0.1 V / 8000 past its offset, code 0 0.1 V / 800
    assert off_shifts == pytest.approx([0.0, 6e-3, 12e-3, 18e-3, 23.25e-3 + 12.5e-6 - 125e-6], abs=1e-9)
    assert on_currents == pytest.approx([0.0, 31 * UNIT])
    assert on_shifts == pytest.approx([-16e-3, 7.25e-3], abs=1e-9)
    assert bench.trim_gains(exact_dac(), responses) == pytest.approx((-20e3, 30e3, 30e3), rel=1e-6)
    lsb = model.trim_lsb(model.trim_levels(exact_dac(), responses, T0))
    print(f"straight amplifier: LSB {lsb * 1e3:.4f} mV")
    assert lsb == pytest.approx((6e-3 + 16e-3 - 18e-3) / 16 * SHARE, rel=1e-6)



def test_dac_log_by_hand():
    currents = bench.read_dac((CASES / "model_trim_dac_valid.log").read_text())
    assert currents == pytest.approx(exact_dac(), abs=1e-15)


@pytest.mark.parametrize("name", ["model_trim_dac_missing.log", "model_trim_dac_garbled.log",
                                  "model_trim_dac_nan.log"])
def test_broken_dac_log_fails(name):
    with pytest.raises(spice.SimulationError):
        bench.read_dac((CASES / name).read_text())


def test_dac_that_sinks_nothing_fails():
    with pytest.raises(ValueError):
        bench.read_dac((CASES / "model_trim_dac_dead.log").read_text())


def test_trim_bench_without_its_residual_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MODEL_NGSPICE", f"sh {CASES / 'fake_ngspice_prints.sh'}")
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(CASES / "model_trim_bench_missing.log"))
    with pytest.raises(spice.SimulationError, match="err_mv"):
        bench.transistor_trim(tmp_path, "header.spice", "cells.spice")
