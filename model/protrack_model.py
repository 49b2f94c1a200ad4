"""protrack regulator model

The error amplifier (EA) drives the pass gate G, and VOUT returns to its INP input.
Each block is simulated alone at one corner (model/bench.py): the EA with its bias,
the pass gate's capacitance on G and the minimum load's gate on BN; the pass device;
the minimum load at the EA block's BN; the output capacitor. These equations join them.

DC tracking error at load current I_L:

    I_pass(V_SG,need, VIN - VREF) = I_L + I_min(VREF)
    T_0   = g_m A_0 / (g_ds + g_L),    g_L = dI_min / dV_OUT
    eps   = V_os + (V_SG,0 - V_SG,need) / A_0 - eps_0 / (1 + T_0)

V_os is the EA's input difference (VOUT - VREF) that sets VIN - G to V_SG,0 with
its input common mode at VREF, and A_0 = -d(VIN - G)/d(VOUT - VREF) there. The
second term is the input the EA needs to move the gate to what the pass device must
carry at its operating point. The last term, with eps_0 the sum of the first two,
adds back that a higher VOUT lowers the pass current through g_ds and raises the
minimum load's through g_L.

Small signal, VREF quiet, currents taken from VOUT into each block:

    v_g    = A(f) v_out + K(f) v_in             EA block, G loaded by the pass gate
    v_bn   = B_o(f) v_out + B_i(f) v_in         EA block, BN loaded by its neighbours
    i_ea   = Y_ea(f) v_out + J(f) v_in          EA block, sense and compensation pins
    i_pass = P_g(f) v_g + P_o(f) v_out - (P_g + P_o) v_in     pass drain
    i_load = L_o(f) v_out + L_b(f) v_bn + L_i(f) v_in         minimum load
    i_cap  = Y_C(f) v_out                       output capacitor and wires

With Y_L = L_o + L_b B_o and M = L_i + L_b B_i:

    Y(f)   = Y_C + Y_L + Y_ea + P_o
    T(f)   = P_g A / Y
    v_out / v_in = (P_g (1 - K) + P_o - J - M) / (Y (1 + T))
    PSRR  = -20 log10 |v_out / v_in|

At DC, P_g is the pass's g_m and P_o its g_ds. The pass drain's third column is
-(P_g + P_o) because its source and body are both VIN.

Output noise, with v_n,ea the EA's noise referred to its VOUT input (input stage,
mirrors, their resistors and the bias, from .noise):

    v_n,out(f) = v_n,ea(f) |T / (1 + T)|

The pass device's and the minimum load's own current noise are left out: below the
crossover the loop divides them by T, and above it the output capacitor shunts them.
"""

import numpy as np


def amplifier_offset(vd, vsg, vsg0, window=0.05):
    """V_os and A_0 of the EA from its open-loop curve VIN - G against VOUT - VREF."""
    vd, vsg = np.asarray(vd, float), np.asarray(vsg, float)
    near = np.abs(vsg - vsg0) < window
    if near.sum() < 3:
        raise ValueError(f"the EA curve never reaches VIN - G = {vsg0} V")
    slope, intercept = np.polyfit(vd[near], vsg[near], 1)
    if slope >= 0:
        raise ValueError("VIN - G rises with VOUT - VREF: the EA's sense is inverted")
    return (vsg0 - intercept) / slope, -slope


def input_for_gate(vd, vsg, vsg0):
    """The input difference at which the EA's curve first crosses VIN - G = vsg0."""
    vd, vsg = np.asarray(vd, float), np.asarray(vsg, float)
    above = vsg - vsg0
    crossing = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    if len(crossing) == 0:
        raise ValueError(f"the EA curve never crosses VIN - G = {vsg0} V")
    i = crossing[0]
    return vd[i] + (vd[i + 1] - vd[i]) * above[i] / (above[i] - above[i + 1])


def gate_drive_needed(vsg, current, target):
    """V_SG at which the pass carries target, and its g_m there."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    if np.any(np.diff(current) <= 0):
        raise ValueError("the pass current does not rise with V_SG")
    if not current[0] < target < current[-1]:
        raise ValueError(f"the pass never carries {target:.3e} A in its sweep")
    need = np.interp(target, current, vsg)
    return need, np.interp(need, vsg, np.gradient(current, vsg))


def pass_conductance(vsg, current, vsg_up, current_up, need, step):
    """g_ds of the pass at V_SG = need, from two sweeps step apart in VOUT."""
    def at_need(x, y):
        x, y = np.asarray(x, float), np.asarray(y, float)
        order = np.argsort(x)
        return np.interp(need, x[order], y[order])
    return (at_need(vsg, current) - at_need(vsg_up, current_up)) / step


def tracking_terms(vos, a0, vsg0, vsg_need, gm, gds, gl):
    """The three terms of eps: the EA's offset, its gate drive, and the finite loop gain."""
    t0 = gm * a0 / (gds + gl)
    offset = vos
    gate_drive = (vsg0 - vsg_need) / a0
    return {"offset": offset, "gate_drive": gate_drive, "loop_gain": -(offset + gate_drive) / (1 + t0)}


def tracking_error(vos, a0, vsg0, vsg_need, gm, gds, gl):
    """eps = [V_os + (V_SG,0 - V_SG,need) / A_0] T_0 / (1 + T_0)."""
    return sum(tracking_terms(vos, a0, vsg0, vsg_need, gm, gds, gl).values())


def solve_tracking(amplifier, swept, swept_up, imin, imin_up, load, step, vsg0):
    """The DC tracking error from the block outputs, with the parameters it used.

    amplifier holds the EA's curve (vd, vsg), swept and swept_up the pass current
    against V_SG at VOUT and step above it, imin and imin_up the minimum load there.
    """
    vos, a0 = amplifier_offset(amplifier["vd"], amplifier["vsg"], vsg0)
    gl = (imin_up - imin) / step
    need, gm = gate_drive_needed(swept["vsg"], swept["ipass"], load + imin)
    gds = pass_conductance(swept["vsg"], swept["ipass"], swept_up["vsg"], swept_up["ipass"], need, step)
    terms = tracking_terms(vos, a0, vsg0, need, gm, gds, gl)
    return {"eps": sum(terms.values()), "terms": terms, "vos": vos, "a0": a0, "need": need,
            "gm": gm, "gds": gds, "gl": gl, "imin": imin}


def agreement(model_errors, transistor_errors):
    """Largest |model - transistors| over matching points; no point or a non-finite one fails."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if model_errors.shape != transistor_errors.shape or model_errors.size == 0:
        raise ValueError("the model and the transistors do not give the same points")
    gap = np.abs(model_errors - transistor_errors)
    if not np.all(np.isfinite(gap)):
        raise ValueError("a tracking error is not finite")
    return float(gap.max())


def gate_capacitance(frequency, y_gate_gate, y_gate_out, spread=0.02):
    """C_gs (to VIN and the body) and C_gd of the pass from its gate admittances.

    The median over the sweep is taken; a gate that is not a capacitance within
    spread over the whole sweep fails.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    total = np.asarray(y_gate_gate).imag / omega
    cgd = -np.asarray(y_gate_out).imag / omega
    cgs = total - cgd
    for name, value in (("C_gs", cgs), ("C_gd", cgd)):
        middle = np.median(value)
        if not middle > 0 or np.max(np.abs(value - middle)) > spread * middle:
            raise ValueError(f"the pass gate's {name} is not a capacitance over the sweep")
    return float(np.median(cgs)), float(np.median(cgd))


def load_admittance(out, bn, vin, bn_from_out, bn_from_vin):
    """Y_L = L_o + L_b B_o and M = L_i + L_b B_i: the minimum load with BN moving."""
    out, bn, vin = np.asarray(out), np.asarray(bn), np.asarray(vin)
    return out + bn * np.asarray(bn_from_out), vin + bn * np.asarray(bn_from_vin)


def loop_gain(gm, a, y):
    """T(f) = P_g(f) A(f) / Y(f); gm may be P_g(f) or its DC value."""
    return gm * np.asarray(a) / np.asarray(y)


def supply_gain(gm, gds, a, k, j, m, y):
    """v_out / v_in = (P_g (1 - K) + P_o - J - M) / (Y (1 + T)), with gm = P_g and gds = P_o."""
    y = np.asarray(y)
    numerator = gm * (1 - np.asarray(k)) + gds - np.asarray(j) - np.asarray(m)
    return numerator / (y * (1 + loop_gain(gm, a, y)))


def psrr_db(gain):
    """PSRR = -20 log10 |v_out / v_in|."""
    return -20 * np.log10(np.abs(gain))


def output_noise(vn_ea, t):
    """v_n,out = v_n,ea |T / (1 + T)|."""
    t = np.asarray(t)
    return np.asarray(vn_ea, float) * np.abs(t / (1 + t))


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, trapezoidal in power."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low} to {high} Hz is outside the noise sweep")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 2:
        raise ValueError("fewer than two noise points in the band")
    return np.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))


def at_frequency(frequency, values, f):
    """A curve's value at f, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= f <= frequency[-1]:
        raise ValueError(f"{f} Hz is outside the sweep")
    return np.interp(np.log10(f), np.log10(frequency), np.asarray(values, float))
