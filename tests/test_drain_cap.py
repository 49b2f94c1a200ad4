"""Drain capacitance bench tests on a stub with known capacitors"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools" / "gmid"))

import gmid  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STUB = {"vdd": 3.3, "stub_cdn1": 100e-15, "stub_cdn2": 110e-15, "stub_cdp1": 50e-15,
        "stub_cdp2": 48e-15, "stub_couple": 5e-15, "stub_ldn1": 1e6}


def run_deck(params, tmp_path):
    """Run benches/drain_cap.sp with the stub in place of the cells; return its figures."""
    deck = (ROOT / "benches" / "drain_cap.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.startswith(".include cells/")]
    header = [".temp 27", f".include {CASES / 'stub_drain_cap.spice'}"]
    text = "\n".join([deck[0]] + header + body)
    extra = "".join(f".param {name}={value}\n" for name, value in params.items())
    text = re.sub(r"^\.end\s*$", extra + ".end", text, flags=re.MULTILINE)
    run = tmp_path / "run.sp"
    run.write_text(text + "\n")

    # run ngspice as the gm/ID builder does
    environment, spiceinit = gmid.ngspice_environment()
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    print(f"running drain_cap on the stub with {params}")
    gmid.run_ngspice("ngspice", run, tmp_path / "unused", tmp_path, environment)

    figures = {}
    for line in (tmp_path / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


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
