#!/usr/bin/env python3
"""The sign-off's row table, from a run's report, for the README and the datasheet

Each row of the configuration and of the limits file it includes gets its limit, the
worst figure that the sign-off printed, where, and its status. A row that the report
gives no figure for (runs without a value) is printed as open with the report's reason.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

WORST = re.compile(r"^([-+0-9.eE]+) (\S+) \(([^)]*)\) at ([^;]*)")


class RowTableError(Exception):
    pass


def rows_of(root, name):
    """Every [[spec]] row of the configuration and its includes, by name, and the project's own."""
    config_path = Path(root) / "signoff" / f"{name}.toml"
    if not config_path.is_file():
        raise RowTableError(f"no configuration {config_path}")
    config = tomllib.loads(config_path.read_text())
    rows = {}
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        for row in tomllib.loads((Path(root) / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    own = set()
    for row in config.get("spec", []):
        rows[row["name"]] = row
        own.add(row["name"])
    return rows, own


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f">= {row['min']} {unit}".strip()
    if "max" in row:
        return f"<= {row['max']} {unit}".strip()
    raise RowTableError(f"row {row['name']} has no limit")


def table(root, name):
    """(row label, figure, limit, worst, where, status) for each item of the report's spec check."""
    rows, own = rows_of(root, name)
    report_path = Path(root) / "build" / "signoff" / name / "report.json"
    if not report_path.is_file():
        raise RowTableError(f"no report {report_path}")
    report = json.loads(report_path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise RowTableError(f"{report_path} has no spec check") from None
    lines = []
    for item in items:
        row = rows.get(item["name"])
        if row is None:
            raise RowTableError(f"the report's row {item['name']} is in no configuration")
        match = WORST.match(item["text"])
        if item["status"] == "pass":
            if not match:
                raise RowTableError(f"row {item['name']}: unparsed figure {item['text']!r}")
            worst, where, status = f"{float(match.group(1)):.4g} {match.group(2)}", match.group(4), "met"
        elif match:
            worst, where, status = f"{float(match.group(1)):.4g} {match.group(2)}", match.group(4), "missed"
        else:
            reason = item["text"].split(",")[0]
            worst, where, status = "-", reason, "open"
        if row.get("stretch"):
            status += " (stretch)"
        label = item["name"] + (" (own)" if item["name"] in own else "")
        lines.append((label, row["figure"], limit_text(row), worst, where, status))
    if not lines:
        raise RowTableError(f"{report_path} lists no row")
    return lines


def markdown(lines):
    out = ["| row | figure | limit | worst | where | status |", "|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Where", "     - Status"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="the project's root of the run, with build/signoff/NAME/report.json")
    parser.add_argument("name", help="the configuration's name, as signoff/NAME.toml")
    parser.add_argument("--rst", action="store_true", help="an RST list-table instead of Markdown")
    args = parser.parse_args(argv)
    try:
        lines = table(args.root, args.name)
    except (RowTableError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"rowtable: {error}", file=sys.stderr)
        return 1
    print(rst(lines) if args.rst else markdown(lines), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
