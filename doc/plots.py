#!/usr/bin/env python3
"""protrack datasheet plots"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "protrack.limits.toml"

# deck parameters that a run folder's name leaves out when they keep their default
DEFAULTS = {
    "gm": {},
    "loop": {"refpos": 0.5, "iload": 1e-3, "cload": 0.0},
    "psrr": {"refpos": 0.5, "iload": 1e-3},
    "start": {"refpos": 0.5, "loaded": 1.0, "cload": 0.0},
    "step": {"refpos": 0.5, "cload": 0.0},
    "recover": {"refpos": 1.0, "iload": 1e-3},
    "model": {},
}

# data file, its columns and the first and last value of its first column
FILES = {
    "gm": ("gm.txt", ("v-sweep", "gmt"), None),
    "loop": ("loop.txt", ("frequency", "tdb", "tph"), (10.0, 1e9)),
    "psrr": ("psrr.txt", ("frequency", "rejection"), (100.0, 100e6)),
    "start": ("start.txt", ("time", "vin", "vref", "vout"), (0.0, 30e-6)),
    "step": ("step.txt", ("time", "vout", "iload"), (0.0, 40e-6)),
    "recover": ("recover.txt", ("time", "vin", "vref", "vout"), (25e-6, 45e-6)),
    "model": ("noise.txt", ("frequency_hz", "model_nv", "transistor_nv"), None),
}

CORNER_COLORS = {
    "tt": "black",
    "ss_cold": "tab:blue",
    "ss_hot": "tab:red",
    "ff_cold": "tab:purple",
    "ff_hot": "tab:orange",
}
REFPOS_COLORS = {0: "tab:blue", 1: "tab:red"}
GM_VDDS = (2.4, 3.6)
STEP_WINDOWS_US = ((9.0, 15.0), (29.0, 35.0))
START_WINDOW_US = (0.0, 30.0)
RECOVER_LOADS = (0.0, 1e-3, 5e-3)
LOAD_COLORS = {0.0: "tab:green", 1e-3: "tab:blue", 5e-3: "tab:red"}
SEPARATOR = re.compile(r"[\s,]+")


class PlotError(Exception):
    pass


def read_columns(path, names, span=None):
    """Read a data file with one header line into arrays by column name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable: {error}") from None
    numbered = [(number, line.strip()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise PlotError(f"{path}: empty")

    # check the header
    header = SEPARATOR.split(numbered[0][1].lstrip("#").strip())
    if header != list(names):
        raise PlotError(f"{path}: header {numbered[0][1]!r}, expected the columns {' '.join(names)}")

    # read every row strictly
    rows = []
    for number, line in numbered[1:]:
        fields = SEPARATOR.split(line)
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number} holds a non-finite value: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, a curve needs at least 2")

    # catch a truncated or repeated sweep
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: {names[0]} does not rise from row to row")
    if span is not None:
        for found, expected, end in ((scale[0], span[0], "starts"), (scale[-1], span[1], "ends")):
            if not math.isclose(found, expected, rel_tol=1e-6, abs_tol=1e-15):
                raise PlotError(f"{path}: {names[0]} {end} at {found:g}, expected {expected:g}")
    return {name: data[:, index] for index, name in enumerate(names)}


def parse_condition(name):
    """Split a run folder's name such as ss_cold_iload_0.005_refpos_1 into corner and parameters."""
    tokens = name.split("_")
    params = {}
    while len(tokens) >= 3:
        try:
            value = float(tokens[-1])
        except ValueError:
            break
        params[tokens[-2]] = value
        tokens = tokens[:-2]
    return "_".join(tokens), params


def read_printed(path, name):
    """Return the one value that a run printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for line in path.read_text(errors="replace").splitlines()
             if (match := pattern.match(line.strip()))]
    if len(found) != 1:
        raise PlotError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {found[0]} is not finite")
    return value


def largest(values):
    """Return the key of the largest value, the first such key on a tie."""
    if not values:
        raise PlotError("no values to compare")
    return max(values, key=lambda key: values[key])


def read_corners(path=LIMITS):
    """Read the corners' names, supplies and temperatures from the limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        corners = {corner["name"]: (float(corner["vdd"]), float(corner["temp"]))
                   for corner in limits["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: corners unreadable: {error}") from None
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners


def describe(params):
    return " ".join(f"{key}={value:g}" for key, value in sorted(params.items()))


class RunRoot:
    def __init__(self, root):
        self.root = Path(root)

    def folder(self, bench, corner, **params):
        bench_dir = self.root / "spec" / bench
        if not bench_dir.is_dir():
            raise PlotError(f"{bench_dir}: missing")
        wanted = DEFAULTS[bench] | params

        # The same run can appear twice, once with a default written out (cload_0_...), so take
        # the name with the fewest parameters.
        matches = []
        for entry in sorted(bench_dir.iterdir()):
            found_corner, found = parse_condition(entry.name)
            if entry.is_dir() and found_corner == corner and DEFAULTS[bench] | found == wanted:
                matches.append((len(found), entry.name, entry))
        if not matches:
            raise PlotError(f"{bench_dir}: no run folder for {corner} {describe(params)}".rstrip())
        return min(matches)[2]

    def data(self, bench, corner, **params):
        folder = self.folder(bench, corner, **params)
        file_name, names, span = FILES[bench]
        columns = read_columns(folder / file_name, names, span)
        print(f"plots: read {folder.relative_to(self.root) / file_name}")
        return columns

    def printed(self, bench, corner, name, **params):
        folder = self.folder(bench, corner, **params)
        value = read_printed(folder / "run.log", name)
        print(f"plots: read {folder.relative_to(self.root) / 'run.log'}: {name} = {value:g}")
        return value

    def conditions(self, bench):
        bench_dir = self.root / "spec" / bench
        if not bench_dir.is_dir():
            raise PlotError(f"{bench_dir}: missing")
        folders = sorted(entry for entry in bench_dir.iterdir() if entry.is_dir())
        if not folders:
            raise PlotError(f"{bench_dir}: no run folders")
        return folders


def corner_label(corners, corner, with_vdd=True):
    vdd, temp = corners[corner]
    if with_vdd:
        return f"{corner} ({vdd:g} V, {temp:g} °C)"
    return f"{corner} ({temp:g} °C)"


def refpos_label(refpos):
    return "VREF 0.4 V" if refpos == 0 else "VREF VIN − 0.4 V"


def new_figure(rows, columns, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(8, 5), dpi=100, squeeze=False, **options)
    return figure, axes


def finish(figure, caption, path):
    figure.text(0.5, 0.012, caption, ha="center", va="bottom", fontsize=8)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def gm_curves(runs, corners):
    """Return VCM (V) and gm (uS) for each supply and corner."""
    curves = {}
    for vdd in GM_VDDS:
        for corner in corners:
            data = runs.data("gm", corner, vdd=vdd)
            sweep = data["v-sweep"]
            if abs(sweep[0] - 0.4) > 1e-3 or abs(sweep[-1] - (vdd - 0.4)) > 1e-3:
                raise PlotError(f"gm {corner} vdd={vdd:g}: VCM runs {sweep[0]:g} to {sweep[-1]:g} V, "
                                f"expected 0.4 to {vdd - 0.4:g} V")
            curves[vdd, corner] = (sweep, 1e6 * data["gmt"])
    return curves


def plot_gm(runs, corners, path):
    curves = gm_curves(runs, corners)
    figure, axes = new_figure(1, 2, sharey=True)
    top = 1.2 * max(np.max(gm_us) for _, gm_us in curves.values())
    for axis, vdd in zip(axes[0], GM_VDDS):
        for corner in corners:
            sweep, gm_us = curves[vdd, corner]
            axis.plot(sweep, gm_us, color=CORNER_COLORS.get(corner), lw=1.5,
                      label=corner_label(corners, corner, with_vdd=False))
        axis.set_title(f"VIN = {vdd:g} V", fontsize=10)
        axis.set_xlabel("input common-mode voltage VCM (V)")
        axis.set_ylim(0, top)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("input-stage gm (µS)")
    axes[0][1].legend(loc="lower center", fontsize=8, ncol=2)
    finish(figure, f"Input-stage gm against VCM at VIN 2.4 V and 3.6 V, corners {', '.join(corners)}", path)


LOOP_CASES = ((0.0, 0), (0.0, 1), (5e-3, 0), (5e-3, 1))


def loop_curves(runs, corners):
    """Return frequency (Hz), gain (dB) and phase (deg) for each corner, load and reference end."""
    curves = {}
    for corner in corners:
        for iload, refpos in LOOP_CASES:
            data = runs.data("loop", corner, iload=iload, refpos=refpos, cload=0.0)
            curves[corner, (iload, refpos)] = (data["frequency"], data["tdb"], data["tph"])
    return curves


def plot_loop(runs, corners, path):
    curves = loop_curves(runs, corners)
    colors = dict(zip(LOOP_CASES, ("tab:blue", "tab:cyan", "tab:red", "tab:orange")))
    figure, axes = new_figure(2, 1, sharex=True)
    gain_axis, phase_axis = axes[0][0], axes[1][0]

    # draw the other corners thin under the typical one
    others = [corner for corner in corners if corner != "tt"]
    for corner in others + ["tt"]:
        width, alpha = (1.8, 1.0) if corner == "tt" else (0.6, 0.45)
        for case in LOOP_CASES:
            frequency, gain_db, phase_deg = curves[corner, case]
            label = f"tt, {1e3 * case[0]:g} mA, {refpos_label(case[1])}" if corner == "tt" else None
            gain_axis.semilogx(frequency, gain_db, color=colors[case], lw=width, alpha=alpha, label=label)
            phase_axis.semilogx(frequency, phase_deg, color=colors[case], lw=width, alpha=alpha)
    gain_axis.axhline(0, color="black", lw=0.6)
    phase_axis.axhline(-180, color="black", lw=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_yticks(np.arange(-360, 1, 90))
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    handles, labels = gain_axis.get_legend_handles_labels()
    if others:
        handles.append(Line2D([], [], color="gray", lw=0.6))
        labels.append(", ".join(others))
    gain_axis.legend(handles, labels, fontsize=7, loc="lower left")
    finish(figure, "Loop gain broken at VSNS, 0 and 5 mA, both reference ends, no external load capacitance, "
           f"tt bold, {', '.join(others)} thin", path)


def psrr_curves(runs, corners):
    """Return frequency (Hz) and PSRR (dB) for each corner and reference end at 1 mA."""
    curves = {}
    for corner in corners:
        for refpos in (0, 1):
            data = runs.data("psrr", corner, iload=1e-3, refpos=refpos)
            curves[corner, refpos] = (data["frequency"], data["rejection"])
    return curves


def plot_psrr(runs, corners, path):
    curves = psrr_curves(runs, corners)
    figure, axes = new_figure(1, 1)
    axis = axes[0][0]
    for (corner, refpos), (frequency, rejection_db) in curves.items():
        axis.semilogx(frequency, rejection_db, color=CORNER_COLORS.get(corner),
                      ls="-" if refpos == 0 else "--", lw=1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    handles = [Line2D([], [], color=CORNER_COLORS.get(corner), lw=1.2) for corner in corners]
    labels = [corner_label(corners, corner) for corner in corners]
    handles += [Line2D([], [], color="gray", ls="-"), Line2D([], [], color="gray", ls="--")]
    labels += [refpos_label(0), refpos_label(1)]
    axis.legend(handles, labels, fontsize=8, loc="upper right", ncol=2)
    finish(figure, f"Supply rejection at 1 mA, both reference ends, corners {', '.join(corners)}", path)


def noise_curves(runs):
    """Return frequency (Hz) and the model's and the transistors' noise (nV/sqrt(Hz)) for each run."""
    curves = {}
    file_name, names, span = FILES["model"]
    for folder in runs.conditions("model"):
        data = read_columns(folder / file_name, names, span)
        print(f"plots: read {folder.relative_to(runs.root) / file_name}")
        curves[folder.name] = (data["frequency_hz"], data["model_nv"], data["transistor_nv"])
    return curves


def plot_noise(runs, corners, path):
    curves = noise_curves(runs)
    figure, axes = new_figure(1, 1)
    axis = axes[0][0]
    handles, labels = [], []
    for name, (frequency, model_nv, transistor_nv) in curves.items():
        color = CORNER_COLORS.get(parse_condition(name)[0], "gray")
        axis.loglog(frequency, transistor_nv, color=color, lw=1.5)
        axis.loglog(frequency, model_nv, color=color, lw=1.2, ls="--")
        handles.append(Line2D([], [], color=color, lw=1.5))
        labels.append(corner_label(corners, name) if name in corners else name)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    handles += [Line2D([], [], color="gray"), Line2D([], [], color="gray", ls="--")]
    labels += ["transistors", "model"]
    axis.legend(handles, labels, fontsize=8, loc="upper right")
    caption = (f"Output noise density at 1 mA, VREF 0.4 V, transistors and model (dashed, on the solid lines), "
               f"{', '.join(curves)}")
    finish(figure, caption, path)


def worst_curves(runs, corners, bench, key, values, what):
    """Return the printed overshoots (mV) over corners and one parameter's values, the corner
    with the largest, and time (us), VIN, VREF and VOUT (V) at tt and that corner."""
    overshoots = {}
    for corner in corners:
        for value in values:
            overshoots[corner, value] = runs.printed(bench, corner, "overshoot_mv", **{key: value})
    worst, worst_value = largest(overshoots)
    print(f"plots: largest {what} overshoot {overshoots[worst, worst_value]:g} mV "
          f"at {worst} {key}={worst_value:g}")
    curves = {}
    for corner in dict.fromkeys(("tt", worst)):
        for value in values:
            data = runs.data(bench, corner, **{key: value})
            curves[corner, value] = (1e6 * data["time"], data["vin"], data["vref"], data["vout"])
    return overshoots, worst, curves


def startup_curves(runs, corners):
    """Start-up overshoots and curves at both reference ends."""
    return worst_curves(runs, corners, "start", "refpos", (0, 1), "start-up")


def plot_startup(runs, corners, path):
    overshoots, worst, curves = startup_curves(runs, corners)
    shown = list(dict.fromkeys(("tt", worst)))
    figure, axes = new_figure(1, len(shown), sharey=True)
    for axis, corner in zip(axes[0], shown):
        for refpos in (0, 1):
            time_us, vin, vref, vout = curves[corner, refpos]
            color = REFPOS_COLORS[refpos]
            axis.plot(time_us, vin, color="gray", lw=1.2, label="VIN" if refpos == 0 else None)
            axis.plot(time_us, vref, color=color, lw=1.0, ls="--", label=f"VREF {vref[-1]:.2g} V")
            axis.plot(time_us, vout, color=color, lw=1.5,
                      label=f"VOUT, overshoot {overshoots[corner, refpos]:.0f} mV")
        axis.set_xlim(*START_WINDOW_US)
        axis.set_title(corner_label(corners, corner), fontsize=10)
        axis.set_xlabel("time (µs)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[0][0].set_ylabel("voltage (V)")
    finish(figure, "Start-up from a 10 µs VIN ramp, 1 mA resistive load, first 30 µs, tt and "
           f"{worst}, which prints the largest overshoot", path)


def step_curves(runs):
    """Return time (us), VOUT's change from its 5 to 10 us mean (mV), that mean (V) and the load
    (mA) at tt for each reference end."""
    curves = {}
    for refpos in (0, 1):
        data = runs.data("step", "tt", refpos=refpos, cload=0.0)
        time_us = 1e6 * data["time"]
        level = np.mean(data["vout"][(time_us >= 5) & (time_us <= 10)])
        curves[refpos] = (time_us, 1e3 * (data["vout"] - level), level, 1e3 * data["iload"])
    return curves


def plot_step(runs, corners, path):
    curves = step_curves(runs)
    figure, axes = new_figure(2, 2, sharex="col", gridspec_kw={"height_ratios": (3, 1)})
    for refpos, (time_us, change_mv, level, load_ma) in curves.items():
        for column, (start, stop) in enumerate(STEP_WINDOWS_US):
            shown = (time_us >= start) & (time_us <= stop)
            axes[0][column].plot(time_us[shown], change_mv[shown], color=REFPOS_COLORS[refpos], lw=1.5,
                                 label=f"VOUT {level:.3f} V")
            if refpos == 0:
                axes[1][column].plot(time_us[shown], load_ma[shown], color="black", lw=1.2)
    for column, title in enumerate(("load step 0.1 to 5 mA", "load release 5 to 0 mA")):
        axes[0][column].set_title(title, fontsize=10)
        axes[1][column].set_xlabel("time (µs)")
        for row in (0, 1):
            axes[row][column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel("VOUT change (mV)")
    axes[1][0].set_ylabel("load (mA)")
    axes[0][0].legend(fontsize=8, loc="lower right")
    finish(figure, f"Load step and release with 1 µs edges, {corner_label(corners, 'tt')}, both reference ends, "
           "change from the 5 to 10 µs mean", path)


def recovery_curves(runs, corners):
    """Recovery overshoots and curves at each load."""
    return worst_curves(runs, corners, "recover", "iload", RECOVER_LOADS, "recovery")


def plot_recovery(runs, corners, path):
    overshoots, worst, curves = recovery_curves(runs, corners)
    shown = list(dict.fromkeys(("tt", worst)))
    figure, axes = new_figure(1, len(shown), sharey=False)
    for axis, corner in zip(axes[0], shown):
        for iload in RECOVER_LOADS:
            time_us, vin, vref, vout = curves[corner, iload]
            if iload == RECOVER_LOADS[0]:
                axis.plot(time_us, vin, color="gray", lw=1.2, label="VIN")
                axis.plot(time_us, vref, color="black", lw=1.0, ls="--", label=f"VREF {vref[-1]:.2g} V")
            axis.plot(time_us, vout, color=LOAD_COLORS[iload], lw=1.5,
                      label=f"VOUT at {1e3 * iload:g} mA, overshoot {overshoots[corner, iload]:.0f} mV")
        axis.set_xlim(29.0, 36.0)
        axis.set_title(corner_label(corners, corner), fontsize=10)
        axis.set_xlabel("time (µs)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylabel("voltage (V)")
    finish(figure, "Recovery from dropout: VIN returns from a 0.6 V dip in 1 µs at 31 µs, VREF = VIN − 0.4 V, "
           f"tt and {worst}, which prints the largest overshoot", path)


PLOTS = (
    ("gm.png", plot_gm),
    ("loop.png", plot_loop),
    ("psrr.png", plot_psrr),
    ("noise.png", plot_noise),
    ("startup.png", plot_startup),
    ("step.png", plot_step),
    ("recovery.png", plot_recovery),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_root", type=Path, help="a sign-off run's folder, holding spec/BENCH/CONDITION")
    parser.add_argument("out_dir", type=Path)
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners()
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    runs = RunRoot(arguments.run_root)
    if not (runs.root / "spec").is_dir():
        print(f"plots: error: {runs.root / 'spec'}: missing", file=sys.stderr)
        return 1
    arguments.out_dir.mkdir(parents=True, exist_ok=True)
    print(f"plots: reading {runs.root}")

    # Draw every plot that has its data, and remove the old file of one that fails so that
    # a stale plot is never taken for a new one.
    failed = []
    for name, plot in PLOTS:
        path = arguments.out_dir / name
        path.unlink(missing_ok=True)
        try:
            plot(runs, corners, path)
        except PlotError as error:
            print(f"plots: error: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            plt.close("all")
            continue
        print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS)} plots failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
