"""Bit weights of the two DAC arrays, and the DNL that they give, from the dac_ratio deck's log.

The LSB is the array's whole differential swing over 1022, which is also the mean code width
between codes 1 and 1022, so the weights add up to 511 and the top-plate gain drops out.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .run import SimulationError, bench_deck, environment, figure, ngspice

# in the order in which the conversion switches them, after decisions 1 to 9
ELEMENTS = ("c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "cl")
IDEAL_WEIGHTS = (256, 128, 64, 32, 16, 8, 4, 2, 1)
BITS = 10
CODES = 1 << BITS
# the N side CL stays on vcm, so it has no step
ONE_SIDED = ("cl",)


class RatioError(ValueError):
    """A log of the deck that is missing, truncated or garbled."""


@dataclass
class Steps:
    p_up: float
    n_up: float
    p_down: float
    n_down: float
    p_back: float
    n_back: float


@dataclass
class Weights:
    lsb: float
    up: list
    down: list
    side_p: list
    side_n: list
    back: list

    @property
    def mean(self):
        return [(rise + fall) / 2 for rise, fall in zip(self.up, self.down)]


def read_steps(text):
    """{element: Steps} from the lines "step ELEMENT p_up n_up p_down n_down p_back n_back".

    Each value is a top plate's move in volts from the pair at vcm to dir low (P side to vref,
    N side to ground), to dir high, and back to vcm. Every element must appear exactly once.
    """
    found = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != "step":
            continue
        if len(words) != 8 or words[1] not in ELEMENTS:
            raise RatioError(f"garbled line: {line.strip()!r}")
        if words[1] in found:
            raise RatioError(f"element {words[1]} printed twice")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise RatioError(f"garbled line: {line.strip()!r}") from None
        if not all(map(math.isfinite, numbers)):
            raise RatioError(f"element {words[1]} has a value that is not finite")
        found[words[1]] = Steps(*numbers)
    missing = [element for element in ELEMENTS if element not in found]
    if missing:
        raise RatioError("no steps for " + ", ".join(missing))
    return found


def weights(steps):
    """Differential steps of each element in LSB, each direction, and each side's share."""
    up, down, side_p, side_n, back = [], [], [], [], []
    for element in ELEMENTS:
        step = steps[element]
        up.append(step.p_up - step.n_up)
        down.append(step.n_down - step.p_down)
        # half the swing from up to down, so a common-mode shift on both plates cancels
        side_p.append((step.p_up - step.p_down) / 2)
        side_n.append((step.n_down - step.n_up) / 2)
        back.append(step.p_back - step.n_back)
    for element, rise, fall in zip(ELEMENTS, up, down):
        if rise <= 0 or fall <= 0:
            raise RatioError(f"element {element} moves the top plates the wrong way ({rise:.4g} V, {fall:.4g} V)")
    lsb = (sum(up) + sum(down)) / (2 * (CODES // 2 - 1))

    def scaled(values):
        return [value / lsb for value in values]

    return Weights(lsb, scaled(up), scaled(down), scaled(side_p), scaled(side_n), scaled(back))


def decision_bit(code, decision):
    """The bit that decision 1 to 10 stores in a code."""
    return (code >> (BITS - decision)) & 1


def thresholds(up, down):
    """Input of each transition into codes 1 to 1023, in the unit of the weights.

    Decision j compares the held input less the steps of decisions 1 to j-1 with zero. A
    decision of one (P side higher) moves the next pair down, a zero moves it up. The
    transition into code c is made by the decision of c's lowest set bit, with c's higher bits
    as the earlier decisions.
    """
    if len(up) != len(ELEMENTS) or len(down) != len(ELEMENTS):
        raise RatioError(f"{len(ELEMENTS)} weights are needed in each direction")
    found = []
    for code in range(1, CODES):
        lowest = (code & -code).bit_length() - 1
        deciding = BITS - lowest
        level = 0.0
        for decision in range(1, deciding):
            if decision_bit(code, decision):
                level += down[decision - 1]
            else:
                level -= up[decision - 1]
        found.append(level)
    return found


def dnl(up, down):
    """DNL of codes 1 to 1022 against their mean width, and the code of the worst."""
    edges = thresholds(up, down)
    widths = [high - low for low, high in zip(edges, edges[1:])]
    mean = (edges[-1] - edges[0]) / len(widths)
    if mean <= 0:
        raise RatioError("the transitions do not rise with the input")
    errors = [width / mean - 1 for width in widths]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return errors, worst + 1


def main():
    # the model runs the same deck at its own corners and samples, and where one of them has
    # already run it at this corner and seed, its log is taken
    setting = environment()
    root = Path.cwd()
    deck = bench_deck(root / "benches" / "dac_ratio.sp", root, [setting["header"], setting["netlist"]])
    log = ngspice(deck, setting["dir"], "run", shared=True)
    found = weights(read_steps(log))
    errors, worst_code = dnl(found.up, found.down)
    carry = max(abs(errors[code - 1]) for code in (CODES // 2 - 1, CODES // 2))
    weight_errors = [abs(weight - ideal) for weight, ideal in zip(found.mean, IDEAL_WEIGHTS)]

    figure("dnl_lsb", abs(errors[worst_code - 1]))
    figure("dnl_code", worst_code)
    figure("dnl_msb_lsb", carry)
    figure("weight_error_lsb", max(weight_errors))
    figure("direction_error_lsb", max(abs(rise - fall) for rise, fall in zip(found.up, found.down)))
    figure("return_error_lsb", max(abs(value) for value in found.back))
    figure("lsb_mv", found.lsb * 1e3)
    for element, weight in zip(ELEMENTS, found.mean):
        figure(f"weight_{element}_lsb", weight)
    for element, weight in zip(ELEMENTS, found.side_p):
        figure(f"p_{element}_lsb", weight)
    for element, weight in zip(ELEMENTS, found.side_n):
        if element not in ONE_SIDED:
            figure(f"n_{element}_lsb", weight)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RatioError, SimulationError) as error:
        sys.stderr.write(f"dac_ratio: {error}\n")
        sys.exit(1)
