"""protrack model bench: block simulations, the model, and the whole regulator beside it"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import protrack_model as model  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"

REFPOS = [0, 0.25, 0.5, 0.75, 1]
ENDS = [0, 1]
LOAD = 1e-3
VSG0 = 1.0
STEP = 10e-3
BAND = (10.0, 100e3)


def check_bias(name, values, gate=False):
    """Hold a deck's operating point to the running state, as the op_* rows do."""
    if values["op_bias_ua"] < 0.5:
        raise spice.SimulationError(f"{name}: the bias is dead ({values['op_bias_ua']:.3g} uA)")
    if gate and not 300 <= values["vsg_mv"] <= 2000:
        raise spice.SimulationError(f"{name}: VIN - G is {values['vsg_mv']:.0f} mV, not a running state")


def complex_column(data, real, imaginary):
    return data[real] + 1j * data[imaginary]


def output_stage(work, header, netlist, refpos):
    """Pass device and output load at VOUT = VREF: I_min, g_L, the pass curves, Y_C."""
    folder = work / f"output_refpos_{refpos}"
    log = spice.run(DECKS / "output.sp", folder, header, netlist, {"refpos": refpos})
    values = spice.figures(log, ["op_bias_ua", "imin_ua", "imin_up_ua", "vout_v"])
    check_bias(folder.name, values)
    swept = spice.table(folder / "pass_dc.txt", ["vsg", "ipass"])
    swept_up = spice.table(folder / "pass_dc_up.txt", ["vsg", "ipass"])
    capacitor = spice.table(folder / "cap_ac.txt", ["frequency", "yc_re", "yc_im"])
    return {
        "imin": values["imin_ua"] * 1e-6,
        "gl": (values["imin_up_ua"] - values["imin_ua"]) * 1e-6 / STEP,
        "vsg": swept["vsg"],
        "ipass": swept["ipass"],
        "vsg_up": swept_up["vsg"],
        "ipass_up": swept_up["ipass"],
        "frequency": capacitor["frequency"],
        "yc": complex_column(capacitor, "yc_re", "yc_im"),
    }


def amplifier_dc(work, header, netlist, refpos):
    """The EA's open-loop curve at VCM = VREF: V_os and A_0 at V_SG,0."""
    # find the crossing coarsely, then sweep finely around it
    centre = 0.0
    for name, span, step in (("coarse", 0.3, 100e-6), ("fine", 1.5e-3, 2e-6)):
        folder = work / f"ea_dc_{name}_refpos_{refpos}"
        params = {"refpos": refpos, "low": centre - span, "high": centre + span, "step": step}
        log = spice.run(DECKS / "ea_dc.sp", folder, header, netlist, params)
        check_bias(folder.name, spice.figures(log, ["op_bias_ua"]))
        curve = spice.table(folder / "ea_dc.txt", ["v-sweep", "vsg"])
        centre = model.input_for_gate(curve["v-sweep"], curve["vsg"], VSG0)
    return model.amplifier_offset(curve["v-sweep"], curve["vsg"], VSG0)


def solve_dc(work, header, netlist, refpos):
    """The model's DC tracking error at 1 mA, with the parameters it used."""
    stage = output_stage(work, header, netlist, refpos)
    vos, a0 = amplifier_dc(work, header, netlist, refpos)
    need, gm = model.gate_drive_needed(stage["vsg"], stage["ipass"], LOAD + stage["imin"])
    gds = model.pass_conductance(stage["vsg"], stage["ipass"], stage["vsg_up"], stage["ipass_up"], need, STEP)
    eps = model.tracking_error(vos, a0, VSG0, need, gm, gds, stage["gl"])
    return {"eps": eps, "vos": vos, "a0": a0, "need": need, "gm": gm, "gds": gds, "stage": stage}


def transistor_track(work, header, netlist, refpos):
    """VOUT - VREF of the whole regulator's track deck, no mismatch."""
    folder = work / f"track_refpos_{refpos}"
    log = spice.run(BENCHES / "track.sp", folder, header, netlist, {"refpos": refpos})
    values = spice.figures(log, ["err_mv", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, values, gate=True)
    return values["err_mv"] * 1e-3


def small_signal(work, header, netlist, refpos, dc):
    """The model's PSRR and output noise at one reference end."""
    folder = work / f"ea_ac_refpos_{refpos}"
    log = spice.run(DECKS / "ea_ac.sp", folder, header, netlist, {"refpos": refpos, "vd": dc["eps"]})
    values = spice.figures(log, ["op_bias_ua", "vsg_mv"])
    check_bias(folder.name, values)

    # the open-loop amplifier must sit where the loop puts the gate
    if abs(values["vsg_mv"] * 1e-3 - dc["need"]) > 0.05:
        raise spice.SimulationError(
            f"{folder.name}: VIN - G is {values['vsg_mv']:.0f} mV, the model needs {dc['need'] * 1e3:.0f} mV")

    from_vout = spice.table(folder / "ea_vout.txt",
                            ["frequency", "a_re", "a_im", "yea_re", "yea_im", "yload_re", "yload_im"])
    from_vin = spice.table(folder / "ea_vin.txt", ["frequency", "k_re", "k_im", "j_re", "j_im", "m_re", "m_im"])
    noise = spice.table(folder / "ea_noise.txt", ["frequency", "inoise_spectrum"])
    frequency = from_vout["frequency"]
    for other in (from_vin["frequency"], noise["frequency"], dc["stage"]["frequency"]):
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
            raise spice.SimulationError(f"{folder.name}: the block sweeps do not share a frequency grid")

    a = complex_column(from_vout, "a_re", "a_im")
    y_load = complex_column(from_vout, "yload_re", "yload_im")
    y = dc["stage"]["yc"] + y_load + complex_column(from_vout, "yea_re", "yea_im") + dc["gds"]
    k = complex_column(from_vin, "k_re", "k_im")
    j = complex_column(from_vin, "j_re", "j_im")
    m = complex_column(from_vin, "m_re", "m_im")
    t = model.loop_gain(dc["gm"], a, y)
    psrr = model.psrr_db(model.supply_gain(dc["gm"], dc["gds"], a, k, j, m, y))
    density = model.output_noise(noise["inoise_spectrum"], t)
    return {"frequency": frequency, "t": t, "psrr": psrr, "density": density}


def transistor_small_signal(work, header, netlist, refpos):
    """PSRR from the whole regulator's psrr deck and output noise from its .noise."""
    folder = work / f"psrr_refpos_{refpos}"
    log = spice.run(BENCHES / "psrr.sp", folder, header, netlist, {"refpos": refpos})
    psrr = spice.figures(log, ["psrr_10k_db", "psrr_1m_db", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, psrr, gate=True)

    folder = work / f"noise_refpos_{refpos}"
    log = spice.run(DECKS / "reg_noise.sp", folder, header, netlist, {"refpos": refpos})
    noise = spice.figures(log, ["noise_uv", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, noise, gate=True)
    spectrum = spice.table(folder / "reg_noise.txt", ["frequency", "onoise_spectrum"])
    return {**psrr, "noise_uv": noise["noise_uv"], "spectrum": spectrum}


def write_curves(work, refpos, small, transistors):
    """Model and transistor curves at 1 mA for the datasheet's plots; no suffix at refpos 0."""
    frequency = small["frequency"]
    spectrum = transistors["spectrum"]
    if not np.allclose(spectrum["frequency"], frequency, rtol=1e-6):
        raise spice.SimulationError("the whole regulator's noise sweep is on another grid")
    suffix = "" if refpos == 0 else f"_refpos_{refpos}"
    rows = np.column_stack([frequency, 1e9 * small["density"], 1e9 * spectrum["onoise_spectrum"]])
    np.savetxt(work / f"noise{suffix}.txt", rows, fmt="%.6e", header="frequency_hz model_nv transistor_nv")
    rows = np.column_stack([frequency, small["psrr"], 20 * np.log10(np.abs(small["t"])),
                            np.degrees(np.angle(small["t"]))])
    np.savetxt(work / f"psrr{suffix}.txt", rows, fmt="%.6e",
               header="frequency_hz model_psrr_db model_loop_db model_loop_deg")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: corner {corner}", flush=True)

    try:
        # DC: the model against the whole regulator at each reference point
        worst, errors = 0.0, []
        for refpos in REFPOS:
            dc = solve_dc(work, header, netlist, refpos)
            measured = transistor_track(work, header, netlist, refpos)
            errors.append((refpos, dc, measured))
            worst = max(worst, abs(dc["eps"] - measured))
            print(f"model: refpos {refpos}: V_os {dc['vos'] * 1e3:+.3f} mV, A_0 {dc['a0']:.1f}, "
                  f"V_SG,need {dc['need'] * 1e3:.1f} mV, g_m {dc['gm'] * 1e3:.2f} mS, "
                  f"g_ds {dc['gds'] * 1e6:.1f} uS, g_L {dc['stage']['gl'] * 1e9:.0f} nS, model {dc['eps'] * 1e3:+.3f} mV, "
                  f"transistors {measured * 1e3:+.3f} mV", flush=True)

        # small signal at both reference ends
        psrr_10k, psrr_1m, noise = [], [], []
        psrr_10k_tr, psrr_1m_tr, noise_tr = [], [], []
        for refpos in ENDS:
            dc = next(item[1] for item in errors if item[0] == refpos)
            small = small_signal(work, header, netlist, refpos, dc)
            transistors = transistor_small_signal(work, header, netlist, refpos)
            write_curves(work, refpos, small, transistors)
            psrr_10k.append(model.at_frequency(small["frequency"], small["psrr"], 10e3))
            psrr_1m.append(model.at_frequency(small["frequency"], small["psrr"], 1e6))
            noise.append(1e6 * model.integrated_noise(small["frequency"], small["density"], *BAND))
            psrr_10k_tr.append(transistors["psrr_10k_db"])
            psrr_1m_tr.append(transistors["psrr_1m_db"])
            noise_tr.append(transistors["noise_uv"])
            print(f"model: refpos {refpos}: PSRR 10 kHz {psrr_10k[-1]:.2f} dB (transistors "
                  f"{psrr_10k_tr[-1]:.2f}), 1 MHz {psrr_1m[-1]:.2f} dB ({psrr_1m_tr[-1]:.2f}), "
                  f"noise {noise[-1]:.2f} uV ({noise_tr[-1]:.2f})", flush=True)
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"model: FAILED: {failure}", flush=True)
        sys.exit(1)

    # signed worst systematic error, model and transistors
    model_worst = max((item[1]["eps"] for item in errors), key=abs)
    transistor_worst = max((item[2] for item in errors), key=abs)
    print(f"agree_mv = {worst * 1e3:.4f}")
    print(f"sys_mv = {model_worst * 1e3:.4f}")
    print(f"sys_tr_mv = {transistor_worst * 1e3:.4f}")
    print(f"psrr_10k_db = {min(psrr_10k):.3f}")
    print(f"psrr_10k_tr_db = {min(psrr_10k_tr):.3f}")
    print(f"psrr_1m_db = {min(psrr_1m):.3f}")
    print(f"psrr_1m_tr_db = {min(psrr_1m_tr):.3f}")
    print(f"noise_uv = {max(noise):.3f}")
    print(f"noise_tr_uv = {max(noise_tr):.3f}")


if __name__ == "__main__":
    main()
