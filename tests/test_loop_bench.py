import pytest

from benches import blocks
from benches import loop as bench
from orcdqs import spice

DECK = "* deck\n" + blocks.CHARGE_TOLERANCE + "tran 2p 4.7e-08 uic\n"


def ladder(monkeypatch, tmp_path, stops):
    """Runs of transistor_table whose first `stops` tries collapse; the decks that ran, in order."""
    ran = []

    def table_run(corner, deck, name, end):
        ran.append(deck)
        if len(ran) <= stops:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.9e-09")
            raise spice.SimulationError("stopped")
        return "", {"time": [0.0, end]}

    monkeypatch.setattr(blocks, "table_run", table_run)
    monkeypatch.setattr(bench, "note", lambda text: None)
    return bench.transistor_table({"dir": tmp_path}, DECK, "transistors", 4.7e-8), ran


def test_first_try_is_the_loose_tolerance(monkeypatch, tmp_path):
    _, ran = ladder(monkeypatch, tmp_path, 0)
    assert len(ran) == 1 and "chgtol=1e-16" in ran[0] and "tran 2p " in ran[0]


def test_collapse_tries_a_shorter_step_then_the_tight_tolerance(monkeypatch, tmp_path):
    _, ran = ladder(monkeypatch, tmp_path, 2)
    assert ["chgtol=1e-16" in deck for deck in ran] == [True, True, False]
    assert "tran 1.8p " in ran[1] and "chgtol=1e-17" in ran[2] and "tran 2p " in ran[2]


def test_last_collapse_raises(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        ladder(monkeypatch, tmp_path, 3)


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    def table_run(corner, deck, name, end):
        (tmp_path / f"{name}.log").write_text("Error: no such vector")
        raise spice.SimulationError("stopped")

    monkeypatch.setattr(blocks, "table_run", table_run)
    with pytest.raises(spice.SimulationError):
        bench.transistor_table({"dir": tmp_path}, DECK, "transistors", 4.7e-8)


def test_a_deck_edited_by_its_caller_runs_once(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(blocks, "table_run", lambda corner, deck, name, end: ran.append(deck) or ("", {}))
    edited = DECK.replace(blocks.CHARGE_TOLERANCE, ".option chgtol=1e-16 klu\n")
    bench.transistor_table({"dir": tmp_path}, edited, "power", 1e-8)
    assert ran == [edited]
