import pytest

from lentriadc import energy


def test_mean_over_codes():
    assert energy.mean_energy() == pytest.approx(85.08, abs=0.01)


def test_first_step_by_hand():
    # P side C7 to ground: the top falls by a quarter of vref and vcm refills the other half
    # of the array (128 units at 0.25 V from 0.5 V, 16). N side C7 to vref: 32 from vref,
    # and vcm takes back 16.
    assert energy.event([0.5] * 9, [0.0] + [0.5] * 8) == pytest.approx((0.0, 16.0))
    assert energy.event([0.5] * 9, [1.0] + [0.5] * 8) == pytest.approx((32.0, -16.0))


def test_codes_differ():
    low = sum(energy.conversion(0))
    middle = sum(energy.conversion(512))
    assert low != pytest.approx(middle)
    assert min(low, middle) > 0


def test_code_out_of_range():
    with pytest.raises(ValueError):
        energy.conversion(1024)
    with pytest.raises(ValueError):
        energy.conversion(-1)
