import concurrent.futures

import numpy as np
import pytest

from benches import lock_window
from orcdqs import window_figures

PS = 1e-12
CORNER = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


def in_ps(errors):
    return [round(error / PS) for error in errors]


# SEARCH
def test_candidates_test_the_guess_and_a_step_either_side():
    assert in_ps(lock_window.candidates([], 31.4 * PS)) == [30, 31, 32]
    assert in_ps(lock_window.candidates([], 2 * PS)) == [10, 11, 12]


def test_candidates_widen_toward_the_side_that_missed():
    assert in_ps(lock_window.candidates([(31 * PS, 1), (32 * PS, 1)], 31 * PS)) == [33, 34, 35, 36]
    assert in_ps(lock_window.candidates([(31 * PS, 0), (32 * PS, 0)], 31 * PS)) == [27, 28, 29, 30]


def test_candidates_fill_the_bracket_and_stop_once_resolved():
    assert in_ps(lock_window.candidates([(30 * PS, 1), (35 * PS, 0)], None)) == [31, 32, 33, 34]
    assert lock_window.candidates([(33 * PS, 1), (34.1 * PS, 0)], None) == []


def test_candidates_stay_within_the_sweep():
    assert in_ps(lock_window.candidates([(11 * PS, 0)], None)) == [10]
    assert in_ps(lock_window.candidates([(58 * PS, 1)], None)) == [59, 60]


@pytest.mark.parametrize("found", [[(30 * PS, 0), (35 * PS, 1)], [(10 * PS, 0)], [(60 * PS, 1)]])
def test_candidates_refuse_a_window_that_cannot_be_resolved(found):
    with pytest.raises(window_figures.FigureError):
        lock_window.candidates(found, None)


def test_order_alternates_signs_after_a_zero_error():
    assert in_ps(lock_window.order([30 * PS, 31 * PS], [40 * PS])) == [0, 30, -40, 31]


def test_order_puts_a_zero_error_between_two_of_one_sign():
    assert in_ps(lock_window.order([], [40 * PS, 41 * PS])) == [0, -40, 0, -41]
    assert in_ps(lock_window.order([30 * PS, 31 * PS, 32 * PS], [40 * PS])) == [0, 30, -40, 31, 0, 32]


# FIRST GUESS AND WALKS
def test_first_guess_follows_the_stage_delay():
    at_4g, at_3g = lock_window.first_guess(4e9), lock_window.first_guess(3e9)
    assert set(at_4g) == {"up", "dn"}
    assert at_4g["up"] == at_4g["dn"] == pytest.approx(28.0 * PS, abs=0.1 * PS)
    assert at_3g["up"] == pytest.approx(38.5 * PS, abs=0.1 * PS)


def test_walks_run_each_frequency_band_after_band_longest_first():
    points = {(band, 3e9): 0.3 + 0.02 * band for band in range(8)}
    points.update({(band, 4e9): 0.4 + 0.02 * band for band in range(3)})
    runs = lock_window.walks(points)
    assert [[key for key, _ in run] for run in runs] == [[(band, 3e9) for band in range(8)],
                                                         [(band, 4e9) for band in range(3)]]
    assert runs[0][1][1] == pytest.approx(0.32)
    assert lock_window.walks({(2, 4e9): 0.5}) == [[((2, 4e9), 0.5)]]


def test_walk_starts_from_the_fit_then_guesses_from_the_band_before(monkeypatch):
    calls = []

    def fake_resolve(corner, band, vreg, name, guess):
        calls.append((band, guess["up"] / PS))
        return {"up": (40 - band) * PS, "dn": (39 - band) * PS}

    monkeypatch.setattr(lock_window, "resolve", fake_resolve)
    found = lock_window.walk(CORNER, [((0, 3e9), 0.33), ((1, 3e9), 0.35), ((2, 3e9), 0.37)])
    assert calls == [(0, pytest.approx(38.5, abs=0.1)), (1, pytest.approx(40)), (2, pytest.approx(39))]
    assert found[2, 3e9]["dn"] == pytest.approx(37 * PS)


def test_moved_guess_follows_the_fit_slope_in_either_direction():
    at_4g = lock_window.moved_guess((3e9, {"up": 38 * PS, "dn": 37 * PS}), 4e9)
    assert at_4g["up"] == pytest.approx(27.5 * PS, abs=0.01 * PS)
    assert at_4g["dn"] == pytest.approx(26.5 * PS, abs=0.01 * PS)
    at_3g = lock_window.moved_guess((4e9, {"up": 27 * PS, "dn": 26 * PS}), 3e9)
    assert at_3g["up"] == pytest.approx(37.5 * PS, abs=0.01 * PS)


def test_walk_hands_its_first_result_to_a_lead_and_starts_from_its_start(monkeypatch):
    calls = []

    def fake_resolve(corner, band, vreg, name, guess):
        calls.append((band, guess["up"] / PS))
        return {"up": (30 - band) * PS, "dn": (29 - band) * PS}

    monkeypatch.setattr(lock_window, "resolve", fake_resolve)
    lead = concurrent.futures.Future()
    lock_window.walk(CORNER, [((0, 4e9), 0.4), ((1, 4e9), 0.42)], lambda target: {"up": 33 * PS, "dn": 32 * PS}, lead)
    assert calls == [(0, pytest.approx(33)), (1, pytest.approx(30))]
    frequency, found = lead.result(timeout=0)
    assert frequency == 4e9 and found["dn"] == pytest.approx(29 * PS)


def test_walk_passes_its_error_to_the_lead(monkeypatch):
    def failing_resolve(corner, band, vreg, name, guess):
        raise window_figures.FigureError("no threshold")

    monkeypatch.setattr(lock_window, "resolve", failing_resolve)
    lead = concurrent.futures.Future()
    with pytest.raises(window_figures.FigureError):
        lock_window.walk(CORNER, [((0, 3e9), 0.33)], lead=lead)
    with pytest.raises(window_figures.FigureError):
        lead.result(timeout=0)


# RING TUNING
def ring_frequency(band, vreg):
    """A band's frequency: band 0's curve, 1.13 times slower a band step, a little flatter with the band."""
    return 2.1e9 * np.exp(6.3 * (vreg - 0.30) - 6.0 * (vreg - 0.30) ** 2) / (1 + 0.13 * band) * (1 - 0.05 * band * (vreg - 0.3))


def test_tuning_runs_each_band_near_each_target_and_inverts_its_curve(monkeypatch):
    levels = [0.30, 0.41, 0.43, 0.55]
    monkeypatch.setattr(lock_window.ring, "probe", lambda corner: {level: (ring_frequency(0, level), 1e-3)
                                                                   for level in levels})
    runs = []

    def fake_run_parts(pool, corner, parts, vreg):
        windows = [window for windows_of, _ in parts.values() for window in windows_of(1.0)]
        runs.append(windows)
        assert all(vreg[band, level] == level for band, level, *_ in windows)
        return {(band, level): (ring_frequency(band, level), 1e-3, 1e-3) for band, level, *_ in windows}

    monkeypatch.setattr(lock_window.ring, "run_parts", fake_run_parts)
    vregs, points = lock_window.tuning(None, CORNER)
    grid = np.linspace(0.30, 0.55, 25001)
    for band in range(8):
        for target in lock_window.TARGETS:
            curve = ring_frequency(band, grid)
            if curve[-1] < target:
                assert vregs[band, target] is None
            else:
                assert vregs[band, target] == pytest.approx(np.interp(target, curve, grid), abs=3e-4)
                assert min(abs(vreg - vregs[band, target]) for vreg, _ in points[band]) < 0.03
    assert vregs[7, 4e9] is None and vregs[0, 4e9] is not None
    # a target out of reach runs at the end of the window
    assert [vreg for vreg, _ in points[7]] == [pytest.approx(0.4912, abs=0.02), 0.55]
    assert len(runs) == 1 and len(runs[0]) == sum(len(found) for found in points.values())


# DECK AND SWEEP


def test_deck_drives_the_window_from_the_reference_buffer_and_the_pfd_loaded_as_the_top():
    deck = lock_window.window_deck(CORNER, 5, 0.45, [0.0, 30 * PS], -10 * PS, 2e-9, "run")
    for line in ("xrefbuf ref_in ref vdd 0 refbuf", "xpfd ref div pump_on up upb dn dnb vdd 0 pfd",
                 "xcp up upb dn dnb vdd iref vctrl vdd 0 cp",
                 "xwindow up dn band0 band1 band2 vreg in_window vdd 0 lock_window",
                 "xwindow_upb upb band0 band1 band2 vreg vdd 0 window_load",
                 "xwindow_dnb dnb band0 band1 band2 vreg vdd 0 window_load",
                 "vband0 band0 0 {vdd}", "vband1 band1 0 {0}", "vband2 band2 0 {vdd}"):
        assert line in deck
    assert "cw_up up 0 {0.15f*wire_scale}" in deck and "cw_dnb dnb 0 {0.15f*wire_scale}" in deck


def source_edges(deck, name):
    text = next(line for line in deck.splitlines() if line.startswith(name)).split("pwl(")[1].rstrip(")").split()
    points = [(float(time.rstrip("p")) * PS, float(value)) for time, value in zip(text[::2], text[1::2])]
    return [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after > 0]


def test_deck_places_div_by_the_error_less_the_input_skew_in_either_sign():
    deck = lock_window.window_deck(CORNER, 0, 0.4, [30 * PS, -20 * PS], -10 * PS, 2e-9, "run")
    first, second = lock_window.FIRST, lock_window.FIRST + lock_window.SPACING
    assert source_edges(deck, "vref") == pytest.approx([first, second + 20 * PS])
    assert source_edges(deck, "vdiv") == pytest.approx([first + 40 * PS, second + 10 * PS])


def table(errors, inside, vdd=0.7, missing=None, level=None):
    """A sampled run: ref and div rising at the comparisons' edges, up and dn with them, in_window as given."""
    time = np.arange(0.0, lock_window.stop_time(len(errors)), 0.5 * PS)
    columns = {net: np.zeros_like(time) for net in ("v(ref)", "v(div)", "v(up)", "v(dn)", "v(in_window)")}
    for index, (error, flag) in enumerate(zip(errors, inside)):
        start = lock_window.FIRST + lock_window.SPACING * index
        ref, div = start + max(0.0, -error), start + max(0.0, error)
        for net, edge in (("v(ref)", ref), ("v(div)", div), ("v(up)", ref + 20 * PS), ("v(dn)", div + 20 * PS)):
            if net == missing and index == 1:
                continue
            high = (time > edge) & (time < start + lock_window.SPACING / 2 + 60 * PS)
            columns[net][high] = vdd
        settled = time > start + 0.3e-9
        columns["v(in_window)"][settled] = vdd * flag if level is None or index != 1 else level
    return {"time": time, **columns}


def fake_simulate(found):
    return lambda corner, band, vreg, errors, skew, name: found


def test_sweep_reads_each_comparison_with_its_sign(monkeypatch):
    errors, inside = [0.0, 31 * PS, -25 * PS], [1, 0, 1]
    monkeypatch.setattr(lock_window, "simulate", fake_simulate(table(errors, inside)))
    monkeypatch.setattr(lock_window, "input_skew", lambda corner: 0.0)
    results = lock_window.sweep(CORNER, 0, 0.4, errors, "run")
    assert [flag for _, flag in results] == inside
    assert [error / PS for error, _ in results] == pytest.approx([0.0, 31.0, -25.0], abs=0.6)


@pytest.mark.parametrize("garble", [{"missing": "v(up)"}, {"missing": "v(div)"}, {"level": 0.35}])
def test_sweep_refuses_a_missing_edge_or_an_unsettled_in_window(monkeypatch, garble):
    errors, inside = [0.0, 31 * PS, -25 * PS], [1, 0, 1]
    monkeypatch.setattr(lock_window, "simulate", fake_simulate(table(errors, inside, **garble)))
    monkeypatch.setattr(lock_window, "input_skew", lambda corner: 0.0)
    with pytest.raises(window_figures.FigureError):
        lock_window.sweep(CORNER, 0, 0.4, errors, "run")


def test_sweep_refuses_an_error_that_missed_its_setting(monkeypatch):
    monkeypatch.setattr(lock_window, "simulate", fake_simulate(table([0.0, 33 * PS], [1, 0])))
    monkeypatch.setattr(lock_window, "input_skew", lambda corner: 0.0)
    with pytest.raises(window_figures.FigureError, match="set"):
        lock_window.sweep(CORNER, 0, 0.4, [0.0, 31 * PS], "run")
