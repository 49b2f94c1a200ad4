"""gm/ID table tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "gmid" / "gmid.py"
sys.path.insert(0, str(SCRIPT.parent))

import gmid  # noqa: E402

N_UT = 1.4 * 0.025852
SHORT_SWEEP = np.round(np.arange(5) * 0.01, 6)
CGG_INTRINSIC = 40e-15
CGG_OVERLAP = (2e-15, 3e-15, 1e-15)


def exponential_law(vgs, scale):
    ids = 1e-40 * scale * np.exp(vgs / N_UT)
    return ids, ids / N_UT


def square_law(vgs, scale, vt=-0.5, k=1e-4):
    ids = k * scale * (vgs - vt) ** 2
    return ids, 2 * k * scale * (vgs - vt)


def wrdata_text(device, law, sweep=None):
    """Write a sweep in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    if sweep is None:
        sweep = gmid.vgs_grid()
    polarity = gmid.DEVICES[device]["polarity"]
    columns = [polarity * sweep]
    for index, length in enumerate(gmid.DEVICES[device]["lengths_um"]):
        ids, gm = law(sweep, 1.0 / length)
        gds = 0.01 * ids
        columns += [polarity * ids, polarity * gm, polarity * gds]
        for capacitance in (CGG_INTRINSIC,) + CGG_OVERLAP:
            columns.append(np.full_like(sweep, capacitance))
    header = " ".join([gmid.SWEEP_NAME] + gmid.vector_names(device))
    rows = [" ".join(f"{value: .8e}" for value in row) for row in np.array(columns).T]
    return header + "\n" + "\n".join(rows) + "\n"


def records_by_length(records):
    grouped = {}
    for record in records:
        grouped.setdefault(record[2], []).append(record[3:])
    return {length: np.array(rows) for length, rows in grouped.items()}


def column(rows, name):
    return rows[:, gmid.COLUMNS.index(name) - 3]


# Builder on known I-V laws

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_exponential_law_gives_inverse_n_ut(device):
    records = gmid.sweep_records(wrdata_text(device, exponential_law), device, "tt", 27)
    grouped = records_by_length(records)
    assert sorted(grouped) == sorted(gmid.DEVICES[device]["lengths_um"])
    cgg_total = CGG_INTRINSIC + sum(CGG_OVERLAP)
    for length, rows in grouped.items():
        vgs = column(rows, "vgs")
        ids, gm = exponential_law(vgs, 1.0 / length)
        assert np.allclose(column(rows, "gm_id"), 1 / N_UT, rtol=1e-6)
        assert np.allclose(column(rows, "id_w"), ids / gmid.WIDTH_UM, rtol=1e-6)
        assert np.allclose(column(rows, "gm_gds"), 100 / N_UT, rtol=1e-6)
        assert np.allclose(column(rows, "cgg"), cgg_total, rtol=1e-6)
        assert np.allclose(column(rows, "ft"), gm / (2 * math.pi * cgg_total), rtol=1e-6)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_square_law_gives_two_over_overdrive(device):
    records = gmid.sweep_records(wrdata_text(device, square_law), device, "ss", -40)
    assert all(record[:2] == ("ss", -40) for record in records)
    for length, rows in records_by_length(records).items():
        vgs = column(rows, "vgs")
        assert np.allclose(column(rows, "gm_id"), 2 / (vgs + 0.5), rtol=1e-6)
        assert np.allclose(column(rows, "id"), 1e-4 / length * (vgs + 0.5) ** 2, rtol=1e-6)


def test_table_round_trip_and_lookup_on_square_law(tmp_path):
    records = gmid.sweep_records(wrdata_text("nmos", square_law), "nmos", "tt", 27)
    path = tmp_path / "sg13_hv_nmos.csv"
    gmid.write_table(path, records)
    table = gmid.load_table(path)

    # Ask for a gm/ID whose exact VGS lies between grid points
    overdrive = 2 / 1.2345
    result = gmid.lookup(table, "tt", 27, 2, gm_id=1.2345)
    assert result["vgs"] == pytest.approx(overdrive - 0.5, abs=1e-3)
    assert result["id_w"] == pytest.approx(1e-4 / 2 * overdrive ** 2 / gmid.WIDTH_UM, rel=2e-3)

    # Ask the other way, from ID/W
    result = gmid.lookup(table, "tt", 27, 2, id_w=1e-4 / 2 * 1.5055 ** 2 / gmid.WIDTH_UM)
    assert result["gm_id"] == pytest.approx(2 / 1.5055, rel=1e-3)
    assert result["vgs"] == pytest.approx(1.0055, abs=1e-3)


def test_wrong_gm_vector_is_rejected():
    def half_gm(vgs, scale):
        ids, gm = square_law(vgs, scale)
        return ids, gm / 2
    with pytest.raises(gmid.GmidError, match="dID/dVGS"):
        gmid.sweep_records(wrdata_text("nmos", half_gm), "nmos", "tt", 27)


def test_deck_uses_kit_path_and_sweep():
    deck = gmid.deck_text("pmos", "sf", 125, "out.txt")
    assert ".lib cornerMOShv.lib mos_sf" in deck
    assert ".temp 125" in deck
    assert "dc vg 0 -3.3 -0.01" in deck
    assert "vd d 0 -1.65" in deck
    assert "xm1 d g 0 0 sg13_hv_pmos w=10u l=0.4u" in deck
    assert "@n.xm5.nsg13_hv_pmos[gm]" in deck


# Missing and garbled ngspice output

def test_valid_case_file_parses():
    records = gmid.read_sweep_output(CASES / "gmid_valid.txt", "nmos", "tt", 27, SHORT_SWEEP)
    assert len(records) == 5 * len(SHORT_SWEEP)


@pytest.mark.parametrize("name, message", [
    ("gmid_missing.txt", "missing"),
    ("gmid_empty.txt", "empty"),
    ("gmid_nan.txt", "non-finite"),
    ("gmid_text.txt", "could not convert"),
    ("gmid_short_row.txt", "fields"),
    ("gmid_truncated.txt", "rows"),
    ("gmid_bad_header.txt", "header"),
])
def test_broken_output_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_sweep_output(CASES / name, "nmos", "tt", 27, SHORT_SWEEP)


def fake_kit(tmp_path, monkeypatch):
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* fake kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_build_fails_without_ngspice(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.build(tmp_path / "out", ngspice=str(tmp_path / "no_such_ngspice"))


@pytest.mark.parametrize("script, message", [
    ("fake_ngspice_fails.sh", "exited with 3"),
    ("fake_ngspice_silent.sh", "missing"),
    ("fake_ngspice_error.sh", "reported"),
])
def test_build_fails_on_bad_ngspice_run(tmp_path, monkeypatch, script, message):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.build(tmp_path / "out", ngspice=str(CASES / script))
    assert not list((tmp_path / "out").glob("*.csv"))


# Lookup on a small hand-made curve

def small_table():
    # VGS, ID, gm, gds, cgg, gm/ID, ID/W, gm/gds, fT; the first row is leakage past the peak
    rows = []
    for vgs, gm_id, id_w, gm_gds, ft in [
        (0.40, 12.0, 1e-10, 50.0, 1e6),
        (0.50, 25.0, 1e-8, 100.0, 1e7),
        (0.60, 20.0, 4e-8, 200.0, 2e7),
        (0.70, 10.0, 1.6e-7, 300.0, 6e7),
        (0.80, 5.0, 6.4e-7, 400.0, 1e8),
    ]:
        ids = id_w * gmid.WIDTH_UM
        rows.append([vgs, ids, gm_id * ids, gm_id * ids / gm_gds, 1e-14, gm_id, id_w, gm_gds, ft])
    return {("tt", 27, 2.0): np.array(rows)}


def test_lookup_by_gm_id_interpolates():
    result = gmid.lookup(small_table(), "tt", 27, 2, gm_id=15)
    assert result["vgs"] == pytest.approx(0.65)
    assert result["gm_gds"] == pytest.approx(250)
    assert result["ft"] == pytest.approx(4e7)
    assert result["id_w"] == pytest.approx(8e-8)


def test_lookup_by_id_w_interpolates():
    result = gmid.lookup(small_table(), "tt", 27, 2, id_w=8e-8)
    assert result["gm_id"] == pytest.approx(15)
    assert result["vgs"] == pytest.approx(0.65)
    assert result["gm_gds"] == pytest.approx(250)


def test_lookup_stays_on_the_inversion_branch():
    # gm/ID 12 also occurs on the leakage row, which must be ignored
    assert gmid.lookup(small_table(), "tt", 27, 2, gm_id=12)["vgs"] == pytest.approx(0.68)
    assert gmid.lookup(small_table(), "tt", 27, 2, gm_id=25)["vgs"] == pytest.approx(0.5)


@pytest.mark.parametrize("arguments", [
    {"gm_id": 26}, {"gm_id": 4}, {"id_w": 1e-9}, {"id_w": 1e-6}, {"id_w": 0},
])
def test_lookup_out_of_range_fails(arguments):
    with pytest.raises(gmid.GmidError):
        gmid.lookup(small_table(), "tt", 27, 2, **arguments)


def test_lookup_unknown_curve_fails():
    with pytest.raises(gmid.GmidError, match="no curve"):
        gmid.lookup(small_table(), "tt", 27, 3, gm_id=15)


def test_lookup_command_fails_without_table(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "lookup", "--device", "nmos", "--l", "2", "--gm-id", "15",
         "--table-dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_lookup_command_prints_values(tmp_path):
    records = gmid.sweep_records(wrdata_text("pmos", square_law), "pmos", "tt", 27)
    gmid.write_table(tmp_path / "sg13_hv_pmos.csv", records)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "lookup", "--device", "pmos", "--l", "1", "--gm-id", "2",
         "--table-dir", str(tmp_path)], capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(values) == ["ft", "gm_gds", "gm_id", "id_w", "vgs"]
    assert float(values["vgs"]) == pytest.approx(0.5, abs=1e-3)


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields) + "\n"


def write_cases():
    """Regenerate the case files for the broken-output tests."""
    valid = wrdata_text("nmos", square_law, SHORT_SWEEP)
    lines = valid.splitlines(keepends=True)
    cases = {
        "gmid_valid.txt": valid,
        "gmid_empty.txt": "",
        "gmid_nan.txt": "".join(lines[:3] + [replace_field(lines[3], 2, "nan")] + lines[4:]),
        "gmid_text.txt": "".join(lines[:2] + [replace_field(lines[2], 9, "1.2e-0x")] + lines[3:]),
        "gmid_short_row.txt": "".join(lines[:4] + [lines[4][:len(lines[4]) // 2] + "\n"]
                                      + lines[5:]),
        "gmid_truncated.txt": "".join(lines[:-1]),
        "gmid_bad_header.txt": "".join([replace_field(lines[0], 3, "@n.xm1.nsg13_hv_nmos[gdsw]")]
                                       + lines[1:]),
    }
    for name, text in cases.items():
        (CASES / name).write_text(text)
        print(f"wrote {CASES / name}")


if __name__ == "__main__":
    write_cases()
