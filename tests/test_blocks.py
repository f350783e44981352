import numpy as np
import pytest

from benches import blocks
from orcdqs import spice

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


def lines_of(deck):
    return [line.split() for line in deck.splitlines() if line and not line.startswith("*")]


def test_pfd_loads_hang_the_tops_loads_on_every_output():
    lines = lines_of(blocks.pfd_loads(14, 5, enable="cp_en"))
    by_name = {line[0].lower(): line for line in lines}
    assert by_name["xcp"] == ["xcp", "up", "upb", "dn", "dnb", "cp_en", "iref", "vctrl", "vdd", "0", "cp"]
    assert by_name["xbias"][1] == "cp_en" and by_name["xbias"][7] == "iref" and by_name["xbias"][-1] == "bias"
    assert by_name["vvctrl"][-1] == str(blocks.VMID)
    for net in ("up", "upb", "dn", "dnb"):
        assert by_name[f"xwindow_{net}"][1] == net and by_name[f"xwindow_{net}"][-1] == "window_load"
    for net in ("ref", "div", "up", "upb", "dn", "dnb", "iref"):
        assert by_name[f"cw_{net}"][1:3] == [net, "0"] and "wire_scale" in by_name[f"cw_{net}"][3]
    # N = 14 is 01110 and band 5 is 101
    assert [by_name[f"vicode{bit}"][-1] for bit in range(5)] == ["{0}", "{vdd}", "{vdd}", "{vdd}", "{0}"]
    assert [by_name[f"vband{bit}"][-1] for bit in range(3)] == ["{vdd}", "{0}", "{vdd}"]
    assert len(by_name) == len(lines)


CORNER = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7, "dir": "."}


def divided_clock(stop, period, delay, every, first=0.3e-9, step=1e-12):
    """clk0 and a div that rises delay after every `every`-th clk0 edge, with its falls halfway between."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = (time - first) / period
    clock = np.where((time >= first) & (phase % 1 < 0.5), 0.7, 0.0)
    divided_phase = (time - first - delay) / (every * period)
    divided = np.where((time >= first + delay) & (divided_phase % 1 < 0.5), 0.7, 0.0)
    return {"time": time, "v(clk0)": clock, "v(div)": divided}


def test_divider_delay_is_the_mean_from_clk0_and_its_deck_carries_the_pfd_loads(monkeypatch):
    seen = {}

    def run(corner, deck, name, end):
        seen["deck"], seen["end"] = deck, end
        return "", divided_clock(end, 1 / 3.5e9, 70e-12, 14)

    monkeypatch.setattr(blocks, "table_run", run)
    assert blocks.divider_delay(CORNER, 14, 2, 3.5e9, "divider") == pytest.approx(70e-12, abs=1.5e-12)
    assert blocks.WINDOW_FILE in seen["deck"] and blocks.pfd_loads(14, 2) in seen["deck"]
    assert "xpfd ref div en up upb dn dnb vdd 0 pfd" in seen["deck"]


def test_divider_delay_without_div_edges_fails(monkeypatch):
    def run(corner, deck, name, end):
        table = divided_clock(end, 1 / 3.5e9, 70e-12, 14)
        return "", table | {"v(div)": np.zeros_like(table["time"])}

    monkeypatch.setattr(blocks, "table_run", run)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.divider_delay(CORNER, 14, 2, 3.5e9, "divider")


# SOLVER FALLBACK
def solver_runs(monkeypatch, tmp_path, failures, message="DC solution failed -", option=blocks.CHARGE_TOLERANCE):
    """run_any_solver over a deck whose first `failures` runs stop with message in their log; the decks and names run."""
    ran = []

    def run(deck, folder, name, end=None):
        ran.append((deck, name))
        if len(ran) <= failures:
            (tmp_path / f"{name}.log").write_text(message)
            raise spice.SimulationError("stopped")
        return f"log of {name}"

    monkeypatch.setattr(spice, "run", run)
    deck = "* held\n" + option + "tran 10n 1e-05\nwrdata run_disabled.txt v(vctrl)\n"
    return blocks.run_any_solver({"dir": tmp_path}, deck, "run_disabled", 1e-5), ran


def test_klu_first(monkeypatch, tmp_path):
    (log, name), ran = solver_runs(monkeypatch, tmp_path, 0)
    assert name == "run_disabled" and len(ran) == 1 and "klu" in ran[0][0]


@pytest.mark.parametrize("option", [blocks.CHARGE_TOLERANCE, blocks.SOLVER])
def test_no_operating_point_runs_again_with_the_sparse_solver(monkeypatch, tmp_path, option):
    (log, name), ran = solver_runs(monkeypatch, tmp_path, 1, option=option)
    assert name == "run_disabled_sparse" and log == "log of run_disabled_sparse"
    assert "klu" not in ran[1][0] and ("chgtol=1e-17" in ran[1][0]) == (option == blocks.CHARGE_TOLERANCE)
    assert "wrdata run_disabled_sparse.txt" in ran[1][0]


def test_other_failures_a_second_failure_and_a_deck_without_klu_raise(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        solver_runs(monkeypatch, tmp_path, 1, message="Timestep too small")
    with pytest.raises(spice.SimulationError):
        solver_runs(monkeypatch, tmp_path, 2)
    with pytest.raises(spice.SimulationError):
        solver_runs(monkeypatch, tmp_path, 1, option=".option reltol=1e-4\n")



# PFD OVERLAP
def overlap_waves(stop, up_width, dn_width, lag, step=1e-12):
    """ref at 0.5 ns and every period after it, div lag later, up and dn pulses of their widths from ref, and 2 uA into
    vctrl for the first 50 ps of each comparison."""
    time = np.arange(0.0, stop + step / 2, step)
    since = (time - 0.5e-9) % (1 / blocks.FREF)
    started = time >= 0.5e-9
    high = lambda begin, width: np.where(started & (since >= begin) & (since < begin + width), 0.7, 0.0)
    return {"time": time, "v(ref)": high(0, 2e-9), "v(div)": high(lag, 2e-9), "v(up)": high(0, up_width),
            "v(dn)": high(0, dn_width), "i(vvctrl)": np.where(started & (since < 50e-12), 2e-6, 0.0)}


@pytest.mark.parametrize("up_width, dn_width", [(100e-12, 90e-12), (90e-12, 100e-12)])
def test_reset_overlap_reads_the_shorter_pulse_the_last_charge_and_the_lag(monkeypatch, up_width, dn_width):
    seen = {}

    def run(corner, deck, name, end):
        seen["deck"] = deck
        return "", overlap_waves(end, up_width, dn_width, 12e-12)

    monkeypatch.setattr(blocks, "table_run_any_solver", run)
    overlap, charge, lag = blocks.reset_overlap(CORNER, 14, 2, "overlap")
    assert overlap == pytest.approx(90e-12, abs=1.5e-12)
    assert charge == pytest.approx(100e-18, rel=0.03)
    assert lag == pytest.approx(12e-12, abs=1.5e-12)
    assert blocks.pfd_loads(14, 2) in seen["deck"]


def test_reset_overlap_starts_with_the_pfd_held_in_reset(monkeypatch):
    seen = {}

    def run(corner, deck, name, end):
        seen["deck"] = deck
        return "", overlap_waves(end, 100e-12, 90e-12, 0.0)

    monkeypatch.setattr(blocks, "table_run_any_solver", run)
    blocks.reset_overlap(CORNER, 14, 2, "overlap")
    by_name = {line[0].lower(): line for line in lines_of(seen["deck"]) if not line[0].startswith(".")}
    assert by_name["xpfd"] == ["xpfd", "ref", "div", "pump_on", "up", "upb", "dn", "dnb", "vdd", "0", "pfd"]
    # pump_on low at the operating point, high before the first edges at 0.5 ns
    points = " ".join(by_name["vpumpon"][3:]).removeprefix("pwl(").removesuffix(")").split()
    times, levels = [blocks.number(text) for text in points[::2]], [float(text) for text in points[1::2]]
    assert levels[0] == 0 and levels[-1] == CORNER["vdd"] and times[-1] < 0.5e-9
    assert by_name["ven"][-1] == "{vdd}" and by_name["xcp"][5] == "en"
    assert ".nodeset v(up)=0 v(upb)=0.7 v(dn)=0 v(dnb)=0.7" in seen["deck"]


def test_reset_overlap_without_a_pulse_fails(monkeypatch):
    def run(corner, deck, name, end):
        return "", overlap_waves(end, 100e-12, 0.0, 0.0)

    monkeypatch.setattr(blocks, "table_run_any_solver", run)
    with pytest.raises(spice.SimulationError):
        blocks.reset_overlap(CORNER, 14, 2, "overlap")
