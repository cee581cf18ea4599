import re
from pathlib import Path

from lentriadc import model

ROOT = Path(__file__).resolve().parent.parent


def drivers_on_track_select():
    """Elements of each side whose driver's vcm gate takes its level from track_select."""
    found = {"p": set(), "n": set()}
    for line in (ROOT / "spice" / "dac_drive.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("xdriver") or words[-2] != "dac_driver":
            continue
        bottom, vcm_gate = words[1], words[7]
        match = re.fullmatch(r"(c[0-7l])_([pn])", bottom)
        assert match, line
        element, side = match.groups()
        if vcm_gate == f"c3source_{side}":
            found[side].add(element)
        else:
            assert vcm_gate == "vcm", line
    return found


def test_model_tracks_what_the_drivers_track():
    found = drivers_on_track_select()
    assert found["p"] == found["n"] == set(model.TRACKED)
