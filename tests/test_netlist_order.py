from pathlib import Path

import pytest

from lentriadc import harness, levels

ROOT = Path(__file__).resolve().parent.parent
UNITS = 256


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines]


def instances(lines):
    """(name, cell) of every x line, the subcircuit name being the last word without an equals sign."""
    found = []
    for line in lines:
        if line.lower().startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            found.append((words[0], words[-1]))
    return found


def project_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        name = None
        for line in logical_lines(path.read_text()):
            lower = line.lower()
            if lower.startswith(".subckt"):
                name = line.split()[1]
                subcircuits[name] = []
            elif lower.startswith(".ends"):
                name = None
            elif name:
                subcircuits[name].append(line)
    return {name: instances(body) for name, body in subcircuits.items()}


def leaves(deck_text):
    """Kit devices and kit cells of a deck in the order ngspice flattens it, as (path, cell, parent)."""
    subcircuits = project_subcircuits()
    top = []
    inside = 0
    for line in logical_lines(deck_text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside += 1
        elif lower.startswith(".ends"):
            inside -= 1
        elif not inside:
            top.append(line)
    found = []

    def walk(items, prefix, parent):
        for name, cell in items:
            if cell in subcircuits:
                walk(subcircuits[cell], f"{prefix}{name}.", cell)
            else:
                found.append((prefix + name, cell, parent))

    walk(instances(top), "", None)
    return found


def decks():
    gain = levels.gain_deck(ROOT, [])
    converter = harness.deck("two levels", [0.0, 0.1], str(ROOT))
    named = {"levels gain": gain, "harness": converter}
    for path in sorted((ROOT / "benches").glob("*.sp")):
        named[path.name] = path.read_text()
    return named


HOLDING = [name for name, text in decks().items()
           if any(parent == "dac_unit_array" for _, _, parent in leaves(text))]


def test_the_decks_that_hold_the_arrays_are_found():
    for name in ("levels gain", "harness", "settle.sp", "dac_ratio.sp", "power.sp", "ripple.sp",
                 "bounce.sp"):
        assert name in HOLDING


@pytest.mark.parametrize("name", HOLDING)
def test_the_arrays_are_the_first_mismatch_devices(name):
    """Mismatch is drawn in netlist order, so both arrays' units come before any other kit device."""
    found = leaves(decks()[name])
    units = sum(parent == "dac_unit_array" for _, _, parent in found)
    assert units in (UNITS, 2 * UNITS)
    assert all(cell == "cap_cmim" and parent == "dac_unit_array" for _, cell, parent in found[:units])
