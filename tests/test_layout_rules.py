import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
ACTIV, PSD, CONT, NWELL = 1, 14, 6, 31
METAL = {"Metal1": 8, "Metal2": 10, "Metal5": 67, "TopMetal2": 134}


def measure(tmp_path, shapes):
    """Writes the rectangles (layer, x0, y0, x1, y1) as one cell and returns the misses rules.py counts for each rule."""
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    return run(path)


def run(path):
    done = subprocess.run([PYTHON, str(ROOT / "layout/rules.py"), str(path)], capture_output=True, text=True)
    counts = {name: int(count) for name, count in re.findall(r"^([\w.]+): (\d+) ", done.stdout, re.M)}
    return done.returncode, counts, done.stdout + done.stderr


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# LATCH-UP TIE DISTANCE
@pytest.mark.parametrize("distance, misses", [(19.9, 0), (20.1, 1)])
def test_n_plus_near_and_far_from_tie(tmp_path, distance, misses):
    shapes = tie(0, 0) + [(ACTIV, 0.5 + distance, 0, 1 + distance, 1)]
    code, counts, log = measure(tmp_path, shapes)
    assert counts["LU.b"] == misses, log
    assert code == (1 if misses else 0)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, 5, 0, 6, 1)]
    code, counts, log = measure(tmp_path, shapes)
    assert counts["LU.b"] == 1, log


def test_n_plus_inside_well_is_not_checked(tmp_path):
    shapes = tie(0, 0) + [(NWELL, 40, -1, 45, 2), (ACTIV, 41, 0, 42, 1)]
    code, counts, log = measure(tmp_path, shapes)
    assert counts["LU.b"] == 0 and code == 0, log


# WIDE-LINE SPACING
@pytest.mark.parametrize("layer, rule, wide, gap, run, misses", [
    ("Metal1", "M1.e", 0.31, 0.21, 2.0, 1),
    ("Metal1", "M1.e", 0.31, 0.23, 2.0, 0),
    ("Metal1", "M1.e", 0.29, 0.19, 2.0, 0),
    ("Metal1", "M1.e", 0.31, 0.21, 0.9, 0),
    ("Metal2", "M2.e", 0.40, 0.23, 2.0, 1),
    ("Metal2", "M2.e", 0.40, 0.25, 2.0, 0),
    ("Metal2", "M2.e", 0.38, 0.22, 2.0, 0),
    ("Metal5", "M5.e", 0.40, 0.23, 1.1, 1),
    ("Metal2", "M2.f", 10.5, 0.55, 12.0, 1),
    ("Metal2", "M2.f", 10.5, 0.65, 12.0, 0),
    ("Metal2", "M2.f", 10.5, 0.55, 9.0, 0),
    ("TopMetal2", "TM2.c", 5.5, 4.9, 60.0, 1),
    ("TopMetal2", "TM2.c", 5.5, 5.1, 60.0, 0),
])
def test_space_beside_wide_line(tmp_path, layer, rule, wide, gap, run, misses):
    shapes = [(METAL[layer], 0, 0, run + 20, wide), (METAL[layer], 5, wide + gap, 5 + run, wide + gap + 0.25)]
    code, counts, log = measure(tmp_path, shapes)
    assert counts[rule] == misses, log


def test_narrow_line_beside_wide_one_counts_in_both_orders(tmp_path):
    narrow_first = [(METAL["Metal1"], 0, 0, 10, 0.2), (METAL["Metal1"], 2, 0.41, 8, 0.81)]
    wide_first = [(METAL["Metal1"], 0, 0, 10, 0.4), (METAL["Metal1"], 2, 0.61, 8, 0.81)]
    for shapes in (narrow_first, wide_first):
        code, counts, log = measure(tmp_path, shapes)
        assert counts["M1.e"] == 1 and code == 1, log


# INPUTS THAT CANNOT BE MEASURED
def test_missing_layout_fails(tmp_path):
    code, counts, log = run(tmp_path / "absent.gds")
    assert code != 0 and "no layout" in log


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, counts, log = run(path)
    assert code != 0 and not counts, log
