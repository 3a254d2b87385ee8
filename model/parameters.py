"""The model's parameter file: one JSON file a corner, written by model/extract.py from block
simulations and refused here when it is missing, unreadable or incomplete."""
import json
import math

# Units: S, F, ohm, H, A/V^2, A/V^3. Per RF device: gm, its second and third Taylor coefficients
# (gm2, gm3: Id = gm*v + gm2*v^2 + gm3*v^3 about the bias), the gate capacitances with the other
# terminals held, gate resistance, drain conductance and capacitance, and gamma (drain noise over
# 4kT*gm). The cascodes are read at their source: gs and cs load the node below, gt and ct carry its
# current to D (y_ds = -(gt + jw*ct)). The D clamp is one admittance from D to VDD.
DEVICE_KEYS = {
    "m1": ("gm", "gm2", "gm3", "cgs", "cgd", "cgb", "rg", "gds", "cdd", "gamma"),
    "m3": ("gm", "gm2", "gm3", "cgs", "cgd", "cgb", "rg", "gds", "cdd", "gamma"),
    "m2": ("gs", "cs", "gt", "ct", "gr", "cr", "gdd", "cdd"),
    "m4": ("gs", "cs", "gt", "ct", "gr", "cr", "gdd", "cdd"),
    "clamp": ("gdd", "cdd"),
}
# Coils (series L and R for Q at 2.4 GHz), the kit's MIMs and resistors as simulated alone, and the
# extracted wiring capacitance of the nodes of the signal path.
CIRCUIT_KEYS = (
    "lg", "q_lg", "ls", "q_ls", "ld", "q_ld",
    "c0", "cex", "c_aux", "c1", "c2", "r2", "r_shunt", "c_out", "rb",
    "c_rfin", "c_g1", "c_g1_src", "c_g1_g3", "c_g1_rfin", "c_src", "c_g3", "c_d1", "c_d3", "c_d",
)
# lna_tank at D: its capacitance and Q at f_hz on each TUNE code, and the locked TUNE code.
TANK_KEYS = ("f_hz", "locked", "c", "q")
# VB1 and g1 at code 1 with FC closed: IREF into the pin (A), the settled VB1 (V), the capacitance that
# holds the charge from 0 to VB1 (c_charge) and the small-signal ones at VB1 (F), VB1's conductance (S),
# and RB with the closed FC switch beside it (ohm); then per forced pin level (V) the capacitance and
# the diode current.
BIAS_KEYS = ("iref", "vb1", "c_charge", "c_vb1", "c_g1", "g_vb1", "r_fc")
BIAS_CURVES = ("v_levels", "c_levels", "i_levels")
# VCAS and VB3 at code 1: per forced VCAS level (V) the current into the bypass (A), its capacitance
# (F) and the LSB's current; the settled VB3, its node's capacitance and one LSB's current.
AUX_KEYS = ("vb3", "c_vb3", "i_lsb")
AUX_CURVES = ("vcas_levels", "vcas_current", "vcas_capacitance", "lsb_current")
TOP_KEYS = ("corner", "temp_c", "f0_hz", "circuit", "codes", "tank", "bias", "aux")
N_CODES = 8
N_TUNE = 8


class ParameterError(Exception):
    """The parameter file cannot be used."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number ({value!r})")
    return float(value)


def validate(data, source="parameters"):
    """Every key present and every value a finite number; returns data."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: not a JSON object")
    missing = [k for k in TOP_KEYS if k not in data]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    _number(data["temp_c"], f"{source}: temp_c")
    _number(data["f0_hz"], f"{source}: f0_hz")
    _require(data["circuit"], CIRCUIT_KEYS, f"{source}: circuit")
    codes = data["codes"]
    if not isinstance(codes, list) or len(codes) != N_CODES:
        raise ParameterError(f"{source}: codes must list {N_CODES} gain codes")
    for k, code in enumerate(codes):
        for device, keys in DEVICE_KEYS.items():
            _require(code.get(device) if isinstance(code, dict) else None, keys, f"{source}: code {k} {device}")
    _validate_tank(data["tank"], f"{source}: tank")
    _require(data["bias"], BIAS_KEYS, f"{source}: bias")
    for key in BIAS_KEYS:
        if data["bias"][key] <= 0:
            raise ParameterError(f"{source}: bias.{key} is not positive ({data['bias'][key]!r})")
    _require_curves(data["bias"], BIAS_CURVES, f"{source}: bias")
    _require(data["aux"], AUX_KEYS, f"{source}: aux")
    for key in AUX_KEYS:
        if data["aux"][key] <= 0:
            raise ParameterError(f"{source}: aux.{key} is not positive ({data['aux'][key]!r})")
    _require_curves(data["aux"], AUX_CURVES, f"{source}: aux")
    return data


def _require_curves(block, keys, where):
    """Lists of finite numbers, all of one length (at least two), the first of them rising."""
    lengths = set()
    for key in keys:
        values = block.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise ParameterError(f"{where}.{key} must list at least two levels")
        for j, value in enumerate(values):
            _number(value, f"{where}.{key}[{j}]")
        lengths.add(len(values))
    if len(lengths) != 1:
        raise ParameterError(f"{where}: {', '.join(keys)} differ in length")
    levels = block[keys[0]]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ParameterError(f"{where}.{keys[0]} does not rise")


def _validate_tank(tank, where):
    if not isinstance(tank, dict):
        raise ParameterError(f"{where} is missing or not an object")
    for key in TANK_KEYS:
        if key not in tank:
            raise ParameterError(f"{where} lacks {key}")
    if _number(tank["f_hz"], f"{where}.f_hz") <= 0:
        raise ParameterError(f"{where}.f_hz is not positive")
    if isinstance(tank["locked"], bool) or tank["locked"] not in range(N_TUNE):
        raise ParameterError(f"{where}.locked is not a TUNE code 0..{N_TUNE - 1} ({tank['locked']!r})")
    for key in ("c", "q"):
        values = tank[key]
        if not isinstance(values, list) or len(values) != N_TUNE:
            raise ParameterError(f"{where}.{key} must list {N_TUNE} TUNE codes")
        for t, value in enumerate(values):
            _number(value, f"{where}.{key}[{t}]")
    if any(c < 0 for c in tank["c"]) or any(q <= 0 for q in tank["q"]):
        raise ParameterError(f"{where}: a negative capacitance or a Q that is not positive")


def _require(block, keys, where):
    """block is an object holding a finite number under every key."""
    if not isinstance(block, dict):
        raise ParameterError(f"{where} is missing or not an object")
    for key in keys:
        if key not in block:
            raise ParameterError(f"{where} lacks {key}")
        _number(block[key], f"{where}.{key}")


def load(path):
    """The parameters of one corner, from the file that model/extract.py wrote."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ParameterError(f"{path}: cannot read the parameter file ({e.strerror})")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise ParameterError(f"{path}: not a parameter file ({e.msg}, line {e.lineno})")
    return validate(data, path)


def save(data, path):
    validate(data, path)
    with open(path, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
        f.write("\n")
