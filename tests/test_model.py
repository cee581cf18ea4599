import numpy
import pytest

from lentriadc import dac_ratio, model, run
from lentriadc.run import SimulationError

UNITS = {"c7": 128, "c6": 64, "c5": 32, "c4": 16, "c3": 8, "c2": 4, "c1": 2, "c0": 1, "cl": 1}


def ideal(gain=1.0, vref=1.0, vcm=0.5):
    """Parameters of an array without mismatch, top-plate gain as given."""
    steps = {}
    for name, units in UNITS.items():
        share = gain * units / 256
        one_sided = name in dac_ratio.ONE_SIDED
        steps[name] = dac_ratio.Steps(
            p_up=share * (vref - vcm), n_up=0.0 if one_sided else -share * vcm,
            p_down=-share * vcm, n_down=0.0 if one_sided else share * (vref - vcm),
            p_back=0.0, n_back=0.0)
    return model.Parameters(
        vref=vref, vcm=vcm, kelvin=300.0, seed=1, c_array=2e-12, top_plate_gain=gain,
        steps=steps, residues={name: (0.0, 0.0) for name in UNITS}, ron=[100.0] * 5,
        pedestal_p=[0.0] * 5, pedestal_n=[0.0] * 5, offset=0.0, noise=0.0)


def tracked_share():
    return sum(UNITS[name] for name in model.TRACKED) / 256


def test_full_scale_without_parasitic():
    # the DAC spans vref differential, held with the gain left after the tracked elements return
    parameters = ideal()
    assert parameters.held_gain == pytest.approx(1 - tracked_share())
    assert parameters.lsb == pytest.approx(1.0 * 511 / 511 / 512, rel=2e-3)
    assert parameters.full_scale == pytest.approx(1.0 / (1 - tracked_share()), rel=2e-3)


def test_parasitic_scales_steps_and_capacitance():
    parameters = ideal(gain=0.97)
    assert parameters.c_total == pytest.approx(2e-12 / 0.97)
    assert parameters.c_track == pytest.approx(2e-12 / 0.97 - 2e-12 * tracked_share())
    assert parameters.full_scale == pytest.approx(0.97 / (1 - 0.97 * tracked_share()), rel=2e-3)


def test_tracked_elements_follow_the_list(monkeypatch):
    monkeypatch.setattr(model, "TRACKED", ("c3", "c1"))
    parameters = ideal(gain=0.97)
    assert parameters.held_gain == pytest.approx(1 - 0.97 * 10 / 256)
    assert parameters.c_track == pytest.approx(2e-12 / 0.97 - 2e-12 * 10 / 256)
    lines = model.parameter_lines(parameters).splitlines()
    marked = sorted(line for line in lines if line.startswith("tracked ") and not line.endswith(" 0.000000000e+00"))
    assert marked == ["tracked 1 1.000000000e+00", "tracked 3 1.000000000e+00"]
    assert len([line for line in lines if line.startswith("tracked ")]) == len(UNITS)


def test_element_units_match_the_array():
    assert model.ELEMENT_UNITS == UNITS
    assert set(model.TRACKED) <= set(UNITS)


def test_parameter_file_counts_cl_as_element_eight():
    lines = model.parameter_lines(ideal()).splitlines()
    assert "p_up 8 1.953125000e-03" in lines
    assert "p_up 7 2.500000000e-01" in lines
    assert "n_up 8 0.000000000e+00" in lines
    assert len([line for line in lines if line.startswith("ron ")]) == 5


def test_named_value_takes_the_last():
    log = "offset_mv = 1.5\nother = 2\noffset_mv = -0.25\n"
    assert run.named_value(log, "offset_mv") == -0.25


@pytest.mark.parametrize("log", ["", "offset_mv = nan\n", "offset_mv is 3\n"])
def test_named_value_missing(log):
    with pytest.raises(SimulationError):
        run.named_value(log, "offset_mv")


def test_named_value_garbled():
    with pytest.raises(SimulationError):
        run.named_value("offset_mv = 1.2.3\n", "offset_mv")


def test_level_values():
    log = "".join(f"ron at level {level}: {100 + level}\n" for level in range(5))
    assert model.level_values(log, "ron at level ", 5) == [[100.0], [101.0], [102.0], [103.0], [104.0]]


@pytest.mark.parametrize("log", [
    "ron at level 0: 100\n",
    "ron at level 0: 100\nron at level 0: 100\n",
    "ron at level 0: x\n",
    "ron at level 7: 100\n",
])
def test_level_values_incomplete_or_garbled(log):
    with pytest.raises(SimulationError):
        model.level_values(log, "ron at level ", 2)


def test_residues():
    log = "".join(f"residue {name} -1e-6 2e-6\n" for name in dac_ratio.ELEMENTS)
    found = model.read_residues(log)
    assert found["c7"] == (-1e-6, 2e-6)


@pytest.mark.parametrize("log", [
    "residue c7 1 2\n",
    "".join(f"residue {name} 1\n" for name in dac_ratio.ELEMENTS),
    "".join(f"residue {name} 1 2\n" for name in dac_ratio.ELEMENTS) + "residue c7 1 2\n",
])
def test_residues_missing_or_garbled(log):
    with pytest.raises(SimulationError):
        model.read_residues(log)


def test_worst_difference_both_orders():
    assert model.worst_difference([10, 20, 30], [11, 17, 30]) == 3
    assert model.worst_difference([11, 17, 30], [10, 20, 30]) == 3
    assert model.worst_difference([10, 23], [12, 20]) == 3
    assert model.worst_difference([12, 20], [10, 23]) == 3


def test_worst_difference_of_a_record():
    # the model's codes come back from the record reader as an array
    assert model.worst_difference(numpy.array([1016, 8, 152]), [1016, 9, 150]) == 2


def test_worst_difference_length():
    with pytest.raises(SimulationError):
        model.worst_difference([1, 2], [1])
    with pytest.raises(SimulationError):
        model.worst_difference([], [])
