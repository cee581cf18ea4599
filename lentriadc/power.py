"""Power bench: the power deck's figures beside the routed logic's estimate."""

import os
import subprocess
import sys
from pathlib import Path

from .flow_report import CELLS
from .run import SimulationError, figure, named_value

# sources whose delivered power goes into the total, and those whose charge alone is printed
PAID = ("vref", "vcm")
CHARGE_ONLY = ("refgnd", "vdd")


def deck_figures(text):
    """The power deck's figures: the references' net and delivered power, every source's charge."""
    figures = {"analog_uw": named_value(text, "analog_uw")}
    for name in PAID:
        figures[f"{name}_uw"] = named_value(text, f"{name}_uw")
        figures[f"{name}_delivered_uw"] = named_value(text, f"{name}_delivered_uw")
    for name in PAID + CHARGE_ONLY:
        for way in ("delivered", "returned"):
            figures[f"{name}_{way}_pc"] = named_value(text, f"{name}_{way}_pc")

    # the clipped integrals must give back the net averages, or the two disagree on window or sign
    for name in PAID:
        net = figures[f"{name}_uw"]
        paid = figures[f"{name}_delivered_uw"]
        delivered = figures[f"{name}_delivered_pc"]
        returned = figures[f"{name}_returned_pc"]
        if delivered < 0 or returned < 0:
            raise SimulationError(f"{name}: negative charge, {delivered} pC delivered and "
                                  f"{returned} pC returned")
        expected = paid * (delivered - returned) / delivered if delivered > 0 else min(net, paid)
        if abs(expected - net) > 0.01 * abs(paid) + 0.005:
            raise SimulationError(f"{name}: net {net} uW, but {expected:.4g} uW from "
                                  f"{delivered} pC delivered and {returned} pC returned")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        raise SimulationError(f"{log} is missing")
    deck = deck_figures(log.read_text(errors="replace"))
    analog = deck["analog_uw"] + sum(deck[f"{name}_delivered_uw"] for name in PAID)

    work = folder / "logic"
    result = subprocess.run(["sh", "flow/logic_power.sh", str(work)], stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_power.log").write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:])
        raise SimulationError("the routed logic's power estimate failed")
    logic = named_value(result.stdout, "logic_uw")
    parts = {name: named_value(result.stdout, f"logic_{name}_uw") for name in CELLS}

    for name, value in deck.items():
        figure(name, value)
    figure("logic_uw", logic)
    for name, value in parts.items():
        figure(f"logic_{name}_uw", value)
    figure("total_uw", analog + logic)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        sys.stderr.write(f"power: {error}\n")
        sys.exit(1)
