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

Offset trim. The DAC block gives the current that each bit k sinks from DN1 and
from DN2 (TRIM[4:0] 1 to 16 units from DN2, TRIM[5] 32 units from DN1), and code c
sinks the sums I_DN1(c) and I_DN2(c) of the bits that it switches on. The amplifier
block, run with those currents sunk from DN1 and DN2 at a few codes, gives the
shift dV_os of the input at which it puts the gate at V_SG,need, against I_DN2:
once with TRIM[5] off (F_0, codes 0 to 31) and once with it on (F_1, codes -32 to
-1). TRIM[5]'s current moves the mirror's operating point as well as its offset, so
the five low bits do not act alike in the two halves of the code range. The loop
passes dV_os to VOUT as it passes V_os itself:

    dV_os(c)  = F_s(I_DN2(c)),  s = TRIM[5] of c, straight between the codes run
    eps(c)    = eps + dV_os(c) T_0 / (1 + T_0)
    LSB       = [eps(8) - eps(-8)] / 16

Near code 0 the gains are G_DN2 = dV_os/dI_DN2 (positive) and G_DN1 = dV_os/dI_DN1
(negative). The gate drive's dead band moves with the code, so the drive stays idle
and dV_os is the amplifier's alone, taken at V_SG,need where the pass carries the load. A
trim at mid-range picks c by the trim bench's binary search on eps(c) there, and
the residual at each reference point is eps(c) with that point's own eps, F_s and
T_0.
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


def dc_loop_gain(a0, gm, gds, gl):
    """T_0 = g_m A_0 / (g_ds + g_L)."""
    return gm * a0 / (gds + gl)


def tracking_terms(vos, a0, vsg0, vsg_need, gm, gds, gl):
    """The three terms of eps: the EA's offset, its gate drive, and the finite loop gain."""
    t0 = dc_loop_gain(a0, gm, gds, gl)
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
            "gm": gm, "gds": gds, "gl": gl, "imin": imin, "t0": dc_loop_gain(a0, gm, gds, gl)}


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


CODES = np.arange(-32, 32)


def trim_bits(code):
    """TRIM[5:0] of a code, two's complement, TRIM[0] first."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not -32 <= code <= 31:
        raise ValueError(f"trim code {code!r} is not an integer from -32 to 31")
    word = int(code) % 64
    return [(word >> bit) & 1 for bit in range(6)]


def bit_currents(currents):
    """The trim DAC's table of bit currents, I_DN1,k and I_DN2,k for k = 0 to 5.

    Each row is the current that bit k alone sinks from DN1 and from DN2. Every value
    must be finite and every bit must sink a positive current in all.
    """
    currents = np.asarray(currents, float)
    if currents.shape != (6, 2) or not np.all(np.isfinite(currents)):
        raise ValueError(f"the trim DAC needs a finite current into DN1 and DN2 for each of six bits, "
                         f"not {currents!r}")
    if not np.all(currents.sum(axis=1) > 0):
        raise ValueError("a trim bit sinks no current")
    return currents


def unit_current(currents):
    """I_u, the least-squares fit of I_k = 2^k I_u over the six bits' currents."""
    weights = 2.0 ** np.arange(6)
    return float(weights @ bit_currents(currents).sum(axis=1) / (weights @ weights))


def dac_currents(code, currents):
    """I_DN1(c) and I_DN2(c), the sum of the bit currents that the code switches on."""
    bits = np.array(trim_bits(code), float)
    dn1, dn2 = bits @ bit_currents(currents)
    return float(dn1), float(dn2)


def net_dac_current(code, currents):
    """I_DN2(c) - I_DN1(c), the current that raises VOUT; c units on an exact DAC."""
    dn1, dn2 = dac_currents(code, currents)
    return dn2 - dn1


def injection_gain(vos, vos_sunk, current):
    """G = dV_os/dI from the EA's offset without and with a current sunk from one node."""
    if not np.isfinite(vos) or not np.isfinite(vos_sunk) or not (np.isfinite(current) and current > 0):
        raise ValueError("an injection gain needs two finite offsets and a positive current")
    return (vos_sunk - vos) / current


def trim_response(dn2_currents, shifts):
    """F_s as its knots: the shift of V_os at each I_DN2 at which the amplifier block was run."""
    dn2_currents, shifts = np.asarray(dn2_currents, float), np.asarray(shifts, float)
    if dn2_currents.shape != shifts.shape or dn2_currents.ndim != 1 or len(shifts) < 2:
        raise ValueError("a trim response needs two knots or more, a shift for each current")
    if not np.all(np.isfinite(dn2_currents)) or not np.all(np.isfinite(shifts)):
        raise ValueError("a trim response holds a value that is not finite")
    if np.any(np.diff(dn2_currents) <= 0):
        raise ValueError("the knots of a trim response must rise in I_DN2")
    return dn2_currents, shifts


def offset_shift(code, currents, responses):
    """dV_os(c) = F_s(I_DN2(c)), with responses = (F_0, F_1) and s = TRIM[5] of c."""
    dn2_currents, shifts = trim_response(*responses[trim_bits(code)[5]])
    _, dn2 = dac_currents(code, currents)
    slack = 1e-6 * dn2_currents[-1]
    if not dn2_currents[0] - slack <= dn2 <= dn2_currents[-1] + slack:
        raise ValueError(f"code {code} sinks {dn2:.4g} A from DN2, outside the codes that the amplifier ran")
    return float(np.interp(dn2, dn2_currents, shifts))


def closed_loop_share(t0):
    """T_0 / (1 + T_0), the part of an input offset that reaches VOUT."""
    if not np.isfinite(t0) or t0 <= 0:
        raise ValueError(f"the DC loop gain {t0!r} is not finite and positive")
    return t0 / (1 + t0)


def trimmed_error(eps, code, currents, responses, t0):
    """eps(c) = eps + dV_os(c) T_0 / (1 + T_0)."""
    if not np.isfinite(eps):
        raise ValueError("the untrimmed tracking error is not finite")
    return eps + offset_shift(code, currents, responses) * closed_loop_share(t0)


def trim_levels(currents, responses, t0):
    """The shift of VOUT at every code from -32 to 31, in the order of CODES."""
    return np.array([trimmed_error(0.0, int(code), currents, responses, t0) for code in CODES])


def checked_levels(levels):
    levels = np.asarray(levels, float)
    if levels.shape != CODES.shape or not np.all(np.isfinite(levels)):
        raise ValueError("the trim needs a finite level at each of the 64 codes")
    return levels


def level_at(levels, code):
    return checked_levels(levels)[int(code) + 32]


def trim_lsb(levels):
    """The mean step from code -8 to 8, as the trimstep bench takes it."""
    return (level_at(levels, 8) - level_at(levels, -8)) / 16


def trim_range(levels):
    """VOUT at codes -32 and 31 less VOUT at code 0."""
    return level_at(levels, -32) - level_at(levels, 0), level_at(levels, 31) - level_at(levels, 0)


def trim_steps(levels):
    """The smallest and the largest step from one code to the next."""
    steps = np.diff(checked_levels(levels))
    return float(steps.min()), float(steps.max())


def trim_search(error_at):
    """The code that the trim bench's search at mid-range picks for VOUT - VREF = error_at(code).

    Six halvings of -32 to 31 leave two neighbouring codes, and the one with the smaller
    |error| is kept (the lower on a tie). VOUT rises with the code.
    """
    def error(code):
        value = error_at(code)
        if not np.isfinite(value):
            raise ValueError(f"the error at trim code {code} is not finite")
        return value

    low, high = -32, 31
    for _ in range(6):
        code = (low + high) // 2
        if error(code) < 0:
            low = code
        else:
            high = code
    return low if abs(error(low)) <= abs(error(high)) else high


def predict_trim(points, currents, mid=0.5):
    """The code that a trim at mid-range picks, and the residual that it leaves at every point.

    points maps each reference point to its eps, T_0 and (F_0, F_1).
    """
    if mid not in points:
        raise ValueError(f"no reference point at {mid} to trim at")

    def residual(point, code):
        eps, t0, responses = points[point]
        return trimmed_error(eps, code, currents, responses, t0)

    code = trim_search(lambda c: residual(mid, c))
    return code, {point: residual(point, code) for point in points}


def worst_magnitude(errors):
    """The largest |error|; no point or a non-finite one fails."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the residuals are missing or not finite")
    return float(np.max(np.abs(errors)))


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
