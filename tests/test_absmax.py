"""Tests of benches/absmax.py: the worst case of a run and the largest safe level."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import absmax  # noqa: E402


def peaks(vds, vgs=1.0, vgd=1.0, vdb=2.0):
    return {"vds_v": vds, "vgs_v": vgs, "vgd_v": vgd, "vdb_v": vdb}


def write_run(root, values):
    """A run folder with one post.log a bench and corner; values[(bench, corner)] = (vds, vgd)."""
    for bench in absmax.BENCHES:
        for corner in absmax.CORNERS:
            vds, vgd = values.get((bench, corner), (1.2, 1.0))
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"vds_v = {vds}\nvgs_v = 0.9\nvgd_v = {vgd}\nvdb_v = 2.0\n")


@pytest.mark.parametrize("case", [("strong", "ff_cold"), ("strong_code0", "ss_hot")])
def test_worst_case_is_the_least_margin(tmp_path, case):
    other = ("strong_code0", "ff_hot") if case[0] == "strong" else ("strong", "tt")
    write_run(tmp_path, {case: (1.50, 1.0), other: (1.45, 1.0)})
    bench, corner, margin = absmax.worst_case(str(tmp_path))
    assert (bench, corner) == case and margin == pytest.approx(0.10)


def test_worst_case_reads_every_limit(tmp_path):
    """A Vgd nearer its limit than any Vds decides the case."""
    write_run(tmp_path, {("strong", "tt"): (1.40, 1.0), ("strong_code0", "ss_cold"): (1.0, 1.55)})
    assert absmax.worst_case(str(tmp_path))[:2] == ("strong_code0", "ss_cold")


def test_worst_case_missing_log_fails(tmp_path):
    write_run(tmp_path, {})
    os.remove(tmp_path / "strong" / "ss_hot" / "post.log")
    with pytest.raises(absmax.SweepError, match="no post.log"):
        absmax.worst_case(str(tmp_path))
    (tmp_path / "strong" / "ss_hot" / "post.log").write_text("vds_v = 1.2\n")
    with pytest.raises(absmax.SweepError, match="no vgs_v"):
        absmax.worst_case(str(tmp_path))


def test_largest_safe_level():
    rows = [(-10, peaks(1.3)), (-7, peaks(1.45)), (-4, peaks(1.62)), (-1, peaks(1.5))]
    assert absmax.largest_safe(rows) == -7
    assert absmax.largest_safe([(-10, peaks(1.3)), (-7, peaks(1.3, vgs=1.7))]) == -10
    assert absmax.largest_safe([(-10, peaks(1.3)), (-7, None), (-4, peaks(1.3))]) == -10
    assert absmax.largest_safe([(-10, peaks(1.61))]) is None
