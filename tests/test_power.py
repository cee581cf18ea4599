import re
from pathlib import Path

import pytest

from lentriadc import power
from lentriadc.run import SimulationError

CASES = Path(__file__).parent / "cases"


def changed_log(old, new):
    text = (CASES / "power_typical.log").read_text()
    assert old in text
    return text.replace(old, new)


def figure_line(name):
    """The line of one figure; ngspice drops the spaces around = on a line that holds gnd."""
    text = (CASES / "power_typical.log").read_text()
    return next(line for line in text.splitlines() if re.match(rf"{name} ?= ?\S", line))


def test_known_run():
    figures = power.deck_figures((CASES / "power_typical.log").read_text())
    for name in ("vref", "vcm"):
        delivered = figures[f"{name}_delivered_pc"]
        returned = figures[f"{name}_returned_pc"]
        assert figures[f"{name}_delivered_uw"] >= figures[f"{name}_uw"]
        assert figures[f"{name}_uw"] == pytest.approx(
            figures[f"{name}_delivered_uw"] * (delivered - returned) / delivered, abs=1e-3)
    assert figures["vcm_uw"] < 0 < figures["vcm_delivered_uw"]


@pytest.mark.parametrize("name", ["analog_uw", "vref_uw", "vcm_delivered_uw", "vref_returned_pc",
                                  "refgnd_delivered_pc", "vdd_returned_pc"])
def test_missing_figure_fails(name):
    with pytest.raises(SimulationError):
        power.deck_figures(changed_log(figure_line(name) + "\n", ""))


def test_garbled_figure_fails():
    line = figure_line("vcm_delivered_uw")
    with pytest.raises(SimulationError):
        power.deck_figures(changed_log(line, "vcm_delivered_uw = 0.2x7"))


def test_net_apart_from_charge_fails():
    line = figure_line("vcm_uw")
    with pytest.raises(SimulationError):
        power.deck_figures(changed_log(line, "vcm_uw = 0.111"))


def test_negative_charge_fails():
    line = figure_line("vref_returned_pc")
    with pytest.raises(SimulationError):
        power.deck_figures(changed_log(line, "vref_returned_pc = -0.01"))


def test_source_that_only_takes_charge_in():
    text = (CASES / "power_typical.log").read_text()
    for name in ("vcm_delivered_pc", "vcm_delivered_uw"):
        text = text.replace(figure_line(name), f"{name} = 0")
    text = text.replace(figure_line("vcm_uw"), "vcm_uw = -0.384894")
    assert power.deck_figures(text)["vcm_delivered_uw"] == 0
