import pytest

from benches import blocks

GHZ = 1e9
BANDS = [4.0, 3.6, 3.2, 2.9, 2.6, 2.4, 2.2, 2.1]   # falling with the band code, as the ring's band capacitors add


@pytest.fixture
def ring(monkeypatch):
    ran = []

    def fake(corner, band, vreg, name, step="2p"):
        assert vreg == blocks.VMID
        ran.append(band)
        return BANDS[band] * GHZ, 1e-3

    monkeypatch.setattr(blocks, "ring_on_supply", fake)
    return ran


@pytest.mark.parametrize("workers", [1, 3])
@pytest.mark.parametrize("target, band", [(3.5, 1), (3.35, 2), (3.0, 3), (2.13, 7), (2.58, 4), (3.8, 0), (3.85, 0)])
def test_band_search_takes_the_nearest_band(ring, target, band, workers):
    chosen, runs = blocks.choose_band({}, target * GHZ, "2p", workers)
    assert chosen == band
    assert len(ring) <= 5 and len(set(ring)) == len(ring)
    assert set(runs) == set(ring)


@pytest.mark.parametrize("target", [3.5, 3.0, 2.5, 2.15, 1.0, 5.0])
def test_band_search_on_three_workers_starts_across_the_bands(ring, target):
    blocks.choose_band({}, target * GHZ, "2p", 3)
    assert sorted(ring[:3]) == [2, 4, 6]
    assert len(ring) <= 5


def test_band_search_at_the_ends(ring):
    assert blocks.choose_band({}, 5.0 * GHZ, "2p")[0] == 0
    assert blocks.choose_band({}, 1.0 * GHZ, "2p")[0] == 7


def test_band_search_takes_the_nearer_neighbour_in_either_order(monkeypatch):
    # 3.3 GHz lies between the same two values in both tables, nearer the faster band in one and the slower in the other
    for table, band in (([4.0, 3.35, 3.2, 2.9, 2.6, 2.4, 2.2, 2.1], 1), ([4.0, 3.6, 3.45, 3.25, 2.6, 2.4, 2.2, 2.1], 3)):
        monkeypatch.setattr(blocks, "ring_on_supply", lambda corner, b, vreg, name, step="2p", t=table: (t[b] * GHZ, 1e-3))
        assert blocks.choose_band({}, 3.3 * GHZ, "2p")[0] == band


def test_band_search_passes_a_failed_run_on(monkeypatch):
    def broken(corner, band, vreg, name, step="2p"):
        raise blocks.spice.SimulationError("ring: timestep too small")

    monkeypatch.setattr(blocks, "ring_on_supply", broken)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.choose_band({}, 3.5 * GHZ, "2p")



def test_head_drops_the_tight_charge_tolerance_only_for_short_steps():
    corner = {"header": "h.spice", "netlist": "n.spice"}
    short = blocks.head(corner, "short", ("ring.sp",), short_steps=True)
    other = blocks.head(corner, "operating point")
    assert "chgtol" not in short and ".option klu" in short and "ring.sp" in short
    assert "chgtol=1e-17" in other and "klu" in other


LOG = "Doing analysis at TEMP = 25\nv(vlow) = 3.0033e-01\nv(vmid) = 4.2023e-01\nv(vhigh) = 5.5013e-01\n"


def test_printed_taps_reads_each_tap():
    assert blocks.printed_taps(LOG, "taps") == {"vlow": 0.30033, "vmid": 0.42023, "vhigh": 0.55013}


@pytest.mark.parametrize("log", [LOG.replace("v(vmid) = 4.2023e-01\n", ""), LOG + "v(vhigh) = 5.5e-01\n",
                                 LOG.replace("4.2023e-01", "4.2023e-01 V"), ""])
def test_printed_taps_refuses_a_missing_doubled_or_garbled_tap(log):
    with pytest.raises(blocks.spice.SimulationError):
        blocks.printed_taps(log, "taps")
