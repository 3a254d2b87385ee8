"""Writes the datasheet's generated tables (doc/datasheet/tables.rst) and plots (doc/datasheet/*.png)
from the run folders of a whole `signoff run signoff/gayal_front.toml`.

    python3 -m model.datasheet RUN [LABEL]     RUN is build/signoff/gayal_front/spec; LABEL names the run
"""
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

from model import lna, parameters  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUT = os.path.join(ROOT, "doc", "datasheet")
NF_SCHEMATIC = os.path.join(ROOT, "build", "nf_schematic")
ABSMAX = os.path.join(ROOT, "build", "absmax", "absmax.txt")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CODES = range(8)
STRETCH_IIP3_DBM = -12.0


class DatasheetError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that a run printed (deck log, post script, command), by name."""
    found = {}
    logs = [os.path.join(folder, n) for n in ("run.log", "post.log", "command.log")]
    logs = [p for p in logs if os.path.isfile(p)]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log (run the whole signoff first)")
    for path in logs:
        with open(path) as f:
            for line in f:
                m = re.match(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|inf|-inf)\s*$", line.strip())
                if m:
                    found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def one(found, name, folder):
    if name not in found:
        raise DatasheetError(f"{folder}: no figure {name}")
    return found[name][0]


def every(found, name, folder):
    if name not in found:
        raise DatasheetError(f"{folder}: no figure {name}")
    return found[name]


def nth(found, name, folder, i):
    values = every(found, name, folder)
    if len(values) <= i:
        raise DatasheetError(f"{folder}: {name} printed {len(values)} times, expected at least {i + 1}")
    return values[i]


def fom_db(gain_db, nf_db, iip3_dbm, p_mw):
    """Equation (7) of the reference paper: gain and NF in dB, IIP3 in dBm, P_DC in mW."""
    return 10 * math.log10(10 ** (gain_db / 20) * 10 ** ((iip3_dbm - 10) / 20) / (10 ** (nf_db / 10) * p_mw * 1e-3))


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def per_code_table(run):
    sp, noise = figures(f"{run}/sp/tt"), figures(f"{run}/noise/tt")
    model, iip3 = figures(f"{run}/model/tt"), figures(f"{run}/iip3/tt")
    two_tone = one(iip3, "iip3_c7_dbm", "iip3/tt")
    schematic = figures(schematic_noise("tt"))
    rows, plot = [], {"nf": [], "nf_model": [], "iip3_model": []}
    for k in CODES:
        s11 = one(sp, f"s11_c{k}_db", "sp/tt")
        s21 = one(sp, f"gain_c{k}_db", "sp/tt")
        p_mw = one(sp, f"p_c{k}_mw", "sp/tt")
        nf = one(noise, f"nf_c{k}_db", "noise/tt")
        nf_schematic = one(schematic, f"nf_c{k}_db", "nf_schematic/tt")
        iip3_model = one(model, f"model_iip3_c{k}_dbm", "model/tt")
        gain_model = one(model, f"model_gain_c{k}_db", "model/tt")
        rows.append([k, f"{s11:.1f}", f"{s21:.2f}", f"{gain_model:.2f}", f"{nf:.2f}", f"{nf_schematic:.2f}",
                     f"{max(nf, nf_schematic):.2f}",
                     f"{iip3_model:.1f}" + (f" ({two_tone:.1f})" if k == 7 else ""), f"{p_mw:.2f}",
                     f"{fom_db(s21, nf, iip3_model, p_mw):.1f}"])
        plot["nf"].append(nf)
        plot["nf_model"].append(one(model, f"model_nf_c{k}_db", "model/tt"))
        plot["iip3_model"].append(iip3_model)
    plot["iip3_two_tone"] = two_tone
    header = ["code", "S11 (dB)", "S21 (dB)", "S21, model (dB)", "NF (dB)", "NF, schematic (dB)",
              "NF, guaranteed (dB)", "IIP3, model (dBm)",
              "P (mW)", "FoM (dB)"]
    return list_table("Per gain code at tt (1.2 V, 27 C)", header, rows), plot


def corner_table(run):
    rows = []
    spec = [("S11, worst code (dB)", "sp", lambda f, d: max(every(f, "s11_db", d)), "{:.1f}", "<= -10"),
            ("S11 at the band edges, worst code (dB)", "sp", lambda f, d: max(every(f, "s11_band_db", d)),
             "{:.1f}", "<= -10"),
            ("S21 at code 7 (dB)", "sp", lambda f, d: one(f, "gain_c7_db", d), "{:.2f}", ">= 10"),
            ("least gain step (dB)", "sp", lambda f, d: min(every(f, "gain_step_db", d)), "{:.2f}", ">= 0.2"),
            ("gain span, code 0 to 7 (dB)", "sp", lambda f, d: one(f, "gain_span_db", d), "{:.2f}", ">= 5"),
            ("NF at code 7 (dB)", "noise", lambda f, d: one(f, "nf_c7_db", d), "{:.2f}", "<= 4.5"),
            ("NF at code 7, schematic (dB)", None, lambda f, d: one(f, "nf_c7_db", d), "{:.2f}", "<= 4.5"),
            ("NF at code 7, guaranteed (dB)", "noise",
             lambda f, d: max(one(f, "nf_c7_db", d), one(figures(schematic_noise(corner_of(d))), "nf_c7_db", d)),
             "{:.2f}", "<= 4.5"),
            ("wake-up from a long sleep, to within 1 dB (us)", "wake", lambda f, d: nth(f, "settle_us", d, 0),
             "{:.2f}", "<= 1"),
            ("wake-up after a 12 ns PD pulse (us)", "wake", lambda f, d: nth(f, "settle_us", d, 1), "{:.2f}",
             "<= 1"),
            ("wake-up at code 1 (us)", "wake_code1", lambda f, d: max(every(f, "settle_us", d)), "{:.2f}",
             "<= 1"),
            ("code step 7 to 0 and 0 to 7, to 0.1 dB (us)", "codestep",
             lambda f, d: max(every(f, "settle_fine_us", d)), "{:.2f}", "<= 0.5"),
            ("power at code 7 (mW)", "sp", lambda f, d: one(f, "power_c7_mw", d), "{:.2f}", "<= 10 at tt"),
            ("power-down current, VDD and IREF (uA)", "pd", lambda f, d: one(f, "idd_ua", d), "{:.3f}",
             "<= 2 at ff_hot"),
            ("of which the sequencer (uA)", "pd", lambda f, d: one(f, "i_sequencer_ua", d), "{:.3f}",
             "within the above"),
            ("least mu, 0.1-10 GHz", "stab", lambda f, d: min(every(f, "mu_min", d)), "{:.3f}", ">= 1"),
            ("model S21 error, worst code (dB)", "model", lambda f, d: max(every(f, "gain_err_db", d)), "{:.2f}",
             "<= 1 at tt"),
            ("N_FC margin (ns)", "model", lambda f, d: one(f, "nfc_margin_ns", d), "{:.1f}", ">= 0")]
    for bench, code in (("strong", 7), ("strong_code0", 0)):
        spec += [(f"-10 dBm burst, code {code}: peak Vds of M1-M4 and FC (V)", bench,
                  lambda f, d: one(f, "vds_v", d), "{:.2f}", "<= 1.6"),
                 (f"-10 dBm burst, code {code}: peak Vgs (V)", bench, lambda f, d: one(f, "vgs_v", d), "{:.2f}",
                  "<= 1.6"),
                 (f"-10 dBm burst, code {code}: peak Vgd (V)", bench, lambda f, d: one(f, "vgd_v", d), "{:.2f}",
                  "<= 1.6"),
                 (f"-10 dBm burst, code {code}: peak drain-bulk (V)", bench, lambda f, d: one(f, "vdb_v", d),
                  "{:.2f}", "card 1.6, see text"),
                 (f"-10 dBm burst, code {code}: recovery to 1 dB (us)", bench,
                  lambda f, d: one(f, "recovery_us", d), "{:.3f}", "<= 1")]
    for label, bench, pick, form, limit in spec:
        row = [label, limit]
        for corner in CORNERS:
            folder = f"{run}/{bench}/{corner}" if bench else schematic_noise(corner)
            row.append(form.format(pick(figures(folder), folder)) if os.path.isdir(folder) else "")
        rows.append(row)
    return list_table("Over the corners of the specification table", ["figure", "limit"] + list(CORNERS), rows)


def schematic_noise(corner):
    """The folder of make nf-schematic's run at a corner."""
    folder = os.path.join(NF_SCHEMATIC, corner, "spec", "noise", corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing (run make nf-schematic)")
    return folder


def corner_of(folder):
    return os.path.basename(folder)


def absmax_table():
    """The strong-input sweep of make absmax: peaks per burst level, and the largest safe level."""
    if not os.path.isfile(ABSMAX):
        raise DatasheetError(f"{ABSMAX}: missing (run make absmax)")
    with open(ABSMAX) as f:
        lines = [ln.split() for ln in f if ln.strip() and not ln.startswith("#")]
    rows, largest = [], None
    for fields in lines:
        if fields[0] == "absmax_dbm":
            largest = (float(fields[2]), fields[4], fields[5])
        elif fields[1:] == ["run", "failed"]:
            rows.append([fields[0], "run failed", "", "", ""])
        elif len(fields) == 5:
            rows.append(fields)
        else:
            raise DatasheetError(f"{ABSMAX}: cannot read '{' '.join(fields)}'")
    if largest is None or not rows:
        raise DatasheetError(f"{ABSMAX}: no absmax_dbm line or no level")
    title = (f"Strong input at code {largest[1]}, {largest[2]}: largest RF input inside the safe area "
             f"{largest[0]:g} dBm")
    return list_table(title, ["burst at RFIN (dBm)", "peak Vds (V)", "peak Vgs (V)", "peak Vgd (V)",
                              "peak drain-bulk (V)"], rows), largest


def mismatch_table(run):
    folders = sorted(glob.glob(f"{run}/sp/ss_hot_sample_*"), key=lambda p: int(p.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"{run}/sp: no mismatch samples")
    meets, s11, gain7, step = [], [], [], []
    for folder in folders:
        f = figures(folder)
        meets.append(one(f, "meets_s11_gain", folder))
        s11.append(max(every(f, "s11_db", folder)))
        gain7.append(one(f, "gain_c7_db", folder))
        step.append(min(every(f, "gain_step_db", folder)))
    rows = [["samples meeting S11 and the code-7 gain", f"{int(sum(meets))} of {len(meets)}", ">= 38 of 40"],
            ["worst S11 of any code and sample (dB)", f"{max(s11):.1f}", "<= -10"],
            ["S21 at code 7: least, mean, sigma (dB)", f"{min(gain7):.2f}, {np.mean(gain7):.2f}, {np.std(gain7):.2f}",
             ">= 10"],
            ["least gain step of any sample (dB)", f"{min(step):.2f}", ">= 0 (monotonic)"]]
    return list_table("Mismatch at ss_hot (1.08 V, 85 C), fixed seeds", ["figure", "value", "limit"], rows)


def band_edge_table(run):
    f = figures(f"{run}/sp/tt")
    rows = [[k, f"{one(f, f's11_c{k}_db', 'sp/tt'):.1f}", f"{one(f, f's11_hi_c{k}_db', 'sp/tt'):.1f}",
             f"{one(f, f'gain_c{k}_db', 'sp/tt'):.2f}", f"{one(f, f'gain_hi_c{k}_db', 'sp/tt'):.2f}"]
            for k in CODES]
    return list_table("Band edges at tt", ["code", "S11 at 2.400 GHz (dB)", "S11 at 2.4835 GHz (dB)",
                                           "S21 at 2.400 GHz (dB)", "S21 at 2.4835 GHz (dB)"], rows)


def sweep(path):
    with open(path) as f:
        names = f.readline().split()
        data = np.array([[float(x) for x in line.split()] for line in f if line.strip()])
    return {n: data[:, i] for i, n in enumerate(names)}


def plot_s_parameters(run):
    model = parameters.load(f"{run}/model/tt/parameters.json")
    c, f0 = model["circuit"], model["f0_hz"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for k in CODES:
        s = sweep(f"{run}/model/tt/sweep_c{k}.txt")
        ghz = s["frequency"] / 1e9
        top.plot(ghz, 20 * np.log10(np.hypot(s["s21re"], s["s21im"])), color=colours[k], label=f"code {k}")
        bottom.plot(ghz, 20 * np.log10(np.hypot(s["s11re"], s["s11im"])), color=colours[k])
        if k in (0, 7):
            w = 2 * np.pi * s["frequency"]
            d = model["codes"][k]
            top.plot(ghz, [lna.db(lna.s21(x, c, d, f0)) for x in w], "--", color=colours[k], linewidth=0.8)
            bottom.plot(ghz, [lna.db(lna.s11(x, c, d, f0)) for x in w], "--", color=colours[k], linewidth=0.8)
    for ax in (top, bottom):
        ax.axvspan(2.4, 2.4835, color="0.9")
        ax.grid(True, linewidth=0.3)
    bottom.axhline(-10, color="r", linewidth=0.6)
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=4)
    top.set_title("tt, extracted core (solid); model at codes 0 and 7 (dashed)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "s_parameters.png"), dpi=90)
    plt.close(fig)


def plot_nf_iip3(plot):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    left.plot(CODES, plot["nf"], "o-", label=".noise, extracted")
    left.plot(CODES, plot["nf_model"], "s--", label="model")
    left.set_xlabel("gain code")
    left.set_ylabel("NF (dB)")
    left.legend(fontsize=7)
    right.plot(CODES, plot["iip3_model"], "s--", label="model")
    right.plot([7], [plot["iip3_two_tone"]], "o", label="two-tone, extracted")
    right.axhline(STRETCH_IIP3_DBM, color="r", linewidth=0.6)
    right.set_xlabel("gain code")
    right.set_ylabel("IIP3 (dBm)")
    right.legend(fontsize=7)
    for ax in (left, right):
        ax.grid(True, linewidth=0.3)
    fig.suptitle("tt (1.2 V, 27 C)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "nf_iip3.png"), dpi=90)
    plt.close(fig)


def plot_wake(run):
    data = measure.read_table(f"{run}/wake/tt/wake.txt", ["time", "pd", "src", "out"])
    t = data["time"]
    step = 1 / (measure.F0 * 32)
    tu = np.arange(t[0], t[-1], step)
    tc, envelope = measure.envelope(tu, np.interp(tu, t, data["out"]))
    final = envelope[tc > tc[-1] - 100e-9].mean()
    fig, ax = plt.subplots(figsize=(6, 2.8))
    ax.plot(tc * 1e6, 20 * np.log10(np.maximum(envelope, 1e-9) / final), label="RFOUT tone")
    ax.plot(t * 1e6, 10 * data["pd"] / data["pd"].max() - 30, label="PD (scaled)")
    ax.axhspan(-1, 1, color="0.9")
    ax.set_ylim(-40, 5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("tone against final (dB)")
    ax.set_title("wake-ups at code 7 (long sleep, then a 12 ns PD pulse), tt, extracted core", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "wake.png"), dpi=90)
    plt.close(fig)


def main(run, label):
    os.makedirs(OUT, exist_ok=True)
    codes, plot = per_code_table(run)
    text = [f".. Generated by model/datasheet.py from {label}; do not edit (make datasheet).", "",
            ".. _per-code:", "", codes, ".. _corners:", "", corner_table(run), ".. _mismatch:", "",
            mismatch_table(run), ".. _band-edges:", "", band_edge_table(run), ".. _absolute-maximum:", "",
            absmax_table()[0]]
    with open(os.path.join(OUT, "tables.rst"), "w") as f:
        f.write("\n".join(text))
    plot_s_parameters(run)
    plot_nf_iip3(plot)
    plot_wake(run)
    print(f"datasheet: {OUT}/tables.rst, s_parameters.png, nf_iip3.png, wake.png")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else sys.argv[1])
    except (DatasheetError, parameters.ParameterError, measure.MeasureError, OSError, ValueError) as e:
        sys.exit(f"datasheet: {e}")
