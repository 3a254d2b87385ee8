"""The model's equations against hand-computed cases, its parameter file, its netlist reader, the
sequencer's N_FC against the model's and the datasheet's reading of a run."""
import copy
import json
import math
import os

import pytest

from model import bench, blocks, lna, n_fc, netlist, parameters

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
F0 = 2.4e9
W0 = 2 * math.pi * F0
TINY = 1e-30


def single_branch():
    """The textbook inductively degenerated stage: M1 with gm = 20 mS and Cgs = 500 fF, lossless coils,
    ideal cascodes, a tank at resonance into 50 ohm, no aux branch and no wiring."""
    device = {"gm": 0.02, "gm2": 0.0, "gm3": 0.0, "cgs": 5e-13, "cgd": 0.0, "cgb": 0.0, "rg": 0.0,
              "gds": 0.0, "cdd": 0.0, "gamma": 2.0}
    aux = dict(device, gm=0.0, cgs=1e-15, gamma=0.0)
    ideal = {"gs": 1e6, "cs": 0.0, "gt": 1e6, "ct": 0.0, "gr": 0.0, "cr": 0.0, "gdd": 0.0, "cdd": 0.0}
    circuit = {"lg": 7.545e-9, "q_lg": 1e15, "ls": 1.25e-9, "q_ls": 1e15, "ld": 1e-9, "q_ld": 1e15,
               "c0": 1.0, "cex": 0.0, "c_aux": TINY, "c1": 1.0, "c2": TINY, "r2": 0.0, "r_shunt": 1e30,
               "c_out": TINY, "rb": 1e30, "c_rfin": TINY, "c_g1": 0.0, "c_g1_src": 0.0, "c_g1_g3": 0.0,
               "c_g1_rfin": 0.0, "c_src": TINY, "c_g3": 0.0, "c_d1": 0.0, "c_d3": 0.0,
               "c_d": 1 / (W0 ** 2 * 1e-9)}
    code = {"m1": device, "m3": aux, "m2": dict(ideal), "m4": dict(ideal), "clamp": {"gdd": 0.0, "cdd": 0.0}}
    tank = {"f_hz": 2.44e9, "locked": 4, "c": [0.0] * 8, "q": [50.0] * 8}
    return {"corner": "hand", "temp_c": 16.85, "f0_hz": F0, "circuit": circuit,
            "codes": [copy.deepcopy(code) for _ in range(8)], "tank": tank, "bias": hand_bias(), "aux": hand_aux()}


def hand_bias():
    return {"iref": 50e-6, "vb1": 0.5, "c_charge": 5e-12, "c_vb1": 2e-12, "c_g1": 3e-12, "g_vb1": 5e-4,
            "r_fc": 1000.0, "v_levels": [0.0, 0.25, 0.5], "c_levels": [5e-12] * 3, "i_levels": [0.0, 0.0, 40e-6]}


def hand_aux():
    return {"vcas_levels": [0.0, 0.5, 1.0], "vcas_current": [100e-6, 100e-6, 50e-6],
            "vcas_capacitance": [8e-12] * 3, "lsb_current": [0.0, 50e-6, 60e-6],
            "vb3": 0.45, "c_vb3": 1.5e-12, "i_lsb": 60e-6}


def test_single_branch_gain_match_and_noise():
    # wT = gm/Cgs = 4e10 rad/s, w0 = 2*pi*2.4 GHz = 1.50796e10 rad/s.
    # Ls = Rs/wT = 1.25 nH sets Re(Zin) = 50 ohm; Lg + Ls = 1/(w0^2*Cgs) = 8.795 nH resonates Cgs.
    # Matched: |v_gs| = EMF/(2*Rs*w0*Cgs), i_d = gm*v_gs into 50 ohm (the tank resonates out), so
    # S21 = 2*v_out/EMF = wT/w0 = 2.65258, 8.4738 dB.
    # F = 1 + gamma*gm*Rs*(w0/wT)^2 = 1 + 2*0.02*50*0.376991^2 = 1.284245, NF 1.0866 dB (source and
    # device both at 290 K).
    p = parameters.validate(single_branch())
    row = lna.figures(p)[7]
    assert row["s21_db"] == pytest.approx(8.4738, abs=0.01)
    assert row["nf_db"] == pytest.approx(1.0866, abs=0.01)
    assert row["s11_db"] < -40


def test_summed_transconductance_of_two_branches():
    # Per volt at g1, ideal cascodes. Main: a1 = 1/(1 - w0^2*Ls*Cm + j*w0*gm1*Ls)
    # = 1/(0.85787 + j0.37699) = 0.97701 - j0.42934, gm1*a1 = 0.019540 - j0.0085869 S.
    # Aux: C_AUX = C3 = 100 fF, a3 = 1/2, gm3*a3 = 10 mS. |Gm| = |0.029540 - j0.0085869| = 30.763 mS
    # (a difference of the branches would give 12.84 mS).
    p = single_branch()
    d = p["codes"][7]
    p["circuit"]["c_aux"] = 1e-13
    d["m3"].update(gm=0.02, cgs=1e-13)
    gm_total = lna.transconductance(W0, lna.tuned(p), d, F0)
    assert abs(gm_total) == pytest.approx(0.030763, rel=2e-3)
    assert gm_total.imag == pytest.approx(-0.0085869, rel=5e-3)


def test_gain_rises_with_aux_transconductance():
    p = single_branch()
    p["circuit"]["c_aux"] = 1e-13
    for k, d in enumerate(p["codes"]):
        d["m3"].update(gm=0.004 * k, cgs=1e-13)
    gains = [row["s21_db"] for row in lna.figures(p)]
    assert all(b > a for a, b in zip(gains, gains[1:]))


def test_iip3_of_one_branch():
    # One device with Id = gm*v + gm3*v^3 and v = v_gs: A^2 = 4/3*gm/|gm3| at the gate. With
    # gm3 = 0.5 A/V^3, A^2 = 4/3*0.02/0.5 = 0.053333 V^2. In the matched case v_g1/EMF has the
    # magnitude |a1|^-1 * |v_gs/EMF| where |v_gs/EMF| = 1/(2*Rs*w0*Cgs) = 1.32629 and
    # |a1| = |v_gs/v_g1| = 1/|1 - w0^2*Ls*Cm + j*w0*gm*Ls| = 1.06718, so |v_g1/EMF| = 1.24280.
    # EMF at IP3: A_g1 = A/|a1| = 0.216400 V, EMF = 0.174123 V, P = EMF^2/(8*Rs) = 7.5797e-5 W,
    # -11.203 dBm.
    p = single_branch()
    p["codes"][7]["m1"]["gm3"] = 0.5
    assert lna.figures(p)[7]["iip3_dbm"] == pytest.approx(-11.203, abs=0.02)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(parameters.ParameterError, match="cannot read"):
        parameters.load(str(tmp_path / "none.json"))


def test_parameter_file_garbled(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "codes": [')
    with pytest.raises(parameters.ParameterError, match="not a parameter file"):
        parameters.load(str(path))


def test_parameter_file_incomplete_or_not_a_number(tmp_path):
    path = tmp_path / "parameters.json"
    p = single_branch()
    del p["codes"][3]["m4"]["gt"]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="code 3 m4 lacks gt"):
        parameters.load(str(path))
    p = single_branch()
    p["circuit"]["ld"] = "4.39n"
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="circuit.ld"):
        parameters.load(str(path))


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "parameters.json")
    parameters.save(single_branch(), path)
    assert lna.figures(parameters.load(path))[7]["s21_db"] == pytest.approx(8.4738, abs=0.01)


def test_parameter_file_refuses_a_missing_tank_parameter(tmp_path):
    path = tmp_path / "parameters.json"
    p = single_branch()
    del p["tank"]["q"]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="tank lacks q"):
        parameters.load(str(path))
    p = single_branch()
    p["tank"]["c"] = p["tank"]["c"][:7]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="tank.c must list 8"):
        parameters.load(str(path))
    p = single_branch()
    del p["tank"]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="missing tank"):
        parameters.load(str(path))


def test_tank_admittance_at_its_frequency():
    # 0.5 pF with Q 40 at 2.44 GHz: Y = w*C*(1/Q + j) = 7.6655e-3*(0.025 + j) S
    w = 2 * math.pi * 2.44e9
    y = lna.tank_admittance(w, 0.5e-12, 40.0, 2.44e9)
    assert y.imag == pytest.approx(7.6655e-3, rel=1e-4)
    assert y.real == pytest.approx(7.6655e-3 / 40, rel=1e-4)


def test_peak_predictor_on_a_hand_computed_tank():
    # D carries Ld = 1 nH, c_d = 4.3982 pF, C1 = 50 fF into 50 ohm (49.93 fF there, about 28 uS) and
    # the tank, 0.5 + 0.1*t pF with Q 20 (G about 0.75 mS): a loaded Q near 100 at D, so the gain
    # peaks where Ld resonates the sum. TUNE 0: 4.9481 pF, 1/(2*pi*sqrt(1 nH * 4.9481 pF)) =
    # 2.26255 GHz; TUNE 7: 5.6481 pF, 2.11770 GHz.
    p = single_branch()
    p["circuit"]["c1"] = 50e-15
    p["tank"]["c"] = [0.5e-12 + 0.1e-12 * t for t in range(8)]
    p["tank"]["q"] = [20.0] * 8
    frequencies = [1.9e9 + 5e6 * i for i in range(121)]
    assert bench.model_peak(p, frequencies, 0) == pytest.approx(2.26255e9, rel=2e-4)
    assert bench.model_peak(p, frequencies, 7) == pytest.approx(2.11770e9, rel=2e-4)


def test_vb1_path_by_hand():
    # Slew 5 pF * 0.5 V / 50 uA = 50 ns. b = (2 + 3) pF / 0.5 mS + 1 kohm * 3 pF = 13 ns,
    # a = 1 kohm * 2 pF * 3 pF / 0.5 mS = 12 ns^2, tau = (13 + sqrt(169 - 48))/2 = 12 ns.
    # The pin's node: 0 to 0.25 V with no diode current takes 5 pF * 0.25 V / 50 uA = 25 ns; above,
    # 50 - 20 uA is left, 41.667 ns for the next 0.25 V, so at 50 ns it stands at 0.25 + 0.6*0.25 =
    # 0.40 V, 100 mV short. t_vb1 = 50 + 12*ln(100/2) = 50 + 46.944 = 96.944 ns.
    bias = hand_bias()
    assert lna.slew_time(bias) == pytest.approx(50e-9, rel=1e-9)
    assert lna.two_section_tau(bias) == pytest.approx(12e-9, rel=1e-9)
    assert lna.slew_error(bias) == pytest.approx(0.100, rel=1e-9)
    assert lna.vb1_settling(bias)["t_vb1"] == pytest.approx(96.944e-9, rel=1e-4)
    # with the switch ideal, one RC: tau = 5 pF / 0.5 mS = 10 ns
    assert lna.two_section_tau(dict(bias, r_fc=0.0)) == pytest.approx(10e-9, rel=1e-9)
    # an error inside the band leaves the slew alone
    assert lna.vb1_settling(dict(bias, i_levels=[0.0, 0.0, 0.0]))["t_vb1"] == pytest.approx(50e-9, rel=1e-9)


def test_vcas_and_vb3_by_hand():
    # LSB settled at 60 uA: 10% (6 uA) at 0.5*6/50 = 0.06 V of VCAS, 90% (54 uA) at 0.5 + 0.5*4/10 =
    # 0.70 V. 8 pF at 100 uA: 0.06 V in 4.8 ns; 0.5 V in 40 ns, then 0.2 V at 75 uA in 21.333 ns.
    # Window 61.333 - 4.8 = 56.533 ns against one LSB into VB3, 1.5 pF * 0.45 V / 60 uA = 11.25 ns.
    aux = hand_aux()
    low, high = lna.lsb_turn_on(aux)
    assert (low, high) == (pytest.approx(0.06), pytest.approx(0.70))
    args = (aux["vcas_levels"], aux["vcas_capacitance"], aux["vcas_current"])
    assert lna.charge_time(*args, 0.06) == pytest.approx(4.8e-9, rel=1e-9)
    assert lna.charge_time(*args, 0.70) == pytest.approx(61.333e-9, rel=1e-4)
    assert lna.vb3_rise_time(aux) == pytest.approx(56.533e-9, rel=1e-4)
    assert lna.vb3_rise_time(dict(aux, c_vb3=10e-12)) == pytest.approx(75e-9, rel=1e-9)


def test_kick_recovery_by_hand():
    # r_fc of 1 ohm ties g1 to VB1: one RC of 5 pF and 0.5 mS, tau 10 ns. C_AUX 0.5 pF and a 0.2 V
    # step over 1 ns drive 100 uA for 1 ns: 0.2 V * (1 - exp(-0.1)) = 19.033 mV, then down to 2 mV
    # 10 ns * ln(9.5163) = 22.530 ns later, 23.530 ns from the start of the rise.
    bias = dict(hand_bias(), r_fc=1.0)
    assert lna.kick_recovery(bias, 0.5e-12, 0.2, 1e-9) == pytest.approx(23.53e-9, abs=0.15e-9)
    # half the step stays inside the band from 9.5 mV at most: ln(4.758)*10 + 1 = 16.60 ns
    assert lna.kick_recovery(bias, 0.5e-12, 0.1, 1e-9) == pytest.approx(16.60e-9, abs=0.15e-9)
    assert lna.kick_recovery(bias, 0.5e-12, 0.01, 1e-9) == 0.0


def test_bias_settling_by_hand():
    # Aux path: slew 50 ns, VCAS to the window 4.8 ns, VB3's rise 56.533 ns. C_AUX 0.1 pF * 0.45 V
    # over 56.533 ns is 0.80 uA, at most 0.80 uA / 0.5 mS = 1.6 mV on VB1: no recovery, so
    # t_aux = 111.333 ns, later than the VB1 path's 96.944 ns.
    settle = lna.bias_settling(hand_bias(), hand_aux(), 0.1e-12)
    assert settle["t_recovery"] == 0.0
    assert settle["t_aux"] == pytest.approx(111.333e-9, rel=1e-4)
    assert settle["t_settle"] == pytest.approx(111.333e-9, rel=1e-4)
    # VCAS on 1 pF: window 7.067 ns, so one LSB's 11.25 ns sets the rise; 50 + 0.6 + 11.25 = 61.85 ns,
    # and the VB1 path's 96.944 ns is the later
    fast = dict(hand_aux(), vcas_capacitance=[1e-12] * 3)
    settle = lna.bias_settling(hand_bias(), fast, 1e-18)
    assert settle["t_aux"] == pytest.approx(61.85e-9, rel=1e-4)
    assert settle["t_settle"] == pytest.approx(96.944e-9, rel=1e-4)


def test_parameter_file_refuses_bad_settling_curves(tmp_path):
    path = tmp_path / "parameters.json"
    p = single_branch()
    p["aux"]["lsb_current"] = p["aux"]["lsb_current"][:2]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="differ in length"):
        parameters.load(str(path))
    p = single_branch()
    p["bias"]["v_levels"] = [0.0, 0.3, 0.2]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="v_levels does not rise"):
        parameters.load(str(path))
    p = single_branch()
    del p["aux"]
    path.write_text(json.dumps(p))
    with pytest.raises(parameters.ParameterError, match="missing aux"):
        parameters.load(str(path))


def test_netlist_reader_on_a_small_core():
    core = netlist.read_subcircuits(os.path.join(ROOT, "tests", "cases", "model_netlist.sp"))["lna_core"]
    groups = netlist.rf_devices(core)
    # both M1 fingers have their large diffusion on the source once the swapped one is turned round
    assert groups["m1"] == [(2, {"ad": "0.95p", "pd": "5.38u", "as": "1.7p", "ps": "10.68u", "w": "5u",
                                 "l": "0.13u", "pre_layout": "0", "rfmode": "1"})]
    assert [n for n, _ in groups["m2"]] == [1] and [n for n, _ in groups["m4"]] == [1]
    assert [n for n, _ in groups["clamp"]] == [2]
    rest, apart = netlist.wiring_capacitance(core, "xrf_g1", ("SRC", "xrf_g3", "RFIN"))
    assert rest == pytest.approx(13e-15)
    assert apart == pytest.approx({"SRC": 2e-15, "xrf_g3": 1e-15, "RFIN": 0.0})
    assert netlist.between(core, "cap_cmim", "xrf_g1", "xrf_g3") == {"l": "13.5u", "w": "13.5u"}


def test_netlist_reader_refuses_a_schematic():
    with pytest.raises(netlist.NetlistError, match="no m1 finger"):
        netlist.rf_devices({"ports": [], "elements": [["xrf", "RFIN", "SRC", "D", "lna_rf"]]})


def test_n_fc_needed():
    # FC opens N_FC + 1 clock periods (31.25 ns) after the release at the worst phase
    assert bench.n_fc_needed(196.4e-9) == 6
    assert bench.n_fc_needed(187.5e-9) == 5
    assert bench.n_fc_needed(187.6e-9) == 6
    assert bench.n_fc_needed(10e-9) == 1


def test_rtl_n_fc_is_the_models():
    assert bench.rtl_n_fc() == n_fc.committed()


def test_figure_of_merit():
    # equation (7): 10*log10(10^(20/20) * 10^((-10-10)/20) / (10^(3/10) * 1 mW * 1e-3))
    # = 10*log10(10 * 0.1 / (1.99526 * 1e-3)) = 27.000 dB
    from model import datasheet
    assert datasheet.fom_db(20.0, 3.0, -10.0, 1.0) == pytest.approx(27.000, abs=0.005)
    assert datasheet.fom_db(20.0, 3.0, -10.0, 2.0) == pytest.approx(27.000 - 3.0103, abs=0.005)


def test_sweep_point_at_f0():
    """The macro run reads the model's own figures at 2.4 GHz from one point of its sweep."""
    step = (blocks.SWEEP_STOP - blocks.SWEEP_START) / (blocks.SWEEP_POINTS - 1)
    assert blocks.SWEEP_START + blocks.SWEEP_F0 * step == pytest.approx(blocks.F0, rel=1e-12)


def test_touchstone_sweep_reader(tmp_path):
    from model import touchstone
    frequency, s = touchstone.read_sweep(os.path.join(ROOT, "tests", "cases", "model_sweep.txt"))
    assert list(frequency) == [2.0e9, 2.4e9]
    assert s[1, 1, 0] == complex(-3.0, 4.0) and s[0, 0, 1] == complex(0.01, 0.0)
    assert s[1, 0, 1] == complex(0.0, 0.01) and s[0, 1, 1] == complex(-0.5, 0.1)
    garbled = tmp_path / "sweep.txt"
    garbled.write_text("frequency s11re\n2.4e9 0.1\n")
    with pytest.raises(SystemExit, match="not a sweep"):
        touchstone.read_sweep(str(garbled))


def test_datasheet_stops_on_a_missing_run_folder(tmp_path):
    from model import datasheet
    with pytest.raises(datasheet.DatasheetError, match=f"{tmp_path}/sp/tt: missing"):
        datasheet.corner_table(str(tmp_path))


def test_datasheet_reads_the_absmax_sweep(tmp_path, monkeypatch):
    """The absolute-maximum table names the bench's setting; a garbled last line is refused."""
    from model import datasheet
    path = tmp_path / "absmax.txt"
    path.write_text("# worst case\n# pin_dbm vds_v vgs_v vgd_v vdb_v\n-10 1.563 1.32 1.32 2.10\n"
                    "-7 1.70 1.32 1.32 2.30\nabsmax_dbm = -10 strong_tune0 ff_cold\n")
    monkeypatch.setattr(datasheet, "ABSMAX", str(path))
    table, largest = datasheet.absmax_table()
    assert largest == (-10.0, "code 7 at TUNE 0", "ff_cold")
    assert "Strong input at code 7 at TUNE 0, ff_cold" in table
    path.write_text("-10 1.563 1.32 1.32 2.10\nabsmax_dbm = -10 code 7 ff_cold\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.absmax_table()
