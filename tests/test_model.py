import numpy as np
import pytest

from benches import model, ring


def test_tuning_pairs_run_down_from_the_highest_point_and_change_one_thing_at_a_time():
    pairs = model.tuning_pairs([0, 2, 4], 3)
    assert pairs == [(4, 2), (2, 2), (0, 2), (0, 1), (2, 1), (4, 1), (4, 0), (2, 0), (0, 0)]
    for (band, point), (next_band, next_point) in zip(pairs, pairs[1:]):
        assert (band == next_band) != (point == next_point)


def test_tuning_run_returns_each_band_by_point(monkeypatch):
    levels = np.array([0.29, 0.35, 0.41, 0.47, 0.54])
    seen = {}

    def run_part(corner, name, windows_of, vreg):
        windows = windows_of(1.0)
        seen["windows"], seen["vreg"] = windows, vreg
        # frequency rises with vreg and falls with the band; current rises with vreg
        return {(band, point): (1e9 * (1 + point) / (1 + band), 1e-4 * (1 + point), 0.0) for band, point in vreg}

    monkeypatch.setattr(ring, "run_part", run_part)
    found = model.tuning_run({}, [1, 3], levels, 200e-12, "tuning")
    assert set(found) == {1, 3}
    assert np.allclose(found[3][0], [0.25e9, 0.5e9, 0.75e9, 1e9, 1.25e9])
    assert np.allclose(found[1][1], [1e-4, 2e-4, 3e-4, 4e-4, 5e-4])
    assert seen["vreg"][3, 4] == pytest.approx(0.54) and seen["vreg"][1, 0] == pytest.approx(0.29)
    # the slowest window, band 3 at the lowest point, is guessed longest
    lengths = {(band, level): stop - measure for band, level, _, measure, stop in seen["windows"]}
    assert max(lengths, key=lengths.get) == (3, 0)
    assert lengths[3, 0] > 2 * lengths[1, 4]


@pytest.mark.parametrize("up, dn", [(32e-12, 31e-12), (31e-12, 32e-12)])
def test_window_threshold_is_the_narrower_sign_from_the_relock_guess(monkeypatch, up, dn):
    asked = {}

    def resolve(corner, band, vreg, name, guess, coarse=False):
        asked.update(guess=guess, band=band, vreg=vreg)
        return {"up": up, "dn": dn}

    monkeypatch.setattr(model.lock_window, "resolve", resolve)
    assert model.window_threshold({}, 7, 0.41) == pytest.approx(31e-12)
    assert asked["guess"] == {"up": model.THRESHOLD_GUESS, "dn": model.THRESHOLD_GUESS}
    assert (asked["band"], asked["vreg"]) == (7, 0.41)


CORNER = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7, "dir": "."}


def clock_table(stop, period, delay=None, every=14, first=0.3e-9, step=1e-12):
    """clk0 from first, ref low, and div rising delay after every `every`-th clk0 edge (none if delay is None)."""
    time = np.arange(0.0, stop + step / 2, step)
    clock = np.where((time >= first) & (((time - first) / period) % 1 < 0.5), 0.7, 0.0)
    divided = np.zeros_like(time)
    if delay is not None:
        divided = np.where((time >= first + delay) & (((time - first - delay) / (every * period)) % 1 < 0.5), 0.7, 0.0)
    return {"time": time, "v(clk0)": clock, "v(div)": divided, "v(ref)": np.zeros_like(time)}


@pytest.mark.parametrize("delay", [60e-12, 95e-12])
def test_divider_delay_at_the_first_edge_after_the_release_with_the_pfd_loads(monkeypatch, delay):
    seen = {}

    def run(corner, deck, name, end):
        seen["deck"] = deck
        return "", clock_table(end, 1 / 3.5e9, delay)

    monkeypatch.setattr(model.blocks, "table_run", run)
    assert model.divider_delay(CORNER, 14, 3.5e9, "divider") == pytest.approx(delay, abs=1.5e-12)
    assert model.blocks.WINDOW_FILE in seen["deck"] and model.blocks.pfd_loads(14, 0) in seen["deck"]
    assert "xpfd ref div pump_on up upb dn dnb vdd 0 pfd" in seen["deck"] and "Vpumpon pump_on 0 0" in seen["deck"]


def test_restart_deck_carries_the_pfd_loads_and_fails_without_a_div_edge(monkeypatch):
    seen = {}

    def run(corner, deck, name, end):
        seen["deck"] = deck
        return "", clock_table(end, 1 / 3.5e9, first=0.0)

    monkeypatch.setattr(model.blocks, "table_run", run)
    with pytest.raises(model.spice.SimulationError, match="no edge after its release"):
        model.restart(CORNER, 14, 6, {"REG_START_CYCLES": 6}, np.array([2.0e-9, 2.2857e-9]), 3.5e9, "restart")
    assert model.blocks.pfd_loads(14, 6) in seen["deck"]
    assert "xpfd ref div pump_on up upb dn dnb vdd 0 pfd" in seen["deck"]
