"""The auxiliary-branch LNA in closed form: the input impedance with the aux branch as a shunt on the
gate, the C_AUX condition, the summed transconductance and the gain into 50 ohm with the band-tuning
tank at D, the noise figure, IIP3 by derivative superposition, and the bias settling after wake-up.
The functions of one gain code take the angular frequency w, the circuit values c at one TUNE code
(tuned() adds the tank's) and the device values d of that code (as model/parameters.py lists them)."""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


# Passive branches

def coil(w, l, q, f0):
    """Series L and R, the R set for quality factor q at f0 (ip/coils.sp)."""
    return 2 * math.pi * f0 * l / q + 1j * w * l


def capacitor(w, farad):
    return 1 / (1j * w * farad)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def tank_admittance(w, farad, q, f_tank):
    """lna_tank at D as a series R-C that has capacitance `farad` and quality factor q at f_tank in its
    parallel form (Y = w*C/Q + j*w*C there): Y = j*w*C*(1 + 1/Q^2)/(1 + j*w/(w_t*Q)). The loss is the
    on switches' channel in series with their units, so it grows with frequency."""
    w_t = 2 * math.pi * f_tank
    return 1j * w * farad * (1 + 1 / q ** 2) / (1 + 1j * w / (w_t * q))


def tuned(parameters, tune=None):
    """The circuit values with the tank's at one TUNE code (default: the locked code)."""
    tank = parameters["tank"]
    t = tank["locked"] if tune is None else tune
    return dict(parameters["circuit"], c_tank=tank["c"][t], q_tank=tank["q"][t], f_tank=tank["f_hz"])


def source_impedance(w, c, f0):
    """Ls with the wiring capacitance of SRC."""
    return parallel(coil(w, c["ls"], c["q_ls"], f0), capacitor(w, c["c_src"]))


def output_network(w, c):
    """lna_out into the 50 ohm load: (impedance at D into C1, voltage ratio RFOUT/D)."""
    z_rfout = parallel(RS, c["r_shunt"], capacitor(w, c["c_out"]), c["r2"] + capacitor(w, c["c2"]))
    z_d = capacitor(w, c["c1"]) + z_rfout
    return z_d, z_rfout / z_d


# Cascode nodes

def cascode_node(w, lower, cascode, c_node):
    """Admittance at the drain of a common-source device and the share of its drain current that the
    cascode carries on to D."""
    y_node = lower["gds"] + 1j * w * lower["cdd"] + cascode["gs"] + 1j * w * cascode["cs"] + 1j * w * c_node
    return y_node, (cascode["gt"] + 1j * w * cascode["ct"]) / y_node


# Input match, equation (1) in its parallel form

def main_branch_impedance(w, c, d, f0):
    """Into g1 through the degenerated M1: Z = rg + (1 + gm*Zs)/(jw*Cm) + Zs, whose real part is
    gm*Ls/Cm = wT*Ls with Cm = Cgs1 + Cex."""
    m1 = d["m1"]
    cm = m1["cgs"] + c["cex"] + c["c_g1_src"]
    zs = source_impedance(w, c, f0)
    return m1["rg"] + (1 + m1["gm"] * zs) / (1j * w * cm) + zs, cm


def aux_gate_admittance(w, c, d, miller3):
    """C3: what C_AUX sees at g3, M3's gate-drain capacitance multiplied by 1 - v(d3)/v(g3)."""
    m3 = d["m3"]
    return 1j * w * (m3["cgs"] + m3["cgb"] + c["c_g3"]) + 1j * w * m3["cgd"] * miller3


def aux_shunt(w, c, d, miller3):
    """The aux branch as one shunt on g1: C_AUX in series with C3, so C_L = C_AUX*C3/(C_AUX + C3)."""
    c_aux = c["c_aux"] + c["c_g1_g3"]
    return 1 / (capacitor(w, c_aux) + 1 / aux_gate_admittance(w, c, d, miller3))


def gate_shunt(w, c, d, miller1, miller3):
    """Everything on g1 besides the main branch: the aux shunt, RB, wiring and M1's gate-bulk and
    Miller-multiplied gate-drain capacitance."""
    m1 = d["m1"]
    return (1j * w * (c["c_g1"] + m1["cgb"]) + 1j * w * m1["cgd"] * miller1 + 1 / c["rb"]
            + aux_shunt(w, c, d, miller3))


def cascode_output(w, lower, cascode, c_node):
    """Admittance into a cascode's drain with the node below it loaded by the lower device:
    y_dd - y_ds*y_sd/y_node, far below the cascode's own gds."""
    y_node, _ = cascode_node(w, lower, cascode, c_node)
    y_ds_y_sd = (cascode["gt"] + 1j * w * cascode["ct"]) * (cascode["gr"] + 1j * w * cascode["cr"])
    return cascode["gdd"] + 1j * w * cascode["cdd"] - y_ds_y_sd / y_node


def drain_admittance(w, c, d, f0):
    """Everything at D: Ld, the tank, both cascodes, the clamp, wiring, and lna_out with its load."""
    z_out, _ = output_network(w, c)
    return (1 / coil(w, c["ld"], c["q_ld"], f0) + 1j * w * c["c_d"] + 1 / z_out
            + tank_admittance(w, c["c_tank"], c["q_tank"], c["f_tank"])
            + d["clamp"]["gdd"] + 1j * w * d["clamp"]["cdd"]
            + cascode_output(w, d["m1"], d["m2"], c["c_d1"]) + cascode_output(w, d["m3"], d["m4"], c["c_d3"]))


def solve(w, c, d, f0, passes=6):
    """The small-signal state per volt at g1. The Miller factors of Cgd1 and Cgd3 depend on the
    swing of d1 and d3, which D feeds back through each cascode (y_sd), and D's swing depends on the
    gate shares: a few passes of substitution settle it (the loop gain is well below 1)."""
    m1, m3 = d["m1"], d["m3"]
    z_main, cm = main_branch_impedance(w, c, d, f0)
    a1 = 1 / (1j * w * cm * z_main)
    y_d1, alpha1 = cascode_node(w, m1, d["m2"], c["c_d1"])
    y_d3, alpha3 = cascode_node(w, m3, d["m4"], c["c_d3"])
    back2 = d["m2"]["gr"] + 1j * w * d["m2"]["cr"]
    back4 = d["m4"]["gr"] + 1j * w * d["m4"]["cr"]
    c_aux = c["c_aux"] + c["c_g1_g3"]
    y_drain = drain_admittance(w, c, d, f0)
    v_d = 0j
    miller1 = miller3 = 1.0
    for _ in range(passes):
        y3 = aux_gate_admittance(w, c, d, miller3)
        a3 = 1j * w * c_aux / (1j * w * c_aux + y3)
        gm_total = alpha1 * m1["gm"] * a1 + alpha3 * m3["gm"] * a3
        v_d = -gm_total / y_drain
        v_d1 = (-m1["gm"] * a1 + back2 * v_d) / y_d1
        v_d3 = (-m3["gm"] * a3 + back4 * v_d) / y_d3
        miller1 = 1 - v_d1
        miller3 = 1 - v_d3 / a3
    z_g1 = 1 / (1 / z_main + gate_shunt(w, c, d, miller1, miller3))
    return {"z_main": z_main, "cm": cm, "a1": a1, "a3": a3, "alpha1": alpha1, "alpha3": alpha3,
            "gm_total": gm_total, "v_d": v_d, "y_drain": y_drain, "miller1": miller1, "miller3": miller3,
            "z_g1": z_g1}


def input_impedance(w, c, d, f0):
    """Zin at the source side of Lg, and the parts that the gain and noise need:
    (Zin, impedance at g1, impedance at RFIN, series impedance of C0)."""
    z_g1 = solve(w, c, d, f0)["z_g1"]
    z_c0 = capacitor(w, c["c0"] + c["c_g1_rfin"])
    z_rfin = parallel(capacitor(w, c["c_rfin"]), z_c0 + z_g1)
    return coil(w, c["lg"], c["q_lg"], f0) + z_rfin, z_g1, z_rfin, z_c0


def s11(w, c, d, f0):
    z_in = input_impedance(w, c, d, f0)[0]
    return (z_in - RS) / (z_in + RS)


# C_AUX condition, equation (2)

def c_aux_condition(w, c, codes, f0):
    """C_AUX against C3 at code 7, and the swing of C_L from code 0 to code 7 as a share of
    C_T = Cm + C_L: C_AUX small against C3 keeps C_L (so the match) nearly fixed over the codes."""
    def loads(d):
        state = solve(w, c, d, f0)
        c3 = (aux_gate_admittance(w, c, d, state["miller3"]) / (1j * w)).real
        c_load = (aux_shunt(w, c, d, state["miller3"]) / (1j * w)).real
        return c3, c_load, state["cm"]

    c3_top, c_load_top, cm = loads(codes[7])
    _, c_load_bottom, _ = loads(codes[0])
    return {"c_aux_over_c3": (c["c_aux"] + c["c_g1_g3"]) / c3_top,
            "c_load_swing": (c_load_top - c_load_bottom) / (cm + c_load_top)}


# Summed transconductance and gain, equations (3) and (4)

def transconductance(w, c, d, f0):
    """Gm = i(D)/v(g1) = alpha1*gm1*a1 + alpha3*gm3*a3: each branch's gate share (a1 through the
    degeneration, a3 through the C_AUX divider) and its cascode's share alpha."""
    return solve(w, c, d, f0)["gm_total"]


def gate_transfer(w, c, d, f0):
    """v(g1) over the source EMF."""
    z_in, z_g1, z_rfin, z_c0 = input_impedance(w, c, d, f0)
    return z_rfin / (RS + z_in) * z_g1 / (z_c0 + z_g1)


def s21(w, c, d, f0):
    """S21 = 2*v(RFOUT)/EMF into 50 ohm."""
    _, ratio = output_network(w, c)
    return 2 * solve(w, c, d, f0)["v_d"] * gate_transfer(w, c, d, f0) * ratio


def s22(w, c, d, f0):
    """At RFOUT with the input terminated (the model is unilateral, so S12 is taken as 0)."""
    y_d = drain_admittance(w, c, d, f0) - 1 / output_network(w, c)[0]
    z_up = capacitor(w, c["c1"]) + 1 / y_d
    z_out = parallel(c["r_shunt"], capacitor(w, c["c_out"]), c["r2"] + capacitor(w, c["c2"]), z_up)
    return (z_out - RS) / (z_out + RS)


# Noise figure, equations (5) and (6)

def noise_figure(w, c, d, f0, temp_c):
    """F = 1 + (output noise of each source)/(output noise of the 50 ohm source at 290 K).
    Sources: the losses of Lg and Ls and M1's gate resistance in series with the input, RB's current
    at g1, M1's drain noise (half of it reaches D when the input is matched), M3's drain noise (not
    degenerated: all of it reaches D) and the losses of Ld and the tank. Left out: the cascodes, the
    noise of M1 coupled back to g3, the resistors of lna_out."""
    temp = temp_c + 273.15
    m1, m3 = d["m1"], d["m3"]
    state = solve(w, c, d, f0)
    z_c0 = input_impedance(w, c, d, f0)[3]
    gm_total = state["gm_total"]
    h = gm_total * gate_transfer(w, c, d, f0)
    shunt = gate_shunt(w, c, d, state["miller1"], state["miller3"])
    source = 4 * K_BOLTZMANN * T0 * RS * abs(h) ** 2

    series = (coil(w, c["lg"], c["q_lg"], f0).real + coil(w, c["ls"], c["q_ls"], f0).real + m1["rg"])
    noise = 4 * K_BOLTZMANN * temp * series * abs(h) ** 2

    z_out_side = parallel(capacitor(w, c["c_rfin"]), RS + coil(w, c["lg"], c["q_lg"], f0))
    y_outside = 1 / (z_c0 + z_out_side)
    z_main, cm = state["z_main"], state["cm"]
    z_node = 1 / (1 / z_main + shunt + y_outside)
    noise += 4 * K_BOLTZMANN * temp / c["rb"] * abs(gm_total * z_node) ** 2

    zs = source_impedance(w, c, f0)
    z_gate = 1 / (shunt + y_outside)
    v_gs_per_in = -zs / (1 + (z_gate + zs) * 1j * w * cm + zs * m1["gm"])
    beta1 = 1 + m1["gm"] * v_gs_per_in
    alpha1, alpha3 = state["alpha1"], state["alpha3"]
    noise += 4 * K_BOLTZMANN * temp * m1["gamma"] * m1["gm"] * abs(alpha1 * beta1) ** 2
    noise += 4 * K_BOLTZMANN * temp * m3["gamma"] * m3["gm"] * abs(alpha3) ** 2

    noise += 4 * K_BOLTZMANN * temp * (1 / coil(w, c["ld"], c["q_ld"], f0)).real
    noise += 4 * K_BOLTZMANN * temp * tank_admittance(w, c["c_tank"], c["q_tank"], c["f_tank"]).real
    return 10 * math.log10(1 + noise / source)


# IIP3 by derivative superposition

def iip3_dbm(w, c, d, f0):
    """Input IP3 (available power, dBm): the first- and third-order terms of M1 and M3 summed at D,
    each referred to v(g1), A^2 = 4/3*|G1/G3| at g1, then back to the source."""
    state = solve(w, c, d, f0)
    a1, a3, alpha1, alpha3 = state["a1"], state["a3"], state["alpha1"], state["alpha3"]
    g1 = state["gm_total"]
    g3 = alpha1 * d["m1"]["gm3"] * a1 ** 3 + alpha3 * d["m3"]["gm3"] * a3 ** 3
    if abs(g3) == 0:
        return math.inf
    amplitude_g1 = math.sqrt(4 / 3 * abs(g1 / g3))
    emf = amplitude_g1 / abs(gate_transfer(w, c, d, f0))
    return 10 * math.log10(emf ** 2 / (8 * RS) / 1e-3)


def db(x):
    return 20 * np.log10(np.abs(x))


def figures(parameters):
    """Per code at f0 with the locked TUNE code: S11 and S21 (dB), NF (dB), IIP3 (dBm)."""
    c, f0 = tuned(parameters), parameters["f0_hz"]
    w = 2 * math.pi * f0
    rows = []
    for d in parameters["codes"]:
        rows.append({"s11_db": float(db(s11(w, c, d, f0))), "s21_db": float(db(s21(w, c, d, f0))),
                     "nf_db": noise_figure(w, c, d, f0, parameters["temp_c"]),
                     "iip3_dbm": iip3_dbm(w, c, d, f0)})
    return rows


def gain_sweep_db(parameters, frequencies, code=7, tune=None):
    """S21 in dB at each frequency (Hz) on one gain code and TUNE code. The device values stay those
    read at f0, and the coils keep the R of their Q at f0."""
    c, f0, d = tuned(parameters, tune), parameters["f0_hz"], parameters["codes"][code]
    return [float(db(s21(2 * math.pi * f, c, d, f0))) for f in frequencies]


# Bias settling after PD's release, FC closed

SETTLE_BAND = 2e-3


def slew_time(bias):
    """IREF charging VB1 and g1, tied by the closed FC switch, from 0 V: C*Vb1/IREF, with C the
    capacitance that holds their charge at Vb1 (M1's gate capacitance grows as it turns on)."""
    return bias["c_charge"] * bias["vb1"] / bias["iref"]


def two_section_tau(bias):
    """The slower time constant of VB1 (c_vb1, held by the diodes' conductance g_vb1) and g1 (c_g1,
    behind r_fc, RB with the FC switch across it): the larger root of tau^2 - b*tau + a = 0 with
    b = (c_vb1 + c_g1)/g_vb1 + r_fc*c_g1 and a = r_fc*c_vb1*c_g1/g_vb1."""
    b = (bias["c_vb1"] + bias["c_g1"]) / bias["g_vb1"] + bias["r_fc"] * bias["c_g1"]
    a = bias["r_fc"] * bias["c_vb1"] * bias["c_g1"] / bias["g_vb1"]
    return (b + math.sqrt(b * b - 4 * a)) / 2


def slew_error(bias):
    """The error VB1 still has when the slew time is over. The pin's node charges as
    C(V)*dV/dt = IREF - I(V), with C(V) and the diode current I(V) read at the forced pin, so
    t(V) = integral of C/(IREF - I) from 0; the diode takes a growing share of IREF near Vb1, and VB1
    stands short of it at t = C*Vb1/IREF by the error returned."""
    levels, capacitance, current = bias["v_levels"], bias["c_levels"], bias["i_levels"]
    t_slew = slew_time(bias)
    t = 0.0
    for j in range(len(levels) - 1):
        dv = levels[j + 1] - levels[j]
        drive = bias["iref"] - (current[j] + current[j + 1]) / 2
        if drive <= 0:
            break
        step = (capacitance[j] + capacitance[j + 1]) / 2 * dv / drive
        if t + step >= t_slew:
            return bias["vb1"] - (levels[j] + dv * (t_slew - t) / step)
        t += step
    return bias["vb1"] - levels[j]


def vb1_settling(bias):
    """The VB1 path: the slew, then the slower time constant of VB1 and g1 for as many of them as
    take the error left by the slew down to SETTLE_BAND: t = C*Vb1/IREF + tau*ln(V_error/2 mV)."""
    error = slew_error(bias)
    tail = two_section_tau(bias) * math.log(error / SETTLE_BAND) if error > SETTLE_BAND else 0.0
    return {"slew": slew_time(bias), "tau": two_section_tau(bias), "v_error": error,
            "t_vb1": slew_time(bias) + tail}


def charge_time(levels, capacitance, current, upto):
    """Time for `current` (A, per level) to charge `capacitance` (F, per level) from levels[0] to
    upto: the sum of C*dV/I over the levels."""
    t = 0.0
    for j in range(len(levels) - 1):
        if levels[j] >= upto:
            break
        top = min(levels[j + 1], upto)
        t += (capacitance[j] + capacitance[j + 1]) / (current[j] + current[j + 1]) * (top - levels[j])
    return t


def crossing(levels, values, target):
    """The level at which values (rising with the levels) first reach target, interpolated."""
    for j in range(len(levels) - 1):
        if values[j + 1] >= target:
            share = (target - values[j]) / (values[j + 1] - values[j])
            return levels[j] + share * (levels[j + 1] - levels[j])
    return levels[-1]


def lsb_turn_on(aux):
    """VCAS at which the LSB's current reaches 10% and 90% of its settled value: the DAC's reference
    leg is cascoded at VCAS, so VB3 waits for VCAS, and then rises as VCAS passes this window."""
    settled = aux["lsb_current"][-1]
    return (crossing(aux["vcas_levels"], aux["lsb_current"], 0.1 * settled),
            crossing(aux["vcas_levels"], aux["lsb_current"], 0.9 * settled))


def vb3_rise_time(aux):
    """VB3's rise: the longer of VCAS's passage through the LSB's turn-on window (the replica's
    current into the bypass) and one LSB charging VB3's node from 0: C_vb3*Vb3/I_lsb."""
    low, high = lsb_turn_on(aux)
    args = (aux["vcas_levels"], aux["vcas_capacitance"], aux["vcas_current"])
    window = charge_time(*args, high) - charge_time(*args, low)
    return max(window, aux["c_vb3"] * aux["vb3"] / aux["i_lsb"])


def kick_recovery(bias, c_aux, step, rise, dt=1e-10):
    """g1's recovery from VB3's step: VB3 rising by `step` over `rise` drives C_AUX*step/rise into
    g1, which reaches VB1 through r_fc. The two sections of two_section_tau, integrated exactly over
    steps of dt from rest; returns the time from the start of the rise at which VB1 is last more than
    SETTLE_BAND from its final value (0 if never)."""
    a = np.array([[-(bias["g_vb1"] + 1 / bias["r_fc"]) / bias["c_vb1"], 1 / (bias["r_fc"] * bias["c_vb1"])],
                  [1 / (bias["r_fc"] * bias["c_g1"]), -1 / (bias["r_fc"] * bias["c_g1"])]])
    drive = np.array([0.0, c_aux * step / rise / bias["c_g1"]])
    roots, vectors = np.linalg.eig(a)
    phi = (vectors @ np.diag(np.exp(roots * dt)) @ np.linalg.inv(vectors)).real
    gamma = np.linalg.solve(a, (phi - np.eye(2)) @ drive)
    state = np.zeros(2)
    last = 0.0
    driven = round(rise / dt)
    for n in range(driven + round(20 * two_section_tau(bias) / dt)):
        state = phi @ state + (gamma if n < driven else 0.0)
        if abs(state[0]) > SETTLE_BAND:
            last = (n + 1) * dt
    return last


def aux_settling(bias, aux, c_aux):
    """The aux path: VCAS's feed (the replica, a copy of Mb1) starts once the slew has brought VB1
    up; the replica's current charges the VCAS bypass to the start of the LSB's turn-on window; VB3
    then rises over vb3_rise_time, and its step reaches VB1 through C_AUX. t_aux is the later of the
    end of VB3's rise and VB1's recovery."""
    low, _ = lsb_turn_on(aux)
    t_vcas = charge_time(aux["vcas_levels"], aux["vcas_capacitance"], aux["vcas_current"], low)
    rise = vb3_rise_time(aux)
    start = slew_time(bias) + t_vcas
    recovery = kick_recovery(bias, c_aux, aux["vb3"], rise)
    return {"t_vcas": t_vcas, "t_vb3": rise, "t_recovery": recovery, "t_aux": start + max(rise, recovery)}


def bias_settling(bias, aux, c_aux):
    """t_settle, the later of the VB1 path and the aux path.

    The transient of the macro waking at code 1 (blocks.settle_run, VB1 and VB3 within 2 mV) checks
    it. Tolerance: 15% of the transient's time at every corner, about one clock period at the slowest
    corner, so that N_FC from either differs by at most one cycle."""
    vb1 = vb1_settling(bias)
    tail = aux_settling(bias, aux, c_aux)
    return dict(vb1, **tail, t_settle=max(vb1["t_vb1"], tail["t_aux"]))
