"""Kit rule script tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kitrules" / "kitrules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_kitrules_cases  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (.+)$")
BREAK = re.compile(r"^(LU\.b|M[1-5]\.[ef]|TM2\.bR) broken: ")
WIDE_PREFIXES = [f"metal{number}_{kind}" for number in range(1, 6) for kind in ("wide", "wide10")]
WIDE_PREFIXES.append("topmetal2_wide")
TOLERANCE = 0.002


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        self.breaks = []
        self.other = []
        for line in completed.stdout.splitlines():
            figure = FIGURE.match(line)
            if figure:
                self.figures[figure.group(1)] = figure.group(2)
            elif BREAK.match(line):
                self.breaks.append(line)
            else:
                self.other.append(line)

    def number(self, name):
        return float(self.figures[name])

    def none(self, name):
        return self.figures[name].startswith("none (")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kitrules_cases")
    print(f"generating kit rule cases in {folder}")
    return make_kitrules_cases.generate(folder)


@pytest.fixture(scope="module")
def run(cases):
    results = {}

    def run_case(name, *options):
        key = (name,) + options
        if key not in results:
            path = cases.get(name, Path(f"/nonexistent/{name}.gds"))
            print(f"running kitrules on {name}")
            completed = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                                       capture_output=True, text=True, timeout=300)
            results[key] = Result(completed)
        return results[key]

    return run_case


def place_of(line):
    match = re.search(r"at x=(-?[0-9.]+) y=(-?[0-9.]+) um", line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


def test_generator_notes_its_files(cases):
    note = (next(iter(cases.values())).parent / "GENERATED.txt").read_text()
    assert "make_kitrules_cases.py" in note


@pytest.mark.parametrize("name", ["lub_19", "lub_21", "m2_022", "only_topmetal2", "lub_no_tie"])
def test_output_is_complete_and_parsed(run, name):
    result = run(name)
    assert result.code in (0, 1), result.stderr
    assert result.other == ["kitrules: PASS"] or result.other == [
        f"kitrules: FAIL, {len(result.breaks)} violations"]
    expected = ["lub_max_um", "lub_violations", "violations"]
    for prefix in WIDE_PREFIXES:
        expected += [f"{prefix}_space_min_um", f"{prefix}_violations"]
    assert set(expected) <= set(result.figures)
    for name, value in result.figures.items():
        if not value.startswith("none ("):
            float(value)
    assert int(result.figures["violations"]) == len(result.breaks)
    assert "kitrules: reading" in result.stderr and "kitrules: done" in result.stderr


# LU.b

@pytest.mark.parametrize("name, distance, code", [("lub_19", 19.0, 0), ("lub_21", 21.0, 1)])
def test_lub_tie_distance(run, name, distance, code):
    result = run(name)
    assert result.code == code
    assert result.number("lub_max_um") == pytest.approx(distance, abs=TOLERANCE)
    assert int(result.figures["lub_violations"]) == code
    assert int(result.figures["violations"]) == code


def test_lub_break_names_rule_and_place(run):
    result = run("lub_21")
    assert len(result.breaks) == 1
    assert result.breaks[0].startswith("LU.b broken: ")
    x, y = place_of(result.breaks[0])
    assert x == pytest.approx(21.5, abs=0.01) and y == pytest.approx(0.5, abs=0.01)


def test_lub_measures_euclidean_distance(run):
    result = run("lub_diagonal")
    assert result.code == 0
    assert result.number("lub_max_um") == pytest.approx(13 * 2 ** 0.5, abs=TOLERANCE)


@pytest.mark.parametrize("name, worst_x", [("lub_12_17", 183.0), ("lub_17_12", 18.0)])
def test_lub_takes_largest_in_either_order(run, name, worst_x):
    result = run(name)
    assert result.code == 0
    assert result.number("lub_max_um") == pytest.approx(17.0, abs=TOLERANCE)
    assert result.number("lub_worst_x_um") == pytest.approx(worst_x, abs=0.01)


def test_lub_ignores_nwell(run):
    result = run("lub_wells")
    assert result.code == 0
    assert result.number("lub_max_um") == pytest.approx(16.0, abs=TOLERANCE)


def test_lub_keeps_guard_ring_hole(run):
    result = run("lub_ring")
    assert result.code == 0
    assert result.number("lub_max_um") == pytest.approx(14.0, abs=TOLERANCE)


def test_lub_without_tie_breaks(run):
    result = run("lub_no_tie")
    assert result.code == 1
    assert result.none("lub_max_um")
    assert result.breaks and result.breaks[0].startswith("LU.b broken: ")


def test_lub_without_nplus_says_so(run):
    result = run("m2_026")
    assert result.none("lub_max_um")
    assert "lub_worst_x_um" not in result.figures


# Wide-line spacing on Metal2

@pytest.mark.parametrize("name, space, code", [("m2_026", 0.26, 0), ("m2_022", 0.22, 1)])
def test_metal2_wide_space(run, name, space, code):
    result = run(name)
    assert result.code == code
    assert result.number("metal2_wide_space_min_um") == pytest.approx(space, abs=TOLERANCE)
    assert int(result.figures["metal2_wide_violations"]) == code
    assert result.none("metal2_wide10_space_min_um")


def test_metal2_break_names_rule_and_place(run):
    result = run("m2_022")
    assert len(result.breaks) == 1
    assert result.breaks[0].startswith("M2.e broken: space 0.220 um")
    x, y = place_of(result.breaks[0])
    assert x == pytest.approx(1.0, abs=0.01) and y == pytest.approx(0.61, abs=0.01)


def test_narrow_metal2_is_not_wide(run):
    result = run("m2_narrow")
    assert result.code == 0
    assert result.figures["metal2_wide_space_min_um"] == "none (no Metal2 line wider than 0.39 um)"
    assert int(result.figures["metal2_wide_violations"]) == 0


@pytest.mark.parametrize("name, counted", [("m2_run09", False), ("m2_run11", True)])
def test_run_length_limit(run, name, counted):
    result = run(name)
    if counted:
        assert result.code == 1
        assert result.number("metal2_wide_space_min_um") == pytest.approx(0.22, abs=TOLERANCE)
    else:
        assert result.code == 0
        assert result.none("metal2_wide_space_min_um")
        assert "run above 1 um" in result.figures["metal2_wide_space_min_um"]


@pytest.mark.parametrize("name", ["m2_030_025", "m2_025_030"])
def test_smallest_space_in_either_order(run, name):
    result = run(name)
    assert result.code == 0
    assert result.number("metal2_wide_space_min_um") == pytest.approx(0.25, abs=TOLERANCE)


# Width classes and layers

def test_width_class_of_metal1(run):
    result = run("metal1_035")
    assert result.code == 1
    assert result.number("metal1_wide_space_min_um") == pytest.approx(0.21, abs=TOLERANCE)
    assert [line.split()[0] for line in result.breaks] == ["M1.e"]
    assert result.none("metal2_wide_space_min_um")


def test_width_class_of_metal2(run):
    result = run("metal2_035")
    assert result.code == 0
    assert result.none("metal2_wide_space_min_um")
    assert result.none("metal1_wide_space_min_um")


@pytest.mark.parametrize("layer, prefix, rule, space", [
    ("Metal1", "metal1", "M1.e", 0.20),
    ("Metal2", "metal2", "M2.e", 0.20),
    ("Metal3", "metal3", "M3.e", 0.20),
    ("Metal4", "metal4", "M4.e", 0.20),
    ("Metal5", "metal5", "M5.e", 0.20),
    ("TopMetal2", "topmetal2", "TM2.bR", 4.0),
])
def test_each_layer_alone(run, layer, prefix, rule, space):
    result = run(f"only_{layer.lower()}")
    assert result.code == 1
    assert result.number(f"{prefix}_wide_space_min_um") == pytest.approx(space, abs=TOLERANCE)
    assert int(result.figures[f"{prefix}_wide_violations"]) == 1
    assert [line.split()[0] for line in result.breaks] == [rule]
    for other in WIDE_PREFIXES:
        if other != f"{prefix}_wide":
            assert result.none(f"{other}_space_min_um"), other
            assert int(result.figures[f"{other}_violations"]) == 0


@pytest.mark.parametrize("name, wide10, code", [
    ("m2_wide10_05", 0.5, 1),
    ("m2_wide10_07", 0.7, 0),
    ("m2_wide10_run9", None, 0),
    ("m2_width95", None, 0),
])
def test_metal2_ten_micron_class(run, name, wide10, code):
    result = run(name)
    assert result.code == code
    assert int(result.figures["metal2_wide_violations"]) == 0
    if wide10 is None:
        assert result.none("metal2_wide10_space_min_um")
        assert result.number("metal2_wide_space_min_um") == pytest.approx(0.5, abs=TOLERANCE)
    else:
        assert result.number("metal2_wide10_space_min_um") == pytest.approx(wide10, abs=TOLERANCE)
        assert result.number("metal2_wide_space_min_um") == pytest.approx(wide10, abs=TOLERANCE)
    assert int(result.figures["metal2_wide10_violations"]) == code
    assert [line.split()[0] for line in result.breaks] == ["M2.f"] * code


@pytest.mark.parametrize("name, space, code", [
    ("tm2_55", 5.5, 0),
    ("tm2_40", 4.0, 1),
    ("tm2_narrow", None, 0),
    ("tm2_run45", None, 0),
    ("tm2_ind", None, 0),
])
def test_topmetal2(run, name, space, code):
    result = run(name)
    assert result.code == code
    if space is None:
        assert result.none("topmetal2_wide_space_min_um")
    else:
        assert result.number("topmetal2_wide_space_min_um") == pytest.approx(space, abs=TOLERANCE)
    assert int(result.figures["topmetal2_wide_violations"]) == code


# Bad inputs

@pytest.mark.parametrize("name", ["missing", "garbage", "empty", "truncated", "no_cells", "two_tops"])
def test_bad_input_fails(run, name):
    result = run(name)
    assert result.code == 2
    assert "kitrules: error:" in result.stderr
    assert "violations" not in result.figures


def test_top_cell_option(run):
    assert run("two_tops", "--top", "second").code == 0
    assert run("two_tops", "--top", "absent").code == 2
