import math

import numpy
import pytest

from lentriadc import linearity

VREF = 1.0
LSB = 2 * VREF / 1024


def ideal_codes(levels, gain=1.0, offset=0.0):
    return [int(math.floor(level / (LSB * gain) + 512 + offset)) for level in levels]


def test_ideal_converter_has_no_error():
    levels = linearity.mid_code_levels(VREF)
    fit = linearity.best_fit(levels, ideal_codes(levels), VREF)
    assert fit.fit_error_lsb < 1e-9
    assert abs(fit.gain_error_pct) < 1e-9
    assert abs(fit.offset_error_lsb) < 1e-9


def test_known_gain_and_offset():
    levels = linearity.mid_code_levels(VREF, gain=0.97)
    codes = ideal_codes(levels, gain=0.97, offset=3)
    fit = linearity.best_fit(levels, codes, VREF)
    assert fit.gain_error_pct == pytest.approx(-3.0, abs=0.05)
    assert fit.offset_error_lsb == pytest.approx(3.0, abs=0.1)
    assert fit.fit_error_lsb < 0.1


def test_gain_sign_and_factor_two():
    levels = linearity.mid_code_levels(VREF, gain=0.5)
    fit = linearity.best_fit(levels, ideal_codes(levels, gain=0.5), VREF)
    assert fit.gain_error_pct == pytest.approx(-50.0, abs=0.5)
    wide = linearity.mid_code_levels(VREF, gain=2.0, codes=(320, 448, 576, 704))
    assert linearity.best_fit(wide, ideal_codes(wide, gain=2.0), VREF).gain_error_pct == \
        pytest.approx(100.0, abs=1)
    negative = linearity.best_fit([-level for level in levels], ideal_codes(levels), VREF)
    assert negative.gain_error_pct == pytest.approx(-200.0, abs=0.5)


def test_worst_level_found_in_both_orders():
    levels = linearity.mid_code_levels(VREF)
    codes = ideal_codes(levels)
    codes[2] += 4
    codes[6] -= 2
    fit = linearity.best_fit(levels, codes, VREF)
    slope, intercept = numpy.polyfit(levels, codes, 1)
    reference = numpy.abs(numpy.array(codes) - (slope * numpy.array(levels) + intercept))
    assert fit.worst_level == 2
    assert fit.fit_error_lsb == pytest.approx(reference.max(), rel=1e-9)
    assert fit.fit_error_lsb > 3

    reversed_fit = linearity.best_fit(levels[::-1], codes[::-1], VREF)
    assert reversed_fit.worst_level == len(levels) - 1 - 2
    assert reversed_fit.fit_error_lsb == pytest.approx(fit.fit_error_lsb)

    swapped = ideal_codes(levels)
    swapped[2] -= 2
    swapped[6] += 4
    assert linearity.best_fit(levels, swapped, VREF).worst_level == 6


def test_parasitic_from_gain():
    assert linearity.top_plate_share(0.97) == pytest.approx(0.0309, rel=0.01)
    assert linearity.top_plate_share(1.0) == 0.0


@pytest.mark.parametrize("levels, codes", [
    ([0.1, 0.2], [600, 700]),
    ([0.1, 0.2, 0.3], [600, 700]),
    ([0.1, 0.1, 0.1], [600, 600, 600]),
    ([0.1, float("nan"), 0.3], [600, 700, 800]),
])
def test_bad_fit_input_fails(levels, codes):
    with pytest.raises(linearity.LevelsError):
        linearity.best_fit(levels, codes, VREF)


def test_read_levels_case():
    levels, codes = linearity.read_levels("tests/cases/levels_typical.txt")
    assert len(levels) == 8
    assert codes[0] == 64 and codes[-1] == 960


@pytest.mark.parametrize("name", [
    "levels_truncated.txt",
    "levels_garbled.txt",
    "levels_count_mismatch.txt",
    "levels_code_range.txt",
    "levels_empty.txt",
    "no_such_levels_file.txt",
])
def test_bad_levels_file_fails(name):
    with pytest.raises(linearity.LevelsError):
        linearity.read_levels(f"tests/cases/{name}")
