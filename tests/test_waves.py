import math
from pathlib import Path

import pytest

from lentriadc import waves

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6
TRACK = 250e-9
VDD = 1.2


def write_record(path, conversions):
    """A wrdata record of whole periods: (code, compclk rising edges, eoc rise) for each.

    The code changes 1 ns before eoc rises, as the output register loads ahead of eoc.
    Instants are counted in picoseconds, so that an edge is never misplaced by rounding.
    """
    names = ["clks", "eoc", "compclk"] + [f"code{bit}" for bit in range(10)]
    picoseconds = 1e-12
    period, track = round(PERIOD / picoseconds), round(TRACK / picoseconds)
    rows = []
    code_before = 0
    for number, (code, edges, eoc_rise) in enumerate(conversions):
        base = number * period
        edges = [round(edge / picoseconds) for edge in edges]
        rise = None if eoc_rise is None else round(eoc_rise / picoseconds)
        instants = {0, track, period - 1000}
        for edge in edges:
            instants |= {edge - 100, edge, edge + 2000}
        if rise is not None:
            instants |= {rise - 1100, rise - 1000, rise - 100, rise}
        for local in sorted(instants):
            clock = VDD if local < track else 0.0
            comparator = VDD if any(edge <= local < edge + 2000 for edge in edges) else 0.0
            end_seen = rise is not None and local >= rise
            loaded = rise is not None and local >= rise - 1000
            current = code if loaded else code_before
            bits = [VDD if current >> bit & 1 else 0.0 for bit in range(10)]
            rows.append([(base + local) * picoseconds, clock, VDD if end_seen else 0.0,
                         comparator] + bits)
        code_before = code
    rows.append([len(conversions) * PERIOD] + rows[-1][1:])
    probes = ["xadc.xcore.compclk" if name == "compclk" else name for name in names]
    lines = ["time " + " ".join(f"v({name})" for name in probes)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ten_edges(first=260e-9, spacing=25e-9, count=10):
    return [first + number * spacing for number in range(count)]


def test_known_conversions(tmp_path):
    record = tmp_path / "waves.txt"
    write_record(record, [(0, [], None), (677, ten_edges(), 600e-9), (1, ten_edges(count=11), 650e-9)])
    columns = waves.read_wrdata(record, ["clks", "eoc", "compclk", "code0", "code9"])
    found = waves.conversions(columns, PERIOD, TRACK, 3, VDD / 2)
    assert [item.code for item in found] == [None, 677, 1]
    assert [item.comparisons for item in found] == [0, 10, 11]
    assert found[1].eoc_margin == pytest.approx(400e-9, abs=0.2e-9)
    assert found[2].eoc_margin == pytest.approx(350e-9, abs=0.2e-9)
    assert found[0].eoc_margin == -math.inf


def test_code_bit_order(tmp_path):
    record = tmp_path / "waves.txt"
    write_record(record, [(512, ten_edges(), 600e-9), (1, ten_edges(), 600e-9)])
    found = waves.conversions(waves.read_wrdata(record), PERIOD, TRACK, 2, VDD / 2)
    assert [item.code for item in found] == [512, 1]


def test_crossing_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert waves.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_value_at_interpolates_and_rejects_outside():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert waves.value_at(time, values, 0.25) == pytest.approx(0.5)
    assert waves.value_at(time, values, 2.0) == pytest.approx(0.0)
    with pytest.raises(waves.WavesError):
        waves.value_at(time, values, 3.5)


def test_record_too_short_for_conversions(tmp_path):
    record = tmp_path / "waves.txt"
    write_record(record, [(5, ten_edges(), 600e-9)])
    with pytest.raises(waves.WavesError, match="after the record"):
        waves.conversions(waves.read_wrdata(record), PERIOD, TRACK, 2, VDD / 2)


def test_missing_file(tmp_path):
    with pytest.raises(waves.WavesError, match="cannot read"):
        waves.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("waves_empty.txt", "empty"),
    ("waves_truncated.txt", "fields"),
    ("waves_garbled.txt", "could not convert"),
    ("waves_nan.txt", "not finite"),
    ("waves_one_row.txt", "fewer than two"),
])
def test_bad_records(name, message):
    with pytest.raises(waves.WavesError, match=message):
        waves.read_wrdata(CASES / name)


def test_duplicate_column():
    with pytest.raises(waves.WavesError, match="share a name"):
        waves.read_wrdata(CASES / "waves_duplicate.txt")


def test_missing_column():
    with pytest.raises(waves.WavesError, match="no column eoc"):
        waves.read_wrdata(CASES / "waves_no_eoc.txt", ["clks", "eoc"])
