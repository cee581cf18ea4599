import shutil
from pathlib import Path

import pytest

from lentriadc import flow_report

CASES = Path(__file__).parent / "cases"


def work_folder(tmp_path, report="", log="flow_route.log"):
    """A flow work folder holding the timing logs of one run and the router's files."""
    shutil.copy(CASES / "flow_timing_slow.log", tmp_path / "timing_slow.log")
    shutil.copy(CASES / "flow_timing_fast.log", tmp_path / "timing_fast.log")
    shutil.copy(CASES / "flow_routed_logic.log", tmp_path / "routed_logic.log")
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(report)
    shutil.copy(CASES / log, logs / "5_2_route.log")
    return tmp_path


def set_figure(path, name, value):
    lines = path.read_text().splitlines()
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


# timing

def test_known_run(tmp_path):
    figures = flow_report.timing_figures(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.1282)
    assert figures["hold_slack_ns"] == pytest.approx(0.1326)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.6432)
    assert figures["route_violations"] == 0
    assert figures["cell_count"] == 128
    assert figures["area_um2"] == pytest.approx(2511.1)
    assert figures["routed_failures"] == 0


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.4), (0.4, -0.2)])
def test_worst_setup_in_both_orders(tmp_path, slow, fast):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "setup_slack_ns_slow", slow)
    set_figure(work / "timing_fast.log", "setup_slack_ns_fast", fast)
    assert flow_report.timing_figures(work)["setup_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize("slow, fast", [(0.05, 0.3), (0.3, 0.05)])
def test_worst_hold_in_both_orders(tmp_path, slow, fast):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "hold_slack_ns_slow", slow)
    set_figure(work / "timing_fast.log", "hold_slack_ns_fast", fast)
    assert flow_report.timing_figures(work)["hold_slack_ns"] == pytest.approx(0.05)


def test_missing_corner_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing_fast.log").unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


@pytest.mark.parametrize("value", ["INF", "nan", "0.12.3", ""])
def test_garbled_slack_fails(tmp_path, value):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "setup_slack_ns_slow", value)
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


def test_truncated_log_fails(tmp_path):
    work = work_folder(tmp_path)
    text = (work / "timing_slow.log").read_text()
    (work / "timing_slow.log").write_text(text[:text.index("hold_slack_ns_slow")])
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


def test_slack_printed_twice_fails(tmp_path):
    work = work_folder(tmp_path)
    with open(work / "timing_fast.log", "a") as log:
        log.write("setup_slack_ns_fast = 0.9\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


# routed logic bench

@pytest.mark.parametrize("failures, unknowns, total", [(3, 0, 3), (0, 2, 2), (1, 4, 5)])
def test_routed_unknowns_count_as_failures(tmp_path, failures, unknowns, total):
    work = work_folder(tmp_path)
    set_figure(work / "routed_logic.log", "failures", failures)
    set_figure(work / "routed_logic.log", "reset_unknowns", unknowns)
    assert flow_report.timing_figures(work)["routed_failures"] == total


def test_missing_routed_bench_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "routed_logic.log").unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 0", ""),
    ("failures = 0", "failures = 0.5"),
    ("failures = 0", "failures = -1"),
    ("failures = 0", "failures = x"),
], ids=["no unknown count", "fraction", "negative", "garbled"])
def test_garbled_routed_bench_fails(tmp_path, old, new):
    work = work_folder(tmp_path)
    log = work / "routed_logic.log"
    lines = [new if line == old else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


def test_stopped_routed_bench_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "routed_logic.log").write_text("10000 ps: not cleared under reset at power-up\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


# routing

def test_listed_violations_are_counted(tmp_path):
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = tmp_path / "route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("violations = 0.", "violations = 2."))
    (tmp_path / "drc.rpt").write_text(report)
    assert flow_report.route_violations(tmp_path / "drc.rpt", log) == 2


def test_report_and_count_that_disagree_fail(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "flow_route_drc.rpt").read_text())
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(report, CASES / "flow_route.log")


def test_missing_drc_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow_report.DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_figures(work)


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(tmp_path / "drc.rpt", log)


# power

def power_folder(tmp_path, text=None):
    if text is None:
        text = (CASES / "flow_power_gated.log").read_text()
    (tmp_path / "power.log").write_text(text)
    return tmp_path


def changed_log(old, new):
    text = (CASES / "flow_power_gated.log").read_text()
    assert old in text
    return text.replace(old, new)


def test_known_power(tmp_path):
    figures = flow_report.power_figures(power_folder(tmp_path))
    assert figures["logic_uw"] == pytest.approx(7.589)
    assert figures["logic_internal_uw"] == pytest.approx(5.686)
    assert figures["logic_switching_uw"] == pytest.approx(1.877)
    assert figures["logic_leakage_uw"] == pytest.approx(0.027)
    assert figures["logic_registers_uw"] == pytest.approx(2.963)
    assert figures["logic_clock_gates_uw"] == pytest.approx(3.329)
    assert figures["logic_clock_tree_uw"] == pytest.approx(0.008)
    assert figures["logic_other_uw"] == pytest.approx(1.289)


def test_log_without_cell_parts_fails(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.power_figures(power_folder(tmp_path, (CASES / "flow_power.log").read_text()))


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated     12"),
    ("total_uw = 7.589", ""),
    ("internal_uw = 5.686", "internal_uw = 0.5686"),
    ("clock_gates_uw = 3.329", "clock_gates_uw = 0.3329"),
    ("other_uw = 1.289", "other_uw = 1.289\nother_uw = 1.289"),
], ids=["pins without activity", "no total", "parts that do not add up",
        "cell parts that do not add up", "cell part printed twice"])
def test_garbled_power_log_fails(tmp_path, old, new):
    with pytest.raises(flow_report.ReportError):
        flow_report.power_figures(power_folder(tmp_path, changed_log(old, new)))


def test_empty_power_log_fails(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.power_figures(power_folder(tmp_path, ""))
