#!/usr/bin/env python3
"""gm/ID tables for the SG13G2 hv devices."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "lengths_um": (0.45, 1.0, 2.0, 4.0, 10.0), "polarity": 1},
    "pmos": {"model": "sg13_hv_pmos", "lengths_um": (0.40, 1.0, 2.0, 4.0, 10.0), "polarity": -1},
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40, 27, 125)
WIDTH_UM = 10.0
VDS = 1.65
VGS_STEP = 0.01
VGS_POINTS = 331
# PSP reports cgg without the overlaps, so the table's cgg adds cgsol, cgdol and the gate-bulk
# overlap parameter to give the total gate capacitance that an AC run sees
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov")
COLUMNS = ("corner", "temp_c", "l_um", "vgs", "id", "gm", "gds", "cgg",
           "gm_id", "id_w", "gm_gds", "ft")
SWEEP_NAME = "v-sweep"
DEFAULT_DIR = Path(__file__).resolve().parents[2] / "build" / "gmid"


class GmidError(Exception):
    pass


def vgs_grid():
    return np.round(np.arange(VGS_POINTS) * VGS_STEP, 6)


def device_name(device, index):
    return f"@n.xm{index + 1}.n{DEVICES[device]['model']}"


def vector_names(device):
    names = []
    for index in range(len(DEVICES[device]["lengths_um"])):
        for quantity in QUANTITIES:
            names.append(f"{device_name(device, index)}[{quantity}]")
    return names


def deck_text(device, corner, temp_c, output_name):
    spec = DEVICES[device]
    sign = spec["polarity"]
    vectors = " ".join(vector_names(device))
    lines = [
        f"* gm/ID sweep {spec['model']} {corner} {temp_c} C",
        f".lib cornerMOShv.lib mos_{corner}",
        ".option method=gear reltol=1e-4",
        f".temp {temp_c}",
    ]

    # Source and bulk at ground, so the pmos runs on negative gate and drain voltages
    for index, length in enumerate(spec["lengths_um"]):
        lines.append(f"xm{index + 1} d g 0 0 {spec['model']} w={WIDTH_UM:g}u l={length:g}u")
    lines += [
        f"vd d 0 {sign * VDS:g}",
        "vg g 0 0",
        f".save {vectors}",
        ".control",
        f"dc vg 0 {sign * VGS_STEP * (VGS_POINTS - 1):g} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {output_name} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text, names, sweep):
    """Parse wrdata text into a dict of arrays, checking every line and the sweep."""
    lines = text.splitlines()
    if not lines:
        raise GmidError("ngspice output is empty")

    # Check the header
    header = lines[0].split()
    expected = [SWEEP_NAME] + list(names)
    if header != expected:
        raise GmidError(f"unexpected header in ngspice output: {lines[0].strip()!r}")

    # Read every row strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise GmidError(f"line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise GmidError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)

    # Compare the sweep with the grid to catch a truncated run
    if len(rows) != len(sweep):
        raise GmidError(f"ngspice output has {len(rows)} rows, expected {len(sweep)}")
    data = np.array(rows)
    if np.max(np.abs(np.abs(data[:, 0]) - sweep)) > 1e-6:
        raise GmidError("sweep values in ngspice output do not match the VGS grid")
    return {name: data[:, column] for column, name in enumerate(expected)}


def compute(vgs, ids, gm, gds, cgg, width_um):
    """Derive gm/ID, ID/W, gm/gds and fT from magnitudes of the device's own values."""
    ids, gm, gds, cgg = (np.abs(np.asarray(x, dtype=float)) for x in (ids, gm, gds, cgg))
    if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise GmidError("zero drain current, gds or gate capacitance in the sweep")

    # Reject a gm that disagrees with the slope of ID, which means a wrong vector
    slope = np.gradient(ids, vgs)
    conducting = ids > 1e-3 * ids.max()
    error = np.median(np.abs(slope[conducting] - gm[conducting]) / gm[conducting])
    if error > 0.05:
        raise GmidError(f"gm differs from dID/dVGS by {100 * error:.1f} % (median)")

    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id": ids,
        "gm": gm,
        "gds": gds,
        "cgg": cgg,
        "gm_id": gm / ids,
        "id_w": ids / width_um,
        "gm_gds": gm / gds,
        "ft": gm / (2 * math.pi * cgg),
    }


def sweep_records(text, device, corner, temp_c, sweep=None):
    """Turn one ngspice output into table rows, one per length and VGS point."""
    if sweep is None:
        sweep = vgs_grid()
    data = parse_wrdata(text, vector_names(device), sweep)
    records = []
    for index, length in enumerate(DEVICES[device]["lengths_um"]):
        vector = {q: data[f"{device_name(device, index)}[{q}]"] for q in QUANTITIES}
        cgg = vector["cgg"] + vector["cgsol"] + vector["cgdol"] + vector["lp_cgbov"]
        values = compute(sweep, vector["ids"], vector["gm"], vector["gds"], cgg, WIDTH_UM)
        for point in range(len(sweep)):
            records.append((corner, temp_c, length) + tuple(values[c][point] for c in COLUMNS[3:]))
    return records


def read_sweep_output(path, device, corner, temp_c, sweep=None):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice output {path} is missing")
    return sweep_records(path.read_text(), device, corner, temp_c, sweep)


def format_record(record):
    corner, temp_c, length = record[:3]
    numbers = [f"{record[3]:.3f}"] + [f"{value:.6e}" for value in record[4:]]
    return ",".join([corner, str(temp_c), f"{length:g}"] + numbers)


def write_table(path, records):
    """Write the CSV through a temporary file so a failed build leaves no partial table."""
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for record in records:
            handle.write(format_record(record) + "\n")
    os.replace(temporary, path)


def ngspice_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise GmidError(f"kit .spiceinit not found at {spiceinit}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return environment, spiceinit


def run_ngspice(ngspice, deck, output, workdir, environment):
    # Remove the old output first so that a silent failure cannot reuse it
    if output.exists():
        output.unlink()
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with {result.returncode} on {deck} (log {log})")
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            raise GmidError(f"ngspice reported {line.strip()!r} on {deck} (log {log})")


def build(out_dir, ngspice="ngspice"):
    out_dir = Path(out_dir)
    executable = shutil.which(ngspice)
    if executable is None:
        raise GmidError(f"ngspice not found ({ngspice!r})")
    environment, spiceinit = ngspice_environment()

    # Prepare the run folder with the kit's init and one thread
    workdir = out_dir / "runs"
    workdir.mkdir(parents=True, exist_ok=True)
    init_text = spiceinit.read_text() + "\nset num_threads=1\n"
    (workdir / ".spiceinit").write_text(init_text)

    # Sweep everything before writing, so a failed run leaves the old tables alone
    start = time.monotonic()
    tables = {}
    for device, spec in DEVICES.items():
        records = []
        for corner in CORNERS:
            for temp_c in TEMPERATURES_C:
                stem = f"{spec['model']}_{corner}_{temp_c}"
                deck = workdir / f"{stem}.cir"
                output = workdir / f"{stem}.txt"
                deck.write_text(deck_text(device, corner, temp_c, output.name))
                run_ngspice(executable, deck, output, workdir, environment)
                records += read_sweep_output(output, device, corner, temp_c)
                print(f"swept {spec['model']} {corner} {temp_c} C", flush=True)
        tables[device] = records

    for device, records in tables.items():
        table = table_path(out_dir, device)
        write_table(table, records)
        print(f"wrote {table} ({len(records)} rows)", flush=True)
    print(f"build took {time.monotonic() - start:.1f} s", flush=True)


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table {path} is missing (run make gmid)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(COLUMNS):
        raise GmidError(f"table {path} has no valid header")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{path} line {number}: {len(fields)} fields")
        try:
            key = (fields[0], int(fields[1]), float(fields[2]))
            values = [float(field) for field in fields[3:]]
        except ValueError as error:
            raise GmidError(f"{path} line {number}: {error}") from None
        table.setdefault(key, []).append(values)
    return {key: np.array(rows) for key, rows in table.items()}


def monotonic_branch(curve):
    """Return row indices from strong inversion toward the gm/ID peak, gm/ID rising."""
    gm_id = curve[:, COLUMNS.index("gm_id") - 3]
    id_w = curve[:, COLUMNS.index("id_w") - 3]
    indices = [len(gm_id) - 1]
    for index in range(len(gm_id) - 2, -1, -1):
        if gm_id[index] <= gm_id[indices[-1]] or id_w[index] >= id_w[indices[-1]]:
            break
        indices.append(index)
    return np.array(indices)


def lookup(table, corner, temp_c, length_um, gm_id=None, id_w=None):
    if (gm_id is None) == (id_w is None):
        raise GmidError("give exactly one of gm_id and id_w")
    key = (corner, int(temp_c), float(length_um))
    if key not in table:
        raise GmidError(f"no curve for corner {corner}, {temp_c} C, L {length_um} um")
    branch = table[key][monotonic_branch(table[key])]
    column = {name: branch[:, COLUMNS.index(name) - 3] for name in COLUMNS[3:]}

    # Interpolate ID/W on a log scale, the rest linearly
    if gm_id is not None:
        target = float(gm_id)
        axis = column["gm_id"]
        if not axis[0] <= target <= axis[-1]:
            raise GmidError(f"gm/ID {target:g} is outside the table range "
                            f"{axis[0]:.4g} to {axis[-1]:.4g} 1/V")
    else:
        if not float(id_w) > 0:
            raise GmidError("ID/W must be positive")
        target = -math.log(float(id_w))
        axis = -np.log(column["id_w"])
        if not axis[0] <= target <= axis[-1]:
            raise GmidError(f"ID/W {float(id_w):g} is outside the table range "
                            f"{column['id_w'][-1]:.4g} to {column['id_w'][0]:.4g} A/um")
    return {
        "gm_id": float(np.interp(target, axis, column["gm_id"])),
        "id_w": float(np.exp(np.interp(target, axis, np.log(column["id_w"])))),
        "gm_gds": float(np.interp(target, axis, column["gm_gds"])),
        "ft": float(np.interp(target, axis, column["ft"])),
        "vgs": float(np.interp(target, axis, column["vgs"])),
    }


def table_path(out_dir, device):
    return Path(out_dir) / f"{DEVICES[device]['model']}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="sweep the devices and write the tables")
    build_parser.add_argument("--out", default=DEFAULT_DIR)
    build_parser.add_argument("--ngspice", default="ngspice")

    lookup_parser = commands.add_parser("lookup", help="interpolate one operating point")
    lookup_parser.add_argument("--device", choices=sorted(DEVICES), required=True)
    lookup_parser.add_argument("--corner", choices=CORNERS, default="tt")
    lookup_parser.add_argument("--temp", type=int, default=27)
    lookup_parser.add_argument("--l", type=float, required=True, help="channel length in um")
    target = lookup_parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    target.add_argument("--id-w", type=float, help="ID/W in A/um")
    lookup_parser.add_argument("--table-dir", default=DEFAULT_DIR)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.out, arguments.ngspice)
        else:
            table = load_table(table_path(arguments.table_dir, arguments.device))
            result = lookup(table, arguments.corner, arguments.temp, arguments.l,
                            gm_id=arguments.gm_id, id_w=arguments.id_w)
            for name, value in result.items():
                print(f"{name} = {value:.4g}")
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
