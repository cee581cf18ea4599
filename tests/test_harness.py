import importlib.util
from pathlib import Path

import pytest

from lentriadc import harness

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generated_benches_are_current():
    benches = generator()
    for name in ("ripple", "bounce", "power"):
        assert (ROOT / "benches" / f"{name}.sp").read_text() == getattr(benches, name)()


def test_one_transient_with_the_quiet_step():
    text = harness.deck("two levels", [0.0, 0.1], "/root")
    transients = [line for line in text.splitlines() if line.startswith(".tran")]
    assert transients == [".tran 1n 2e-06 0 5e-09"]


def test_pacing_runs_only_while_converting():
    text = harness.deck("two levels", [0.0, 0.1], "/root")
    window = [line for line in text.splitlines() if line.startswith("bconverting ")]
    assert len(window) == 1
    assert "v(clks)" in window[0] and "v(eoc)" in window[0]
    sines = [line for line in text.splitlines() if line.startswith("bpace")]
    assert len(sines) == 3
    assert all(line.split("=", 1)[1].strip().startswith("v(converting) *") for line in sines)


def reset_line(text):
    return [line for line in text.splitlines() if line.startswith("vreset ")]


def test_reset_pulse_follows_power_up():
    text = harness.deck("a reset pulse", [0.0, 0.1, 0.2], "/root", resets=[(2.345e-6, 2.365e-6)])
    assert reset_line(text) == [
        "vreset reset_source 0 PWL(0 0 2e-08 {vdd} 100n {vdd} 100.1n 0 "
        "2.345e-06 0 2.3451e-06 {vdd} 2.365e-06 {vdd} 2.3651e-06 0)"
    ]


def test_no_pulse_keeps_the_power_up_reset():
    text = harness.deck("two levels", [0.0, 0.1], "/root")
    assert reset_line(text) == ["vreset reset_source 0 PWL(0 0 2e-08 {vdd} 100n {vdd} 100.1n 0)"]


@pytest.mark.parametrize("pulses", [[(50e-9, 70e-9)], [(2e-6, 1.9e-6)], [(1e-6, 1.1e-6), (1.05e-6, 1.2e-6)]],
                         ids=["inside the power-up reset", "backwards", "overlapping"])
def test_misplaced_reset_pulse_fails(pulses):
    with pytest.raises(ValueError):
        harness.reset_source(pulses)
