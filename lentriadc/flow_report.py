"""Figures of the routed logic, read from the reports that flow/flow.sh and flow/logic_power.sh leave."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "sar_logic" / "base"


class ReportError(RuntimeError):
    """A report is missing, or does not hold what it should."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text(errors="replace")


def read_figures(path, names):
    """The values printed as "name = number" in a log, each exactly once."""
    text = read_text(path)
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {name} = {found[0]}")
        values[name] = value
    return values


def worst(values):
    """The least slack of several corners."""
    values = list(values)
    if not values:
        raise ReportError("no slack to compare")
    return min(values)


def route_violations(report, log):
    """Violations left by the detailed router: those its report lists, which must match its own last count."""
    listed = len(re.findall(r"^\s*violation type:", read_text(report), re.MULTILINE))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log))
    if not counts:
        raise ReportError(f"{log}: no count of violations")
    counted = int(counts[-1])
    if counted != listed:
        raise ReportError(f"{report} lists {listed} violations, the router counted {counted}")
    return counted


def routed_failures(log):
    """Failures of the logic bench on the routed netlist, an unknown output counted as one."""
    found = read_figures(log, ["failures", "reset_unknowns"])
    for name, value in found.items():
        if value != int(value) or value < 0:
            raise ReportError(f"{log}: {name} = {value}")
    return int(found["failures"] + found["reset_unknowns"])


def timing_figures(work):
    work = Path(work)
    slack = {}
    for corner in CORNERS:
        names = [f"setup_slack_ns_{corner}", f"hold_slack_ns_{corner}"]
        slack.update(read_figures(work / f"timing_{corner}.log", names))
    size = read_figures(work / "timing_slow.log", ["cell_count_slow", "area_um2_slow"])
    if size["cell_count_slow"] != int(size["cell_count_slow"]) or size["cell_count_slow"] <= 0:
        raise ReportError(f"cell count {size['cell_count_slow']}")

    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[f"setup_slack_ns_{corner}"]
        figures[f"hold_slack_{corner}_ns"] = slack[f"hold_slack_ns_{corner}"]
    figures["setup_slack_ns"] = worst(slack[f"setup_slack_ns_{corner}"] for corner in CORNERS)
    figures["hold_slack_ns"] = worst(slack[f"hold_slack_ns_{corner}"] for corner in CORNERS)
    figures["route_violations"] = route_violations(work / "reports" / DESIGN / "5_route_drc.rpt",
                                                   work / "logs" / DESIGN / "5_2_route.log")
    figures["cell_count"] = int(size["cell_count_slow"])
    figures["area_um2"] = size["area_um2_slow"]
    figures["routed_failures"] = routed_failures(work / "routed_logic.log")
    return figures


KINDS = ("internal", "switching", "leakage")
CELLS = ("registers", "clock_gates", "clock_tree", "other")


def check_sum(log, values, names, total):
    """The parts, each printed to 1 nW, must add up to the total."""
    if abs(sum(values[name] for name in names) - total) > 0.01 + 1e-3 * total:
        raise ReportError(f"{log}: {', '.join(names)} do not add up to the total")


def power_figures(work):
    log = Path(work) / "power.log"
    found = re.findall(r"^unannotated\s+(\d+)\s*$", read_text(log), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{log}: no activity annotation report")
    if int(found[0]) != 0:
        raise ReportError(f"{log}: {found[0]} pins have no activity from the VCD")
    names = [f"{kind}_uw" for kind in KINDS] + [f"{cell}_uw" for cell in CELLS]
    parts = read_figures(log, names + ["total_uw"])
    if min(parts.values()) < 0:
        raise ReportError(f"{log}: negative power")
    check_sum(log, parts, [f"{kind}_uw" for kind in KINDS], parts["total_uw"])
    check_sum(log, parts, [f"{cell}_uw" for cell in CELLS], parts["total_uw"])
    figures = {"logic_uw": parts["total_uw"]}
    for name in names:
        figures[f"logic_{name}"] = parts[name]
    return figures


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("timing", "power"):
        raise ReportError("usage: python3 -m lentriadc.flow_report timing|power WORK_FOLDER")
    kind, work = arguments
    figures = timing_figures(work) if kind == "timing" else power_figures(work)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        sys.stderr.write(f"flow_report: {error}\n")
        sys.exit(1)
