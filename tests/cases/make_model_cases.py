#!/usr/bin/env python3
"""Model test blocks with a low loop gain"""

import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent

# block parameters of the case
VSG0 = 1.0
OFFSET = 10e-3
GAIN = 5.0
BETA = 10e-3
THRESHOLD = 0.4
PASS_CONDUCTANCE = 10e-3
IMIN = 0.5e-3
LOAD_CONDUCTANCE = 10e-3
LOAD = 1e-3
STEP = 10e-3


def known_error():
    """The tracking error of the case, worked in closed form."""
    overdrive = math.sqrt((LOAD + IMIN) / BETA)
    need = THRESHOLD + overdrive
    gm = 2 * BETA * overdrive
    t0 = gm * GAIN / (PASS_CONDUCTANCE + LOAD_CONDUCTANCE)
    return (OFFSET + (VSG0 - need) / GAIN) * t0 / (1 + t0)


def write(name, columns, rows):
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (FOLDER / name).write_text(text)
    print(f"make_model_cases: wrote {name}, {len(rows)} rows")


def main():
    # write the amplifier's open-loop curve, straight through V_SG,0 at the offset
    vd = np.linspace(-0.03, 0.05, 81)
    write("model_low_gain_ea_dc.txt", ["v-sweep", "vsg"], np.column_stack([vd, VSG0 - GAIN * (vd - OFFSET)]))

    # write a square-law pass at VOUT and one step above it
    vsg = np.linspace(0.5, 1.5, 201)
    current = BETA * (vsg - THRESHOLD) ** 2
    write("model_low_gain_pass_dc.txt", ["vsg", "ipass", "vin_v"], np.column_stack([vsg, current, np.full_like(vsg, 3.3)]))
    write("model_low_gain_pass_dc_up.txt", ["vsg", "ipass"], np.column_stack([vsg, current - PASS_CONDUCTANCE * STEP]))

    # write the load deck's and the track deck's figures
    (FOLDER / "model_low_gain_load.log").write_text(
        f"imin_ua = {1e6 * IMIN:.6e}\nimin_up_ua = {1e6 * (IMIN + LOAD_CONDUCTANCE * STEP):.6e}\n")
    (FOLDER / "model_low_gain_track.log").write_text(f"err_mv = {1e3 * known_error():.6e}\n")
    print(f"make_model_cases: known tracking error {1e3 * known_error():.4f} mV")


if __name__ == "__main__":
    main()
