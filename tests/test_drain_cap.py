"""Drain capacitance bench tests on a stub with known capacitors"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_runner  # noqa: E402

STUB = {"vdd": 3.3, "stub_cdn1": 100e-15, "stub_cdn2": 110e-15, "stub_cdp1": 50e-15,
        "stub_cdp2": 48e-15, "stub_couple": 5e-15, "stub_ldn1": 1e6}


def run_deck(params, tmp_path):
    """Run benches/drain_cap.sp with the stub in place of the cells; return its figures."""
    return bench_runner.run_bench("drain_cap", "stub_drain_cap.spice", params, tmp_path, ".temp 27")


def test_totals_include_the_coupling(tmp_path):
    figures = run_deck(STUB, tmp_path)
    assert figures["dn1_ff"] == pytest.approx(105, rel=1e-3)
    assert figures["dn2_ff"] == pytest.approx(115, rel=1e-3)
    assert figures["dp1_ff"] == pytest.approx(55, rel=1e-3)
    assert figures["dp2_ff"] == pytest.approx(53, rel=1e-3)


def test_mismatch_against_the_smaller_drain(tmp_path):
    figures = run_deck(STUB, tmp_path)
    assert figures["dn_mismatch_pct"] == pytest.approx(100 * 10 / 105, rel=1e-3)
    assert figures["dp_mismatch_pct"] == pytest.approx(100 * 2 / 53, rel=1e-3)


def test_no_mismatch_from_an_inductive_drain(tmp_path):
    figures = run_deck(dict(STUB, stub_ldn1=1e-3), tmp_path)
    assert figures["dn1_ff"] < 0
    assert "dn_mismatch_pct" not in figures
    assert "dp_mismatch_pct" not in figures
