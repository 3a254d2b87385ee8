#!/usr/bin/env python3
"""The largest RF input inside every device's safe area, from the strong-input bench.

    python3 benches/absmax.py RUN OUT     RUN: a whole signoff run's spec folder; OUT: the sweep's folder

It picks the code and corner of RUN whose strong-input peaks come nearest to the card's limits, runs
the same bench there over BURST_DBM (signoff sim), and writes OUT/absmax.txt: one line a level with
the peaks, then the largest level at which every peak is within its limit, and every level below it
is too.
"""
import os
import subprocess
import sys

import measure

# each strong-input bench with the setting it runs at
BENCHES = {"strong": "code 7", "strong_code0": "code 0", "strong_tune0": "code 7 at TUNE 0"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BURST_DBM = (-10, -7, -4, -1, 2)
# sg13_lv cards (RF card included): VDS_MAX, VGS_MAX and VGD_MAX
LIMIT_V = {"vds_v": 1.6, "vgs_v": 1.6, "vgd_v": 1.6}


class SweepError(Exception):
    pass


def peaks(folder):
    """The judged peaks and the drain-bulk peak of one run of the bench, from its post.log."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise SweepError(f"{folder}: no post.log")
    found = measure.read_figures(path)
    missing = [n for n in list(LIMIT_V) + ["vdb_v"] if n not in found]
    if missing:
        raise SweepError(f"{path}: no {' '.join(missing)}")
    return {n: found[n][0] for n in list(LIMIT_V) + ["vdb_v"]}


def worst_case(run):
    """(bench, corner) of the least margin to a limit over every strong-input bench and corner of RUN."""
    cases = []
    for bench in BENCHES:
        for corner in CORNERS:
            p = peaks(os.path.join(run, bench, corner))
            cases.append((min(LIMIT_V[n] - p[n] for n in LIMIT_V), bench, corner))
    margin, bench, corner = min(cases)
    return bench, corner, margin


def sweep(bench, corner, out):
    levels = ",".join(str(v) for v in BURST_DBM)
    runs = os.path.join(out, "sim")
    command = ["signoff", "sim", "signoff/gayal_front.toml", bench, "--corner", corner, "--samples", "0",
               "--at", f"pin_burst={levels}", "--out", runs]
    with open(os.path.join(out, "sweep.log"), "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    rows = []
    for level in BURST_DBM:
        folder = os.path.join(runs, "spec", bench, f"{corner}_pin_burst_{float(level)}")
        try:
            rows.append((level, peaks(folder)))
        except SweepError:
            rows.append((level, None))
    return rows


def largest_safe(rows):
    """The largest level of rows [(level, peaks or None)], in rising order, at which every peak is
    within its limit and every lower level is too; None if the first level is not."""
    largest = None
    for level, p in rows:
        if p is None or any(p[n] > LIMIT_V[n] for n in LIMIT_V):
            break
        largest = level
    return largest


def main(run, out):
    os.makedirs(out, exist_ok=True)
    bench, corner, margin = worst_case(run)
    rows = sweep(bench, corner, out)
    lines = [f"# worst case of {run}: {BENCHES[bench]} at {corner}, {margin:.3f} V to the nearest limit",
             "# pin_dbm vds_v vgs_v vgd_v vdb_v"]
    for level, p in rows:
        if p is None:
            lines.append(f"{level} run failed")
        else:
            lines.append(f"{level} {p['vds_v']:.3f} {p['vgs_v']:.3f} {p['vgd_v']:.3f} {p['vdb_v']:.3f}")
    largest = largest_safe(rows)
    if largest is None:
        raise SweepError(f"no level of {BURST_DBM} keeps every device inside its limits")
    lines.append(f"absmax_dbm = {largest} {bench} {corner}")
    with open(os.path.join(out, "absmax.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except SweepError as e:
        sys.exit(f"absmax: {e}")
