#!/usr/bin/env python3
"""protrack crossings run"""

import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "crossings/crossings.toml"
BENCHES = ["gm", "loop", "psrr", "step", "start", "recover", "vramp", "slowstart", "track", "dropout", "iq",
           "shift", "shutdown", "dvdd", "enable"]
OUT = Path("build/crossings")


def corner_names(config):
    text = Path(config).read_text()
    return re.findall(r'^\[\[corner\]\]\nname = "([^"]+)"', text, re.MULTILINE)


VERDICT = re.compile(r"^(\S+)\s+row (\S+), (met|missed) on the \w+: ([-+0-9.e]+) (\S+) \(([^)]*)\) at (\S+)")


def worst_table(rows):
    """One line per row: its worst figure over the crossings, where, and the corners that missed."""
    worst = {}
    missed = {}
    for row in rows:
        match = VERDICT.match(row)
        if not match:
            raise ValueError(f"crossings: unparsed verdict {row!r}")
        corner, name, verdict, value, unit, limits, _ = match.groups()
        value = float(value)

        # lower bounds fail low, upper bounds high, two-sided rows by distance from zero
        if "at least" in limits and "at most" in limits:
            badness = abs(value)
        elif "at least" in limits:
            badness = -value
        else:
            badness = value
        if name not in worst or badness > worst[name][0]:
            worst[name] = (badness, value, unit, limits, corner)
        if verdict == "missed":
            missed.setdefault(name, []).append(corner)

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - At", "     - Corners missed"]
    for name, (_, value, unit, limits, corner) in worst.items():
        lines += [f"   * - {name}", f"     - {limits}", f"     - {value:.4g} {unit}", f"     - {corner}",
                  f"     - {', '.join(missed.get(name, [])) or 'none'}"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = corner_names(CONFIG)
    if not corners:
        sys.exit(f"crossings: no corner found in {CONFIG}")

    failures = []
    rows = []
    for corner in corners:
        for bench in BENCHES:
            start = time.time()
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
            result = subprocess.run(command, capture_output=True, text=True)
            log = OUT / f"{bench}_{corner}.txt"
            log.write_text(result.stdout + result.stderr)

            # keep every row verdict; signoff sim exits 1 on a missed row, so a run
            # failed where it printed no verdict or a row has none of met or missed
            verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
            judged = [line for line in verdicts if ", met on " in line or ", missed on " in line]
            print(f"crossings: {bench} at {corner}, {len(verdicts)} rows, {time.time() - start:.0f} s", flush=True)
            if result.returncode not in (0, 1) or not verdicts:
                failures.append(f"{bench} at {corner}: exit {result.returncode}, see {log}")
            failures.extend(f"{corner}: {line}" for line in verdicts if line not in judged)
            rows.extend(f"{corner:14s} {line}" for line in judged)

    table = OUT / "table.rst"
    table.write_text(worst_table(rows))
    summary = OUT / "summary.txt"
    summary.write_text("\n".join(rows + ["", "runs that failed:"] + (failures or ["none"])) + "\n")
    missed = [row for row in rows if ", missed" in row and "_stretch" not in row]
    print(f"crossings: {len(rows)} row verdicts, {len(missed)} binding misses, {len(failures)} failed runs")
    for row in missed:
        print("  " + row)
    for failure in failures:
        print("  failed: " + failure)
    print(f"crossings: summary in {summary}, worst figures in {table}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
