"""The model's parameters at one corner, from the block simulations of model/blocks.py on the cells of
signoff's netlist."""
import math

import numpy as np

from model import blocks, netlist

TERMINALS = ("g", "d", "s")


def _admittances(values, role, group, k):
    """Y[terminal][driven terminal] of one finger group at code k (currents into the device)."""
    y = {}
    for term in TERMINALS:
        for drive in TERMINALS:
            n = f"{role}_{group}_{drive}_{k}"
            y[term + drive] = complex(values[f"re_{term}_{n}"], values[f"im_{term}_{n}"])
    return y


def _summed(values, fingers, role, k):
    total = {key: 0j for key in (t + d for t in TERMINALS for d in TERMINALS)}
    for j, (count, _) in enumerate(fingers):
        for key, value in _admittances(values, role, j, k).items():
            total[key] += count * value
    return total


def _taylor(values, role, k):
    """gm2 and gm3 of one finger: a fourth-order fit of Id over the gate steps about the bias."""
    steps = (np.arange(blocks.FIT_POINTS) - blocks.FIT_POINTS // 2) * blocks.FIT_STEP
    current = np.array([values[f"id_{role}_fit{i}_{k}"] for i in range(blocks.FIT_POINTS)])
    coefficients = np.polynomial.polynomial.polyfit(steps, current, 4)
    return coefficients[2], coefficients[3]


def common_source(values, noise, fingers, role, k, w, temp_c):
    y = _summed(values, fingers, role, k)
    one = _admittances(values, role, 0, k)
    count = sum(n for n, _ in fingers)
    gm2, gm3 = _taylor(values, role, k)
    cgs = -y["gs"].imag / w
    cgd = -y["gd"].imag / w
    rg = (1 / y["gg"]).real
    # gamma of one finger: its drain noise less what its own gate resistance adds through gm
    kt4 = 4 * blocks.K_BOLTZMANN * (temp_c + 273.15)
    gm_finger, rg_finger = one["dg"].real, (1 / one["gg"]).real
    sid = noise[f"sid_{role}_{k}"]
    gamma = (sid - kt4 * rg_finger * gm_finger ** 2) / (kt4 * gm_finger) if gm_finger > 1e-9 else 0.0
    return {"gm": y["dg"].real, "gm2": count * gm2, "gm3": count * gm3, "cgs": cgs, "cgd": cgd,
            "cgb": y["gg"].imag / w - cgs - cgd, "rg": rg, "gds": y["dd"].real, "cdd": y["dd"].imag / w,
            "gamma": gamma}


def cascode(values, fingers, role, k, w):
    y = _summed(values, fingers, role, k)
    return {"gs": y["ss"].real, "cs": y["ss"].imag / w, "gt": -y["ds"].real, "ct": -y["ds"].imag / w,
            "gr": -y["sd"].real, "cr": -y["sd"].imag / w, "gdd": y["dd"].real, "cdd": y["dd"].imag / w}


def clamp(values, fingers, k, w):
    """The D clamp as one admittance from D to VDD: gate and drain driven together."""
    y = _summed(values, fingers, "clamp", k)
    y_d = y["gg"] + y["gd"] + y["dg"] + y["dd"]
    return {"gdd": y_d.real, "cdd": y_d.imag / w}


def wiring(core, out):
    """Extracted capacitance at the nodes of the signal path; couplings that the model places between
    two of its nodes are kept apart, the rest is taken to ground."""
    g1, g1_to = netlist.wiring_capacitance(core, netlist.GATE, ("RFIN", netlist.SOURCE, netlist.AUX_GATE))
    rfin, _ = netlist.wiring_capacitance(core, "RFIN", (netlist.GATE,))
    src, _ = netlist.wiring_capacitance(core, netlist.SOURCE, (netlist.GATE,))
    g3, _ = netlist.wiring_capacitance(core, netlist.AUX_GATE, (netlist.GATE,))
    c_out = sum(netlist.spice_number(words[3]) for words in out["elements"]
                if words[0].upper().startswith("C") and "RFOUT" in words[1:3])
    return {"c_rfin": rfin, "c_g1": g1, "c_g1_src": g1_to[netlist.SOURCE], "c_g1_g3": g1_to[netlist.AUX_GATE],
            "c_g1_rfin": g1_to["RFIN"], "c_src": src, "c_g3": g3,
            "c_d1": netlist.wiring_capacitance(core, netlist.MAIN_DRAIN)[0],
            "c_d3": netlist.wiring_capacitance(core, netlist.AUX_DRAIN)[0],
            "c_d": netlist.wiring_capacitance(core, netlist.DRAIN)[0], "c_out": c_out}


def settling(levels, capacitance, current, at_vb1, iref, rb):
    """VB1 and g1 for lna.vb1_settling, from blocks.bias_run. The charge C*Vb1 is C(V) integrated from
    0 to Vb1, and C(V) with the pin's DC current (the diodes') at each level is kept for the slew's
    error. With FC open only RB feeds g1, so the known RB gives g1's admittance; with FC closed that
    admittance gives the current through the switch, hence the switch with RB beside it (r_fc), and
    the rest of the pin's current is VB1's own (its diodes' conductance and its capacitance)."""
    w = 2 * math.pi * blocks.F_BIAS
    vb1 = levels[-1]
    charge = float(np.trapezoid(capacitance, levels))
    y_g1 = (at_vb1["v1_fc0"] - at_vb1["v2_fc0"]) / (rb * at_vb1["v2_fc0"])
    i_g1 = y_g1 * at_vb1["v2_fc1"]
    r_fc = ((at_vb1["v1_fc1"] - at_vb1["v2_fc1"]) / i_g1).real
    y_vb1 = (at_vb1["y_fc1"] - i_g1) / at_vb1["v1_fc1"]
    return {"iref": iref, "vb1": vb1, "c_charge": charge / vb1, "c_vb1": y_vb1.imag / w, "c_g1": y_g1.imag / w,
            "g_vb1": y_vb1.real, "r_fc": r_fc, "v_levels": list(levels), "c_levels": list(capacitance),
            "i_levels": list(current)}


def aux_path(runs):
    """VCAS and VB3 for lna.aux_settling, from blocks.aux_run. With VB3 forced, the source's current
    is the LSB's less M5's, and M5 carries nothing at 0 V: so I_lsb is the current at 0 V and M5's
    current at V is I_lsb - i(V). With VCAS forced, VB3 is free and M5 carries the LSB's whole
    current, which is then M5's current at the VB3 read there."""
    vcas, vb3 = runs["vcas"], runs["vb3"]
    i_lsb = vb3["current"][0]
    m5 = [i_lsb - i for i in vb3["current"]]
    lsb = [float(np.interp(v, vb3["levels"], m5)) for v in vcas["vb3"]]
    c_vb3 = float(np.trapezoid(vb3["capacitance"], vb3["levels"])) / vb3["levels"][-1]
    return {"vcas_levels": list(vcas["levels"]), "vcas_current": list(vcas["current"]),
            "vcas_capacitance": list(vcas["capacitance"]), "lsb_current": lsb,
            "vb3": vb3["levels"][-1], "c_vb3": c_vb3, "i_lsb": i_lsb}


def extract(header, netlist_path, folder, corner, temp_c):
    """Runs the block simulations; returns (parameters, the transistors' own figures per code)."""
    cells = netlist.read_subcircuits(netlist_path)
    for name in ("lna_core", "lna_out"):
        if name not in cells:
            raise netlist.NetlistError(f"{netlist_path}: no subcircuit {name}")
    core, out = cells["lna_core"], cells["lna_out"]
    groups = netlist.rf_devices(core)
    w = 2 * math.pi * blocks.F0

    ops = blocks.macro_run(header, netlist_path, folder)
    values = blocks.device_run(header, groups, ops, folder)
    noise = blocks.noise_run(header, groups, ops, folder)
    passives = blocks.passive_run(header, core, out, folder)
    tank = blocks.tank_run(header, netlist_path, folder)
    bias = settling(*blocks.bias_run(header, netlist_path, folder, ops[1]["vb1"]), ops[1]["i_iref"], passives["rb"])
    aux = aux_path(blocks.aux_run(header, netlist_path, folder, ops[1]["vcas"], ops[1]["g3"]))

    circuit = dict(blocks.coil_values())
    circuit.update({key: passives[key] for key in ("c0", "cex", "c_aux", "c1", "c2", "r2", "r_shunt", "rb")})
    circuit.update(wiring(core, out))
    codes = []
    for k in blocks.CODES:
        codes.append({"m1": common_source(values, noise, groups["m1"], "m1", k, w, temp_c),
                      "m3": common_source(values, noise, groups["m3"], "m3", k, w, temp_c),
                      "m2": cascode(values, groups["m2"], "m2", k, w),
                      "m4": cascode(values, groups["m4"], "m4", k, w),
                      "clamp": clamp(values, groups["clamp"], k, w)})
    parameters = {"corner": corner, "temp_c": temp_c, "f0_hz": blocks.F0, "circuit": circuit, "codes": codes,
                  "tank": tank, "bias": bias, "aux": aux}
    transistors = []
    for op in ops:
        s11 = complex(op["s11re"], op["s11im"])
        s21 = complex(op["s21re"], op["s21im"])
        transistors.append({"s11_db": 20 * math.log10(abs(s11)), "s21_db": 20 * math.log10(abs(s21)),
                            "p_mw": op["p_mw"], "i_main_ma": op["i_main"] * 1e3,
                            "i_aux_ma": (op["i_drain"] - op["i_main"]) * 1e3})
    return parameters, transistors
