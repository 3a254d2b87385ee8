"""Tests of layout/rule_check.py on small layouts built from the shape lists in tests/cases."""
import glob
import os
import random
import re
import subprocess
import sys
from xml.etree import ElementTree

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "rule_check.py")
CASES = sorted(glob.glob(os.path.join(HERE, "cases", "layout_rule_*.txt")))
FIGURE = re.compile(r"^(lub_violations|wide_space_violations) = (\d+)$")


def kit_layers():
    """Layer names of the kit's own layer properties, so the script's numbers are checked against the kit."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    layers = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            layers[name] = tuple(int(part) for part in source.split("/"))
    return layers


LAYERS = kit_layers()


def build(path, shapes, top_names=("TOP",)):
    """A GDS with the shapes (name, x1, y1, x2, y2 in um) in a child cell of the first top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    tops = [layout.create_cell(name) for name in top_names]
    child = layout.create_cell("CASE")
    tops[0].insert(db.CellInstArray(child.cell_index(), db.Trans()))
    for name, *corners in shapes:
        kit_name = name if "." in name else name + ".drawing"
        child.shapes(layout.layer(*LAYERS[kit_name])).insert(db.DBox(*corners))
    for top in tops[1:]:
        top.shapes(layout.layer(*LAYERS["Metal1.drawing"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def read_case(path):
    with open(path) as stream:
        lines = stream.read().splitlines()
    expected = re.search(r"must give lub (\d+), wide (\d+)$", lines[0])
    assert lines[0].startswith("# ") and expected, f"{path}: no expectation on the first line"
    shapes = []
    for line in lines[1:]:
        if line.strip() and not line.startswith("#"):
            name, *numbers = line.split()
            assert len(numbers) == 4, f"{path}: {line}"
            shapes.append((name, *map(float, numbers)))
    return shapes, (int(expected.group(1)), int(expected.group(2)))


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match or line.startswith("# "), f"unexpected line: {line}"
        if match:
            assert match.group(1) not in figures, f"repeated figure: {line}"
            figures[match.group(1)] = int(match.group(2))
    return result, figures


def counts(path, *extra):
    result, figures = run(path, *extra)
    assert result.returncode == 0, result.stderr
    return figures["lub_violations"], figures["wide_space_violations"]


def refused(path, *extra):
    result, figures = run(path, *extra)
    assert result.returncode != 0 and figures == {} and result.stderr.startswith("rule_check: "), result
    return result.stderr


def test_cases_present():
    assert len(CASES) >= 20


@pytest.mark.parametrize("case", CASES, ids=[os.path.basename(path)[12:-4] for path in CASES])
def test_case(case, tmp_path):
    shapes, expected = read_case(case)
    assert counts(build(tmp_path / "case.gds", shapes)) == expected


def test_violation_is_located(tmp_path):
    shapes, _ = read_case(os.path.join(HERE, "cases", "layout_rule_m1_fail.txt"))
    result, _ = run(build(tmp_path / "case.gds", shapes))
    assert "# Metal1 wide-line space: 0.000 0.500 5.000 0.710 um" in result.stdout.splitlines()


def test_missing_file(tmp_path):
    assert "no such file" in refused(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    refused(path)


def test_truncated_gds(tmp_path):
    whole = build(tmp_path / "whole.gds", [("Metal1", 0, 0, 10, 0.5)]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    refused(path)


def test_empty_layout(tmp_path):
    assert "empty layout" in refused(build(tmp_path / "empty.gds", []))


def test_two_top_cells(tmp_path):
    path = build(tmp_path / "two.gds", [("Metal1", 0, 0, 10, 0.5), ("Metal1", 0, 0.7, 10, 1.2)], ("TOP", "OTHER"))
    assert "2 top cells" in refused(path)
    assert counts(path, "--top", "TOP") == (0, 1)
    assert counts(path, "--top", "OTHER") == (0, 0)
    assert "no cell" in refused(path, "--top", "ABSENT")


def test_drawn_core():
    """The built core itself (make layout): signoff cannot run this measurement as a row, so it stands here."""
    path = os.path.join(HERE, "..", "build", "gds", "lna_core.gds")
    assert os.path.isfile(path), "build/gds/lna_core.gds is missing: run make layout first"
    assert counts(path, "--top", "lna_core") == (0, 0)
