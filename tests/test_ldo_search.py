import pytest

from benches import ldo, ring
from orcdqs import band_search

TAP = {"vlow": 0.30, "vmid": 0.42, "vhigh": 0.55}


def fake_runs(monkeypatch, scale):
    """Runs of the ring whose band b at vreg v goes as scale x 4.6 GHz / (1 + b/8) x (v / 0.42); the names of the
    runs are recorded."""
    names = []

    def run_ring(corner, name, points, period0, vreg0, stretch=1.0):
        names.append(name)
        return {(band, label): (scale * 4.6e9 / (1 + band / 8) * vreg / 0.42, 1e-3) for (band, label), vreg in points.items()}

    monkeypatch.setattr(ldo, "run_ring", run_ring)
    monkeypatch.setattr(ring, "regulator_dc", lambda corner, loads, name: ([vreg for vreg, _ in loads], None))
    return names


def test_search_runs_no_vlow_window_when_the_slowest_band_falls_short(monkeypatch):
    names = fake_runs(monkeypatch, 1.0)
    chosen, vreg, found = ldo.search({}, TAP)
    assert names == ["probe", "bands"]
    assert chosen == {16: 1, 12: 4}
    assert (7, "vlow") not in found and (0, "vhigh") in found
    assert vreg == TAP


def test_search_runs_the_vlow_window_once_when_the_slowest_band_reaches_a_target(monkeypatch):
    names = fake_runs(monkeypatch, 1.4)
    chosen, _, found = ldo.search({}, TAP)
    assert names == ["probe", "bands", "band7_vlow"]
    assert chosen == {16: 5, 12: 7}
    assert found[7, "vlow"][0] == pytest.approx(1.4 * 4.6e9 / 1.875 * 0.30 / 0.42)


def test_search_fails_below_the_slowest_band(monkeypatch):
    fake_runs(monkeypatch, 2.0)
    with pytest.raises(band_search.SearchError):
        ldo.search({}, TAP)
