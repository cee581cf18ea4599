from pathlib import Path

import numpy
import pytest

from commands import figures, run_module
from lentriadc import histogram, records

CASES = Path(__file__).parent / "cases"
CODES = records.CODES


def ideal_transitions():
    """Input of the transitions into codes 1 to 1023, in LSB, code k spanning k to k+1."""
    return numpy.arange(1, CODES, dtype=float)


def transitions_from_widths(widths):
    """Transitions for the widths of codes 1 to 1022, the first at 1 LSB."""
    return numpy.concatenate(([1.0], 1.0 + numpy.cumsum(widths)))


def ramp_codes(transitions, density, low=-2.0, high=CODES + 2.0):
    """Codes of a ramp from low to high, sampled density times an LSB."""
    count = int(round((high - low) * density))
    values = low + (numpy.arange(count) + 0.5) / density
    return numpy.searchsorted(transitions, values, side="right")


def linearity_of(transitions, density=64, **ramp):
    return histogram.analyse(histogram.count_hits(ramp_codes(transitions, density, **ramp)))


def reference(transitions):
    """End-point DNL of codes 1 to 1022 and INL of transitions 1 to 1023, from the transitions."""
    step = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = numpy.diff(transitions) / step - 1
    inl = (transitions - transitions[0]) / step - numpy.arange(CODES - 1)
    return dnl, inl


def run_main(*arguments):
    return run_module("lentriadc.histogram", *arguments)


# ideal converter

@pytest.mark.parametrize("density", [16, 64])
def test_ideal_ramp_has_no_error(density):
    result = linearity_of(ideal_transitions(), density)
    assert result.mean_hits == density
    assert numpy.nanmax(numpy.abs(result.dnl)) == 0
    assert numpy.nanmax(numpy.abs(result.inl)) == 0
    assert result.missing_codes == 0


def test_end_codes_and_gain_left_out():
    short = linearity_of(ideal_transitions(), low=-0.5, high=CODES + 0.5)
    long = linearity_of(ideal_transitions(), low=-40.0, high=CODES + 90.0)
    assert long.hits[0] > 20 * short.hits[0]
    assert numpy.array_equal(long.dnl[1:-1], short.dnl[1:-1])
    wide = linearity_of(ideal_transitions() * 1.03 + 7, low=-2.0, high=1.03 * CODES + 9)
    assert numpy.nanmax(numpy.abs(wide.dnl)) < 0.02
    assert numpy.nanmax(numpy.abs(wide.inl)) < 0.02


# planted codes

@pytest.mark.parametrize("density, tolerance", [(16, 0.07), (64, 0.02)])
def test_planted_wide_code_and_narrow_neighbour(density, tolerance):
    transitions = ideal_transitions()
    transitions[600 - 1] -= 0.1
    transitions[601 - 1] += 0.4
    result = linearity_of(transitions, density)
    assert result.worst_dnl_code == 600
    assert result.worst_dnl == pytest.approx(0.5, abs=tolerance)
    assert result.dnl[599] == pytest.approx(-0.1, abs=tolerance)
    assert result.dnl[601] == pytest.approx(-0.4, abs=tolerance)
    assert result.worst_inl_code == 601
    assert result.worst_inl == pytest.approx(0.4, abs=tolerance)
    assert result.inl[600] == pytest.approx(-0.1, abs=tolerance)
    assert result.missing_codes == 0


@pytest.mark.parametrize("first, second", [
    (0.6, -0.3), (-0.3, 0.6), (-0.6, 0.3), (0.3, -0.6),
])
def test_worst_dnl_found_in_both_orders(first, second):
    widths = numpy.ones(CODES - 2)
    widths[300 - 1] += first
    widths[700 - 1] += second
    result = linearity_of(transitions_from_widths(widths))
    expected, _ = reference(transitions_from_widths(widths))
    worst = 300 if abs(first) > abs(second) else 700
    assert result.worst_dnl_code == worst
    assert result.worst_dnl == pytest.approx(expected[worst - 1], abs=0.02)
    assert numpy.sign(result.worst_dnl) == numpy.sign(first if worst == 300 else second)


@pytest.mark.parametrize("first, second", [
    (0.7, -0.4), (-0.4, 0.7), (-0.7, 0.4), (0.4, -0.7),
])
def test_worst_inl_found_in_both_orders(first, second):
    transitions = ideal_transitions()
    transitions[200 - 1] += first
    transitions[800 - 1] += second
    result = linearity_of(transitions)
    worst = 200 if abs(first) > abs(second) else 800
    assert result.worst_inl_code == worst
    assert result.worst_inl == pytest.approx(first if worst == 200 else second, abs=0.02)


@pytest.mark.parametrize("bow", [0.8, -0.8])
def test_bowed_curve_gives_end_point_inl(bow):
    codes = numpy.arange(1, CODES)
    transitions = codes + bow * 4 * (codes - 1) * (CODES - 1 - codes) / (CODES - 2) ** 2
    result = linearity_of(transitions)
    _, expected = reference(transitions)
    assert numpy.nanmax(numpy.abs(result.inl[1:] - expected)) < 0.02
    assert result.worst_inl == pytest.approx(bow, abs=0.02)
    # the bow stays within one hit of its peak over about 70 codes either side
    assert abs(result.worst_inl_code - 512) <= 80
    assert result.inl[1] == 0 and result.inl[-1] == 0


# missing codes

def test_missing_code_counted():
    widths = numpy.ones(CODES - 2)
    widths[500 - 1] = 0.0
    widths[501 - 1] = 1.6
    widths[502 - 1] = 1.4
    result = linearity_of(transitions_from_widths(widths))
    assert result.missing == [500]
    assert result.missing_codes == 1
    assert result.dnl[500] == -1
    assert result.worst_dnl_code == 500 and result.worst_dnl == -1
    assert result.dnl[501] == pytest.approx(0.6, abs=0.02)


def test_unreached_end_code_counted():
    result = linearity_of(ideal_transitions(), low=1.0)
    assert result.missing == [0]
    assert result.missing_codes == 1
    assert numpy.nanmax(numpy.abs(result.dnl)) == 0


# unusable input

def test_too_few_hits_fail():
    with pytest.raises(histogram.HistogramError, match="hits a code"):
        linearity_of(ideal_transitions(), density=8)


@pytest.mark.parametrize("hits", [numpy.full(CODES - 1, 20), numpy.full((2, CODES), 20),
                                  numpy.concatenate(([-1], numpy.full(CODES - 1, 20)))])
def test_bad_histogram_fails(hits):
    with pytest.raises(histogram.HistogramError):
        histogram.analyse(hits)


@pytest.mark.parametrize("codes", [[0, 5, CODES], [-1, 3], [1.5, 2.0]])
def test_bad_codes_fail(codes):
    with pytest.raises(histogram.HistogramError):
        histogram.count_hits(numpy.array(codes))


# command line

def test_main_prints_figures(tmp_path):
    transitions = ideal_transitions()
    transitions[600 - 1] -= 0.1
    transitions[601 - 1] += 0.4
    transitions[300 - 1] += 0.6
    transitions[301 - 1] = transitions[300 - 1]
    record = tmp_path / "ramp.txt"
    records.write_codes(record, ramp_codes(transitions, 16))
    done = run_main(record)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dnl_lsb"] == 1.0
    assert found["dnl_code"] == 300
    assert found["missing_codes"] == 1
    assert found["inl_lsb"] == pytest.approx(0.6, abs=0.07)
    assert found["inl_code"] == 300
    assert found["hits_per_code"] == pytest.approx(16.0, abs=0.01)
    assert "missing code 300\n" in done.stdout
    assert "worst dnl -1.000 LSB at code 300" in done.stdout


@pytest.mark.parametrize("name", ["codes_truncated.txt", "codes_empty.txt", "codes_garbled.txt",
                                  "codes_range.txt", "codes_typical.txt"])
def test_main_fails_without_figures(name):
    done = run_main(CASES / name)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
    assert done.stderr.startswith("histogram: ")
