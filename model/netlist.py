"""Reads the extracted core from signoff's netlist: the RF devices by role, the MIMs and resistors by
the nets they join, and the wiring capacitance at each node of the signal path."""
import re
from collections import Counter

# Nets of the drawn core as Magic names them (the schematic's xrf.g1 becomes xrf_g1).
GATE = "xrf_g1"
AUX_GATE = "xrf_g3"
MAIN_DRAIN = "xrf_d1"
AUX_DRAIN = "xrf_d3"
SOURCE = "SRC"
DRAIN = "D"
CASCODE_GATE = "vcas"
BIAS = "vb1"
GROUND = "VSS"
SUPPLY = "VDD"

# role: (gate net, source net, drain net)
ROLES = {
    "m1": (GATE, SOURCE, MAIN_DRAIN),
    "m2": (CASCODE_GATE, MAIN_DRAIN, DRAIN),
    "m3": (AUX_GATE, GROUND, AUX_DRAIN),
    "m4": (CASCODE_GATE, AUX_DRAIN, DRAIN),
    "clamp": (DRAIN, SUPPLY, DRAIN),
}


class NetlistError(Exception):
    """The netlist is not the extracted core that the model reads."""


def read_subcircuits(path):
    """Element lines of every .subckt in a SPICE file, continuation lines joined."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "elements": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            cells[name]["elements"].append(words)
    return cells


def _params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def _nodes(words):
    return [w for w in words[1:] if "=" not in w]


def rf_devices(core):
    """Finger groups of M1..M4 and the D clamp: {role: [(count, instance parameters with as/ps on the
    source side)]}."""
    found = {role: Counter() for role in ROLES}
    for words in core["elements"]:
        nodes = _nodes(words)
        if not words[0].upper().startswith("X") or len(nodes) != 5 or nodes[4] != "sg13_lv_nmos":
            continue
        drain, gate, source, body = nodes[:4]
        p = _params(words)
        for role, (g, s, d) in ROLES.items():
            if gate != g or {drain, source} != {s, d} or body != GROUND:
                continue
            if source != s:
                p["as"], p["ad"], p["ps"], p["pd"] = p["ad"], p["as"], p["pd"], p["ps"]
            key = tuple(sorted(p.items()))
            found[role][key] += 1
    groups = {}
    for role, counter in found.items():
        if not counter:
            raise NetlistError(f"no {role} finger found (gate {ROLES[role][0]}): not the extracted core")
        groups[role] = [(n, dict(key)) for key, n in sorted(counter.items())]
    return groups


def instances(cell, model):
    """Elements of `cell` that instantiate `model` (a kit subcircuit): [(nodes, parameters)]."""
    out = []
    for words in cell["elements"]:
        nodes = _nodes(words)
        if words[0].upper().startswith("X") and nodes[-1] == model:
            out.append((nodes[:-1], _params(words)))
    return out


def between(cell, model, a, b):
    """The one `model` instance whose first two nodes are a and b (either order)."""
    hits = [(n, p) for n, p in instances(cell, model) if {n[0], n[1]} == {a, b}]
    if len(hits) != 1:
        raise NetlistError(f"expected one {model} between {a} and {b}, found {len(hits)}")
    return hits[0][1]


def wiring_capacitance(core, node, apart=()):
    """Extracted capacitance (F) from `node` to every other net except those in `apart`, each of which
    is returned on its own: (to the rest, {net: C})."""
    rest, coupled = 0.0, {n: 0.0 for n in apart}
    for words in core["elements"]:
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        a, b, value = words[1], words[2], words[3]
        if node not in (a, b) or a == b:
            continue
        other = b if a == node else a
        farad = spice_number(value)
        if other in coupled:
            coupled[other] += farad
        else:
            rest += farad
    return rest, coupled


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5p, 3meg, 2e-15)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise NetlistError(f"cannot read '{text}' as a number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)
