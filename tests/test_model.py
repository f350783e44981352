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


# RELOCK POINT
def relock_point_run(monkeypatch, tmp_path, capsys):
    """main at ff and 105 C on stand-in blocks: band b runs at 4.2 GHz x 0.9^b at vmid, in proportion to vctrl. The
    loop figures stand in too, the bandwidth (n + 2 band) MHz and the peaking 0.1 band + 0.01 n dB, so that the
    extremes fall at other N than the relock's. The printed figures, and the (n, band) pairs that were modelled."""
    points = model.VCTRL_POINTS
    curves = {band: model.loop.TuningCurve(points, 4.2e9 * 0.9 ** band * points / model.VMID)
              for band in range(model.BANDS)}
    frequencies = {band: 4.2e9 * 0.9 ** band * points / model.VMID for band in range(model.BANDS)}
    sweep = {n: (np.linspace(0.30, 0.55, 26), np.full(26, 0.4e-6 * n)) for n in model.N_VALUES}
    taps = {"vlow": 0.30, "vmid": model.VMID, "vhigh": 0.55}
    corner = {"name": "ff", "process": "ff", "vdd": 0.735, "temp": 105.0, "dir": tmp_path}
    counts = {"HOLD_CLOSE_CYCLES": 2, "REG_START_CYCLES": 6, "LOCK_CYCLES": 8, "WINDOW_SYNC_CYCLES": 2}
    modelled = []

    def figures(parameters):
        band = next(band for band in frequencies if tuple(frequencies[band]) == parameters.tuning_frequency)
        modelled.append((parameters.n, band))
        return 1e6 * (parameters.n + 2 * band), 0.1 * band + 0.01 * parameters.n

    def unused(*args, **kwargs):
        raise AssertionError("the relock point runs no divider deck of its own")

    relocked = model.model_figures.Relock(hold=8e-9, start=24e-9, release=4e-9, settle=40e-9, lock_count=32e-9,
                                          synchroniser=8e-9, vc1=0.4, vctrl=0.4, first_error=5e-12, locked=True)
    monkeypatch.setattr(model.spice, "corner", lambda: corner)
    monkeypatch.setattr(model.rtl, "parameters", lambda: counts)
    monkeypatch.setattr(model, "filter_values", lambda corner: (5e3, 80e-12, 2e-12))
    monkeypatch.setattr(model, "first_period", lambda corner: (1 / 3.5e9, 1e-3))
    monkeypatch.setattr(model, "pump_and_taps", lambda corner, ns, name: (sweep, sweep, taps))
    monkeypatch.setattr(model, "start_tuning", lambda corner, pool, period, current: (points, []))
    monkeypatch.setattr(model, "finish_tuning", lambda corner, pool, levels, runs: (
        {band: points for band in curves}, frequencies, {band: np.full(5, 1e-3) for band in curves}, curves))
    monkeypatch.setattr(model, "divider_delay", unused)
    monkeypatch.setattr(model.blocks, "reset_overlap", lambda corner, n, band, name: (80e-12, -50e-18, -8e-12))
    monkeypatch.setattr(model, "wake", lambda corner, band, vlock, name: (2e-9, 3.5e9, np.array([2e-9, 2.29e-9])))
    monkeypatch.setattr(model, "standby_currents", lambda corner, n, vlock, name: (1e-12, 2e-12))
    monkeypatch.setattr(model, "window_threshold", lambda corner, band, vreg: 30e-12)
    monkeypatch.setattr(model.blocks, "regulator_pole", lambda corner, vctrl, load, name: 800e6)
    monkeypatch.setattr(model, "restart", lambda corner, n, band, counts, clocks, frequency, name: (1e-12, 65e-12, 0.0))
    monkeypatch.setattr(model.model_figures, "loop_figures", figures)
    monkeypatch.setattr(model.model_figures, "relock", lambda *args, **kwargs: relocked)
    monkeypatch.setattr(model.model_figures, "droop_limit", lambda *args, **kwargs: 10e-3)
    model.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed, modelled


def test_the_relock_point_reads_bandwidth_and_peaking_over_every_n_beside_relock(monkeypatch, tmp_path, capsys):
    printed, modelled = relock_point_run(monkeypatch, tmp_path, capsys)
    assert {n for n, _ in modelled} == set(model.N_VALUES)
    bandwidths = {key: key[0] + 2 * key[1] for key in modelled}
    assert printed["bandwidth_min_mhz"] == pytest.approx(min(bandwidths.values()))
    assert printed["bandwidth_max_mhz"] == pytest.approx(max(bandwidths.values()))
    assert min(bandwidths, key=bandwidths.get)[0] != max(bandwidths, key=bandwidths.get)[0]
    assert printed["peaking_max_db"] == pytest.approx(max(0.1 * band + 0.01 * n for n, band in modelled))
    for n, band in modelled:
        assert printed[f"bandwidth_mhz_n{n}_b{band}"] == pytest.approx(bandwidths[n, band])
    # the restart run's divider delay, and relock beside the bandwidth
    assert printed["div_delay_ps"] == pytest.approx(65)
    assert printed["relock_ns"] == pytest.approx(116) and printed["relock_locked"] == 1
