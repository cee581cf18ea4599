"""Five conversions on transistors with a reset pulse inside the third, outside CI."""

import sys
from pathlib import Path

from . import harness, linearity, waves
from .run import SimulationError, environment, figure, ngspice

LEVEL_CODES = (152, 872, 600, 296, 728)
HIT = 2
# from the falling clks; at tt the fifth comparison starts near 95 ns and the sixth near 118 ns
PULSE_START = 90e-9
PULSE_WIDTH = 20e-9
# full scale over vref at tt, full_scale_v of the model bench, so that each level sits at the
# centre of its code
FULL_SCALE = 1.0035


def table(levels, found, edges_before, edges_during, start, stop):
    lines = [
        f"reset high from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, in conversion {HIT}: "
        f"{edges_before} ready edges before it, {edges_during} while it was high",
        "conversion  level_mv  expected  code  comparisons  eoc_margin_ns",
    ]
    for number, (level, expected, item) in enumerate(zip(levels, LEVEL_CODES, found)):
        code = "none" if item.code is None else str(item.code)
        margin = "-" if item.code is None else f"{item.eoc_margin * 1e9:.1f}"
        lines.append(f"{number:>10}  {level * 1e3:8.2f}  {expected:8}  {code:>4}  {item.comparisons:11}"
                     f"  {margin:>13}")
    return "\n".join(lines) + "\n"


def main():
    setting = environment()
    root = Path.cwd()
    folder = Path(setting["dir"])
    includes = [setting["header"], setting["netlist"]]
    vref = float(setting["vref"])
    levels = linearity.mid_code_levels(vref, FULL_SCALE, LEVEL_CODES)
    start = HIT * harness.PERIOD + harness.TRACK + PULSE_START
    stop = start + PULSE_WIDTH

    ngspice(harness.deck("a reset inside the third conversion", levels, root, includes=includes,
                         resets=[(start, stop)]), folder, "reset_run")
    columns = waves.read_wrdata(folder / "waves.txt", harness.RECORDED + ["ready"])
    threshold = harness.THRESHOLD_SHARE * float(setting["vdd"])
    found = waves.conversions(columns, harness.PERIOD, harness.TRACK, len(levels), threshold)

    rises = waves.crossings(columns["time"], columns["ready"], threshold)
    hit = found[HIT]
    edges_before = sum(1 for edge in rises if hit.start < edge < start)
    edges_during = sum(1 for edge in rises if start <= edge <= stop)
    text = table(levels, found, edges_before, edges_during, start, stop)
    (folder / "conversions.txt").write_text(text)
    sys.stdout.write(text)

    figure("ready_edges_before_reset", edges_before)
    figure("ready_edges_during_reset", edges_during)
    for number, item in enumerate(found):
        figure(f"comparisons_{number}", item.comparisons)
        figure(f"eoc_{number}", 0 if item.code is None else 1)
        if item.code is not None:
            figure(f"code_{number}", item.code)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, waves.WavesError) as error:
        sys.stderr.write(f"reset_run: {error}\n")
        sys.exit(1)
