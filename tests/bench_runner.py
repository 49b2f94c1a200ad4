"""Run a bench deck on a stub in place of the cells"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools" / "gmid"))

import gmid  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(bench, stub, params, tmp_path, header):
    """Run benches/BENCH.sp with the stub and header in place of the cells; return its figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.startswith(".include cells/")]
    text = "\n".join([deck[0], header, f".include {CASES / stub}"] + body)
    extra = "".join(f".param {name}={value}\n" for name, value in params.items())
    text = re.sub(r"^\.end\s*$", extra + ".end", text, flags=re.MULTILINE)
    run = tmp_path / "run.sp"
    run.write_text(text + "\n")

    # run it as the gm/ID builder runs ngspice, on the kit's own .spiceinit
    environment, spiceinit = gmid.ngspice_environment()
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    print(f"running {bench} on {stub}")
    try:
        gmid.run_ngspice("ngspice", run, tmp_path / "unused", tmp_path, environment)
    except gmid.GmidError as error:
        raise RuntimeError(f"{bench}: {error}") from error

    figures = {}
    for line in (tmp_path / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
