"""protrack regulator model

The error amplifier (EA) drives the pass gate G, and VOUT returns to its INP input.
All parameters come from block simulations at one corner (model/bench.py).

DC tracking error at load current I_L:

    I_pass(V_SG,need, VIN - VREF) = I_L + I_min(VREF)
    eps_0 = V_os(V_CM) + (V_SG,0 - V_SG,need) / A_0
    T_0   = g_m A_0 / (g_ds + g_L),    g_L = dI_min / dV_OUT
    eps   = eps_0 T_0 / (1 + T_0)

V_os is the EA's input difference (VOUT - VREF) that sets VIN - G to V_SG,0 with
its input common mode at VREF, and A_0 = -d(VIN - G)/d(VOUT - VREF) there. The
second term is the input the EA needs to move the gate to what the pass device must
carry at its operating point; the last line adds back that a higher VOUT lowers the
pass current through g_ds and raises the minimum load's through g_L.

Small signal, VREF quiet, VOUT loaded by the output capacitor and wires (Y_C):

    v_g    = A(f) v_out + K(f) v_in             gate, from VOUT and from VIN
    i_cc   = Y_ea(f) v_out + J(f) v_in          current from VOUT into the EA
    i_load = Y_load(f) v_out + M(f) v_in        current from VOUT into the minimum load
    i_pass = g_m (v_in - v_g) + g_ds (v_in - v_out)
    Y(f)   = Y_C(f) + Y_load(f) + Y_ea(f) + g_ds
    T(f)   = g_m A(f) / Y(f)
    v_out / v_in = (g_m (1 - K) + g_ds - J - M) / (Y (1 + T))
    PSRR  = -20 log10 |v_out / v_in|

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


def tracking_error(vos, a0, vsg0, vsg_need, gm, gds, gl):
    """eps = [V_os + (V_SG,0 - V_SG,need) / A_0] T_0 / (1 + T_0)."""
    t0 = gm * a0 / (gds + gl)
    return (vos + (vsg0 - vsg_need) / a0) * t0 / (1 + t0)


def loop_gain(gm, a, y):
    """T(f) = g_m A(f) / Y(f)."""
    return gm * np.asarray(a) / np.asarray(y)


def supply_gain(gm, gds, a, k, j, m, y):
    """v_out / v_in = (g_m (1 - K) + g_ds - J - M) / (Y (1 + T))."""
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
