"""The command bench "model": block simulations at signoff's corner, the parameter file, the model's
figures per code, its gain against the transistors' own S21 (gain_err_db, once a code), its gain peak
per TUNE code against theirs, and its bias settling against the transient's.

    python3 -m model.bench      (from the project root, with signoff's SIGNOFF_* variables set)
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

from model import blocks, extract, lna, parameters  # noqa: E402

T_CLK = 31.25e-9


def rtl_n_fc(path=os.path.join(blocks.ROOT, "rtl", "wake_seq.sv")):
    """N_FC as rtl/wake_seq.sv sets it."""
    with open(path) as f:
        m = re.search(r"parameter\s+int\s+N_FC\s*=\s*(\d+)", f.read())
    if not m:
        raise parameters.ParameterError(f"{path}: no 'parameter int N_FC = ...'")
    return int(m.group(1))


def n_fc_needed(t_settle):
    """Cycles of FC that cover t_settle: FC opens N_FC + 1 cycles after the release at the worst clock
    phase (a release just before a rising edge), so (N_FC + 1)*T_CLK >= t_settle."""
    return max(1, math.ceil(t_settle / T_CLK) - 1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise parameters.ParameterError(f"not run by signoff: {' '.join(missing)} unset")
    return {n: os.environ[n] for n in names}


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    temp_c = float(env["SIGNOFF_TEMP"])
    found, transistors = extract.extract(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                         env["SIGNOFF_CORNER"], temp_c)
    path = os.path.join(folder, "parameters.json")
    parameters.save(found, path)
    model = parameters.load(path)
    rows = lna.figures(model)
    transient = blocks.settle_run(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder)

    out = []
    for k, (row, tr) in enumerate(zip(rows, transistors)):
        out += [f"model_gain_c{k}_db = {row['s21_db']:.3f}", f"transistor_gain_c{k}_db = {tr['s21_db']:.3f}",
                f"gain_err_db = {abs(row['s21_db'] - tr['s21_db']):.3f}",
                f"model_s11_c{k}_db = {row['s11_db']:.2f}", f"transistor_s11_c{k}_db = {tr['s11_db']:.2f}",
                f"model_nf_c{k}_db = {row['nf_db']:.2f}", f"model_iip3_c{k}_dbm = {row['iip3_dbm']:.2f}"]
    out += [f"model_gain_step_db = {b['s21_db'] - a['s21_db']:.3f}" for a, b in zip(rows, rows[1:])]

    w = 2 * math.pi * model["f0_hz"]
    condition = lna.c_aux_condition(w, lna.tuned(model), model["codes"], model["f0_hz"])
    out += [f"c_aux_over_c3 = {condition['c_aux_over_c3']:.3f}",
            f"c_load_swing = {condition['c_load_swing']:.3f}"]

    model_peaks, transistor_peaks = tune_peaks(model, blocks.tune_sweeps(folder))
    for t, (mp, tp) in enumerate(zip(model_peaks, transistor_peaks)):
        out += [f"model_peak_t{t}_ghz = {mp / 1e9:.4f}", f"transistor_peak_t{t}_ghz = {tp / 1e9:.4f}",
                f"tune_peak_err_pct = {abs(mp - tp) / tp * 100:.3f}"]

    c_aux = model["circuit"]["c_aux"] + model["circuit"]["c_g1_g3"]
    settle = lna.bias_settling(model["bias"], model["aux"], c_aux)
    t_settle, t_transient = settle["t_settle"], max(transient.values())
    n_fc = rtl_n_fc()
    out += [f"model_slew_ns = {settle['slew'] * 1e9:.1f}", f"model_tau_ns = {settle['tau'] * 1e9:.2f}",
            f"model_slew_error_mv = {settle['v_error'] * 1e3:.1f}", f"model_vb1_ns = {settle['t_vb1'] * 1e9:.1f}",
            f"model_vcas_ns = {settle['t_vcas'] * 1e9:.1f}", f"model_vb3_rise_ns = {settle['t_vb3'] * 1e9:.1f}",
            f"model_recovery_ns = {settle['t_recovery'] * 1e9:.1f}", f"model_aux_ns = {settle['t_aux'] * 1e9:.1f}",
            f"model_settle_ns = {t_settle * 1e9:.1f}",
            f"settle_vb1_ns = {transient['vb1'] * 1e9:.1f}", f"settle_vb3_ns = {transient['vb3'] * 1e9:.1f}",
            f"settle_err_pct = {abs(t_settle - t_transient) / t_transient * 100:.1f}",
            f"n_fc_needed = {n_fc_needed(t_settle)}", f"n_fc = {n_fc}",
            f"nfc_margin_ns = {((n_fc + 1) * T_CLK - t_settle) * 1e9:.1f}"]
    print("\n".join(out))


def model_peak(model, frequencies, tune):
    """The model's gain peak (Hz) at gain code 7 on one TUNE code, over the given frequencies, found
    as the tune bench finds the transistors'."""
    return measure.peak_frequency(frequencies, lna.gain_sweep_db(model, frequencies, 7, tune))


def tune_peaks(model, sweeps):
    """The gain peak on each TUNE code from the model and from the transistors' sweeps, on the same
    frequencies."""
    model_peaks, transistor_peaks = [], []
    for t in blocks.TUNE_CODES:
        frequencies, gain_db = sweeps[t]
        model_peaks.append(model_peak(model, frequencies, t))
        transistor_peaks.append(measure.peak_frequency(frequencies, gain_db))
    return model_peaks, transistor_peaks


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, parameters.ParameterError, extract.netlist.NetlistError, measure.MeasureError,
            OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
