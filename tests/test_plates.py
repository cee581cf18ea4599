import math
from pathlib import Path

import numpy
import pytest

from lentriadc import model, waves
from lentriadc.records import RecordError, read_plates
from lentriadc.run import SimulationError
from test_model import ideal

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def test_plate_record():
    rows = read_plates(CASES / "plates_typical.txt", 10)
    assert rows.shape == (3, 10)
    assert rows[2, 9] == pytest.approx(0.5 + 0.01 * 9 * 3)


@pytest.mark.parametrize("name", ["plates_truncated.txt", "plates_count_mismatch.txt",
                                  "plates_short_row.txt", "plates_garbled.txt", "plates_nan.txt",
                                  "plates_empty.txt", "plates_no_conversions.txt",
                                  "plates_missing.txt"])
def test_bad_plate_record_fails(name):
    with pytest.raises(RecordError):
        read_plates(CASES / name, 10)


def clock_record(edges, top_p, top_n, stop=2e-6, step=1e-9, vdd=1.2):
    """A record on a 1 ns grid whose comparator clock rises at each edge, half way between two points."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    clock = []
    for instant in time:
        high = any(edge <= instant < edge + 5e-9 for edge in edges)
        clock.append(vdd if high else 0.0)
    return {"time": time, "compclk": clock, "top_p": [top_p(instant) for instant in time],
            "top_n": [top_n(instant) for instant in time]}


def conversion(start, end):
    return waves.Conversion(start=start, end=end, code=0, comparisons=0, eoc_margin=0.0)


def test_transistor_plates_known_signal():
    edges = [300.5e-9, 320.5e-9, 1300.5e-9]
    columns = clock_record(edges, lambda t: 0.5 + t, lambda t: 0.5 - 2e-3)
    rows = model.transistor_plates(columns, [conversion(250e-9, 1e-6), conversion(1.25e-6, 2e-6)], 0.6)
    assert [len(row) for row in rows] == [2, 1]
    for row, instants in zip(rows, ([300.5e-9, 320.5e-9], [1300.5e-9])):
        for value, instant in zip(row, instants):
            assert value == pytest.approx(instant + 2e-3, abs=1e-12)


def test_transistor_plates_need_top_plates():
    columns = clock_record([300.5e-9], lambda t: 0.5, lambda t: 0.5)
    del columns["top_n"]
    with pytest.raises(SimulationError):
        model.transistor_plates(columns, [conversion(250e-9, 1e-6)], 0.6)


@pytest.mark.parametrize("first, second", [
    ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.25], [0.3, 0.38]]),
    ([[0.1, 0.25], [0.3, 0.38]], [[0.1, 0.2], [0.3, 0.4]]),
    ([[0.1, 0.2], [0.3, 0.4]], [[0.13, 0.2], [0.3, 0.45]]),
    ([[0.13, 0.2], [0.3, 0.45]], [[0.1, 0.2], [0.3, 0.4]]),
])
def test_worst_plate_difference_both_orders(first, second):
    expected = max(abs(a - b) for one, other in zip(first, second) for a, b in zip(one, other))
    assert model.worst_plate_difference(numpy.array(first), second) == pytest.approx(expected)
    assert model.worst_plate_difference(second, numpy.array(first)) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [
    ([[0.1, 0.2]], [[0.1, 0.2], [0.3, 0.4]]),
    ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3]]),
    ([[0.1], []], [[0.1], []]),
    ([], []),
    ([[0.1, math.nan]], [[0.1, 0.2]]),
])
def test_worst_plate_difference_mismatch_fails(first, second):
    with pytest.raises(SimulationError):
        model.worst_plate_difference(first, second)


@pytest.mark.parametrize("tracked", [model.TRACKED, ("c3",), ("c3", "c1")])
def test_model_plates_of_an_ideal_converter(tmp_path, monkeypatch, tracked):
    # with every error source off, the first comparison sees the held input times the held gain
    monkeypatch.setattr(model, "TRACKED", tracked)
    parameters = ideal()
    parameters.switches = {name: 0 for name in model.SWITCHES}
    inputs = [0.9, -0.3, 0.0123]
    image = model.build(ROOT, tmp_path)
    codes, plates = model.levels(image, parameters, tmp_path, inputs)
    assert len(codes) == len(inputs)
    assert plates.shape == (len(inputs), model.COMPARISONS)
    for level, row in zip(inputs, plates):
        assert row[0] == pytest.approx(level * parameters.held_gain, abs=1e-9)
    # C7 moves the plates half a vref towards zero, by the sign of the first decision
    assert plates[0, 1] == pytest.approx(plates[0, 0] - 0.5, abs=1e-9)
    assert plates[1, 1] == pytest.approx(plates[1, 0] + 0.5, abs=1e-9)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_full_scale_less_offset_either_sign(offset):
    parameters = ideal()
    parameters.offset = offset
    expected = parameters.full_scale - 3e-3 / parameters.held_gain
    assert parameters.full_scale_less_offset == pytest.approx(expected)


def test_model_plates_droop_through_the_open_switch(tmp_path):
    # the low side's plate leaks towards its input, so the difference grows by the lost charge
    parameters = ideal()
    parameters.switches = {name: 0 for name in model.SWITCHES}
    inputs = [0.9]
    image = model.build(ROOT, tmp_path)
    _, still = model.levels(image, parameters, tmp_path, inputs, name="still")
    parameters.switches["hold_leakage"] = 1
    parameters.leakage = [1e-9, 0.0, 0.0, 0.0, 0.0]
    _, leaky = model.levels(image, parameters, tmp_path, inputs, name="leaky")
    # n side at 0.05 V, a fifth of the way to the next level of the table
    rate = 0.8e-9 / parameters.c_total
    first, spacing, lead = 3.7e-9, 18.2e-9, 0.5e-9
    for comparison in range(model.COMPARISONS):
        instant = first - lead + comparison * spacing
        assert leaky[0, comparison] - still[0, comparison] == pytest.approx(rate * instant, rel=1e-3)
