"""Level shifter bench tests on a stub with known thresholds"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_runner  # noqa: E402

HEADER = """.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
"""

STUB = {
    "vdd": 3.3,
    "dvdd": 1.2,
    "stub_det_on": 0.9,
    "stub_det_off": 0.8,
    "stub_en_read": 0.6,
    "stub_write": 0.7,
    "stub_delay_rise": 10e-9,
    "stub_delay_fall": 4e-9,
    "stub_sag": 0.0,
    "stub_leak_en": 0.0,
    "stub_leak_trim": 0.0,
    "stub_iq_vin_high": 300e-9,
    "stub_iq_vin_low": 100e-9,
    "stub_iq_dvdd_high": 20e-9,
    "stub_iq_dvdd_low": 5e-9,
}


def run_deck(tmp_path, **changes):
    """Run benches/shift.sp with the stub in place of the cells; return its figures."""
    return bench_runner.run_bench("shift", "stub_shift.spice", dict(STUB, **changes), tmp_path, HEADER)


def test_detector_thresholds_and_hysteresis(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["det_on_mv"] == pytest.approx(900.0, abs=2.0)
    assert figures["det_off_mv"] == pytest.approx(800.0, abs=2.0)
    assert figures["hyst_mv"] == pytest.approx(100.0, abs=3.0)


def test_write_point_and_margin(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["write_mv"] == pytest.approx(700.0, abs=2.0)
    assert figures["write_margin_mv"] == pytest.approx(200.0, abs=3.0)


def test_margin_is_negative_when_the_latch_writes_late(tmp_path):
    figures = run_deck(tmp_path, stub_write=0.95)
    assert figures["write_mv"] == pytest.approx(950.0, abs=2.0)
    assert figures["write_margin_mv"] == pytest.approx(-50.0, abs=3.0)


@pytest.mark.parametrize("read, expected", [(0.6, 900.0), (1.0, 1000.0)])
def test_enable_rises_at_release_or_at_its_read_point(tmp_path, read, expected):
    figures = run_deck(tmp_path, stub_en_read=read)
    assert figures["en_on_mv"] == pytest.approx(expected, abs=2.0)
    assert figures["det_on_mv"] == pytest.approx(900.0, abs=2.0)


@pytest.mark.parametrize("rise, fall", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_delay_takes_the_slower_edge(tmp_path, rise, fall):
    figures = run_deck(tmp_path, stub_delay_rise=rise, stub_delay_fall=fall)
    assert figures["delay_rise_ns"] == pytest.approx(1e9 * rise, abs=0.5)
    assert figures["delay_fall_ns"] == pytest.approx(1e9 * fall, abs=0.5)
    assert figures["delay_ns"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("high, low", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_vin_current_takes_the_larger_state(tmp_path, high, low):
    figures = run_deck(tmp_path, stub_iq_vin_high=high, stub_iq_vin_low=low)
    assert figures["iq_vin_high_na"] == pytest.approx(1e9 * high, rel=0.01)
    assert figures["iq_vin_low_na"] == pytest.approx(1e9 * low, rel=0.01)
    assert figures["iq_vin_na"] == pytest.approx(300.0, rel=0.01)


@pytest.mark.parametrize("high, low", [(20e-9, 5e-9), (5e-9, 20e-9)])
def test_dvdd_current_takes_the_larger_state(tmp_path, high, low):
    figures = run_deck(tmp_path, stub_iq_dvdd_high=high, stub_iq_dvdd_low=low)
    assert figures["iq_dvdd_high_na"] == pytest.approx(1e9 * high, rel=0.01)
    assert figures["iq_dvdd_low_na"] == pytest.approx(1e9 * low, rel=0.01)
    assert figures["iq_dvdd_na"] == pytest.approx(20.0, rel=0.01)


def test_clean_outputs_after_both_supply_ramps(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["up_err_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["off_peak_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["off_enl_mv"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("sag, leak", [(0.02, 0.05), (0.05, 0.02)])
def test_ramp_error_takes_the_worse_level(tmp_path, sag, leak):
    figures = run_deck(tmp_path, stub_sag=sag, stub_leak_trim=leak)
    assert figures["up_err_mv"] == pytest.approx(0.05 * 3300.0, rel=0.01)


@pytest.mark.parametrize("leak_en, leak_trim", [(0.03, 0.01), (0.01, 0.03)])
def test_safe_ramp_takes_the_highest_output(tmp_path, leak_en, leak_trim):
    figures = run_deck(tmp_path, stub_leak_en=leak_en, stub_leak_trim=leak_trim)
    assert figures["off_peak_mv"] == pytest.approx(0.03 * 3300.0, rel=0.01)


def test_enl_shortfall_after_the_ramp_without_dvdd(tmp_path):
    figures = run_deck(tmp_path, stub_sag=0.04)
    assert figures["off_enl_mv"] == pytest.approx(0.04 * 3300.0, rel=0.01)


def test_a_detector_that_never_releases_fails(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck(tmp_path, stub_det_on=5.0, stub_det_off=4.0)
        figures["det_on_mv"]


def test_a_latch_that_is_never_written_fails(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        figures = run_deck(tmp_path, stub_write=5.0)
        figures["write_mv"]
