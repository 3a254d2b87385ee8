"""Block simulations that give the model its parameters at one corner: the macro's operating point and
S-parameters code by code, the RF fingers of M1 to M4 alone at that bias (Y-parameters, drain noise,
third-order transconductance), and the core's MIMs and resistors alone."""
import math
import os
import re
import subprocess

from model import netlist

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
F0 = 2.4e9
CODES = range(8)
K_BOLTZMANN = 1.380649e-23
# gate steps of the third-order fit: +-60 mV in 10 mV steps, well inside the curvature of one finger
FIT_STEP = 0.01
FIT_POINTS = 13


class SimulationError(Exception):
    """An ngspice run failed or printed less than was asked of it."""


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """The kit's compiled device models, loaded by ngspice from the run folder's .spiceinit."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    missing = [m for m in OSDI if not os.path.isfile(os.path.join(kit, m))]
    if missing:
        raise SimulationError(f"the kit's compiled models are missing in {kit}: {' '.join(missing)}")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ng_nomodcheck\nset num_threads=1\n")
        f.writelines(f"osdi {os.path.join(kit, m)}\n" for m in OSDI)


def run_ngspice(deck_text, folder, name, timeout=900):
    """Writes folder/name.sp, runs it in batch mode and returns the values it echoed as 'MODEL key value'."""
    write_spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    try:
        run = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: no result within {timeout} s")
    log = run.stdout + run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        raise SimulationError(f"{path}: ngspice failed (see {name}.log)")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "MODEL":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise SimulationError(f"{path}: cannot read '{line}'")
    if not values:
        raise SimulationError(f"{path}: printed no values")
    return values


def _need(values, key, deck):
    if key not in values or not math.isfinite(values[key]):
        raise SimulationError(f"{deck}: no value for {key}")
    return values[key]


def tank_source(netlist_path):
    """Where lna_tank comes from: signoff's netlist when its bench lists the cell, else the schematic,
    which is what signoff supplies for a cell with no layout."""
    if "lna_tank" in netlist.read_subcircuits(netlist_path):
        return None
    return os.path.join(ROOT, "ip", "lna_tank.sp")


def macro_top(netlist_path):
    """The macro top of ip/gayal_front.sp around the cells of signoff's netlist, and the bench's Lg."""
    with open(os.path.join(ROOT, "ip", "gayal_front.sp")) as f:
        top = [ln for ln in f.read().splitlines()
               if not re.match(r"\.include\s+(lna_core|lna_out|lna_tank)\.sp", ln)]
    top = [ln.replace(".include coils.sp", f".include {ROOT}/ip/coils.sp") for ln in top]
    tank = tank_source(netlist_path)
    if tank:
        top.insert(0, f".include {tank}")
    with open(os.path.join(ROOT, "benches", "sp.sp")) as f:
        lg = [ln for ln in f.read().splitlines() if ln.upper().startswith("XLG ")]
    if len(lg) != 1:
        raise SimulationError("benches/sp.sp: expected one XLG line (the gate coil)")
    return "\n".join([f".include {netlist_path}"] + top), lg[0]


def coil_values():
    """Lg, Ls and Ld with their Q, as the bench and the macro top give them."""
    def read(path, name):
        with open(os.path.join(ROOT, path)) as f:
            for ln in f:
                if ln.upper().startswith(name.upper() + " "):
                    p = dict(w.split("=", 1) for w in ln.split() if "=" in w)
                    return netlist.spice_number(p["l"]), float(p["q"])
        raise SimulationError(f"{path}: no {name} line")
    lg, qg = read("benches/sp.sp", "XLG")
    ls, qs = read("ip/gayal_front.sp", "xls")
    ld, qd = read("ip/gayal_front.sp", "xld")
    return {"lg": lg, "q_lg": qg, "ls": ls, "q_ls": qs, "ld": ld, "q_ld": qd}


# S-parameter sweep of the transistors, for the datasheet's curves and the Touchstone files
SWEEP_START, SWEEP_STOP, SWEEP_POINTS = 2.0e9, 2.8e9, 33
# the sweep's point at F0, which gives the model's own figures
SWEEP_F0 = 16

# node voltages read from the macro's operating point, by the nets of the extracted core
OP_NODES = {"g1": netlist.GATE, "src": netlist.SOURCE, "d1": netlist.MAIN_DRAIN, "d": netlist.DRAIN,
            "g3": netlist.AUX_GATE, "d3": netlist.AUX_DRAIN, "vcas": netlist.CASCODE_GATE, "vdd": netlist.SUPPLY,
            "vb1": netlist.BIAS}

# S21 of the macro at gain code 7 on every TUNE code, over the tune bench's sweep
TUNE_CODES = range(8)
TUNE_START, TUNE_STOP, TUNE_POINTS = 2.0e9, 2.9e9, 181


def macro_run(header, netlist_path, folder):
    """Operating point and S-parameters at 2.4 GHz of the whole macro on every code: the transistors'
    own figures, which the model is compared with, and the bias of every RF finger, both from one
    sweep a code (its point SWEEP_F0 and the operating point that keepopinfo keeps). Also writes
    sweep_cK.txt, the four S-parameters over 2.0-2.8 GHz, and tune_tT.txt, S21 in dB over 2.0-2.9 GHz
    at code 7 on each TUNE code."""
    top, lg = macro_top(netlist_path)
    probes = []
    for key, net in OP_NODES.items():
        if net == netlist.SUPPLY:
            path = "vdd"
        elif net in (netlist.SOURCE, netlist.DRAIN):
            path = f"xdut.{net.lower()}"
        else:
            path = f"xdut.xcore.{net}"
        probes += [f"  let v_{key} = v({path})", f"  echo MODEL v_{key}_c$k $&v_{key}"]
    deck = f"""* model: the macro's operating point and S-parameters at 2.4 GHz on every code
.include {header}
{top}
.include {ROOT}/benches/bench_supply.sp
.include {ROOT}/benches/bench_tune.sp
.include {ROOT}/benches/bench_pins.sp
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
{lg}
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.options keepopinfo klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  sp lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}
  let s11re = real(s_1_1)
  let s11im = imag(s_1_1)
  let s21re = real(s_2_1)
  let s21im = imag(s_2_1)
  let s12re = real(s_1_2)
  let s12im = imag(s_1_2)
  let s22re = real(s_2_2)
  let s22im = imag(s_2_2)
  wrdata sweep_c{{$k}}.txt s11re s11im s21re s21im s12re s12im s22re s22im
  let x = s11re[{SWEEP_F0}]
  echo MODEL s11re_c$k $&x
  let x = s11im[{SWEEP_F0}]
  echo MODEL s11im_c$k $&x
  let x = s21re[{SWEEP_F0}]
  echo MODEL s21re_c$k $&x
  let x = s21im[{SWEEP_F0}]
  echo MODEL s21im_c$k $&x
* the sweep's operating point, kept as the plot opN
  let n = $k + 1
  set plotno = $&n
  setplot op$plotno
{chr(10).join(probes)}
  let i_main = i(l.xdut.xls.l1)
  let i_drain = i(l.xdut.xld.l1)
  let p_mw = v(vdds)*(i(vddm) + i(virefm))*1e3
  let i_iref = i(virefm)
  echo MODEL i_iref_c$k $&i_iref
  echo MODEL i_main_c$k $&i_main
  echo MODEL i_drain_c$k $&i_drain
  echo MODEL p_mw_c$k $&p_mw
end
alterparam code=7
foreach t {" ".join(str(t) for t in TUNE_CODES)}
  alterparam tune=$t
  reset
  sp lin {TUNE_POINTS} {TUNE_START:g} {TUNE_STOP:g}
  let s21_db = db(s_2_1)
  wrdata tune_t{{$t}}.txt s21_db
end
.endc
.end
"""
    values = run_ngspice(deck, folder, "macro")
    codes = []
    for k in CODES:
        code = {key: _need(values, f"v_{key}_c{k}", "macro") for key in OP_NODES}
        for key in ("i_iref", "i_main", "i_drain", "p_mw", "s11re", "s11im", "s21re", "s21im"):
            code[key] = _need(values, f"{key}_c{k}", "macro")
        codes.append(code)
    return codes


def tune_sweeps(folder):
    """{TUNE code: (frequency, S21 in dB)} from the tune_tT.txt files of macro_run."""
    sweeps = {}
    for t in TUNE_CODES:
        path = os.path.join(folder, f"tune_t{t}.txt")
        try:
            with open(path) as f:
                names = f.readline().split()
                rows = [[float(x) for x in line.split()] for line in f if line.strip()]
        except (OSError, ValueError) as e:
            raise SimulationError(f"{path}: cannot read the sweep ({e})")
        if names != ["frequency", "s21_db"] or len(rows) != TUNE_POINTS:
            raise SimulationError(f"{path}: not a sweep of {TUNE_POINTS} points of s21_db")
        sweeps[t] = ([r[0] for r in rows], [r[1] for r in rows])
    return sweeps


def _instance_line(name, d, g, s, p):
    keys = ("w", "l", "ng", "as", "ad", "ps", "pd", "pre_layout", "rfmode")
    return f"X{name} {d} {g} {s} 0 sg13_lv_nmos " + " ".join(f"{k}={p[k]}" for k in keys if k in p)


def _bias(role, op):
    """(Vg, Vs, Vd) of a finger of `role` at the operating point `op` of one code."""
    nets = {"m1": ("g1", "src", "d1"), "m2": ("vcas", "d1", "d"), "m3": ("g3", None, "d3"),
            "m4": ("vcas", "d3", "d"), "clamp": ("d", "vdd", "d")}[role]
    return tuple(0.0 if n is None else op[n] for n in nets)


def device_run(header, groups, ops, folder):
    """Each finger group of M1..M4 and the clamp alone at each code's bias: its 3x3 Y-parameters at 2.4 GHz (gate,
    drain and source driven in turn, the other terminals held), and for M1 and M3 Id against Vgs
    around the bias (for the Taylor coefficients)."""
    lines, names = [], []
    for k, op in zip(CODES, ops):
        for role, fingers in groups.items():
            vg, vs, vd = _bias(role, op)
            for j, (count, p) in enumerate(fingers):
                for drive in ("g", "d", "s"):
                    n = f"{role}_{j}_{drive}_{k}"
                    lines += [f"Vg_{n} g_{n} 0 dc {vg:.6f} ac {1 if drive == 'g' else 0}",
                              f"Vd_{n} d_{n} 0 dc {vd:.6f} ac {1 if drive == 'd' else 0}",
                              f"Vs_{n} s_{n} 0 dc {vs:.6f} ac {1 if drive == 's' else 0}",
                              _instance_line(n, f"d_{n}", f"g_{n}", f"s_{n}", p)]
                    names.append(n)
            if role in ("m1", "m3"):
                p = fingers[0][1]
                for i in range(FIT_POINTS):
                    n = f"{role}_fit{i}_{k}"
                    dv = (i - FIT_POINTS // 2) * FIT_STEP
                    lines += [f"Vg_{n} g_{n} 0 dc {vg + dv:.6f}", f"Vd_{n} d_{n} 0 dc {vd:.6f}",
                              f"Vs_{n} s_{n} 0 dc {vs:.6f}", _instance_line(n, f"d_{n}", f"g_{n}", f"s_{n}", p)]
    control = ["op"]
    for k in CODES:
        for role in ("m1", "m3"):
            for i in range(FIT_POINTS):
                n = f"{role}_fit{i}_{k}"
                control += [f"let x = -i(vd_{n})", f"echo MODEL id_{n} $&x"]
    control += [f"ac lin 1 {F0:g} {F0:g}"]
    for n in names:
        for term in ("g", "d", "s"):
            control += [f"let x = real(-i(v{term}_{n}))", f"echo MODEL re_{term}_{n} $&x",
                        f"let x = imag(-i(v{term}_{n}))", f"echo MODEL im_{term}_{n} $&x"]
    deck = "* model: the RF fingers of M1 to M4 alone at the bias of each code\n" \
           f".include {header}\n" + "\n".join(lines) + "\n.control\nset num_threads=1\n" \
           + "\n".join(control) + "\n.endc\n.end\n"
    return run_ngspice(deck, folder, "devices")


def noise_run(header, groups, ops, folder):
    """Drain-current noise density (A^2/Hz) at 2.4 GHz of one finger of M1 and of M3 at each code's
    bias, the gate held by a voltage source: the drain current is read through a 1 ohm transresistance."""
    lines, control = [], []
    for k, op in zip(CODES, ops):
        for role in ("m1", "m3"):
            vg, vs, vd = _bias(role, op)
            n = f"{role}_{k}"
            lines += [f"Vg_{n} g_{n} 0 dc {vg:.6f} ac 1", f"Vd_{n} d_{n} 0 dc {vd:.6f}",
                      f"Vs_{n} s_{n} 0 dc {vs:.6f}", _instance_line(n, f"d_{n}", f"g_{n}", f"s_{n}", groups[role][0][1]),
                      f"H_{n} out_{n} 0 Vd_{n} 1"]
            # at one frequency, noise leaves its spectra as the current plot (no integrated plot)
            control += [f"noise v(out_{n}) vg_{n} lin 1 {F0:g} {F0:g}",
                        "let x = onoise_spectrum", f"echo MODEL sid_{n} $&x"]
    deck = "* model: drain noise of one RF finger of M1 and M3 at the bias of each code\n" \
           f".include {header}\n" + "\n".join(lines) + "\n.control\nset num_threads=1\n" \
           + "\n".join(control) + "\n.endc\n.end\n"
    values = run_ngspice(deck, folder, "noise")
    return {key: value ** 2 for key, value in values.items()}


def passive_run(header, core, out, folder):
    """The core's MIMs and resistors, and those of lna_out, each alone: C = Im(Y)/w at 2.4 GHz for a
    MIM, R = V/I at DC for a resistor."""
    mims = {"c0": netlist.between(core, "cap_cmim", "RFIN", netlist.GATE),
            "cex": netlist.between(core, "cap_cmim", netlist.GATE, netlist.SOURCE),
            "c_aux": netlist.between(core, "cap_cmim", netlist.GATE, netlist.AUX_GATE),
            "c1": netlist.between(out, "cap_cmim", "D", "RFOUT"),
            "c2": netlist.between(out, "cap_cmim", "RFOUT", "c2r")}
    resistors = {"rb": ("rppd", netlist.between(core, "rppd", "vb1", netlist.GATE)),
                 "r2": ("rsil", netlist.between(out, "rsil", "c2r", "VSS")),
                 "r_shunt": ("rppd", netlist.between(out, "rppd", "RFOUT", "VSS"))}
    lines, control = [], ["op"]
    for name, (model, p) in resistors.items():
        args = " ".join(f"{k}={v}" for k, v in p.items())
        lines += [f"V_{name} a_{name} 0 dc 1", f"X_{name} a_{name} 0 0 {model} {args}"]
        control += [f"let x = -1/i(v_{name})", f"echo MODEL {name} $&x"]
    control += [f"ac lin 1 {F0:g} {F0:g}"]
    for name, p in mims.items():
        args = " ".join(f"{k}={v}" for k, v in p.items())
        lines += [f"V_{name} a_{name} 0 dc 0 ac 1", f"X_{name} a_{name} 0 cap_cmim {args}"]
        control += [f"let x = imag(-i(v_{name}))/(2*pi*{F0:g})", f"echo MODEL {name} $&x"]
    deck = "* model: the MIMs and resistors of the core and of lna_out, each alone\n" \
           f".include {header}\n" + "\n".join(lines) + "\n.control\nset num_threads=1\n" \
           + "\n".join(control) + "\n.endc\n.end\n"
    values = run_ngspice(deck, folder, "passives")
    for name in list(mims) + list(resistors):
        _need(values, name, "passives")
    return values


# lna_tank alone: its admittance at D on each TUNE code, at the band's middle
F_TANK = 2.44e9


def tank_run(header, netlist_path, folder):
    """lna_tank with D held at the corner's VDD (ac 1), awake, its TUNE pins driven through 200 ohm as
    the benches drive them: C = Im(Y)/w and Q = Im(Y)/Re(Y) at 2.44 GHz on each TUNE code, and the
    locked code of benches/bench_tune.sp."""
    tank = tank_source(netlist_path)
    control = ["let locked = tune_locked", "echo MODEL tune_locked $&locked"]
    for t in TUNE_CODES:
        control += [f"alterparam tune={t}", "reset", f"ac lin 1 {F_TANK:g} {F_TANK:g}",
                    "let y = -i(vd)", f"let c = imag(y)/(2*pi*{F_TANK:g})", "let q = imag(y)/real(y)",
                    f"echo MODEL c_t{t} $&c", f"echo MODEL q_t{t} $&q"]
    deck = f"""* model: lna_tank alone at D on every TUNE code
.include {header}
.include {tank or netlist_path}
.include {ROOT}/benches/bench_tune.sp
VDDT vdd 0 {{vdd}}
VD d 0 dc {{vdd}} ac 1
VPDS pds 0 0
RPD pds pd 200
XTANK d tune2 tune1 tune0 vdd 0 pd lna_tank
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    values = run_ngspice(deck, folder, "tank")
    locked = _need(values, "tune_locked", "tank")
    if locked not in TUNE_CODES:
        raise SimulationError(f"tank: the locked TUNE code {locked:g} is not one of 0..7")
    c = [_need(values, f"c_t{t}", "tank") for t in TUNE_CODES]
    q = [_need(values, f"q_t{t}", "tank") for t in TUNE_CODES]
    return {"f_hz": F_TANK, "locked": int(locked), "c": c, "q": q}


# VB1 and g1 for the settling equation: the IREF pin forced, FC closed, code 1, read at 1 MHz
F_BIAS = 1e6
BIAS_STEPS = 24


def bias_run(header, netlist_path, folder, vb1):
    """The macro awake at code 1 with a voltage source on the IREF pin in place of the bench's mirror.
    FC closed: the pin's DC current and the capacitance on VB1, C(V) = Im(i/v(VB1))/w with i the
    pin's current, at BIAS_STEPS + 1 levels from 0 to vb1 (read at VB1, past the PD break's resistance).
    At vb1 with FC closed and then open: the pin current and the voltages of VB1 and g1 (complex, per
    volt of the pin)."""
    top, lg = macro_top(netlist_path)
    levels = [vb1 * j / BIAS_STEPS for j in range(BIAS_STEPS + 1)]
    probes = ["let y = -i(vf)", "let v1 = v(xdut.xcore.vb1)", f"let v2 = v(xdut.xcore.{netlist.GATE})"]
    control = ["alterparam code=1", "alterparam fc=1", "reset"]
    for j, level in enumerate(levels):
        control += [f"alter vf dc={level:.6f}", f"ac lin 1 {F_BIAS:g} {F_BIAS:g}",
                    f"let c = imag(-i(vf)/v(xdut.xcore.vb1))/(2*pi*{F_BIAS:g})", f"echo MODEL c_{j} $&c",
                    f"setplot op{j + 1}", "let i = -i(vf)", f"echo MODEL i_{j} $&i"]
    for fc in (1, 0):
        control += [f"alterparam fc={fc}", "reset", f"alter vf dc={vb1:.6f}", f"ac lin 1 {F_BIAS:g} {F_BIAS:g}"]
        control += probes
        for name in ("y", "v1", "v2"):
            control += [f"let x = real({name})", f"echo MODEL {name}_re_fc{fc} $&x",
                        f"let x = imag({name})", f"echo MODEL {name}_im_fc{fc} $&x"]
    deck = f"""* model: VB1 and g1 with the IREF pin forced, code 1
.include {header}
{top}
.include {ROOT}/benches/bench_tune.sp
.include {ROOT}/benches/bench_pins.sp
VDDS vdd 0 {{vdd}}
VF iref 0 dc 0 ac 1
RS p1 0 50
{lg}
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
* each level's ac keeps its operating point as the plot opN, which gives the DC figures
.options keepopinfo klu
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    values = run_ngspice(deck, folder, "bias")
    capacitance = [_need(values, f"c_{j}", "bias") for j in range(len(levels))]
    current = [_need(values, f"i_{j}", "bias") for j in range(len(levels))]
    at_vb1 = {}
    for fc in (1, 0):
        for name in ("y", "v1", "v2"):
            at_vb1[f"{name}_fc{fc}"] = complex(_need(values, f"{name}_re_fc{fc}", "bias"),
                                               _need(values, f"{name}_im_fc{fc}", "bias"))
    return levels, capacitance, current, at_vb1


# wake-up settling: FC held closed, PD released at T_RELEASE, code 1 (VB3 charged by one LSB)
T_RELEASE = 20e-9
T_SETTLE_RUN = 800e-9
SETTLE_TOLERANCE = 2e-3


def settle_run(header, netlist_path, folder):
    """The macro waking at code 1 with FC held closed: the times after PD's release at which VB1 and
    VB3 last leave a band of +-2 mV about their final values (about 0.1 dB of gain at gm/Id near 13).
    Every pin is driven through 200 ohm, PD with a 100 ps edge."""
    top, lg = macro_top(netlist_path)
    deck = f"""* model: bias settling after PD's release, FC held closed, code 1
.include {header}
{top}
.include {ROOT}/benches/bench_supply.sp
.include {ROOT}/benches/bench_tune.sp
RS p1 0 50
{lg}
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
VPD pds 0 pwl(0 {{vdd}} {T_RELEASE:g} {{vdd}} {T_RELEASE + 100e-12:g} 0)
RPD pds pd 200
VFC fcs 0 {{vdd}}
RFC fcs fc 200
VG2 g2s 0 0
RG2 g2s g2 200
VG1 g1s 0 0
RG1 g1s g1 200
VG0 g0s 0 {{vdd}}
RG0 g0s g0 200
.save v(xdut.xcore.vb1) v(xdut.xcore.vb3)
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
tran 100p {T_SETTLE_RUN:g} 0 500p
let vb1 = v(xdut.xcore.vb1)
let vb3 = v(xdut.xcore.vb3)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vb1 vb3
echo MODEL done 1
.endc
.end
"""
    run_ngspice(deck, folder, "settle")
    path = os.path.join(folder, "settle.txt")
    rows = []
    with open(path) as f:
        header_line = f.readline().split()
        if header_line[:3] != ["time", "vb1", "vb3"]:
            raise SimulationError(f"{path}: unexpected columns {' '.join(header_line)}")
        for line in f:
            if line.strip():
                rows.append([float(x) for x in line.split()])
    if len(rows) < 100:
        raise SimulationError(f"{path}: too few points")
    times = {}
    for column, name in ((1, "vb1"), (2, "vb3")):
        final = rows[-1][column]
        outside = [r[0] for r in rows if abs(r[column] - final) > SETTLE_TOLERANCE]
        if not outside or outside[-1] < T_RELEASE:
            raise SimulationError(f"{path}: {name} never left its final band: no release seen")
        if outside[-1] > T_SETTLE_RUN - 100e-9:
            raise SimulationError(f"{path}: {name} has not settled 100 ns before the end of the run")
        times[name] = outside[-1] - T_RELEASE
    return times


# VCAS and VB3 for the aux path of the settling: the macro awake at code 1, FC closed, one node forced
AUX_STEPS = 24


def aux_run(header, netlist_path, folder, vcas, vb3):
    """The macro awake at code 1 with FC closed and the bench's IREF, with VCAS and then VB3 held by a
    voltage source at AUX_STEPS + 1 levels from 0 to its settled value: at each level the current
    that the circuit drives into the node (the source's, at DC), the node's capacitance
    (Im(Y)/w at 1 MHz) and VB3."""
    top, lg = macro_top(netlist_path)
    result = {}
    for name, settled in (("vcas", vcas), ("vb3", vb3)):
        levels = [settled * j / AUX_STEPS for j in range(AUX_STEPS + 1)]
        control = ["alterparam code=1", "alterparam fc=1", "reset"]
        for j, level in enumerate(levels):
            control += [f"alter vx dc={level:.6f}", f"ac lin 1 {F_BIAS:g} {F_BIAS:g}",
                        f"let c = imag(-i(vx))/(2*pi*{F_BIAS:g})", f"echo MODEL c_{j} $&c",
                        f"setplot op{j + 1}", "let i = i(vx)", f"echo MODEL i_{j} $&i",
                        "let v = v(xdut.xcore.vb3)", f"echo MODEL vb3_{j} $&v"]
        deck = f"""* model: {name.upper()} forced, code 1, FC closed
.include {header}
{top}
.include {ROOT}/benches/bench_supply.sp
.include {ROOT}/benches/bench_tune.sp
.include {ROOT}/benches/bench_pins.sp
VX xdut.xcore.{name} 0 dc 0 ac 1
RS p1 0 50
{lg}
XDUT rfin rfout vdd 0 iref pd g2 g1 g0 tune2 tune1 tune0 fc gayal_front
RL rfout 0 50
* each level's ac keeps its operating point as the plot opN, which gives the DC figures
.options keepopinfo klu
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
        values = run_ngspice(deck, folder, f"aux_{name}")
        result[name] = {"levels": levels,
                        "current": [_need(values, f"i_{j}", name) for j in range(len(levels))],
                        "capacitance": [_need(values, f"c_{j}", name) for j in range(len(levels))],
                        "vb3": [_need(values, f"vb3_{j}", name) for j in range(len(levels))]}
    return result
