from pathlib import Path

import pytest

from lentriadc import run


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_key_ignores_comments_and_follows_includes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write(first, "cells.spice", "* the cells of bench model\n.subckt a x\nr1 x 0 1\n.ends\n")
    write(second, "cells.spice", "* the cells of bench dac_ratio\n.subckt a x\nr1 x 0 1\n.ends\n")
    deck = "title\n.include cells.spice\nx1 n a\n.end\n"
    assert run.deck_key(deck, first) == run.deck_key(deck, second)

    write(second, "cells.spice", "* the cells of bench dac_ratio\n.subckt a x\nr1 x 0 2\n.ends\n")
    assert run.deck_key(deck, first) != run.deck_key(deck, second)


def test_missing_include_fails(tmp_path):
    with pytest.raises(run.SimulationError):
        run.deck_key("title\n.include nothing.spice\n.end\n", tmp_path)


def test_second_run_takes_the_first_log(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "SHARED_RUNS", tmp_path / "store")
    calls = []

    def fake(deck, log):
        calls.append(deck)
        log.write_text("value = 1\n")
        return log.read_text()

    monkeypatch.setattr(run, "run_deck", fake)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    deck = "title\nr1 a 0 1\n.end\n"
    assert run.ngspice(deck, first, "dac", shared=True) == "value = 1\n"
    assert run.ngspice(deck, second, "dac", shared=True) == "value = 1\n"
    assert len(calls) == 1
    assert str(first.resolve()) in (second / "dac.shared").read_text()

    run.ngspice("title\nr1 a 0 2\n.end\n", second, "other", shared=True)
    assert len(calls) == 2
