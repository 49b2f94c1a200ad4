#!/usr/bin/env python3
"""Sign-off run tree for the plot tests"""

import argparse
import shutil
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
CORNERS = {"tt": 3.3, "ss_cold": 2.4, "ss_hot": 2.4, "ff_cold": 3.6, "ff_hot": 3.6}

# known curves
GM_US = 40.0
LOOP_DC_DB = 90.0
LOOP_POLES_HZ = (100.0, 20e6)
CLOAD_GAIN_DB = -20.0
PSRR_DC_DB = 45.0
START_OVERSHOOT_MV = 20.0
NOLOAD_OVERSHOOT_MV = 500.0
WORST_OVERSHOOT_MV = 150.0
STEP_DIP_MV = 30.0
STEP_PEAK_MV = 40.0
RECOVER_OVERSHOOT_MV = 30.0
WORST_RECOVER_MV = 80.0


def folder_name(corner, **params):
    return "_".join([corner] + [f"{key}_{value:g}" for key, value in sorted(params.items())])


def write_wrdata(path, names, columns):
    rows = [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + "  ".join(names) + "\n" + "\n".join(rows) + "\n")


def run_folder(root, bench, corner, **params):
    folder = root / "spec" / bench / folder_name(corner, **params)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def refpos_vref(vdd, refpos):
    return 0.4 + refpos * (vdd - 0.8)


def make_gm(root, corner):
    for vdd in (2.4, 3.6):
        sweep = 0.4 + (vdd - 0.8) * np.arange(31) / 30
        gm = 1e-6 * GM_US * (1 + 0.05 * np.cos(np.pi * np.arange(31) / 30))
        write_wrdata(run_folder(root, "gm", corner, vdd=vdd) / "gm.txt", ("v-sweep", "gmt"), (sweep, gm))


def make_loop(root, corner):
    frequency = np.logspace(1, 9, 321)
    gain = 10 ** (LOOP_DC_DB / 20) / np.prod([1 + 1j * frequency / pole for pole in LOOP_POLES_HZ], axis=0)
    for iload in (0, 1e-4, 1e-3, 5e-3):
        for refpos in (0, 1):
            # the same run written out with its default cload, and a 100 pF run that must not be drawn
            for params, offset_db in (({}, 0.0), ({"cload": 0}, 0.0), ({"cload": 1e-10}, CLOAD_GAIN_DB)):
                folder = run_folder(root, "loop", corner, iload=iload, refpos=refpos, **params)
                write_wrdata(folder / "loop.txt", ("frequency", "tdb", "tph"),
                             (frequency, 20 * np.log10(np.abs(gain)) + offset_db,
                              np.degrees(np.unwrap(np.angle(gain)))))


def make_psrr(root, corner):
    frequency = np.logspace(2, 8, 121)
    rejection = PSRR_DC_DB - 10 * np.log10(1 + (frequency / 10e3) ** 2)
    for refpos in (0, 1):
        folder = run_folder(root, "psrr", corner, refpos=refpos)
        write_wrdata(folder / "psrr.txt", ("frequency", "rejection"), (frequency, rejection))


def make_start(root, corner, worst):
    vdd = CORNERS[corner]
    time = 30e-6 * np.arange(3001) / 3000
    vin = vdd * np.minimum(time / 10e-6, 1)
    for refpos in (0, 1):
        vref = np.full_like(time, refpos_vref(vdd, refpos))
        for params, overshoot_mv in (({}, START_OVERSHOOT_MV), ({"loaded": 0}, NOLOAD_OVERSHOOT_MV),
                                     ({"cload": 1e-10}, NOLOAD_OVERSHOOT_MV)):
            if not params and (corner, refpos) == worst:
                overshoot_mv = WORST_OVERSHOOT_MV
            folder = run_folder(root, "start", corner, refpos=refpos, **params)
            write_wrdata(folder / "start.txt", ("time", "vin", "vref", "vout"),
                         (time, vin, vref, np.minimum(vin, vref)))
            (folder / "run.log").write_text(f"bias_ua = 2.9\nsettle_mv = 1.8\n"
                                            f"overshoot_mv = {overshoot_mv:.10e}\n")


def make_step(root, corner):
    vdd = CORNERS[corner]
    time = 40e-6 * np.arange(4001) / 4000
    load = np.interp(time, (0, 10e-6, 11e-6, 30e-6, 31e-6, 130e-6), (1e-4, 1e-4, 5e-3, 5e-3, 0, 0))
    dip = np.maximum(0, 1 - np.abs(time - 10.5e-6) / 0.5e-6)
    peak = np.maximum(0, 1 - np.abs(time - 31e-6) / 0.5e-6)
    for refpos in (0, 1):
        vout = refpos_vref(vdd, refpos) - 1e-3 * STEP_DIP_MV * dip + 1e-3 * STEP_PEAK_MV * peak
        for params in ({}, {"cload": 1e-10}):
            folder = run_folder(root, "step", corner, refpos=refpos, **params)
            write_wrdata(folder / "step.txt", ("time", "vout", "iload"), (time, vout, load))


def make_recover(root, corner, worst):
    vdd = CORNERS[corner]
    time = 25e-6 + 20e-6 * np.arange(2001) / 2000
    vin = np.interp(time, (0, 31e-6, 32e-6, 1), (vdd - 0.6, vdd - 0.6, vdd, vdd))
    vref = np.full_like(time, refpos_vref(vdd, 1))
    for iload in (0, 1e-3, 5e-3):
        overshoot_mv = WORST_RECOVER_MV if (corner, iload) == worst else RECOVER_OVERSHOOT_MV
        bump = 1e-3 * overshoot_mv * np.maximum(0, 1 - np.abs(time - 32.5e-6) / 0.5e-6)
        folder = run_folder(root, "recover", corner, iload=iload, refpos=1)
        write_wrdata(folder / "recover.txt", ("time", "vin", "vref", "vout"),
                     (time, vin, vref, np.minimum(vin - 0.2, vref) + bump))
        (folder / "run.log").write_text(f"dip_mv = 200\nsettle_mv = 1.0\n"
                                        f"overshoot_mv = {overshoot_mv:.10e}\n")


def make_run(root, worst=("ss_hot", 0), model=True, worst_recover=("ff_hot", 0)):
    """Write a run tree with every folder that the plots read, the start-up overshoot
    largest at worst (corner, refpos) and the recovery overshoot at worst_recover
    (corner, load)."""
    root = Path(root)
    for corner in CORNERS:
        make_gm(root, corner)
        make_loop(root, corner)
        make_psrr(root, corner)
        make_start(root, corner, worst)
        make_step(root, corner)
        make_recover(root, corner, worst_recover)
    if model:
        folder = run_folder(root, "model", "tt")
        shutil.copy(CASES / "plots_noise.txt", folder / "noise.txt")
    return root


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--worst", default="ss_hot:0", help="CORNER:REFPOS with the largest overshoot")
    parser.add_argument("--no-model", action="store_true")
    arguments = parser.parse_args()
    corner, refpos = arguments.worst.split(":")
    make_run(arguments.out, (corner, int(refpos)), model=not arguments.no_model)
    print(f"plots_make_run: wrote {arguments.out}")


if __name__ == "__main__":
    main()
