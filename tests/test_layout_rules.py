import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(folder, name, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def check(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout


def pair(layer, wide, thin, space, run, left=True):
    """A wide line and a thin one beside it, on either side."""
    wide_box = (layer, 0.0, 0.0, wide, run + 4.0)
    if left:
        thin_box = (layer, -space - thin, 2.0, -space, 2.0 + run)
    else:
        thin_box = (layer, wide + space, 2.0, wide + space + thin, 2.0 + run)
    return [wide_box, thin_box]


# latch-up

def tap_and_n_plus(distance):
    tie = [(ACTIV, 0.0, 0.0, 1.0, 1.0), (PSD, -0.2, -0.2, 1.2, 1.2)]
    n_plus = [(ACTIV, 1.0 + distance, 0.0, 3.0 + distance, 1.0)]
    return tie + n_plus


def test_n_plus_far_from_tie_fails(tmp_path):
    code, text = check(write(tmp_path, "far", tap_and_n_plus(21.0)))
    assert code == 1
    assert "LU.b: 1 N+ areas outside NWell, 1 substrate ties, 1 violations" in text


def test_n_plus_partly_beyond_reach_fails(tmp_path):
    shapes = [(ACTIV, 0.0, 0.0, 1.0, 1.0), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, 5.0, 0.0, 30.0, 1.0)]
    code, text = check(write(tmp_path, "long", shapes))
    assert code == 1
    assert "1 violations" in text


def test_n_plus_near_tie_passes(tmp_path):
    code, text = check(write(tmp_path, "near", tap_and_n_plus(15.0)))
    assert code == 0
    assert "LU.b: 1 N+ areas outside NWell, 1 substrate ties, 0 violations" in text


def test_n_plus_inside_nwell_is_not_examined(tmp_path):
    shapes = [(ACTIV, 40.0, 0.0, 42.0, 1.0), (NWELL, 39.0, -1.0, 43.0, 2.0)]
    code, text = check(write(tmp_path, "well", shapes))
    assert code == 0
    assert "LU.b: no shapes" in text


# wide-metal spacing

@pytest.mark.parametrize("left", [True, False])
@pytest.mark.parametrize("layer, wide, space, bad", [
    (METAL1, 0.5, 0.21, True), (METAL1, 0.5, 0.23, False), (METAL1, 0.3, 0.21, False),
    (METAL3, 0.5, 0.22, True), (METAL3, 0.5, 0.25, False), (METAL3, 0.39, 0.22, False),
])
def test_wide_line_space(tmp_path, layer, wide, space, bad, left):
    code, text = check(write(tmp_path, "pair", pair(layer, wide, 0.2, space, 2.0, left)))
    assert code == (1 if bad else 0), text
    rule = "M1.e" if layer == METAL1 else "M3.e"
    assert f"{rule}: 1 " in text if wide > 0.4 else f"{rule}: no shapes" in text


def test_short_run_beside_wide_line_passes(tmp_path):
    code, text = check(write(tmp_path, "short", pair(METAL2, 0.5, 0.2, 0.22, 0.9)))
    assert code == 0, text


# a too-close pair, then the same pair with a shorter run or a wider space
@pytest.mark.parametrize("name, layer, wide, thin, space, run_bad, run_good, space_good, message", [
    ("very", METAL2, 12.0, 0.5, 0.4, 11.0, 9.0, 0.4, "M2.f: 1 Metal2 shapes wider than 10 um, 1 violations"),
    ("tm2", TOPMETAL2, 6.0, 2.0, 4.0, 55.0, 55.0, 5.1, "TM2.bR: 1 TopMetal2 shapes wider than 5 um, 1 violations"),
])
def test_widest_lines_need_more_space(tmp_path, name, layer, wide, thin, space, run_bad, run_good, space_good,
                                      message):
    code, text = check(write(tmp_path, name, pair(layer, wide, thin, space, run_bad)))
    assert code == 1
    assert message in text
    code, text = check(write(tmp_path, name + "_apart", pair(layer, wide, thin, space_good, run_good)))
    assert code == 0, text


def test_nothing_to_examine_says_so(tmp_path):
    code, text = check(write(tmp_path, "thin", [(METAL1, 0.0, 0.0, 0.2, 5.0), (METAL1, 0.4, 0.0, 0.6, 5.0)]))
    assert code == 0
    assert "M1.e: no shapes" in text and "TM2.bR: no shapes" in text


# inputs

def test_missing_file_fails(tmp_path):
    code, text = check(tmp_path / "absent.gds")
    assert code == 2
    assert "error" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    code, text = check(path)
    assert code == 2
