"""Tests of benches/measure.py on signals with known answers (pytest, numpy)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
F0 = 2.4e9
KT0RS = 4 * 1.380649e-23 * 290.0 * 50.0  # V^2/Hz of a 50 ohm resistor at 290 K
SETTLE_PER_TAU = math.log(1 / (1 - 10 ** (-1 / 20)))  # 1 - exp(-t/tau) reaches -1 dB


def write(path, names, cols):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v: .10e}" for v in row) + "\n")


def parse(rc, out, err):
    return rc, [(n.strip(), float(v)) for n, v in (ln.split("=") for ln in out.splitlines())], err


def cli(kind, folder, *extra):
    """Run the CLI as the bench does, in a python3 subprocess: (exit code, [(name, value)], stderr)."""
    r = subprocess.run([sys.executable, MEASURE, kind, str(folder), *extra], capture_output=True, text=True)
    return parse(r.returncode, r.stdout, r.stderr)


@pytest.fixture
def main(capsys):
    """The same CLI entry point run in this process (fast): (exit code, [(name, value)], stderr)."""
    def run(kind, folder, *extra):
        rc = measure.main([kind, str(folder), *extra])
        cap = capsys.readouterr()
        return parse(rc, cap.out, cap.err)
    return run


def failed(result):
    """Assert a failed run: non-zero exit, no figure, one line on stderr; returns that line."""
    rc, figs, err = result
    assert rc != 0 and figs == [] and len(err.strip().splitlines()) == 1, result
    return err


def values(figs, name):
    return [v for n, v in figs if n == name]


# ---------------------------------------------------------------- sp
S11 = [-12.0, -13.0, -14.0, -15.5, -14.5, -13.5, -12.5, -11.0]
S21 = [5.0, 6.0, 7.5, 8.0, 9.1, 10.3, 11.0, 12.5]
P_MW = [2.1, 2.8, 3.5, 4.2, 4.9, 5.6, 6.3, 7.7]


def sp(s11=S11, s21=S21, p=P_MW):
    return dict(measure.sp_figures(range(8), s11, s21, p))


def test_sp_known_table_cli(tmp_path):
    write(tmp_path / "sp_codes.txt", ["code", "s11_db", "s21_db", "p_mw"], [range(8), S11, S21, P_MW])
    rc, figs, err = cli("sp", tmp_path)
    assert rc == 0, err
    assert values(figs, "s11_db") == S11
    assert values(figs, "gain_step_db") == pytest.approx([1.0, 1.5, 0.5, 1.1, 1.2, 0.7, 1.5])
    assert values(figs, "gain_span_db") == pytest.approx([7.5])
    assert values(figs, "gain_c7_db") == [12.5]
    assert values(figs, "power_c7_mw") == [7.7]
    assert values(figs, "meets_s11_gain") == [1.0]
    assert values(figs, "worst_s11_db") == [-11.0]
    assert len(figs) == 8 + 1 + 7 + 1 + 1 + 1 + 1


def test_sp_falling_step_is_negative():
    s21 = list(S21)
    s21[4] = 7.9  # code 4 below code 3
    steps = [v for n, v in measure.sp_figures(range(8), S11, s21, P_MW) if n == "gain_step_db"]
    assert steps[3] == pytest.approx(-0.1) and steps[4] == pytest.approx(2.4)


@pytest.mark.parametrize("bad", [0, 3, 7])
def test_sp_one_bad_s11_fails_meets(bad):
    s11 = list(S11)
    s11[bad] = -9.5
    assert sp(s11)["meets_s11_gain"] == 0.0
    s11[bad] = -10.0  # the limit is "below -10 dB"
    assert sp(s11)["meets_s11_gain"] == 0.0


def test_sp_gain_limit_on_code7():
    assert sp(s21=S21[:7] + [9.99])["meets_s11_gain"] == 0.0
    assert sp(s21=S21[:7] + [10.0])["meets_s11_gain"] == 1.0


def test_sp_worst_s11_both_orders():
    first = [-8.0, -9.0, -12.0, -13.0, -14.0, -15.0, -16.0, -17.0]
    assert sp(first)["worst_s11_db"] == -8.0
    assert sp(first[::-1])["worst_s11_db"] == -8.0
    assert sp(first)["meets_s11_gain"] == 0.0


@pytest.mark.parametrize("codes", [
    [0, 1, 2, 3, 4, 5, 6],           # code 7 missing
    [0, 1, 2, 3, 3, 5, 6, 7],        # code 3 twice, 4 missing
    [0, 1, 2, 3, 4, 5, 6, 7, 7],     # code 7 twice
    [1, 0, 2, 3, 4, 5, 6, 7],        # out of order
    [0, 1, 2, 3, 4.5, 5, 6, 7],      # not an integer
])
def test_sp_bad_codes_fail(tmp_path, main, codes):
    n = len(codes)
    with pytest.raises(measure.MeasureError):
        measure.sp_figures(codes, (S11 * 2)[:n], (S21 * 2)[:n], (P_MW * 2)[:n])
    write(tmp_path / "sp_codes.txt", ["code", "s11_db", "s21_db", "p_mw"],
          [codes, (S11 * 2)[:n], (S21 * 2)[:n], (P_MW * 2)[:n]])
    assert "codes" in failed(main("sp", tmp_path))


@pytest.mark.parametrize("text", [
    "code s11_db s21_db p_mw\n0 -12 5 nan\n",                 # NaN
    "code s11_db s21_db p_mw\n0 -12 abc 2\n",                 # garbled number
    "code s11_db s21_db p_mw\n0 -12 5\n",                     # short line
    "code s11_db s21_db\n0 -12 5\n",                          # missing column
    "0 -12 5 2\n1 -13 6 2\n",                                 # no header line
    "code s11_db s21_db p_mw\n",                              # no rows
    "",                                                       # empty
])
def test_sp_garbled_file_fails(tmp_path, main, text):
    (tmp_path / "sp_codes.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.run("sp", str(tmp_path), None)
    failed(main("sp", tmp_path))


def test_missing_file_fails(tmp_path, main):
    assert "cannot read" in failed(cli("sp", tmp_path))
    for kind in ("noise", "wake"):
        assert "cannot read" in failed(main(kind, tmp_path))
    assert "cannot read" in failed(main("iip3", tmp_path, "--f1", "2.4e9", "--f2", "2.42e9", "--pin-dbm", "-40"))


# ---------------------------------------------------------------- noise
def test_noise_3db_and_0db(tmp_path):
    f = [2.3e9, 2.5e9]
    # Code 7: inoise^2 linear in f through 2*4kT0Rs at 2.4 GHz (3.0103 dB); code k: (1 + k/7)*4kT0Rs,
    # so each code's figure is its own and code 0 reads 0 dB.
    for k in range(8):
        scale = 1 + k / 7
        write(tmp_path / f"noise_c{k}.txt", ["frequency", "inoise"], [f, np.sqrt([(scale - 0.5 * k / 7) * KT0RS, (scale + 0.5 * k / 7) * KT0RS])])
    rc, figs, err = cli("noise", tmp_path)
    assert rc == 0 and values(figs, "nf_c7_db") == pytest.approx([3.0103], abs=1e-4)
    assert [values(figs, f"nf_c{k}_db")[0] for k in range(8)] == pytest.approx([10 * math.log10(1 + k / 7) for k in range(8)], abs=1e-4)
    assert measure.noise_figure_db([2.4e9], [math.sqrt(KT0RS)]) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(f, [math.sqrt(2 * KT0RS)] * 2) == pytest.approx(3.0103, abs=1e-4)


def test_noise_outside_range_fails(tmp_path, main):
    for k in range(8):
        write(tmp_path / f"noise_c{k}.txt", ["frequency", "inoise"], [[2.3e9, 2.5e9], [1e-9, 1e-9]])
    write(tmp_path / "noise_c3.txt", ["frequency", "inoise"], [[1e9, 2e9], [1e-9, 1e-9]])
    assert "outside" in failed(main("noise", tmp_path))
    write(tmp_path / "noise_c3.txt", ["frequency", "inoise"], [[2.3e9, 2.5e9], [1e-9, 1e-9]])
    os.remove(tmp_path / "noise_c5.txt")  # one code missing
    assert "cannot read" in failed(main("noise", tmp_path))


# ---------------------------------------------------------------- wake
def wake_data(pd_points, windows, t_stop, amp_src=0.01, seed=1):
    """Non-uniform time steps (0.5..1.5 x T0/20); pd from (time, volts) points;
    in each window (t_rel, t_end, gain, tau, code) out = gain/2*src*(1-exp(-(t-t_rel)/tau)),
    or a linear ramp when tau is None; out = 0 while asleep."""
    rng = np.random.default_rng(seed)
    h = 1 / F0 / 20
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.5 * h, 1.5 * h, int(t_stop / h) + 10))))
    t = t[t <= t_stop]
    pd = np.interp(t, *zip(*pd_points))
    src = amp_src * np.sin(2 * np.pi * F0 * t)
    amp = np.zeros_like(t)
    code = np.full_like(t, 7.0)
    for t_rel, t_end, g, tau, k in windows:
        w = (t >= t_rel) & (t < t_end)
        x = t[w] - t_rel
        amp[w] = g / 2 * (x / (t_end - t_rel) if tau is None else 1 - np.exp(-x / tau))
        code[t >= t_rel] = k + 0.02 * np.sin(2 * np.pi * 32e6 * t[t >= t_rel])
    out = amp * amp_src * np.sin(2 * np.pi * F0 * t + 0.7) + 0.05  # a phase and a DC offset
    return t, pd, src, out, code


def fall(t, v=1.2):
    """PD points of a 100 ps fall crossing v/2 at t."""
    return [(t - 50e-12, v), (t + 50e-12, 0.0)]


def rise(t, v=1.2):
    return [(t - 50e-12, 0.0), (t + 50e-12, v)]


def test_wake_settle_and_gain():
    tau, g = 80e-9, 10 ** (14 / 20)
    t, pd, src, out, code = wake_data([(0, 1.2)] + fall(0.2e-6), [(0.2e-6, 9, g, tau, 7)], 1.0e-6)
    figs = measure.wake_figures(t, pd, src, out, code)
    assert [n for n, _ in figs] == ["settle_us", "gain_db", "wake_windows"]
    d = dict(figs)
    assert d["settle_us"] == pytest.approx(tau * SETTLE_PER_TAU * 1e6, rel=0.02)
    assert d["gain_db"] == pytest.approx(14.0, abs=0.05)
    assert d["wake_windows"] == 1


def test_wake_two_windows_in_order_cli(tmp_path):
    """Long sleep, a wake-up at code 7, a 20 ns PD pulse, a wake-up at code 3."""
    pts = [(0, 1.2)] + fall(0.2e-6) + rise(1.0e-6) + fall(1.02e-6)
    wins = [(0.2e-6, 1.0e-6, 10 ** (15 / 20), 100e-9, 7), (1.02e-6, 9, 10 ** (9 / 20), 40e-9, 3)]
    write(tmp_path / "wake.txt", ["time", "pd", "src", "out", "code"], wake_data(pts, wins, 1.5e-6))
    rc, figs, err = cli("wake", tmp_path)
    assert rc == 0 and err == "", err
    assert [n for n, _ in figs] == ["settle_us", "gain_db", "settle_us", "gain_c3_db", "settle_c3_us",
                                    "wake_windows"]
    v = [x for _, x in figs]
    assert v[0] == pytest.approx(0.1 * SETTLE_PER_TAU, rel=0.02)
    assert v[1] == pytest.approx(15.0, abs=0.05)
    assert v[2] == pytest.approx(0.04 * SETTLE_PER_TAU, rel=0.02) and v[4] == v[2]
    assert v[3] == pytest.approx(9.0, abs=0.05)
    assert v[5] == 2


def test_wake_never_settles(tmp_path, main):
    """The output still ramps at the end of the window: the run fails, since the decks' windows
    are shorter than the 1 us limit and the whole window would read as a pass."""
    t, pd, src, out, code = wake_data([(0, 1.2)] + fall(0.1e-6), [(0.1e-6, 9, 4.0, None, 7)], 0.5e-6)
    with pytest.raises(measure.MeasureError, match="outside 1 dB at its end"):
        measure.wake_figures(t, pd, src, out, code)
    write(tmp_path / "wake.txt", ["time", "pd", "src", "out", "code"], (t, pd, src, out, code))
    assert "outside 1 dB" in failed(main("wake", tmp_path))


def test_wake_settles_near_the_window_end(tmp_path, main):
    """A slow wake-up still inside 1 dB at the end of a 0.5 us window is read against the mean of
    its last 100 ns, not flagged."""
    tau = 0.35e-6 / SETTLE_PER_TAU
    t, pd, src, out, code = wake_data([(0, 1.2)] + fall(0.1e-6), [(0.1e-6, 9, 4.0, tau, 7)], 0.6e-6)
    write(tmp_path / "wake.txt", ["time", "pd", "src", "out", "code"], (t, pd, src, out, code))
    rc, figs, err = main("wake", tmp_path)
    assert rc == 0 and err == "", err
    final = 1 - tau / 100e-9 * (math.exp(-0.4e-6 / tau) - math.exp(-0.5e-6 / tau))
    settle = -tau * math.log(1 - final * 10 ** (-1 / 20))
    assert values(figs, "settle_us")[0] == pytest.approx(settle * 1e6, rel=0.03)


def test_wake_second_window_unsettled_fails(tmp_path, main):
    """One settled wake-up does not hide a later one still moving at the end of the data."""
    pts = [(0, 1.2)] + fall(0.1e-6) + rise(0.5e-6) + fall(0.512e-6)
    wins = [(0.1e-6, 0.5e-6, 4.0, 30e-9, 7), (0.512e-6, 9, 4.0, None, 7)]
    write(tmp_path / "wake.txt", ["time", "pd", "src", "out", "code"], wake_data(pts, wins, 0.9e-6))
    assert "0.5120 us" in failed(main("wake", tmp_path))


def test_wake_rising_pd_is_not_a_release():
    # PD only rises: no release at all
    t, pd, src, out, code = wake_data([(0, 0.0)] + rise(0.1e-6), [], 0.5e-6)
    with pytest.raises(measure.MeasureError, match="falling"):
        measure.wake_figures(t, pd, src, out, code)
    # PD rises at 0.1 us and falls at 0.3 us: one window, released at 0.3 us
    tau = 50e-9
    t, pd, src, out, code = wake_data([(0, 0.0)] + rise(0.1e-6) + fall(0.3e-6),
                                      [(0.3e-6, 9, 8.0, tau, 7)], 0.8e-6)
    figs = measure.wake_figures(t, pd, src, out, code)
    assert dict(figs)["wake_windows"] == 1
    assert dict(figs)["settle_us"] == pytest.approx(tau * SETTLE_PER_TAU * 1e6, rel=0.02)


def test_wake_no_edge_and_short_window_fail(tmp_path, main):
    names = ["time", "pd", "src", "out", "code"]
    write(tmp_path / "wake.txt", names, wake_data([(0, 0.0)], [(0, 9, 4.0, 50e-9, 7)], 0.5e-6))
    failed(main("wake", tmp_path))  # PD never high
    write(tmp_path / "wake.txt", names, wake_data([(0, 1.2)], [], 0.5e-6))
    assert "falling" in failed(main("wake", tmp_path))  # asleep all the time
    write(tmp_path / "wake.txt", names, wake_data([(0, 1.2)] + fall(0.3e-6), [(0.3e-6, 9, 4.0, 20e-9, 7)],
                                                  0.5e-6))
    assert "shorter" in failed(main("wake", tmp_path))  # 200 ns window
    t, pd, src, out, code = wake_data([(0, 1.2)] + fall(0.1e-6), [(0.1e-6, 9, 4.0, 50e-9, 7)], 0.5e-6)
    write(tmp_path / "wake.txt", ["time", "pd", "src", "out"], (t, pd, src, out))
    assert "missing column code" in failed(main("wake", tmp_path))


# ---------------------------------------------------------------- iip3
F1, F2 = 2.40e9, 2.42e9


def two_tone(pin_dbm, a1, a3, c=0.0, phi=0.0, t_stop=150e-9, seed=2):
    """y = a1*x + a3*x^3 + c*xq*A^2*cos(2*pi*(f2-f1)*t + phi): x the two-tone EMF, each tone of
    available power pin_dbm (amplitude A, A^2/(8*50 ohm) = Pin), xq the same tones in quadrature.
    The last term is an even-order product (the difference tone of x^2 through a bias pole of
    phase phi) mixed back onto the signal; it makes the two IM3 sides differ."""
    rng = np.random.default_rng(seed)
    h = 1 / (2 * F2 - F1) / 64
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.5 * h, 1.5 * h, int(t_stop / h) + 10))))
    t = t[t <= t_stop]
    amp = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    w1, w2 = 2 * np.pi * F1 * t, 2 * np.pi * F2 * t
    x = amp * (np.cos(w1) + np.cos(w2))
    xq = amp * (np.sin(w1) + np.sin(w2))
    y = a1 * x + a3 * x**3 + c * xq * amp**2 * np.cos(2 * np.pi * (F2 - F1) * t + phi)
    # expected lines (phasors): the cubic term, and c's term at f -+ (f2-f1) with phase -j*e^(-+j*phi)
    m = -0.5j * c * amp**3
    lines = {"f1": a1 * amp + 2.25 * a3 * amp**3 + m * np.exp(-1j * phi),
             "f2": a1 * amp + 2.25 * a3 * amp**3 + m * np.exp(1j * phi),
             "lo": 0.75 * a3 * amp**3 + m * np.exp(-1j * phi),
             "hi": 0.75 * a3 * amp**3 + m * np.exp(1j * phi)}
    lo = pin_dbm + 10 * math.log10(abs(lines["f1"]) / abs(lines["lo"]))
    hi = pin_dbm + 10 * math.log10(abs(lines["f2"]) / abs(lines["hi"]))
    return t, y, lo, hi


def iip3_closed_form_dbm(a1, a3):
    """A_IIP3^2 = 4/3*|a1/a3| at the EMF; available power A^2/(8*50 ohm)."""
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / (8 * 50) / 1e-3)


def test_iip3_cubic_closed_form_cli(tmp_path):
    a1, a3 = 10.0, -4 / 3 * 10.0 / 0.04  # IIP3 -10 dBm
    t, y, _, _ = two_tone(-40.0, a1, a3)
    write(tmp_path / "iip3.txt", ["time", "out"], (t, y))
    rc, figs, err = cli("iip3", tmp_path, "--f1", "2.40e9", "--f2", "2.42e9", "--pin-dbm", "-40",
                        "--from", "50e-9")
    assert rc == 0, err
    d = dict(figs)
    assert [n for n, _ in figs] == ["iip3_c7_dbm", "iip3_lo_dbm", "iip3_hi_dbm", "gain_2t_db"]
    assert iip3_closed_form_dbm(a1, a3) == pytest.approx(-10.0)
    assert d["iip3_c7_dbm"] == pytest.approx(-10.0, abs=0.3)
    assert d["iip3_lo_dbm"] == pytest.approx(d["iip3_hi_dbm"], abs=0.05)
    assert d["gain_2t_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.05)  # EMF 2A -> A*a1 into 50


@pytest.mark.parametrize("phi", [1.0, -1.0])
def test_iip3_asymmetric_picks_worse_side(phi):
    a1, a3 = 10.0, -4 / 3 * 10.0 / 0.04
    t, y, lo, hi = two_tone(-40.0, a1, a3, c=300.0, phi=phi)
    assert abs(lo - hi) > 1.0 and (lo < hi) == (phi > 0)  # the case is asymmetric, both orders
    d = dict(measure.iip3_figures(t, y, F1, F2, -40.0, 50e-9))
    assert d["iip3_lo_dbm"] == pytest.approx(lo, abs=0.1)
    assert d["iip3_hi_dbm"] == pytest.approx(hi, abs=0.1)
    assert d["iip3_c7_dbm"] == pytest.approx(min(lo, hi), abs=0.1)


def test_iip3_bad_input_fails(tmp_path, main):
    t, y, _, _ = two_tone(-40.0, 10.0, -300.0, t_stop=80e-9)
    write(tmp_path / "iip3.txt", ["time", "vout"], (t, y))
    args = ["--f1", "2.40e9", "--f2", "2.42e9", "--pin-dbm", "-40"]
    assert "missing column out" in failed(main("iip3", tmp_path, *args))
    write(tmp_path / "iip3.txt", ["time", "out"], (t, y))
    assert "period" in failed(main("iip3", tmp_path, *args, "--from", "50e-9"))  # 30 ns < 50 ns
    assert "coherent" in failed(main("iip3", tmp_path, "--f1", "2.4e9", "--f2", "2.417e9", "--pin-dbm", "-40"))
    assert "--pin-dbm" in failed(main("iip3", tmp_path, "--f1", "2.40e9", "--f2", "2.42e9"))


# ---- stab: Edwards-Sinsky mu, Rollett K, |Delta|

def stab_file(path, f, s11, s12, s21, s22):
    cols = [f]
    for s in (s11, s12, s21, s22):
        s = np.broadcast_to(np.asarray(s, complex), np.shape(f))
        cols += [s.real, s.imag]
    write(path, measure.STAB_COLUMNS, cols)


def test_stab_closed_forms():
    # Reciprocal matched attenuator, S21 = S12 = 0.5: mu = 1/a^2 = 4, K = (1 + a^4)/(2 a^2), |Delta| = a^2.
    mu, k, d = measure.stability(np.array([0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0j]))
    assert mu[0] == pytest.approx(4.0) and k[0] == pytest.approx(2.125) and d[0] == pytest.approx(0.25)
    # A potentially unstable case worked by hand: mu = 0.19/0.931, K = -0.4519/0.8.
    mu, k, d = measure.stability(*(np.array([v + 0j]) for v in (0.9, 0.2, 2.0, 0.9)))
    assert mu[0] == pytest.approx(0.19 / 0.931) and k[0] == pytest.approx(-0.4519 / 0.8) and d[0] == pytest.approx(0.41)


def test_stab_uses_the_conjugate():
    # S11 = S22 = 0.5j, S21 = 1, S12 = 0: |S22 - Delta*conj(S11)| = 0.375, so mu = 0.75/0.375 = 2
    # (without the conjugate it would read 1.2).
    mu, _, _ = measure.stability(*(np.array([v]) for v in (0.5j, 0j, 1 + 0j, 0.5j)))
    assert mu[0] == pytest.approx(2.0)


@pytest.mark.parametrize("low_at", [0, -1])
def test_stab_least_mu_both_orders(tmp_path, main, low_at):
    f = np.geomspace(0.1e9, 10e9, 9)
    s21 = np.full(9, 0.5 + 0j)
    s21[low_at] = 2.0  # with S11 = S22 = 0.9, S12 = 0.2 this point has mu = 0.19/0.931
    s11 = np.full(9, 0j)
    s11[low_at] = 0.9
    s22 = s11.copy()
    s12 = np.full(9, 0.5 + 0j)
    s12[low_at] = 0.2
    for code in (0, 7):
        stab_file(tmp_path / f"stab_c{code}.txt", f, s11, s12, s21, s22)
    rc, figs, _ = main("stab", tmp_path)
    assert rc == 0
    assert values(figs, "mu_min") == pytest.approx([0.19 / 0.931] * 2, rel=1e-5)
    assert values(figs, "mu_min_c0_ghz")[0] == pytest.approx(f[low_at] / 1e9, rel=1e-5)
    edge = "k_lo_c7" if low_at == 0 else "k_hi_c7"
    assert values(figs, edge)[0] == pytest.approx(-0.4519 / 0.8, rel=1e-5)


def test_stab_bad_input_fails(tmp_path, main):
    f = np.geomspace(0.1e9, 5e9, 5)  # misses the 10 GHz edge
    for code in (0, 7):
        stab_file(tmp_path / f"stab_c{code}.txt", f, 0j, 0.5, 0.5, 0j)
    assert failed(main("stab", tmp_path))
    os.remove(tmp_path / "stab_c7.txt")
    assert failed(main("stab", tmp_path))


# ---------------------------------------------------------------- code step
def code_step_data(steps, t_stop, amp_src=0.01, seed=3):
    """Non-uniform time steps; steps is a list of (t, code, final gain, excess d, tau): from t on
    out = final/2*src*(1 + d*exp(-(t - t_step)/tau)), and the code is `code`."""
    rng = np.random.default_rng(seed)
    h = 1 / F0 / 20
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.5 * h, 1.5 * h, int(t_stop / h) + 10))))
    t = t[t <= t_stop]
    src = amp_src * np.sin(2 * np.pi * F0 * t)
    amp = np.full_like(t, steps[0][2] / 2)
    code = np.full_like(t, 7.0)
    for t_step, k, g, d, tau in steps:
        w = t >= t_step
        amp[w] = g / 2 * (1 + d * np.exp(-(t[w] - t_step) / tau))
        code[w] = k
    return t, src, amp * amp_src * np.sin(2 * np.pi * F0 * t + 0.3), code


def settle_time(d, tau, tol_db):
    """x where 20*log10(1 + d*exp(-x/tau)) reaches +-tol_db."""
    edge = 10 ** (tol_db / 20) - 1 if d > 0 else 1 - 10 ** (-tol_db / 20)
    return tau * math.log(abs(d) / edge)


def test_code_step_tails_both_ways(tmp_path):
    """7 to 0 with a gain 3 dB high decaying at 60 ns, then 0 to 7 with a gain 50% low at 20 ns."""
    g7, g0 = 10 ** (16 / 20), 10 ** (10 / 20)
    d_down, d_up = 10 ** (3 / 20) - 1, -0.5
    steps = [(0.0, 7, g7, 0.0, 1e-9), (0.1e-6, 0, g0, d_down, 60e-9), (0.6e-6, 7, g7, d_up, 20e-9)]
    write(tmp_path / "codestep.txt", ["time", "src", "out", "code"], code_step_data(steps, 1.1e-6))
    rc, figs, err = cli("codestep", tmp_path)
    assert rc == 0 and err == "", err
    assert [n for n, _ in figs] == ["settle_us", "settle_fine_us", "settle_fine_c7_c0_us", "gain_c0_db",
                                    "settle_us", "settle_fine_us", "settle_fine_c0_c7_us", "gain_c7_db"]
    d = figs
    assert d[0][1] == pytest.approx(settle_time(d_down, 60e-9, 1.0) * 1e6, rel=0.03)
    assert d[1][1] == pytest.approx(settle_time(d_down, 60e-9, 0.1) * 1e6, rel=0.03)
    assert d[3][1] == pytest.approx(10.0, abs=0.02)
    assert d[5][1] == pytest.approx(settle_time(d_up, 20e-9, 0.1) * 1e6, rel=0.03)
    assert d[7][1] == pytest.approx(16.0, abs=0.02)


def test_code_step_fails_without_a_step_or_a_settled_end(tmp_path, main):
    t, src, out, code = code_step_data([(0.0, 7, 5.0, 0.0, 1e-9)], 0.5e-6)
    write(tmp_path / "codestep.txt", ["time", "src", "out", "code"], (t, src, out, code))
    assert "never changes" in failed(main("codestep", tmp_path))
    # a tail that still falls by 0.9 dB over the last 100 ns of the window
    t, src, out, code = code_step_data([(0.0, 7, 5.0, 0.0, 1e-9), (0.1e-6, 0, 3.0, 2.0, 300e-9)], 0.6e-6)
    write(tmp_path / "codestep.txt", ["time", "src", "out", "code"], (t, src, out, code))
    assert "outside 0.1 dB" in failed(main("codestep", tmp_path))


# ---------------------------------------------------------------- strong
F_BURST = 2.45e9
STRONG_NETS = {"vdd": 1.2, "s": 0.05, "vcas": 0.95, "vb1": 0.5, "fc": 0.0, "fcb": 1.2, "g1": 0.5,
               "d1": 0.4, "g3": 0.55, "d3": 0.45, "pd": 0.0, "tune0": 0.0, "tune1": 0.0, "tune2": 1.2,
               "n0": 0.6, "n1": 0.6, "n2": 0.0, "s0": 0.0, "s1": 0.0, "s2": 1.2, "b0": 0.0, "b1": 0.0,
               "b2": 1.2, "t0": 1.2, "t1": 1.2, "t2": 0.0, "f0": 0.6, "f1": 0.6, "f2": 0.3, "mid": 0.6,
               "vtop": 1.2}


def strong_data(drop_db=6.0, tau=30e-9, t_on=40e-9, t_off=140e-9, t_stop=400e-9, gain_db=14.0,
                d_amp=1.0, d3_amp=0.1, g1_amp=0.3, seed=3):
    """A record of the strong-input bench with known answers.

    The wanted tone's gain is gain_db before the burst, drops by drop_db during it, and recovers as
    1 - (1 - 10^(-drop_db/20))*exp(-x/tau) after it. D swings d_amp about VDD at the burst frequency,
    d3 swings d3_amp in anti-phase, g1 swings g1_amp in phase with D; the other nets are constant.
    """
    rng = np.random.default_rng(seed)
    h = 1 / F0 / 24
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.5 * h, 1.5 * h, int(t_stop / h) + 10))))
    t = t[t <= t_stop]
    env = np.interp(t, [0, t_on, t_on + 2e-9, t_off, t_off + 2e-9, t_stop], [0, 0, 1, 1, 0, 0])
    burst = np.sin(2 * np.pi * F_BURST * t) * env
    src = 6.325e-3 * np.sin(2 * np.pi * F0 * t)
    drop = 1 - 10 ** (-drop_db / 20)
    x = t - (t_off + 2e-9)
    scale = np.where(t < t_on, 1.0, np.where(x < 0, 1 - drop, 1 - drop * np.exp(-np.maximum(x, 0) / tau)))
    out = 10 ** (gain_db / 20) / 2 * scale * 6.325e-3 * np.sin(2 * np.pi * F0 * t + 0.7) + 0.3 * burst
    cols = {k: np.full_like(t, v) for k, v in STRONG_NETS.items()}
    cols.update(src=src, out=out, burst=env, d=1.2 + d_amp * burst, d3=0.45 - d3_amp * burst,
                g1=0.5 + g1_amp * burst, n0=0.6 + 0.75 * d_amp * burst, n1=0.6 + 0.7 * d_amp * burst)
    return t, cols


def strong_names():
    return ["time"] + measure.STRONG_COLUMNS


def test_strong_peaks_and_recovery():
    tau = 30e-9
    t, cols = strong_data(tau=tau)
    d = dict(measure.strong_figures(t, cols))
    # D against d3: 1.2 - 0.45 plus both swings
    assert d["vds_m4_v"] == pytest.approx(0.75 + 1.1, abs=2e-3)
    assert d["vds_m2_v"] == pytest.approx(0.8 + 1.0, abs=2e-3)
    assert d["vds_v"] == d["vds_m4_v"]
    assert d["vgd_m4_v"] == pytest.approx(1.2 + 1.0 - 0.95, abs=2e-3)
    assert d["vdb_m2_v"] == pytest.approx(2.2, abs=2e-3) and d["vdb_v"] == d["vdb_m2_v"]
    # M1: gate g1 against source s, and against d1
    assert d["vgs_m1_v"] == pytest.approx(0.45 + 0.3, abs=2e-3)
    assert d["gain_before_db"] == pytest.approx(14.0, abs=0.05)
    assert d["gain_after_db"] == pytest.approx(14.0, abs=0.1)
    expected = tau * math.log((1 - 10 ** (-6 / 20)) / (1 - 10 ** (-1 / 20)))
    assert d["recovery_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_strong_worst_device_both_orders():
    """The judged peak is the larger of unequal device peaks whichever device holds it."""
    t, cols = strong_data(d_amp=0.6, d3_amp=0.0)
    cols["d1"] = cols["d1"] - 0.3  # M2 now sees more than M4
    d = dict(measure.strong_figures(t, cols))
    assert d["vds_m2_v"] > d["vds_m4_v"] and d["vds_v"] == d["vds_m2_v"]
    t, cols = strong_data(d_amp=0.6, d3_amp=0.2)
    d = dict(measure.strong_figures(t, cols))
    assert d["vds_m4_v"] > d["vds_m2_v"] and d["vds_v"] == d["vds_m4_v"]


def test_strong_clamp_is_judged():
    """The D clamp's |D - VDD| counts as its Vds and Vgs, and can hold the judged Vgs."""
    t, cols = strong_data(d_amp=1.3, d3_amp=0.0, g1_amp=0.0)
    d = dict(measure.strong_figures(t, cols))
    assert d["vds_mcl_v"] == pytest.approx(1.3, abs=2e-3)
    assert d["vgs_mcl_v"] == pytest.approx(1.3, abs=2e-3)
    assert d["vgd_mcl_v"] == 0.0
    assert d["vgs_v"] == d["vgs_mcl_v"]


@pytest.mark.parametrize("half", ["n", "p"])
def test_strong_switch_takes_its_worse_half(half):
    t, cols = strong_data()
    if half == "n":
        cols["fc"] = np.full_like(t, -0.9)  # NMOS half: |Vgs| = 0.5 + 0.3 + 0.9
        expected = 1.7
    else:
        cols["fcb"] = np.full_like(t, 2.4)  # PMOS half: |Vgs| = 2.4 - 0.5 + 0.3
        expected = 2.2
    d = dict(measure.strong_figures(t, cols))
    assert d["vgs_fc_v"] == pytest.approx(expected, abs=2e-3)


def test_strong_cli_and_slow_recovery_fails(tmp_path, main):
    t, cols = strong_data()
    write(tmp_path / "strong.txt", strong_names(), [t] + [cols[n] for n in measure.STRONG_COLUMNS])
    rc, figs, err = cli("strong", tmp_path)
    assert rc == 0 and err == "", err
    assert values(figs, "recovery_us")[0] > 0
    t, cols = strong_data(tau=2e-6)
    write(tmp_path / "strong.txt", strong_names(), [t] + [cols[n] for n in measure.STRONG_COLUMNS])
    assert "not back within 1 dB" in failed(main("strong", tmp_path))


def test_strong_tank_switches_and_nodes():
    """An off switch of lna_tank sees its node's swing as Vds and Vgd, and the node's lowest voltage is
    printed; the judged Vds takes the tank when it holds the largest."""
    t, cols = strong_data(d_amp=0.9, d3_amp=0.0)
    d = dict(measure.strong_figures(t, cols))
    assert d["vds_tank_switch_v"] == pytest.approx(0.6 + 0.675, abs=2e-3)
    assert d["vgd_tank_switch_v"] == pytest.approx(0.6 + 0.675, abs=2e-3)
    assert d["node_min_n0_v"] == pytest.approx(-0.075, abs=2e-3)
    assert d["node_min_n1_v"] == pytest.approx(0.6 - 0.63, abs=2e-3)
    assert d["node_min_v"] == d["node_min_n0_v"]
    cols["n2"] = cols["n2"] - 0.9 * cols["burst"] * np.sin(2 * np.pi * F_BURST * t)
    d = dict(measure.strong_figures(t, cols))
    assert d["node_min_n2_v"] == pytest.approx(-0.9, abs=2e-3) and d["node_min_v"] == d["node_min_n2_v"]
    cols["n1"] = np.full_like(t, 2.5)
    d = dict(measure.strong_figures(t, cols))
    assert d["vds_tank_switch_v"] == pytest.approx(2.5) and d["vds_v"] == d["vds_tank_switch_v"]
    # a driver's gate at the pin: TUNE2 high against t2 low
    assert d["vgd_tank_driver_v"] == pytest.approx(1.2, abs=1e-9)


def test_strong_bad_records_fail(tmp_path, main):
    t, cols = strong_data()
    names = [n for n in measure.STRONG_COLUMNS if n != "d3"]
    write(tmp_path / "strong.txt", ["time"] + names, [t] + [cols[n] for n in names])
    assert "missing column d3" in failed(main("strong", tmp_path))
    cols["burst"] = np.zeros_like(t)
    write(tmp_path / "strong.txt", strong_names(), [t] + [cols[n] for n in measure.STRONG_COLUMNS])
    assert "no burst" in failed(main("strong", tmp_path))
    t, cols = strong_data(t_off=390e-9)
    write(tmp_path / "strong.txt", strong_names(), [t] + [cols[n] for n in measure.STRONG_COLUMNS])
    assert "after the burst" in failed(main("strong", tmp_path))
    (tmp_path / "strong.txt").write_text("time src\n0 x\n")
    failed(main("strong", tmp_path))


# ---------------------------------------------------------------- tune
def resonance_db(f, f_peak, q=4.0, gain_db=15.0):
    """A parallel-tank response peaking at f_peak, in dB."""
    x = q * (f / f_peak - f_peak / f)
    return gain_db - 10 * np.log10(1 + x * x)


def test_peak_frequency_between_points():
    f = np.linspace(2.0e9, 2.9e9, 181)
    for f_peak in (2.4417e9, 2.3333e9, 2.6071e9):
        assert measure.peak_frequency(f, resonance_db(f, f_peak)) == pytest.approx(f_peak, rel=2e-4)


def test_peak_at_the_sweep_end_fails():
    f = np.linspace(2.0e9, 2.9e9, 181)
    with pytest.raises(measure.MeasureError, match="sweep's end"):
        measure.peak_frequency(f, resonance_db(f, 3.2e9))


def tune_sweeps(peaks):
    f = np.linspace(2.0e9, 2.9e9, 181)
    return {t: (f, resonance_db(f, p)) for t, p in enumerate(peaks)}


def test_tune_figures_known_answers():
    peaks = [2.63e9, 2.59e9, 2.54e9, 2.50e9, 2.45e9, 2.41e9, 2.37e9, 2.34e9]
    d = measure.tune_figures(tune_sweeps(peaks), locked=4)
    steps = [v for n, v in d if n == "peak_step_pct"]
    assert steps == pytest.approx([(a - b) / 2.44e9 * 100 for a, b in zip(peaks, peaks[1:])], abs=0.02)
    d = dict(d)
    assert d["span_pct"] == pytest.approx(0.29e9 / 2.44e9 * 100, abs=0.02)
    assert d["centre_tune"] == 4 and d["centre_pct"] == pytest.approx(0.41, abs=0.02)
    assert d["centre_gain_delta_db"] == 0.0


def test_tune_centre_other_than_locked_both_orders():
    """The centring code is the nearest to 2.44 GHz on either side of the locked one, and its gain
    difference has the sign of the gains at 2.44 GHz."""
    low = [2.60e9, 2.56e9, 2.52e9, 2.48e9, 2.445e9, 2.40e9, 2.36e9, 2.32e9]
    d = dict(measure.tune_figures(tune_sweeps([p - 0.05e9 for p in low]), locked=4))
    assert d["centre_tune"] == 3 and d["centre_gain_delta_db"] > 0
    d = dict(measure.tune_figures(tune_sweeps([p + 0.04e9 for p in low]), locked=4))
    assert d["centre_tune"] == 5 and d["centre_gain_delta_db"] > 0


def test_tune_missing_or_garbled_fails(tmp_path, main):
    with pytest.raises(measure.MeasureError, match="not 0..7"):
        measure.tune_figures({t: s for t, s in tune_sweeps([2.5e9] * 7).items()}, locked=4)
    f = np.linspace(2.0e9, 2.9e9, 181)
    for t in range(8):
        write(tmp_path / f"tune_t{t}.txt", ["frequency", "s21_db"], [f, resonance_db(f, 2.6e9 - t * 0.04e9)])
    (tmp_path / "run.log").write_text("no locked code here\n")
    assert "tune_locked" in failed(main("tune", tmp_path))
