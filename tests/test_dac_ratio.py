import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from lentriadc import dac_ratio

CASES = Path(__file__).parent / "cases"
IDEAL = list(dac_ratio.IDEAL_WEIGHTS)


def convert(level, up, down):
    """The conversion loop itself, decision by decision, as a reference for the thresholds."""
    code = 0
    for decision in range(1, dac_ratio.BITS + 1):
        bit = 1 if level > 0 else 0
        code = code << 1 | bit
        if decision <= len(up):
            level -= down[decision - 1] if bit else -up[decision - 1]
    return code


def steps_for(weights, unit, common=0.0):
    """Deck lines for elements of these weights, each plate shifted by a common-mode value."""
    lines = []
    for element, weight in zip(dac_ratio.ELEMENTS, weights):
        half = weight * unit / 2
        if element == "cl":
            values = [2 * half + common, common, -2 * half + common, common, 0.0, 0.0]
        else:
            values = [half + common, -half + common, -half + common, half + common, 0.0, 0.0]
        lines.append(f'"step {element} ' + " ".join(f"{value:.9g}" for value in values) + '"')
    return "\n".join(lines) + "\n"


# transitions

def test_ideal_weights_give_ideal_transitions():
    edges = dac_ratio.thresholds(IDEAL, IDEAL)
    assert edges == [float(code - 512) for code in range(1, 1024)]
    errors, _ = dac_ratio.dnl(IDEAL, IDEAL)
    assert max(map(abs, errors)) < 1e-12


def test_thresholds_agree_with_the_conversion_loop():
    draw = random.Random(7)
    up = [weight * (1 + draw.gauss(0, 0.01)) for weight in IDEAL]
    down = [weight * (1 + draw.gauss(0, 0.01)) for weight in IDEAL]
    edges = dac_ratio.thresholds(up, down)
    for code, edge in zip(range(1, 1024), edges):
        assert convert(edge + 1e-9, up, down) == code
        assert convert(edge - 1e-9, up, down) == code - 1


def test_msb_up_and_down_weights_widen_different_codes():
    up = IDEAL.copy()
    up[0] += 0.5
    errors, worst = dac_ratio.dnl(up, IDEAL)
    assert worst == 511
    assert errors[worst - 1] == pytest.approx(1.5 / (1 + 0.5 / 1022) - 1, abs=1e-9)

    down = IDEAL.copy()
    down[0] += 0.5
    errors, worst = dac_ratio.dnl(IDEAL, down)
    assert worst == 512
    assert errors[worst - 1] == pytest.approx(0.499, abs=1e-3)


def test_narrow_code_is_negative():
    up = IDEAL.copy()
    up[0] -= 0.4
    errors, worst = dac_ratio.dnl(up, IDEAL)
    assert worst == 511
    assert errors[worst - 1] == pytest.approx(-0.4, abs=1e-3)


def test_worst_code_found_in_both_orders():
    up, down = IDEAL.copy(), IDEAL.copy()
    up[0] += 0.3
    down[0] -= 0.6
    errors, worst = dac_ratio.dnl(up, down)
    assert worst == 512
    assert errors[worst - 1] == pytest.approx(-0.6, abs=2e-3)
    assert errors[510] == pytest.approx(0.3, abs=2e-3)

    up, down = IDEAL.copy(), IDEAL.copy()
    up[0] += 0.6
    down[0] -= 0.3
    errors, worst = dac_ratio.dnl(up, down)
    assert worst == 511
    assert errors[worst - 1] == pytest.approx(0.6, abs=2e-3)


# weights from the deck's steps

def test_weights_in_lsb_with_common_mode_shift():
    unit = 1.9e-3
    steps = dac_ratio.read_steps(steps_for(IDEAL, unit, common=2e-4))
    found = dac_ratio.weights(steps)
    assert found.lsb == pytest.approx(unit, rel=1e-6)
    assert found.mean == pytest.approx(IDEAL, abs=1e-5)
    assert found.side_p[0] == pytest.approx(128, abs=1e-5)
    assert found.side_n[0] == pytest.approx(128, abs=1e-5)
    assert found.side_p[-1] == pytest.approx(1, abs=1e-5)


def test_one_wide_element_moves_only_its_weight():
    weights = IDEAL.copy()
    weights[2] = 66
    found = dac_ratio.weights(dac_ratio.read_steps(steps_for(weights, 2e-3)))
    scale = 1022 / (2 * sum(weights))
    assert found.mean[2] == pytest.approx(66 * scale, rel=1e-6)
    assert found.mean[0] == pytest.approx(256 * scale, rel=1e-6)


def test_typical_log():
    found = dac_ratio.weights(dac_ratio.read_steps((CASES / "dac_ratio_typical.log").read_text()))
    assert found.lsb == pytest.approx(1.9185e-3, rel=1e-3)
    errors, worst = dac_ratio.dnl(found.up, found.down)
    assert worst == 511
    assert abs(errors[worst - 1]) < 0.01


def test_swapped_direction_fails():
    text = steps_for(IDEAL, 2e-3).replace('"step c5 ', '"step c5 -', 1)
    with pytest.raises(dac_ratio.RatioError):
        dac_ratio.weights(dac_ratio.read_steps(text))


@pytest.mark.parametrize("name", ["truncated", "garbled", "empty", "nan", "duplicate"])
def test_bad_logs_fail(name):
    with pytest.raises(dac_ratio.RatioError):
        dac_ratio.read_steps((CASES / f"dac_ratio_{name}.log").read_text())


def test_missing_log_fails(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "lentriadc.dac_ratio"], env=environment,
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
