"""Bench CPU time tests on run folders with set modification times"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "benchtime" / "benchtime.py"
START = 1_700_000_000.0


def make_run(root, bench, run, seconds, deck=True, log=True):
    """A run folder whose run.log was last written SECONDS after its run.sp."""
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if deck:
        (folder / "run.sp").write_text("* deck\n")
        os.utime(folder / "run.sp", (START, START))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (START + seconds, START + seconds))
    return folder


def run_script(*args):
    print(f"running benchtime.py {' '.join(str(arg) for arg in args)}")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def bench_line(stdout, name):
    line = next(line for line in stdout.splitlines() if line.split()[0] == name)
    words = line.split()
    return int(words[1]), float(words[3]), float(words[6]), float(words[9])


@pytest.mark.parametrize("first, second", [(12.0, 30.5), (30.5, 12.0)])
def test_sums_mean_and_largest_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "start", "tt_refpos_0", first)
    make_run(tmp_path, "start", "tt_refpos_1", second)
    make_run(tmp_path, "step", "tt_refpos_0", 4.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert bench_line(result.stdout, "start") == (2, pytest.approx(42.5, abs=0.6), pytest.approx(21.2, abs=0.1),
                                                  pytest.approx(30.5, abs=0.05))
    assert bench_line(result.stdout, "step") == (1, pytest.approx(4.0, abs=0.6), pytest.approx(4.0, abs=0.05),
                                                 pytest.approx(4.0, abs=0.05))
    total = next(line for line in result.stdout.splitlines() if line.startswith("total")).split()
    assert int(total[1]) == 3
    assert float(total[3]) == pytest.approx(46.5, abs=0.6)


def test_zero_time_is_a_run(tmp_path):
    make_run(tmp_path, "loop", "tt", 0.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert bench_line(result.stdout, "loop")[0] == 1


@pytest.mark.parametrize("missing", ["deck", "log"])
def test_missing_file_fails(tmp_path, missing):
    make_run(tmp_path, "start", "tt_refpos_0", 10.0)
    make_run(tmp_path, "start", "tt_refpos_1", 10.0, **{missing: False})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "tt_refpos_1" in result.stderr and ("run.sp" if missing == "deck" else "run.log") in result.stderr


def make_command_run(root, bench, run, seconds, log=True):
    """A command bench's run folder, its simulations in folders of their own below it."""
    folder = root / "spec" / bench / run
    (folder / "ea_dc").mkdir(parents=True)
    (folder / "ea_dc" / "run.log").write_text("done\n")
    (folder / "command.log.cmd").write_text("python3 model/bench.py\n")
    os.utime(folder / "command.log.cmd", (START, START))
    if log:
        (folder / "command.log").write_text("done\n")
        os.utime(folder / "command.log", (START + seconds, START + seconds))


def test_command_bench_takes_its_command_time(tmp_path):
    make_command_run(tmp_path, "model", "tt", 70.0)
    make_command_run(tmp_path, "model", "ss_cold", 50.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert bench_line(result.stdout, "model") == (2, pytest.approx(120.0, abs=0.6), pytest.approx(60.0, abs=0.05),
                                                  pytest.approx(70.0, abs=0.05))


def test_command_bench_without_its_log_fails(tmp_path):
    make_command_run(tmp_path, "model", "tt", 70.0, log=False)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "command.log" in result.stderr


def test_negative_time_fails(tmp_path):
    make_run(tmp_path, "start", "tt_refpos_0", 10.0)
    make_run(tmp_path, "start", "tt_refpos_1", -3.0)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "older" in result.stderr


@pytest.mark.parametrize("layout", ["no folder", "no spec", "no benches", "no runs"])
def test_missing_folder_fails(tmp_path, layout):
    root = tmp_path / "protrack"
    if layout != "no folder":
        root.mkdir()
    if layout in ("no benches", "no runs"):
        (root / "spec").mkdir()
    if layout == "no runs":
        (root / "spec" / "start").mkdir()
    result = run_script(root)
    assert result.returncode != 0
    assert result.stderr.startswith("benchtime: ")


RECORDS = """Long records
============

Supply rejection
----------------

PSRR rows.

{middle}Failed runs
-----------

None.
"""

OLD_SECTION = """CPU time of the sign-off's benches
----------------------------------

An old table.

Subsection
~~~~~~~~~~

Old text under it.

"""


def rst_cells(text):
    """The list-table's cells of the CPU time section, row by row."""
    section = text.split("CPU time of the sign-off's benches", 1)[1]
    rows = []
    for line in section.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


@pytest.mark.parametrize("middle", ["", OLD_SECTION])
def test_rst_section_replaced_or_added(tmp_path, middle):
    make_run(tmp_path / "protrack", "start", "tt_refpos_0", 20.0)
    make_run(tmp_path / "protrack", "start", "tt_refpos_1", 40.0)
    records = tmp_path / "records.rst"
    records.write_text(RECORDS.format(middle=middle))
    result = run_script(tmp_path / "protrack", "--rst", records)
    assert result.returncode == 0, result.stderr
    text = records.read_text()

    assert text.count("CPU time of the sign-off's benches") == 1
    assert "An old table" not in text and "Old text under it" not in text
    assert "PSRR rows." in text and "Failed runs\n-----------\n\nNone." in text
    assert "generated by ``tools/benchtime/benchtime.py``" in text.lower()
    assert f"{tmp_path / 'protrack'}" in text
    if middle:
        assert text.index("CPU time") < text.index("Failed runs")
    else:
        assert text.index("CPU time") > text.index("Failed runs")
    assert "CPU time of the sign-off's benches\n----------------------------------\n" in text

    rows = rst_cells(text)
    assert rows[0][0] == "Bench"
    start = next(row for row in rows if row[0] == "start")
    assert start[1] == "2"
    assert float(start[2]) == pytest.approx(60.0, abs=1.0)
    assert float(start[3]) == pytest.approx(30.0, abs=0.1)
    assert float(start[4]) == pytest.approx(40.0, abs=0.1)
    assert rows[-1][0] == "total"


def test_rst_untouched_when_a_run_is_broken(tmp_path):
    make_run(tmp_path / "protrack", "start", "tt_refpos_0", 20.0)
    make_run(tmp_path / "protrack", "start", "tt_refpos_1", 20.0, log=False)
    records = tmp_path / "records.rst"
    records.write_text(RECORDS.format(middle=OLD_SECTION))
    result = run_script(tmp_path / "protrack", "--rst", records)
    assert result.returncode != 0
    assert records.read_text() == RECORDS.format(middle=OLD_SECTION)


def test_records_keep_the_section(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "model"))
    import records

    make_run(tmp_path / "protrack", "step", "tt_refpos_0", 25.0)
    old = tmp_path / "records.rst"
    old.write_text(RECORDS.format(middle=""))
    assert run_script(tmp_path / "protrack", "--rst", old).returncode == 0
    monkeypatch.setattr(records, "OUT", old)
    kept = records.kept_bench_times()
    assert kept[1] == "CPU time of the sign-off's benches"
    assert any(line.startswith("   * - step") for line in kept)
    assert not any("Failed runs" in line for line in kept)

    old.write_text(RECORDS.format(middle=""))
    assert records.kept_bench_times() == []
