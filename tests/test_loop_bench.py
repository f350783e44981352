import numpy as np
import pytest

from benches import blocks
from benches import loop as bench
from orcdqs import spice, waves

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


def clock_table(ref_edges, div_edges, stop=20e-9, step=1e-12):
    """Square waves of 0.7 V that rise at the given edges and fall 1 ns later, with vctrl equal to time in ns."""
    time = np.arange(0, stop, step)

    def wave(edges):
        return np.where(np.any([(time >= edge) & (time < edge + 1e-9) for edge in edges], axis=0), 0.7, 0.0)

    return {"time": time, "v(ref)": wave(ref_edges), "v(div)": wave(div_edges), "v(vctrl)": time * 1e9}


def test_cycle_errors_sample_the_compared_reference_edges():
    # the first reference edge has no div edge near it, so it is neither compared nor sampled
    errors, vctrl = bench.cycle_errors(clock_table([1e-9, 5e-9, 9e-9, 13e-9], [5.1e-9, 8.95e-9, 13.2e-9]), 0.7, "v(vctrl)")
    assert errors * 1e12 == pytest.approx([100, -50, 200], abs=1.5)
    assert vctrl == pytest.approx([5, 9, 13], abs=2e-3)


def test_cycle_errors_without_div_edges_fail():
    with pytest.raises(waves.WaveError):
        bench.cycle_errors(clock_table([1e-9, 5e-9, 9e-9], []), 0.7, "v(vctrl)")


def test_cycle_errors_of_a_missing_column_fail():
    with pytest.raises(KeyError):
        bench.cycle_errors(clock_table([1e-9, 5e-9, 9e-9], [5.1e-9, 9.1e-9]), 0.7, "v(vreg)")
