"""Runs tests/cases/wake_seq_cosim.sp: the sequencer (build/wake_seq.vvp, Icarus) inside ngspice
through d_cosim and the bridges of ip/gayal_front_ms.sp, on a stub macro. The deck checks the FC
windows itself (sleep, first wake-up, a 20 ns PD pulse, a reset mid-count) and prints PASS or FAIL.
"""
import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_wake_seq_in_d_cosim(tmp_path):
    vvp = os.path.join(ROOT, "build", "wake_seq.vvp")
    assert os.path.isfile(vvp), "build/wake_seq.vvp is missing: run make build first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # ngspice lowers the case of sim_args paths, so the copies name the .vvp by a lower-case link.
    os.symlink(vvp, tmp_path / "wake_seq.vvp")
    with open(os.path.join(ROOT, "ip", "gayal_front_ms.sp")) as f:
        top = f.read().replace("$ROOT/build/wake_seq.vvp", "./wake_seq.vvp")
    (tmp_path / "gayal_front_ms.sp").write_text(top)
    with open(os.path.join(ROOT, "tests", "cases", "wake_seq_cosim.sp")) as f:
        deck = f.read().replace("$ROOT/ip/", "./").replace("$ROOT/build/wake_seq.vvp", "./wake_seq.vvp")
    assert not [ln for ln in deck.splitlines() if "$ROOT" in ln and not ln.startswith("*")]
    (tmp_path / "wake_seq_cosim.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "wake_seq_cosim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert not re.search(r"mismatched XSPICE/co-simulator|Unable to open", out), out[-2000:]
    assert run.returncode == 0 and "wake_seq_cosim: PASS" in out, out[-2000:]
