#!/usr/bin/env python3
"""The table of `make sim`: gayal-front at typical, per gain code, from the runs that
`signoff sim ... --corner tt --out SIM_DIR/BENCH` left (the drawn core, lna_out and lna_tank extracted).

    python3 benches/sim_table.py [SIM_DIR]      (default build/sim, as `make sim` writes it)

Reads the sp bench's sp_codes.txt, the noise bench's noise_cK.txt and the post.log (the figures
benches/measure.py printed) of the wake and wake_pulse benches. A missing file fails the table.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def run_dir(sim, bench):
    return os.path.join(sim, bench, "spec", bench, "tt")


def figures(path):
    """name -> [values] of the lines 'name = number' in a post log."""
    found = {}
    try:
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*(\w+) = (\S+)\s*$", line)
                if m:
                    found.setdefault(m[1], []).append(float(m[2]))
    except OSError as e:
        raise measure.MeasureError(f"{path}: cannot read ({e.strerror})")
    return found


def main(build="build/sim"):
    try:
        sp = measure.read_table(os.path.join(run_dir(build, "sp"), "sp_codes.txt"), ["code", "s11_db", "s21_db", "p_mw"])
        nf = []
        for k in range(measure.N_CODES):
            c = measure.read_table(os.path.join(run_dir(build, "noise"), f"noise_c{k}.txt"), ["frequency", "inoise"])
            nf.append(measure.noise_figure_db(c["frequency"], c["inoise"]))
        wake = {}
        for bench in ("wake", "wake_pulse"):
            found = figures(os.path.join(run_dir(build, bench), "post.log"))
            if "settle_us" not in found or "gain_db" not in found:
                raise measure.MeasureError(f"the {bench} run printed no settle_us or gain_db")
            for name, values in found.items():
                wake.setdefault(name, []).extend(values)
    except measure.MeasureError as e:
        print(f"sim_table: {e}", file=sys.stderr)
        return 1
    print("gayal-front at tt (1.2 V, 27 C), the core, lna_out and lna_tank extracted; runs of `make sim`")
    print(f"{'code':>4} {'S11 dB':>8} {'S21 dB':>8} {'NF dB':>7} {'P mW':>7}")
    for k in range(measure.N_CODES):
        print(f"{k:>4} {sp['s11_db'][k]:8.2f} {sp['s21_db'][k]:8.2f} {nf[k]:7.2f} {sp['p_mw'][k]:7.2f}")
    print("wake-up (from PD release to within 1 dB), from a long sleep and after a 12 ns PD pulse: "
          + ", ".join(f"{v:.3f} us" for v in wake["settle_us"]))
    print("settled gain at code 7 after wake-up: " + ", ".join(f"{v:.2f} dB" for v in wake["gain_db"]))
    for k in range(measure.N_CODES):
        if f"gain_c{k}_db" in wake:
            print(f"settled gain at code {k} after wake-up: {wake[f'gain_c{k}_db'][0]:.2f} dB")
    return 0 if all(math.isfinite(v) for v in nf) else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
