"""One Touchstone file a gain code from the transistors' S-parameter sweep of a model bench run.

    python3 -m model.touchstone RUN OUT     RUN holds sweep_c0.txt .. sweep_c7.txt; OUT gets the .s2p files
"""
import os
import sys

import numpy as np
import skrf

COLUMNS = ("frequency", "s11re", "s11im", "s21re", "s21im", "s12re", "s12im", "s22re", "s22im")


def read_sweep(path):
    """(frequency in Hz, S as an N x 2 x 2 complex array) from a wrdata file of the model bench."""
    try:
        with open(path) as f:
            names = f.readline().split()
            rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    except (OSError, ValueError) as e:
        raise SystemExit(f"touchstone: {path}: cannot read ({e})")
    if tuple(names) != COLUMNS or len(rows) < 2 or any(len(r) != len(COLUMNS) for r in rows):
        raise SystemExit(f"touchstone: {path}: not a sweep of the model bench")
    data = np.array(rows)
    s = np.empty((len(data), 2, 2), complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return data[:, 0], s


def main(run, out):
    os.makedirs(out, exist_ok=True)
    for k in range(8):
        frequency, s = read_sweep(os.path.join(run, f"sweep_c{k}.txt"))
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50,
                               name=f"gayal_front_c{k}")
        network.comments = (f"gayal-front at gain code {k}, RFIN port 1, RFOUT port 2, 50 ohm; "
                            "ngspice sp of the extracted core (model bench run at tt)")
        network.write_touchstone(os.path.join(out, f"gayal_front_c{k}"))
    print(f"touchstone: gayal_front_c0.s2p .. gayal_front_c7.s2p in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
