"""Tests of the crossings run's worst-figure table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

import run  # noqa: E402


def verdict(corner, name, value, limits, verdict="met"):
    return f"{corner:14s} row {name}, {verdict} on the schematic: {value} mV ({limits}) at {corner} refpos=1"


def worst_of(table, name):
    lines = table.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 5]]


@pytest.mark.parametrize("order", [1, -1])
def test_upper_bound_takes_the_largest(order):
    rows = [verdict("a", "step", 40.0, "at most 200"), verdict("b", "step", 60.0, "at most 200")][::order]
    assert worst_of(run.worst_table(rows), "step")[1:3] == ["60 mV", "b"]


@pytest.mark.parametrize("order", [1, -1])
def test_lower_bound_takes_the_smallest(order):
    rows = [verdict("a", "pm", 55.0, "at least 45"), verdict("b", "pm", 70.0, "at least 45")][::order]
    assert worst_of(run.worst_table(rows), "pm")[1:3] == ["55 mV", "a"]


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_takes_the_farthest_from_zero(order):
    rows = [verdict("a", "err", 4.0, "at least -15, at most 15"),
            verdict("b", "err", -9.0, "at least -15, at most 15")][::order]
    assert worst_of(run.worst_table(rows), "err")[1:3] == ["-9 mV", "b"]


def test_missed_corners_are_listed():
    rows = [verdict("a", "os", 177.0, "at most 100", "missed"), verdict("b", "os", 20.0, "at most 100"),
            verdict("c", "os", 120.0, "at most 100", "missed")]
    assert worst_of(run.worst_table(rows), "os")[3] == "a, c"


def test_garbled_verdict_fails():
    with pytest.raises(ValueError):
        run.worst_table(["tt row pm, met on the schematic: n/a deg"])
