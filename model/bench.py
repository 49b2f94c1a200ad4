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
ENDS_AND_MIDDLE = [0, 0.5, 1]

# codes at which the amplifier block runs with the DAC's currents, TRIM[5] off and on
TRIM_KNOTS = ([0, 8, 16, 24, 31], [-32, -1])

# sweeps of those runs, half-width and step
# The coarse window holds the largest shift of the DAC's range (31.6 mV at ff_hot) with
# margin; a 45 mV window, tried to save time, started one sweep at ff_cold where ngspice
# found no operating point. The fine window, centred where V_SG is 1 V, must also hold the
# crossing at the V_SG that the load needs; 0.3 mV missed it at ff_hot, code +8.
TRIM_SWEEPS = ((0.08, 0.25e-3), (0.6e-3, 1e-6))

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


def amplifier_dc(work, header, netlist, refpos, sunk=None, centre=0.0, sweeps=((0.3, 0.5e-3), (1.5e-3, 2e-6))):
    """The EA's open-loop curve at VCM = VREF, the BN that its bias sets, and DN1 and DN2 along it.

    sunk is None, or a label, the test currents sunk from DN1 and DN2, and the one sunk from
    the gate drive's reference diode beyond code 0's (negative: sourced). sweeps gives the
    half-width and step of a coarse sweep around centre and of a fine one around its crossing.
    The default coarse step of 0.5 mV puts the crossing within one step, and the fine sweep's
    +-1.5 mV still spans V_SG from above 1.7 V to below 0.3 V at every corner.
    """
    params = {"refpos": refpos}
    tag = ""
    if sunk:
        label, params["idn1"], params["idn2"], params["idsr"] = sunk
        tag = f"_{label}"

    # find the crossing coarsely, then sweep finely around it
    for name, (width, step) in zip(("coarse", "fine"), sweeps):
        folder = work / f"ea_dc_{name}{tag}_refpos_{refpos}"
        sweep = {"low": centre - width, "high": centre + width, "step": step}
        log = spice.run(DECKS / "ea_dc.sp", folder, header, netlist, {**params, **sweep})
        values = spice.figures(log, ["op_bias_ua", "bn_v"])
        check_bias(folder.name, values)
        curve = spice.table(folder / "ea_dc.txt", ["v-sweep", "vsg", "dn1", "dn2"])
        centre = model.input_for_gate(curve["v-sweep"], curve["vsg"], VSG0)
    return {"vd": curve["v-sweep"], "vsg": curve["vsg"], "bn": values["bn_v"], "dn1": curve["dn1"],
            "dn2": curve["dn2"]}


def load_block(work, header, netlist, refpos, bn):
    """The minimum load at VOUT = VREF and at the EA block's BN: I_min, g_L, L_o, L_b, L_i."""
    folder = work / f"load_refpos_{refpos}"
    log = spice.run(DECKS / "load.sp", folder, header, netlist, {"refpos": refpos, "vbn": bn})
    values = spice.figures(log, ["imin_ua", "imin_up_ua"])
    out = spice.table(folder / "load_out.txt", ["frequency", "yo_re", "yo_im"])
    from_bn = spice.table(folder / "load_bn.txt", ["frequency", "yb_re", "yb_im"])
    from_vin = spice.table(folder / "load_in.txt", ["frequency", "yi_re", "yi_im"])
    return {"bn_v": bn, "imin": values["imin_ua"] * 1e-6, "imin_up": values["imin_up_ua"] * 1e-6,
            "frequency": [out["frequency"], from_bn["frequency"], from_vin["frequency"]],
            "out": complex_column(out, "yo_re", "yo_im"), "bn": complex_column(from_bn, "yb_re", "yb_im"),
            "vin": complex_column(from_vin, "yi_re", "yi_im")}


def pass_dc(work, header, netlist, refpos):
    """The pass current against V_SG at VOUT = VREF and 10 mV above."""
    folder = work / f"pass_dc_refpos_{refpos}"
    spice.run(DECKS / "pass_dc.sp", folder, header, netlist, {"refpos": refpos})
    return (spice.table(folder / "pass_dc.txt", ["vsg", "ipass", "vin_v"]),
            spice.table(folder / "pass_dc_up.txt", ["vsg", "ipass"]))


def solve_dc(work, header, netlist, refpos):
    """The model's DC tracking error at 1 mA, with the parameters it used."""
    amplifier = amplifier_dc(work, header, netlist, refpos)
    load = load_block(work, header, netlist, refpos, amplifier["bn"])
    swept, swept_up = pass_dc(work, header, netlist, refpos)
    dc = model.solve_tracking(amplifier, swept, swept_up, load["imin"], load["imin_up"], LOAD, STEP, VSG0)
    dc["vd_need"] = model.input_for_gate(amplifier["vd"], amplifier["vsg"], dc["need"])
    dc["amplifier"] = amplifier
    dc["dn1"] = float(np.interp(dc["vd_need"], amplifier["vd"], amplifier["dn1"]))
    dc["dn2"] = float(np.interp(dc["vd_need"], amplifier["vd"], amplifier["dn2"]))
    order = np.argsort(swept["vsg"])
    dc["vin"] = float(np.interp(dc["need"], swept["vsg"][order], swept["vin_v"][order]))
    dc["load"] = load
    return dc


def transistor_track(work, header, netlist, refpos):
    """VOUT - VREF of the whole regulator's track deck, no mismatch."""
    folder = work / f"track_refpos_{refpos}"
    log = spice.run(BENCHES / "track.sp", folder, header, netlist, {"refpos": refpos})
    values = spice.figures(log, ["err_mv", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, values, gate=True)
    return values["err_mv"] * 1e-3


def read_dac(log):
    """The trim DAC's bit currents into DN1 and DN2, in A, less what every bit off leaves there."""
    names = ["off_dn1_na", "off_dn2_na"] + [f"bit{bit}_{node}_na" for bit in range(6) for node in ("dn1", "dn2")]
    values = spice.figures(log, names)
    currents = [[values[f"bit{bit}_{node}_na"] - values[f"off_{node}_na"] for node in ("dn1", "dn2")]
                for bit in range(6)]
    return model.bit_currents(1e-9 * np.array(currents))


def trim_dac(work, header, netlist, dc):
    """The DAC block's bit currents with DN1 and DN2 held where the EA block puts them."""
    folder = work / "trim_dac"
    log = spice.run(DECKS / "trim_dac.sp", folder, header, netlist, {"vdn1": dc["dn1"], "vdn2": dc["dn2"]})
    check_bias(folder.name, spice.figures(log, ["op_bias_ua"]))
    return read_dac(log)


def trim_responses(work, header, netlist, refpos, dc, currents):
    """F_0 and F_1 at one reference point, from the EA block with the DAC's currents at a few codes.

    Each shift is that of the input at which the EA puts the gate where the pass carries the
    load, with the gate drive's sinks at the same code.
    """
    untrimmed, _ = model.amplifier_offset(dc["amplifier"]["vd"], dc["amplifier"]["vsg"], dc["need"])
    shifts = {0: 0.0}
    for code in TRIM_KNOTS[0][1:] + TRIM_KNOTS[1]:
        dn1, dn2 = model.dac_currents(code, currents)
        drive = code * model.unit_current(currents)
        amplifier = amplifier_dc(work, header, netlist, refpos, (f"code{code:+d}", dn1, dn2, drive),
                                 centre=dc["vos"], sweeps=TRIM_SWEEPS)
        trimmed, _ = model.amplifier_offset(amplifier["vd"], amplifier["vsg"], dc["need"])
        shifts[code] = trimmed - untrimmed
    return tuple(model.trim_response([model.dac_currents(code, currents)[1] for code in codes],
                                     [shifts[code] for code in codes]) for codes in TRIM_KNOTS)


def trim_gains(currents, responses):
    """G_DN1, and G_DN2 with TRIM[5] off and on, from the ends of F_0 and F_1 near code 0."""
    (off_currents, off_shifts), (on_currents, on_shifts) = responses
    dn1, _ = model.dac_currents(-32, currents)
    return (model.injection_gain(0.0, on_shifts[0], dn1),
            model.injection_gain(0.0, off_shifts[1], off_currents[1]),
            model.injection_gain(on_shifts[0], on_shifts[-1], on_currents[-1] - on_currents[0]))


def transistor_trim(work, header, netlist):
    """The trim bench's search and residual, and the LSB and range of the model's own deck, no mismatch."""
    folder = work / "trim"
    log = spice.run(BENCHES / "trim.sp", folder, header, netlist, {"drift": 0})
    search = spice.figures(log, ["trim_code", "mid_mv", "bottom_mv", "top_mv", "err_mv", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, search, gate=True)

    folder = work / "reg_trim"
    log = spice.run(DECKS / "reg_trim.sp", folder, header, netlist)
    steps = spice.figures(log, ["lsb_mv", "range_low_mv", "range_high_mv", "op_bias_ua", "vsg_mv"])
    check_bias(folder.name, steps, gate=True)
    return {**search, "lsb_mv": steps["lsb_mv"], "range_low_mv": steps["range_low_mv"],
            "range_high_mv": steps["range_high_mv"]}


def solve_trim(work, header, netlist, errors):
    """The model's trim: LSB and range at mid-range, the code a trim there picks, and its residuals."""
    by_refpos = {refpos: dc for refpos, dc, _ in errors}
    mid = by_refpos[0.5]
    currents = trim_dac(work, header, netlist, mid)
    # the responses at both ends and mid-range only, where the residuals are compared
    points = {refpos: (by_refpos[refpos]["eps"], by_refpos[refpos]["t0"],
                       trim_responses(work, header, netlist, refpos, by_refpos[refpos], currents))
              for refpos in ENDS_AND_MIDDLE}
    levels = model.trim_levels(currents, points[0.5][2], mid["t0"])

    # search the code at mid-range, then keep it over the whole range
    code, residuals = model.predict_trim(points, currents)
    return {"currents": currents, "unit": model.unit_current(currents), "points": points,
            "gains": {refpos: trim_gains(currents, point[2]) for refpos, point in points.items()},
            "levels": levels, "lsb": model.trim_lsb(levels), "range": model.trim_range(levels),
            "steps": model.trim_steps(levels), "code": code, "residuals": residuals}


def report_trim(trim, trim_tr):
    """Progress lines of the trim: the DAC, the gains, and each residual beside the transistors'."""
    currents = trim["currents"]
    bits = ", ".join(f"{1e9 * dn1:.2f}/{1e9 * dn2:.2f}" for dn1, dn2 in currents)
    net = [model.net_dac_current(int(code), currents) / trim["unit"] for code in model.CODES]
    print(f"model: trim DAC: bit currents into DN1/DN2 {bits} nA, unit {trim['unit'] * 1e9:.2f} nA, "
          f"range {net[0]:+.2f} to {net[-1]:+.2f} units, steps {min(np.diff(net)):.3f} to "
          f"{max(np.diff(net)):.3f} units", flush=True)
    for refpos, (gain_dn1, gain_dn2, gain_dn2_on) in trim["gains"].items():
        print(f"model: refpos {refpos}: G_DN1 {gain_dn1 * 1e-3:+.3f} mV/uA, G_DN2 {gain_dn2 * 1e-3:+.3f} mV/uA "
              f"({gain_dn2_on * 1e-3:+.3f} with TRIM[5] on), residual {trim['residuals'][refpos] * 1e3:+.3f} mV "
              f"at code {trim['code']}", flush=True)
    residuals = ", ".join(f"{trim['residuals'][refpos] * 1e3:+.3f}" for refpos in ENDS_AND_MIDDLE)
    residuals_tr = ", ".join(f"{trim_tr[name]:+.3f}" for name in ("bottom_mv", "mid_mv", "top_mv"))
    print(f"model: trim: LSB {trim['lsb'] * 1e3:.4f} mV (transistors {trim_tr['lsb_mv']:.4f}), "
          f"range {trim['range'][0] * 1e3:+.2f} to {trim['range'][1] * 1e3:+.2f} mV "
          f"({trim_tr['range_low_mv']:+.2f} to {trim_tr['range_high_mv']:+.2f}), code {trim['code']} "
          f"({trim_tr['trim_code']:.0f}), residual at refpos 0, 0.5, 1 {residuals} mV ({residuals_tr})", flush=True)


def pass_ac(work, header, netlist, refpos, dc):
    """The pass device's admittances where it carries the load: P_g, P_o and its gate."""
    folder = work / f"pass_ac_refpos_{refpos}"
    log = spice.run(DECKS / "pass_ac.sp", folder, header, netlist,
                    {"refpos": refpos, "vin_dc": dc["vin"], "vsg": dc["need"]})
    current = spice.figures(log, ["ipass_ua"])["ipass_ua"] * 1e-6
    if abs(current - (LOAD + dc["imin"])) > 0.01 * LOAD:
        raise spice.SimulationError(f"{folder.name}: the pass carries {current * 1e3:.3f} mA, "
                                    f"the model needs {(LOAD + dc['imin']) * 1e3:.3f} mA")
    gate = spice.table(folder / "pass_gate.txt", ["frequency", "gg_re", "gg_im", "dg_re", "dg_im"])
    out = spice.table(folder / "pass_out.txt", ["frequency", "go_re", "go_im", "do_re", "do_im"])
    cgs, cgd = model.gate_capacitance(gate["frequency"], complex_column(gate, "gg_re", "gg_im"),
                                      complex_column(out, "go_re", "go_im"))
    return {"frequency": [gate["frequency"], out["frequency"]], "cgs": cgs, "cgd": cgd,
            "pg": complex_column(gate, "dg_re", "dg_im"), "po": complex_column(out, "do_re", "do_im")}


def output_capacitor(work, header, netlist, refpos):
    """The output capacitor's and the output wires' admittance Y_C at VOUT = VREF."""
    folder = work / f"cout_refpos_{refpos}"
    spice.run(DECKS / "cout.sp", folder, header, netlist, {"refpos": refpos})
    data = spice.table(folder / "cap_ac.txt", ["frequency", "yc_re", "yc_im"])
    return data["frequency"], complex_column(data, "yc_re", "yc_im")


def small_signal(work, header, netlist, refpos, dc):
    """The model's PSRR and output noise at one reference end."""
    device = pass_ac(work, header, netlist, refpos, dc)
    cap_frequency, yc = output_capacitor(work, header, netlist, refpos)

    folder = work / f"ea_ac_refpos_{refpos}"
    log = spice.run(DECKS / "ea_ac.sp", folder, header, netlist,
                    {"refpos": refpos, "vd": dc["vd_need"], "cgs": device["cgs"], "cgd": device["cgd"]})
    values = spice.figures(log, ["op_bias_ua", "vsg_mv"])
    check_bias(folder.name, values)

    # bias the open-loop amplifier where its own curve puts the gate at the pass's need
    if abs(values["vsg_mv"] * 1e-3 - dc["need"]) > 0.05:
        raise spice.SimulationError(
            f"{folder.name}: VIN - G is {values['vsg_mv']:.0f} mV, the model needs {dc['need'] * 1e3:.0f} mV")

    from_vout = spice.table(folder / "ea_vout.txt", ["frequency", "a_re", "a_im", "yea_re", "yea_im", "bo_re", "bo_im"])
    from_vin = spice.table(folder / "ea_vin.txt", ["frequency", "k_re", "k_im", "j_re", "j_im", "bi_re", "bi_im"])
    noise = spice.table(folder / "ea_noise.txt", ["frequency", "inoise_spectrum"])
    frequency = from_vout["frequency"]
    for other in [from_vin["frequency"], noise["frequency"], cap_frequency, *device["frequency"],
                  *dc["load"]["frequency"]]:
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
            raise spice.SimulationError(f"{folder.name}: the block sweeps do not share a frequency grid")

    # join the blocks at VOUT
    a = complex_column(from_vout, "a_re", "a_im")
    k = complex_column(from_vin, "k_re", "k_im")
    j = complex_column(from_vin, "j_re", "j_im")
    y_load, m = model.load_admittance(dc["load"]["out"], dc["load"]["bn"], dc["load"]["vin"],
                                      complex_column(from_vout, "bo_re", "bo_im"),
                                      complex_column(from_vin, "bi_re", "bi_im"))
    y = yc + y_load + complex_column(from_vout, "yea_re", "yea_im") + device["po"]
    t = model.loop_gain(device["pg"], a, y)
    psrr = model.psrr_db(model.supply_gain(device["pg"], device["po"], a, k, j, m, y))
    density = model.output_noise(noise["inoise_spectrum"], t)
    return {"frequency": frequency, "t": t, "psrr": psrr, "density": density, "cgs": device["cgs"],
            "cgd": device["cgd"]}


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
        errors = []
        for refpos in REFPOS:
            dc = solve_dc(work, header, netlist, refpos)
            measured = transistor_track(work, header, netlist, refpos)
            errors.append((refpos, dc, measured))
            terms = ", ".join(f"{name} {value * 1e3:+.3f}" for name, value in dc["terms"].items())
            print(f"model: refpos {refpos}: V_os {dc['vos'] * 1e3:+.3f} mV, A_0 {dc['a0']:.1f}, "
                  f"BN {dc['load']['bn_v'] * 1e3:.1f} mV, I_min {dc['imin'] * 1e6:.2f} uA, "
                  f"V_SG,need {dc['need'] * 1e3:.1f} mV, g_m {dc['gm'] * 1e3:.2f} mS, "
                  f"g_ds {dc['gds'] * 1e6:.1f} uS, g_L {dc['gl'] * 1e9:.0f} nS, terms ({terms}) mV, "
                  f"model {dc['eps'] * 1e3:+.3f} mV, transistors {measured * 1e3:+.3f} mV", flush=True)
        worst = model.agreement([item[1]["eps"] for item in errors], [item[2] for item in errors])

        # offset trim: the model at mid-range and over the reference points, the transistors beside it
        trim = solve_trim(work, header, netlist, errors)
        trim_tr = transistor_trim(work, header, netlist)
        report_trim(trim, trim_tr)
        np.savetxt(work / "trim_levels.txt", np.column_stack([model.CODES, 1e3 * trim["levels"]]), fmt="%.6e",
                   header="code model_mv")
        code_tr = int(round(trim_tr["trim_code"]))
        if code_tr != trim_tr["trim_code"]:
            raise spice.SimulationError(f"the trim bench printed the code {trim_tr['trim_code']}")
        at_code_tr = {refpos: model.trimmed_error(eps, code_tr, trim["currents"], responses, t0)
                      for refpos, (eps, t0, responses) in trim["points"].items()}
        trim_agree = model.agreement([at_code_tr[refpos] for refpos in ENDS_AND_MIDDLE],
                                     [1e-3 * trim_tr[name] for name in ("bottom_mv", "mid_mv", "top_mv")])
        trimmed = model.worst_magnitude(list(trim["residuals"].values()))
        if not trim_tr["lsb_mv"] > 0:
            raise spice.SimulationError(f"the transistors' trim LSB is {trim_tr['lsb_mv']} mV")
        lsb_gap = trim["lsb"] * 1e3 / trim_tr["lsb_mv"] - 1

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
            print(f"model: refpos {refpos}: pass gate C_gs {small['cgs'] * 1e12:.3f} pF, "
                  f"C_gd {small['cgd'] * 1e12:.3f} pF", flush=True)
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

    # trim, model and transistors
    print(f"trim_lsb_mv = {trim['lsb'] * 1e3:.4f}")
    print(f"trim_lsb_tr_mv = {trim_tr['lsb_mv']:.4f}")
    print(f"trim_lsb_gap_pct = {100 * lsb_gap:.3f}")
    print(f"trim_range_low_mv = {trim['range'][0] * 1e3:.3f}")
    print(f"trim_range_low_tr_mv = {trim_tr['range_low_mv']:.3f}")
    print(f"trim_range_high_mv = {trim['range'][1] * 1e3:.3f}")
    print(f"trim_range_high_tr_mv = {trim_tr['range_high_mv']:.3f}")
    print(f"trim_step_min_mv = {trim['steps'][0] * 1e3:.4f}")
    print(f"trim_step_max_mv = {trim['steps'][1] * 1e3:.4f}")
    print(f"trim_code = {trim['code']}")
    print(f"trim_code_tr = {code_tr}")
    print(f"trim_code_gap = {abs(trim['code'] - code_tr)}")
    print(f"trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"trimmed_tr_mv = {trim_tr['err_mv']:.4f}")
    print(f"trim_agree_mv = {trim_agree * 1e3:.4f}")


if __name__ == "__main__":
    main()
