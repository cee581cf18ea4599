import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([punf]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            model = [word for word in words if "=" not in word][-1]
            return model, dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"{name} not in {path}")


def kit_fingers(width):
    return 2 * math.ceil(width / 8e-6 - 1e-3) - 1


def kit_area(width):
    count = kit_fingers(width)
    return width / count * (0.34e-6 + (count - 1) / 2 * 0.38e-6)


def kit_perimeter(width):
    count = kit_fingers(width)
    return 2 * (width / count * ((count - 1) / 2 + 1) + 0.34e-6 + (count - 1) / 2 * 0.38e-6)


@pytest.mark.parametrize("stand_in", ["xmainp", "xmainn", "xcrossp", "xcrossn"])
def test_sampler_stand_ins_keep_the_block_devices(stand_in):
    block = device(ROOT / "spice" / "sampler.spice", stand_in[:-1])
    assert device(ROOT / "benches" / "dac_ratio.sp", stand_in) == block


@pytest.mark.parametrize("name", ["inn", "inp", "cmn", "cmp"])
def test_track_select_stand_ins_keep_the_block_devices(name):
    text = (ROOT / "spice" / "track_select.spice").read_text()
    width = value(re.search(rf"\.param w_{name}=(\S+)", text).group(1))
    block_model, _ = device(ROOT / "spice" / "track_select.spice", f"x{name}")
    for side in "pn":
        model, found = device(ROOT / "benches" / "dac_ratio.sp", f"x{name}{side}")
        assert model == block_model
        assert value(found["w"]) == pytest.approx(width)
        assert found["l"] == "0.13u"
        assert int(found["ng"]) == kit_fingers(width)
        for key in ("ad", "as"):
            assert value(found[key]) == pytest.approx(kit_area(width), rel=1e-6)
        for key in ("pd", "ps"):
            assert value(found[key]) == pytest.approx(kit_perimeter(width), rel=1e-6)
