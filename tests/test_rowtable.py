"""Tests of the row table that the README and the datasheet take from a sign-off report"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools" / "rowtable"))

import rowtable  # noqa: E402

LIMITS = """
[[spec]]
name = "tracking"
figure = "track.err_mv"
min = -15
max = 15
unit = "mV"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[spec]]
name = "gain"
figure = "loop.gain_margin_db"
min = 10
unit = "dB"
"""


def project(tmp_path, items, config=CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(config)
    report = tmp_path / "build" / "signoff" / "demo"
    report.mkdir(parents=True)
    (report / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return tmp_path


def test_a_met_row_and_an_open_row(tmp_path):
    root = project(tmp_path, [
        {"name": "tracking", "status": "pass", "text": "8.662 mV (at least -15, at most 15) at ff_hot refpos=1; 10 values"},
        {"name": "gain", "status": "error", "text": "1 of 20 runs gave no value: at ss_cold, ngspice: Error"},
    ])
    lines = rowtable.table(root, "demo")
    assert lines[0] == ("tracking", "track.err_mv", "-15 to 15 mV", "8.662 mV", "ff_hot refpos=1", "met")
    assert lines[1] == ("gain (own)", "loop.gain_margin_db", ">= 10 dB", "-", "1 of 20 runs gave no value: at ss_cold",
                        "open")


def test_a_missed_row_keeps_its_figure(tmp_path):
    root = project(tmp_path, [{"name": "gain", "status": "fail", "text": "8.1 dB (at least 10) at ff_cold"}])
    assert rowtable.table(root, "demo")[0][3:] == ("8.1 dB", "ff_cold", "missed")


def test_markdown_and_rst_hold_every_cell(tmp_path):
    line = ("gain (own)", "loop.gain_margin_db", ">= 10 dB", "13.1 dB", "ss_cold", "met")
    assert "| gain (own) | loop.gain_margin_db | >= 10 dB | 13.1 dB | ss_cold | met |" in rowtable.markdown([line])
    text = rowtable.rst([line])
    assert "   * - gain (own)" in text and "     - 13.1 dB" in text and text.count("     - ") == 10


def test_a_garbled_figure_fails(tmp_path):
    root = project(tmp_path, [{"name": "gain", "status": "pass", "text": "about thirteen dB"}])
    with pytest.raises(rowtable.RowTableError):
        rowtable.table(root, "demo")


def test_a_row_of_no_configuration_fails(tmp_path):
    root = project(tmp_path, [{"name": "ghost", "status": "pass", "text": "1 dB (at least 0) at tt"}])
    with pytest.raises(rowtable.RowTableError):
        rowtable.table(root, "demo")


def test_a_missing_report_or_configuration_fails(tmp_path):
    assert rowtable.main([str(tmp_path), "nokit"]) == 1
    root = project(tmp_path, [])
    (root / "build" / "signoff" / "demo" / "report.json").unlink()
    assert rowtable.main([str(root), "demo"]) == 1


def test_an_empty_report_fails(tmp_path):
    root = project(tmp_path, [])
    assert rowtable.main([str(root), "demo"]) == 1
