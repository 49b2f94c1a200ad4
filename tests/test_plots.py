"""Datasheet plot tests"""

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(CASES))

import plots  # noqa: E402
import plots_make_run  # noqa: E402

LOOP_NAMES = ("frequency", "tdb", "tph")
PNGS = ("gm.png", "loop.png", "psrr.png", "noise.png", "startup.png", "step.png", "recovery.png")


def run_script(run_root, out_dir):
    return subprocess.run([sys.executable, str(SCRIPT), str(run_root), str(out_dir)],
                          capture_output=True, text=True, timeout=300)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    return plots_make_run.make_run(tmp_path_factory.mktemp("run"))


@pytest.fixture(scope="module")
def corners():
    return plots.read_corners()


# Reading one data file

def test_wrdata_file_parses_to_known_arrays():
    data = plots.read_columns(CASES / "plots_loop.txt", LOOP_NAMES, (10, 1e9))
    assert list(data) == list(LOOP_NAMES)
    assert np.array_equal(data["frequency"], [10, 1e3, 1e6, 1e9])
    assert np.array_equal(data["tdb"], [90, 60, 0, -50])
    assert np.array_equal(data["tph"], [-10, -89, -108, -360])


def test_noise_file_with_hash_header_parses():
    data = plots.read_columns(CASES / "plots_noise.txt", ("frequency_hz", "model_nv", "transistor_nv"))
    assert data["frequency_hz"][0] == 10 and data["frequency_hz"][-1] == 1e7
    assert data["model_nv"][0] == 900 and data["transistor_nv"][0] == 1000
    assert len(data["model_nv"]) == 7


@pytest.mark.parametrize("name, message", [
    ("plots_missing.txt", "missing"),
    ("plots_empty.txt", "empty"),
    ("plots_header_only.txt", "0 data rows"),
    ("plots_text.txt", "line 3 is not numeric"),
    ("plots_short_row.txt", "line 3 has 2 fields"),
    ("plots_nan.txt", "line 3 holds a non-finite value"),
    ("plots_repeated.txt", "does not rise"),
    ("plots_bad_header.txt", "header"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_columns(CASES / name, LOOP_NAMES)


@pytest.mark.parametrize("span", [(10, 1e8), (100, 1e9)])
def test_truncated_sweep_fails(span):
    with pytest.raises(plots.PlotError, match="expected"):
        plots.read_columns(CASES / "plots_loop.txt", LOOP_NAMES, span)


# Run folders and printed figures

@pytest.mark.parametrize("name, corner, params", [
    ("tt", "tt", {}),
    ("tt_vdd_2.4", "tt", {"vdd": 2.4}),
    ("ss_cold_vdd_3.6", "ss_cold", {"vdd": 3.6}),
    ("ff_cold_cload_1e-10_iload_0.0001_refpos_0", "ff_cold", {"cload": 1e-10, "iload": 1e-4, "refpos": 0}),
    ("ss_hot_loaded_0_refpos_1", "ss_hot", {"loaded": 0, "refpos": 1}),
])
def test_condition_names(name, corner, params):
    assert plots.parse_condition(name) == (corner, params)


def test_folder_takes_defaults_and_leaves_out_other_loads(full_run):
    runs = plots.RunRoot(full_run)
    assert runs.folder("loop", "tt", iload=0, refpos=0, cload=0).name == "tt_iload_0_refpos_0"
    assert runs.folder("loop", "tt", iload=5e-3, refpos=1, cload=1e-10).name == \
        "tt_cload_1e-10_iload_0.005_refpos_1"
    assert runs.folder("start", "ss_cold", refpos=1).name == "ss_cold_refpos_1"
    assert runs.folder("gm", "ff_hot", vdd=3.6).name == "ff_hot_vdd_3.6"
    with pytest.raises(plots.PlotError, match="no run folder"):
        runs.folder("loop", "tt", iload=2e-3, refpos=0)


def test_printed_figure():
    assert plots.read_printed(CASES / "plots_start_run.log", "overshoot_mv") == pytest.approx(157.616)
    assert plots.read_printed(CASES / "plots_start_run.log", "bias_ua") == pytest.approx(2.9217)


@pytest.mark.parametrize("name, message", [
    ("plots_start_twice.log", "2 times"),
    ("plots_loop.txt", "0 times"),
    ("plots_missing.log", "missing"),
])
def test_printed_figure_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_printed(CASES / name, "overshoot_mv")


@pytest.mark.parametrize("values, expected", [
    ({("tt", 1): 157.6, ("ff_hot", 1): 177.0}, ("ff_hot", 1)),
    ({("ff_hot", 1): 177.0, ("tt", 1): 157.6}, ("ff_hot", 1)),
    ({("tt", 1): 177.0, ("ff_hot", 1): 157.6}, ("tt", 1)),
    ({("ff_hot", 1): 157.6, ("tt", 1): 177.0}, ("tt", 1)),
])
def test_largest_in_both_orders(values, expected):
    assert plots.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(plots.PlotError):
        plots.largest({})


# Curves in plot units

def test_gm_in_microsiemens(full_run, corners):
    curves = plots.gm_curves(plots.RunRoot(full_run), corners)
    sweep, gm_us = curves[2.4, "tt"]
    assert sweep[0] == pytest.approx(0.4) and sweep[-1] == pytest.approx(2.0)
    assert gm_us[0] == pytest.approx(1.05 * plots_make_run.GM_US)
    assert gm_us[-1] == pytest.approx(0.95 * plots_make_run.GM_US)


def test_loop_leaves_out_the_load_capacitance(full_run, corners):
    curves = plots.loop_curves(plots.RunRoot(full_run), corners)
    assert len(curves) == 4 * len(corners)
    frequency, gain_db, phase_deg = curves["ss_hot", (5e-3, 1)]
    assert frequency[0] == 10 and gain_db[0] == pytest.approx(plots_make_run.LOOP_DC_DB, abs=0.1)
    assert phase_deg[-1] == pytest.approx(-180, abs=3)


def test_startup_picks_the_largest_overshoot_in_both_orders(tmp_path, corners):
    for worst in (("ss_hot", 0), ("ff_cold", 1)):
        root = plots_make_run.make_run(tmp_path / f"{worst[0]}_{worst[1]}", worst=worst, model=False)
        overshoots, corner, curves = plots.startup_curves(plots.RunRoot(root), corners)
        assert corner == worst[0]
        assert overshoots[worst] == plots_make_run.WORST_OVERSHOOT_MV
        assert max(overshoots.values()) == plots_make_run.WORST_OVERSHOOT_MV
        assert sorted(curves) == sorted([("tt", 0), ("tt", 1), (worst[0], 0), (worst[0], 1)])
        time_us, vin, vref, vout = curves["tt", 1]
        assert time_us[-1] == pytest.approx(30) and vin[-1] == pytest.approx(3.3)
        assert vout[-1] == pytest.approx(2.9)


def test_recovery_picks_the_largest_overshoot_in_both_orders(tmp_path, corners):
    for worst in (("ff_hot", 0), ("ss_cold", 5e-3)):
        root = plots_make_run.make_run(tmp_path / f"{worst[0]}_{worst[1]:g}", model=False, worst_recover=worst)
        overshoots, corner, curves = plots.recovery_curves(plots.RunRoot(root), corners)
        assert corner == worst[0]
        assert overshoots[worst] == plots_make_run.WORST_RECOVER_MV
        assert max(overshoots.values()) == plots_make_run.WORST_RECOVER_MV
        assert len(curves) == 6 and ("tt", 1e-3) in curves and (worst[0], 5e-3) in curves
        time_us, vin, vref, vout = curves["tt", 1e-3]
        assert time_us[0] == pytest.approx(25) and time_us[-1] == pytest.approx(45)
        assert vin[-1] == pytest.approx(3.3) and vref[-1] == pytest.approx(2.9)
        assert np.max(vout) - vref[-1] == pytest.approx(1e-3 * plots_make_run.RECOVER_OVERSHOOT_MV, abs=1e-6)


def test_step_change_in_millivolts(full_run):
    curves = plots.step_curves(plots.RunRoot(full_run))
    for refpos, vref in ((0, 0.4), (1, 2.9)):
        time_us, change_mv, level, load_ma = curves[refpos]
        assert level == pytest.approx(vref)
        assert np.min(change_mv) == pytest.approx(-plots_make_run.STEP_DIP_MV, abs=1e-6)
        assert time_us[np.argmin(change_mv)] == pytest.approx(10.5)
        assert np.max(change_mv) == pytest.approx(plots_make_run.STEP_PEAK_MV, abs=1e-6)
        assert time_us[np.argmax(change_mv)] == pytest.approx(31)
        assert np.max(load_ma) == pytest.approx(5)


# The whole script

def test_full_run_draws_every_plot(full_run, tmp_path):
    result = run_script(full_run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "plots: read spec/loop/tt_iload_0.005_refpos_1/loop.txt" in result.stdout
    assert "plots: read spec/model/tt/noise.txt" in result.stdout
    assert "largest start-up overshoot 150 mV at ss_hot refpos=0" in result.stdout
    assert "largest recovery overshoot 80 mV at ff_hot iload=0" in result.stdout
    for name in PNGS:
        path = tmp_path / name
        assert path.stat().st_size < 150 * 1024
        assert png_size(path) == (800, 500)


def test_missing_noise_file_fails_and_draws_the_rest(tmp_path):
    root = plots_make_run.make_run(tmp_path / "run", model=False)
    out = tmp_path / "out"
    out.mkdir()
    (out / "noise.png").write_bytes(b"stale")
    result = run_script(root, out)
    assert result.returncode != 0
    assert "noise.png not drawn" in result.stderr and "spec/model: missing" in result.stderr
    assert not (out / "noise.png").exists()
    assert all((out / name).exists() for name in PNGS if name != "noise.png")


@pytest.mark.parametrize("damage, png", [
    ("truncate", "step.png"),
    ("empty", "psrr.png"),
    ("remove", "gm.png"),
    ("garble", "loop.png"),
])
def test_damaged_data_file_fails(tmp_path, damage, png):
    root = plots_make_run.make_run(tmp_path / "run")
    target = {
        "step.png": root / "spec/step/tt_refpos_1/step.txt",
        "psrr.png": root / "spec/psrr/ff_hot_refpos_0/psrr.txt",
        "gm.png": root / "spec/gm/ss_cold_vdd_3.6/gm.txt",
        "loop.png": root / "spec/loop/ff_cold_iload_0_refpos_1/loop.txt",
    }[png]
    lines = target.read_text().splitlines(keepends=True)
    if damage == "truncate":
        target.write_text("".join(lines[:len(lines) // 2]))
    elif damage == "empty":
        target.write_text("")
    elif damage == "remove":
        target.unlink()
    else:
        lines[5] = lines[5].replace("e", "x", 1)
        target.write_text("".join(lines))
    result = run_script(root, tmp_path / "out")
    assert result.returncode != 0
    assert f"{png} not drawn" in result.stderr and str(target) in result.stderr
    assert not (tmp_path / "out" / png).exists()


def test_missing_run_root_fails(tmp_path):
    result = run_script(tmp_path / "nothing", tmp_path / "out")
    assert result.returncode != 0
    assert "spec: missing" in result.stderr
