#!/usr/bin/env python3
"""Figures that the gayal-front benches compute in code, from ngspice wrdata files.

    python3 benches/measure.py sp    DIR       reads DIR/sp_codes.txt  (code s11_db s21_db p_mw)
    python3 benches/measure.py noise DIR       reads DIR/noise_c0.txt .. noise_c7.txt (frequency inoise)
    python3 benches/measure.py wake  DIR       reads DIR/wake.txt      (time pd src out code)
    python3 benches/measure.py codestep DIR    reads DIR/codestep.txt  (time src out code)
    python3 benches/measure.py iip3  DIR --f1 F1 --f2 F2 --pin-dbm P [--from T]
                                               reads DIR/iip3.txt      (time out)
    python3 benches/measure.py stab  DIR       reads DIR/stab_c0.txt and DIR/stab_c7.txt
                                               (frequency s11re s11im s12re s12im s21re s21im s22re s22im)
    python3 benches/measure.py strong DIR      reads DIR/strong.txt    (time, then STRONG_COLUMNS)
    python3 benches/measure.py tune  DIR       reads DIR/tune_t0.txt .. tune_t7.txt (frequency s21_db),
                                               DIR/tune_edge_tT_cC.txt (as stab) and tune_locked in DIR/run.log

Each file is written by the deck with `set wr_singlescale` and `set wr_vecnames`:
a first line of column names, then one row of numbers a point. Figures are
printed as `name = number`. Any missing file or column, unparsed line, NaN,
too few points or event not found ends the run with exit code 1 and one line
on stderr, and nothing is printed on stdout.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                  # K, the noise-figure reference temperature
RS = 50.0                   # ohm, source and load resistance of the benches
F0 = 2.4e9                  # Hz, the band centre
N_CODES = 8


class MeasureError(Exception):
    """A figure cannot be computed from the data given."""


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|inf|-inf)\s*$")


def read_figures(path, found=None):
    """Every `name = number` line of a log (as main() prints them and the decks echo them), by name.

    Adds to `found` if given; a name printed more than once keeps its values in order.
    """
    found = {} if found is None else found
    with open(path) as f:
        for line in f:
            m = FIGURE_LINE.match(line.strip())
            if m:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def read_table(path, names):
    """Columns `names` of a wrdata file: first line names, then rows of numbers.

    Blank lines are skipped; every other line must hold one number a column.
    """
    try:
        with open(path) as f:
            lines = [(i + 1, ln.split()) for i, ln in enumerate(f) if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is not a line of column names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in {' '.join(header)}")
    missing = [n for n in names if n not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {' '.join(missing)} (has {' '.join(header)})")
    rows = []
    for lineno, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: cannot parse '{' '.join(fields)}'")
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{lineno}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    return {n: data[:, header.index(n)] for n in names}


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def sp_figures(code, s11_db, s21_db, p_mw):
    """S-parameter figures over gain codes 0..7 (rows must be codes 0,1,..,7 in order).

    gain_step_db(k) = S21(k+1) - S21(k);  gain_span_db = S21(7) - S21(0);
    meets_s11_gain = 1 if max_k S11(k) < -10 dB and S21(7) >= 10 dB, else 0.
    """
    code = np.asarray(code, float)
    if len(code) != N_CODES or np.any(np.abs(code - np.arange(N_CODES)) > 1e-6):
        raise MeasureError(f"codes must be 0..7 once each in order, got {' '.join(f'{c:g}' for c in code)}")
    s11_db, s21_db = np.asarray(s11_db, float), np.asarray(s21_db, float)
    worst_s11 = float(np.max(s11_db))
    gain_c7 = float(s21_db[7])
    out = [("s11_db", float(v)) for v in s11_db]
    out.append(("gain_c7_db", gain_c7))
    out += [("gain_step_db", float(v)) for v in np.diff(s21_db)]
    out.append(("gain_span_db", float(s21_db[7] - s21_db[0])))
    out.append(("meets_s11_gain", 1.0 if worst_s11 < -10.0 and gain_c7 >= 10.0 else 0.0))
    out.append(("power_c7_mw", float(p_mw[7])))
    out.append(("worst_s11_db", worst_s11))
    return out


def noise_figure_db(freq, inoise, f0=F0, rs=RS):
    """NF = 10*log10(inoise(f0)^2 / (4*k*T0*Rs)), T0 = 290 K.

    inoise is the input-referred noise density (V/sqrt(Hz)) at the bench's EMF,
    which includes the 290 K source resistor's own noise; inoise^2 is
    interpolated linearly in frequency.
    """
    freq, inoise = np.asarray(freq, float), np.asarray(inoise, float)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    if not freq[0] * (1 - 1e-9) <= f0 <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0:g} Hz lies outside the swept range {freq[0]:g}..{freq[-1]:g} Hz")
    if np.any(inoise <= 0):
        raise MeasureError("inoise is not positive")
    v2 = np.interp(f0, freq, inoise**2)
    return 10 * math.log10(v2 / (4 * K_BOLTZMANN * T0 * rs))


def crossings(t, v, level):
    """Times where v crosses `level` downward (falls) and upward (rises), linearly interpolated."""
    above = v >= level
    i_fall = np.nonzero(above[:-1] & ~above[1:])[0]
    i_rise = np.nonzero(~above[:-1] & above[1:])[0]

    def at(i):
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return at(i_fall), at(i_rise)


def envelope(tu, xu, f0=F0, per_period=32, periods=4):
    """Amplitude of the f0 tone in x sampled uniformly at per_period*f0 (I/Q demodulation).

    A(tc) = 2*|mean over `periods` whole periods of x(t)*exp(-j*2*pi*f0*t)|,
    tc the centre of the sliding window; DC and 2*f0 average out exactly.
    """
    m = per_period * periods
    z = np.convolve(xu * np.exp(-2j * np.pi * f0 * tu), np.ones(m) / m, mode="valid")
    return tu[: len(z)] + 0.5 * (tu[m - 1] - tu[0]), 2 * np.abs(z)


def tone_envelopes(t, src, out, t0, t1, f0=F0):
    """The f0 tone's envelope at src and at out over [t0, t1], both resampled at 32*f0.

    The record's own step must be at most 1/(8*f0) there. Returns (tc, a_src, a_out).
    """
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2:
        raise MeasureError(f"no data between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    step = np.max(np.diff(t[inside]))
    if step > 1 / (8 * f0):
        raise MeasureError(f"time step {step:.3g} s exceeds 1/(8*f0) between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    dt = 1 / (32 * f0)
    tu = t0 + dt * np.arange(int((t1 - t0) / dt) + 1)
    tc, a_out = envelope(tu, np.interp(tu, t, out), f0)
    _, a_src = envelope(tu, np.interp(tu, t, src), f0)
    return tc, a_src, a_out


def wake_window(t, src, out, code, t_rel, t_end, f0=F0, final_s=100e-9, tol_db=1.0):
    """Settle time and gain of one wake-up window [t_rel, t_end].

    final A = mean envelope over the last final_s;
    settle = last envelope time outside A*10^(+-tol_db/20), minus t_rel
             (t_end - t_rel, and settled False, if it is outside at the end);
    gain_db = 20*log10(2*A_out/A_src)  (transducer gain from the EMF into 50 ohm).
    Returns (settle_s, gain_db, code, settled).
    """
    if t_end - t_rel < 3 * final_s:
        raise MeasureError(f"window at {t_rel * 1e6:.4f} us is {(t_end - t_rel) * 1e9:.1f} ns long, "
                           f"shorter than {3 * final_s * 1e9:.0f} ns")
    try:
        tc, a_src, a_out = tone_envelopes(t, src, out, t_rel, t_end, f0)
    except MeasureError as e:
        raise MeasureError(f"window at {t_rel * 1e6:.4f} us: {e}") from None
    last = tc >= t_end - final_s
    fin_out, fin_src = np.mean(a_out[last]), np.mean(a_src[last])
    if fin_out <= 0 or fin_src <= 0:
        raise MeasureError(f"window at {t_rel * 1e6:.4f} us: no tone at out or src")
    outside = (a_out < fin_out * 10 ** (-tol_db / 20)) | (a_out > fin_out * 10 ** (tol_db / 20))
    if outside[-1]:
        settle, settled = t_end - t_rel, False
    elif outside.any():
        settle, settled = tc[np.nonzero(outside)[0][-1]] - t_rel, True
    else:
        settle, settled = tc[0] - t_rel, True  # inside from the first envelope point
    c = code[(t >= t_end - final_s) & (t <= t_end)]
    k = int(round(float(np.median(c))))
    if not 0 <= k < N_CODES or np.any(np.abs(c - k) > 0.25):
        raise MeasureError(f"window at {t_rel * 1e6:.4f} us: code is not one integer 0..7 at its end")
    return settle, 20 * math.log10(2 * fin_out / fin_src), k, settled


def wake_figures(t, pd, src, out, code, f0=F0):
    """Wake-up windows: each PD fall through max(pd)/2 is a release; its window ends
    at the next PD rise or at the end of the data.

    Returns the figures: per window in time order settle_us, then gain_db at
    code 7, or gain_cK_db and settle_cK_us at code K; then wake_windows. A window
    still outside 1 dB at its end fails: the decks' windows are shorter than the limit.
    """
    keep = np.concatenate((np.diff(t) != 0, [True]))  # a repeated time point keeps its last row
    t, pd, src, out, code = (np.asarray(a, float)[keep] for a in (t, pd, src, out, code))
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time has fewer than 2 points or is not increasing")
    if np.max(pd) <= 0:
        raise MeasureError("pd never goes high")
    falls, rises = crossings(t, pd, 0.5 * np.max(pd))
    if len(falls) == 0:
        raise MeasureError("no PD falling edge (release) found")
    figures = []
    for t_rel in falls:
        later = rises[rises > t_rel]
        t_end = later[0] if len(later) else t[-1]
        settle, gain, k, settled = wake_window(t, src, out, code, t_rel, t_end, f0)
        if not settled:
            raise MeasureError(f"window at {t_rel * 1e6:.4f} us (code {k}) is outside 1 dB at its end")
        figures.append(("settle_us", settle * 1e6))
        if k == 7:
            figures.append(("gain_db", gain))
        else:
            figures += [(f"gain_c{k}_db", gain), (f"settle_c{k}_us", settle * 1e6)]
    figures.append(("wake_windows", float(len(falls))))
    return figures


def code_step_figures(t, src, out, code, f0=F0):
    """Settling after each change of the gain code while awake.

    A step is where the code (rounded) changes; its window ends at the next step or at the
    end of the data. Per step from code A to B: settle_us (to within 1 dB of the final gain),
    settle_fine_us (within 0.1 dB), and gain_cB_db at the window's end.
    """
    keep = np.concatenate((np.diff(t) != 0, [True]))
    t, src, out, code = (np.asarray(a, float)[keep] for a in (t, src, out, code))
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time has fewer than 2 points or is not increasing")
    k = np.rint(code)
    steps = np.nonzero(np.diff(k) != 0)[0]
    if len(steps) == 0:
        raise MeasureError("the code never changes")
    figures = []
    for n, i in enumerate(steps):
        t_step = t[i + 1]
        t_end = t[steps[n + 1]] if n + 1 < len(steps) else t[-1]
        coarse, gain, to, _ = wake_window(t, src, out, code, t_step, t_end, f0)
        fine, _, _, settled = wake_window(t, src, out, code, t_step, t_end, f0, tol_db=0.1)
        if not settled:
            raise MeasureError(f"step at {t_step * 1e6:.4f} us is outside 0.1 dB at its end")
        name = f"c{int(k[i])}_c{to}"
        figures += [("settle_us", coarse * 1e6), ("settle_fine_us", fine * 1e6),
                    (f"settle_fine_{name}_us", fine * 1e6), (f"gain_c{to}_db", gain)]
    return figures


# Strong-input bench: the terminals (drain, gate, source, bulk) of each device type as columns of
# strong.txt; "0" is VSS. The fast-charge switch is its NMOS and PMOS halves, judged as one type. The
# D clamp (mcl) is diode-connected from D to VDD; its |Vds| and |Vgs| are both |D - VDD|. In lna_tank
# the switches sit on the off nodes n0..n2, the drivers run TUNEk -> tk -> bk, the feeds pass mid to
# fk while their bit is off, and the divider's PMOS takes VDD to vtop unless PD is high.
TANK_BITS = range(3)
STRONG_COLUMNS = ["src", "out", "burst", "vdd", "d", "s", "vcas", "vb1", "fc", "fcb", "g1", "d1", "g3", "d3",
                  "pd", "tune0", "tune1", "tune2"] + [f"{n}{k}" for n in "nsbtf" for k in TANK_BITS] + ["mid", "vtop"]
STRONG_DEVICES = {
    "m1": [("d1", "g1", "s", "0")],
    "m2": [("d", "vcas", "d1", "0")],
    "m3": [("d3", "g3", "0", "0")],
    "m4": [("d", "vcas", "d3", "0")],
    "fc": [("vb1", "fc", "g1", "0"), ("vb1", "fcb", "g1", "vdd")],
    "mcl": [("d", "d", "vdd", "0")],
    "tank_switch": [(f"n{k}", f"s{k}", "0", "0") for k in TANK_BITS],
    "tank_driver": [d for k in TANK_BITS for d in ((f"t{k}", f"tune{k}", "0", "0"), (f"t{k}", f"tune{k}", "vdd", "vdd"),
                                                   (f"b{k}", f"t{k}", "0", "0"), (f"b{k}", f"t{k}", "vdd", "vdd"))],
    "tank_feed": [("mid", f"t{k}", f"f{k}", "0") for k in TANK_BITS],
    "tank_divider": [("vtop", "pd", "vdd", "vdd")],
}
F_WANTED = 2.40e9


def terminal_peaks(columns, devices=STRONG_DEVICES):
    """Peak |Vds|, |Vgs|, |Vgd| and |Vdb| of each device type over the whole record.

    Returns {device: {"vds": ..., "vgs": ..., "vgd": ..., "vdb": ...}}; a type with several
    devices takes the largest of each.
    """
    n = len(columns["src"])
    ground = np.zeros(n)

    def net(name):
        return ground if name == "0" else columns[name]
    peaks = {}
    for name, parts in devices.items():
        worst = {"vds": 0.0, "vgs": 0.0, "vgd": 0.0, "vdb": 0.0}
        for d, g, s, b in parts:
            vd, vg, vs, vb = net(d), net(g), net(s), net(b)
            for key, v in (("vds", vd - vs), ("vgs", vg - vs), ("vgd", vg - vd), ("vdb", vd - vb)):
                worst[key] = max(worst[key], float(np.max(np.abs(v))))
        peaks[name] = worst
    return peaks


def tone_gain_db(t, src, out, t0, t1, f0=F_WANTED):
    """Envelope times and the f0 tone's gain 20*log10(2*A_out/A_src) over [t0, t1]."""
    tc, a_src, a_out = tone_envelopes(t, src, out, t0, t1, f0)
    if np.any(a_src <= 0) or np.any(a_out <= 0):
        raise MeasureError(f"no wanted tone at src or out between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return tc, 20 * np.log10(2 * a_out / a_src)


def strong_figures(t, columns, f0=F_WANTED, settle_s=10e-9, before_s=5e-9, final_s=10e-9, tol_db=1.0):
    """Peaks of each device type, the lowest voltage of the tank's switch nodes (node_min_v: below 0 V
    their junctions are forward biased) and the wanted tone's recovery after the burst.

    The burst is where the envelope column is above zero. gain_before_db is the wanted tone's mean
    gain from settle_s to the burst; recovery_us is the last envelope time after the burst at which
    the gain is more than tol_db from gain_before_db, less the burst's end (the first envelope time if
    it never is). The gain must be back within tol_db at the record's end.
    """
    keep = np.concatenate((np.diff(t) != 0, [True]))
    t = np.asarray(t, float)[keep]
    columns = {k: np.asarray(v, float)[keep] for k, v in columns.items()}
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time has fewer than 2 points or is not increasing")
    on = np.nonzero(columns["burst"] > 0)[0]
    if len(on) == 0:
        raise MeasureError("no burst in the record")
    t_on, t_off = t[on[0]], t[on[-1]]
    if on[-1] == len(t) - 1 or np.any(columns["burst"][on[0]:on[-1] + 1] <= 0):
        raise MeasureError("the burst is not one interval that ends before the record")
    if t_on - settle_s < before_s:
        raise MeasureError(f"only {(t_on - settle_s) * 1e9:.1f} ns of wanted tone before the burst")
    if t[-1] - t_off < 2 * final_s:
        raise MeasureError(f"only {(t[-1] - t_off) * 1e9:.1f} ns of record after the burst")

    _, before = tone_gain_db(t, columns["src"], columns["out"], settle_s, t_on, f0)
    gain_before = float(np.mean(before))
    tc, after = tone_gain_db(t, columns["src"], columns["out"], t_off, t[-1], f0)
    outside = np.abs(after - gain_before) > tol_db
    if outside[-1]:
        raise MeasureError(f"the wanted tone is not back within {tol_db:g} dB of {gain_before:.2f} dB "
                           f"by the record's end, {(t[-1] - t_off) * 1e6:.3f} us after the burst")
    last = tc[np.nonzero(outside)[0][-1]] if outside.any() else tc[0]
    gain_after = float(np.mean(after[tc >= t[-1] - final_s]))

    figures = []
    peaks = terminal_peaks(columns)
    for name, worst in peaks.items():
        figures += [(f"{key}_{name}_v", value) for key, value in worst.items()]
    for key in ("vds", "vgs", "vgd", "vdb"):
        figures.append((f"{key}_v", max(worst[key] for worst in peaks.values())))
    lowest = {k: float(np.min(columns[f"n{k}"])) for k in TANK_BITS}
    figures += [(f"node_min_n{k}_v", v) for k, v in lowest.items()]
    figures += [("node_min_v", min(lowest.values())), ("recovery_us", (last - t_off) * 1e6),
                ("gain_before_db", gain_before), ("gain_after_db", gain_after)]
    return figures


def dbm(a, r=RS):
    """Power of a sine of amplitude a into r: 10*log10(a^2/(2*r) / 1 mW)."""
    return 10 * math.log10(a * a / (2 * r) / 1e-3)


def iip3_figures(t, out, f1, f2, pin_dbm, t_from=0.0):
    """Two-tone IIP3 from the output tone lines.

    The last K whole periods of 1/(f2-f1) after t_from, resampled uniformly
    (32 points a period of 2*f2-f1), give coherent DFT lines
    A(f) = 2/N*|sum x_n exp(-j*2*pi*f*t_n)| at f1, f2, 2f1-f2, 2f2-f1.
    IIP3_lo = Pin + (P(f1) - P(2f1-f2))/2, IIP3_hi = Pin + (P(f2) - P(2f2-f1))/2,
    iip3_c7_dbm = min of the two; gain_2t_db = (P(f1) + P(f2))/2 - Pin.
    Pin is the available power per tone; P is into 50 ohm.
    """
    df = f2 - f1
    if df <= 0:
        raise MeasureError("f2 must be above f1")
    n1, n2 = f1 / df, f2 / df
    if abs(n1 - round(n1)) > 1e-6 or abs(n2 - round(n2)) > 1e-6:
        raise MeasureError("f1 and f2 are not integer multiples of f2-f1: no coherent window")
    keep = np.concatenate((np.diff(t) != 0, [True]))
    t, out = np.asarray(t, float)[keep], np.asarray(out, float)[keep]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time has fewer than 2 points or is not increasing")
    periods = int(math.floor((t[-1] - max(t_from, t[0])) * df + 1e-9))
    if periods < 1:
        raise MeasureError(f"less than one period of f2-f1 ({1e9 / df:.4g} ns) after --from")
    f_top = 2 * f2 - f1
    m = 32 * int(math.ceil(f_top / df))  # points a period of f2-f1
    t0 = t[-1] - periods / df
    step = np.max(np.diff(t[max(np.searchsorted(t, t0) - 1, 0):]))
    if step > 1 / (8 * f_top):
        raise MeasureError(f"time step {step:.3g} s exceeds 1/(8*(2*f2-f1))")
    tu = t0 + np.arange(periods * m) / (m * df)
    xu = np.interp(tu, t, out)

    def line(f):
        a = 2 / len(tu) * abs(np.sum(xu * np.exp(-2j * np.pi * f * (tu - t0))))
        if a <= 0:
            raise MeasureError(f"no line at {f:g} Hz")
        return dbm(a)
    p1, p2, p_lo, p_hi = (line(f) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    lo, hi = pin_dbm + (p1 - p_lo) / 2, pin_dbm + (p2 - p_hi) / 2
    return [("iip3_c7_dbm", min(lo, hi)), ("iip3_lo_dbm", lo), ("iip3_hi_dbm", hi),
            ("gain_2t_db", (p1 + p2) / 2 - pin_dbm)]


STAB_COLUMNS = ["frequency", "s11re", "s11im", "s12re", "s12im", "s21re", "s21im", "s22re", "s22im"]
STAB_CODES = (0, 7)
STAB_EDGES = (0.1e9, 10e9)


def stability(s11, s12, s21, s22):
    """Edwards-Sinsky mu, Rollett K and |Delta| at each frequency, from complex S-parameters.

    Delta = S11*S22 - S12*S21
    mu    = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|)   (mu > 1: unconditionally stable)
    K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2*|S12*S21|)
    """
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    with np.errstate(divide="ignore"):  # K is infinite for a unilateral two-port (S12 = 0)
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return mu, k, abs(delta)


def stab_figures(tables):
    """mu_min once per code (the least mu over the sweep), and K, |Delta| at the band edges.

    tables maps a code to its columns; each sweep must reach both band edges (0.1 and 10 GHz).
    """
    out = []
    for code in sorted(tables):
        c = tables[code]
        f = c["frequency"]
        if len(f) < 2 or np.any(np.diff(f) <= 0):
            raise MeasureError(f"code {code}: frequency is not a rising sweep")
        if f[0] > STAB_EDGES[0] * (1 + 1e-6) or f[-1] < STAB_EDGES[1] * (1 - 1e-6):
            raise MeasureError(f"code {code}: the sweep {f[0]:g}..{f[-1]:g} Hz misses 0.1..10 GHz")
        sp = {n: c[n + "re"] + 1j * c[n + "im"] for n in ("s11", "s12", "s21", "s22")}
        mu, k, delta = stability(sp["s11"], sp["s12"], sp["s21"], sp["s22"])
        i = int(np.argmin(mu))
        out.append(("mu_min", float(mu[i])))
        out.append((f"mu_min_c{code}_ghz", float(f[i] / 1e9)))
        for edge, name in zip(STAB_EDGES, ("lo", "hi")):
            j = int(np.argmin(abs(f - edge)))
            out += [(f"k_{name}_c{code}", float(k[j])), (f"delta_{name}_c{code}", float(delta[j]))]
    return out


F_TUNE = 2.44e9   # Hz, the band's middle, where TUNE centres the gain peak
N_TUNE = 8
TUNE_EDGES = (0, 7)


def peak_frequency(f, gain_db):
    """Frequency of the largest gain: the vertex of the parabola through the highest point and its
    two neighbours. The highest point must not be an end of the sweep."""
    f, g = np.asarray(f, float), np.asarray(gain_db, float)
    if len(f) < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not a rising sweep of at least 3 points")
    i = int(np.argmax(g))
    if i == 0 or i == len(f) - 1:
        raise MeasureError(f"the gain peaks at the sweep's end, {f[i] / 1e9:.4f} GHz")
    (f1, f2, f3), (g1, g2, g3) = f[i - 1:i + 2], g[i - 1:i + 2]
    den = (f1 - f2) * (f1 - f3) * (f2 - f3)
    a = (f3 * (g2 - g1) + f2 * (g1 - g3) + f1 * (g3 - g2)) / den
    b = (f3 * f3 * (g1 - g2) + f2 * f2 * (g3 - g1) + f1 * f1 * (g2 - g3)) / den
    if a >= 0:
        raise MeasureError(f"no maximum near {f2 / 1e9:.4f} GHz")
    return float(-b / (2 * a))


def tune_figures(sweeps, locked, f_centre=F_TUNE):
    """Band-tuning figures from the S21 sweeps of the TUNE codes 0..7 (code 7 of the gain).

    peak_step_pct: the fall of the peak frequency from TUNE k to k+1, in % of f_centre (7 values);
    span_pct: TUNE 0's peak less TUNE 7's; centre_pct: the least |peak - f_centre| over the codes, at
    centre_tune; centre_gain_delta_db: S21 at f_centre with centre_tune less S21 there with the
    locked code.
    """
    if sorted(sweeps) != list(range(N_TUNE)):
        raise MeasureError(f"sweeps of TUNE codes {sorted(sweeps)}, not 0..{N_TUNE - 1}")
    if locked not in sweeps:
        raise MeasureError(f"the locked TUNE code {locked} has no sweep")
    peaks, at_centre = [], []
    for t in range(N_TUNE):
        f, g = sweeps[t]
        if not f[0] <= f_centre <= f[-1]:
            raise MeasureError(f"TUNE {t}: the sweep misses {f_centre / 1e9:g} GHz")
        peaks.append(peak_frequency(f, g))
        at_centre.append(float(np.interp(f_centre, f, g)))
    figures = [(f"peak_t{t}_ghz", p / 1e9) for t, p in enumerate(peaks)]
    figures += [("peak_step_pct", (a - b) / f_centre * 100) for a, b in zip(peaks, peaks[1:])]
    offsets = [abs(p - f_centre) / f_centre * 100 for p in peaks]
    centre = int(np.argmin(offsets))
    figures += [("span_pct", (peaks[0] - peaks[-1]) / f_centre * 100), ("centre_pct", offsets[centre]),
                ("centre_tune", centre), ("gain_centre_db", at_centre[centre]),
                ("gain_locked_db", at_centre[locked]),
                ("centre_gain_delta_db", at_centre[centre] - at_centre[locked])]
    return figures


def run(kind, folder, args):
    """Figures of one KIND from the files in folder."""
    p = folder + os.sep
    if kind == "sp":
        c = read_table(p + "sp_codes.txt", ["code", "s11_db", "s21_db", "p_mw"])
        return sp_figures(c["code"], c["s11_db"], c["s21_db"], c["p_mw"])
    if kind == "noise":
        nf = []
        for k in range(N_CODES):
            c = read_table(p + f"noise_c{k}.txt", ["frequency", "inoise"])
            nf.append((f"nf_c{k}_db", noise_figure_db(c["frequency"], c["inoise"])))
        return nf  # the per-code names include the judged nf_c7_db
    if kind == "wake":
        c = read_table(p + "wake.txt", ["time", "pd", "src", "out", "code"])
        return wake_figures(c["time"], c["pd"], c["src"], c["out"], c["code"])
    if kind == "codestep":
        c = read_table(p + "codestep.txt", ["time", "src", "out", "code"])
        return code_step_figures(c["time"], c["src"], c["out"], c["code"])
    if kind == "iip3":
        if None in (args.f1, args.f2, args.pin_dbm):
            raise MeasureError("iip3 needs --f1, --f2 and --pin-dbm")
        c = read_table(p + "iip3.txt", ["time", "out"])
        return iip3_figures(c["time"], c["out"], args.f1, args.f2, args.pin_dbm, args.t_from)
    if kind == "strong":
        c = read_table(p + "strong.txt", ["time"] + STRONG_COLUMNS)
        return strong_figures(c.pop("time"), c)
    if kind == "tune":
        sweeps = {}
        for t in range(N_TUNE):
            c = read_table(p + f"tune_t{t}.txt", ["frequency", "s21_db"])
            sweeps[t] = (c["frequency"], c["s21_db"])
        locked = read_figures(p + "run.log").get("tune_locked", [])
        if len(locked) != 1 or locked[0] != int(locked[0]):
            raise MeasureError(f"{p}run.log: expected one whole 'tune_locked = N'")
        figures = tune_figures(sweeps, int(locked[0]))
        for t in TUNE_EDGES:
            for k in STAB_CODES:
                mu = dict(stab_figures({k: read_table(p + f"tune_edge_t{t}_c{k}.txt", STAB_COLUMNS)}))["mu_min"]
                figures += [("mu_min", mu), (f"mu_min_t{t}_c{k}", mu)]
        return figures
    if kind == "stab":
        return stab_figures({k: read_table(p + f"stab_c{k}.txt", STAB_COLUMNS) for k in STAB_CODES})
    raise MeasureError(f"unknown kind {kind}")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        """A usage error is one line on stderr too (exit 2)."""
        self.exit(2, f"measure.py: {message}\n")


def main(argv=None):
    ap = _Parser(description="bench figures from ngspice wrdata files")
    ap.add_argument("kind", choices=["sp", "noise", "wake", "codestep", "iip3", "stab", "strong", "tune"])
    ap.add_argument("folder")
    ap.add_argument("--f1", type=float)
    ap.add_argument("--f2", type=float)
    ap.add_argument("--pin-dbm", type=float)
    ap.add_argument("--from", dest="t_from", type=float, default=0.0)
    args = ap.parse_args(argv)
    try:
        figures = run(args.kind, args.folder, args)
        bad = [n for n, v in figures if not math.isfinite(v)]
        if bad:
            raise MeasureError(f"non-finite figure {bad[0]}")
    except MeasureError as e:
        print(f"measure.py {args.kind}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
