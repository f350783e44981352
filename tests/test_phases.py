import re

import numpy as np
import pytest

from benches import phases
from orcdqs import band_search, phase_figures, spice, waves

STAGE = """.subckt ring_stage inp inn outp outn band0 band1 band2 start vreg vss
NMNA outn inp vss vss nmos_slvt nfin=16 l=21n
NMPA outn inp vreg vreg pmos_slvt nfin=16 l=21n
NMKNA outn outp vss vss nmos_slvt nfin=4 l=21n
C0P outp vss {10f*cap_scale}
NMS0P bp0 band0 vss vss nmos_lvt nfin=1 l=21n
.ends ring_stage"""
BUFFER = """.subckt phase_buffer in inb out vdd vss
NMXN x in vss vss nmos_slvt nfin=16 l=21n
NMON out x vdd vdd pmos_lvt nfin=2 l=21n
Cwire_x x vss {0.15f*wire_scale}
.ends phase_buffer"""
NETLIST = f"* cells\n.subckt other a b\nR1 a b 1k\n.ends other\n{STAGE}\n{BUFFER}\n"
CELLS = {cell: phases.cell_text(NETLIST, cell) for cell in phases.CELLS}
STAGE_FINS = np.array([16, 16, 4, 1])
BUFFER_FINS = np.array([16, 2])
RING = (spice.ROOT / "spice" / "ring.sp").read_text()
OSCILLATOR = (spice.ROOT / "spice" / "oscillator.sp").read_text()


def netlist(seed, tag="s3"):
    return phases.sample_netlist(CELLS, RING, OSCILLATOR, phases.draw(CELLS, seed), tag)


def blocks_of(text):
    return dict(re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends \1$", text))


# CELL COPIES
def test_every_copied_device_carries_one_offset_and_nothing_else_does():
    found = blocks_of(netlist(3))
    for cell, count, fins in (("ring_stage", 4, STAGE_FINS), ("phase_buffer", 8, BUFFER_FINS)):
        for index in phases.COPIES[cell]:
            body = found.pop(f"{cell}_s3_k{index}")
            devices = [line for line in body.splitlines() if line.startswith("NM")]
            assert len(devices) == fins.size
            assert all(len(re.findall(r"delvtrand=", line)) == 1 for line in devices)
            assert "delvtrand" not in "".join(line for line in body.splitlines() if not line.startswith("NM"))
        assert len(phases.COPIES[cell]) == count
    assert set(found) == {"ring_s3", "ring_clocks"}


def test_offsets_are_the_seeds_normal_draws_scaled_by_fifteen_millivolts_over_root_fins():
    text = netlist(3)
    written = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    fins = np.concatenate([STAGE_FINS] * 4 + [BUFFER_FINS] * 8)
    expected = 15e-3 / np.sqrt(fins) * np.random.default_rng(3).standard_normal(fins.size)
    assert np.allclose(written, expected, rtol=1e-6)


def test_offset_spread_follows_the_fin_count():
    offsets = [phases.draw(CELLS, seed) for seed in range(1, 401)]
    wide = np.array([sample["ring_stage", 1][0] for sample in offsets])
    narrow = np.array([sample["ring_stage", 1][3] for sample in offsets])
    assert np.std(wide) == pytest.approx(15e-3 / 4, rel=0.1)
    assert np.std(narrow) == pytest.approx(15e-3, rel=0.1)


def test_the_same_seed_gives_the_same_netlist_and_another_seed_another():
    assert netlist(7) == netlist(7)
    assert netlist(7) != netlist(8)
    assert "delvtrand=0.000000e+00" in netlist(None, "nominal")
    assert set(re.findall(r"delvtrand=(\S+)", netlist(None, "nominal"))) == {"0.000000e+00"}


def test_ring_and_clocks_use_the_copies():
    text = netlist(3)
    found = blocks_of(text)
    stages = re.findall(r"(?m)^xstage(\d) .* (\S+)$", found["ring_s3"])
    assert stages == [(str(k), f"ring_stage_s3_k{k}") for k in range(1, 5)]
    buffers = re.findall(r"(?m)^xbuffer(\d) .* (\S+)$", found["ring_clocks"])
    assert buffers == [(str(k), f"phase_buffer_s3_k{k}") for k in range(8)]
    assert re.search(r"(?m)^xring .* ring_s3$", found["ring_clocks"])
    assert not re.search(r"(?m)^xldo", found["ring_clocks"])
    # kit loads as the oscillator has them
    assert len(re.findall(r"(?m)^x\w+ .* BUFx4_ASAP7_75t_R$", found["ring_clocks"])) == 16


def test_missing_or_garbled_cells_fail():
    with pytest.raises(spice.SimulationError):
        phases.cell_text(NETLIST, "ldo")
    with pytest.raises(spice.SimulationError):
        phases.device_lines(STAGE.replace("nfin=4 ", ""))
    with pytest.raises(spice.SimulationError):
        phases.device_lines(STAGE.replace("nfin=4 ", "nfin=4 delvtrand=0.01 "))
    with pytest.raises(spice.SimulationError):
        phases.copy_cell(CELLS["ring_stage"], "ring_stage", "copy", np.zeros(3))
    with pytest.raises(spice.SimulationError):
        phases.instances(RING, "ring_stage", ["a", "b", "c"])


# EDGES
PERIOD = 250e-12
VDD = 0.7


def clocks(rise, high, periods=4, step=0.5e-12, edge=20e-12):
    """Trapezoid clocks from 0 to VDD, rising (at mid-swing) at rise[k] + j T and high for high[k]."""
    time = np.arange(0, periods * PERIOD, step)
    waves_out = []
    for start, width in zip(rise, high):
        phase = np.mod(time - start + edge / 2, PERIOD)
        level = np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)
        waves_out.append(VDD * level)
    return time, waves_out


def test_edges_of_known_clocks():
    rise = np.arange(8) * PERIOD / 8 + 30e-12
    rise[3] += 1.5e-12
    high = np.full(8, PERIOD / 2)
    high[5] += 5e-12
    time, values = clocks(rise, high)
    found = phases.period_edges(time, values, VDD / 2, 20e-12, 2)
    assert len(found) == 2
    for count, (edges_rise, edges_fall, period) in enumerate(found):
        assert period == pytest.approx(PERIOD, abs=1e-15)
        assert np.allclose(edges_rise, rise + count * PERIOD, atol=1e-15)
        assert np.allclose(edges_fall, rise + high + count * PERIOD, atol=1e-15)
    spacing, duty = phases.errors(found)
    assert spacing[2] == pytest.approx(1.5e-12, abs=1e-15) and spacing[3] == pytest.approx(-1.5e-12, abs=1e-15)
    assert duty[5] == pytest.approx(2.0, abs=1e-6)
    assert np.allclose(np.delete(duty, 5), 0, atol=1e-6)


def test_edges_start_at_the_first_clk0_rise_after_start():
    rise = np.arange(8) * PERIOD / 8 + 30e-12
    time, values = clocks(rise, np.full(8, PERIOD / 2))
    found = phases.period_edges(time, values, VDD / 2, 31e-12, 1)
    assert found[0][0][0] == pytest.approx(30e-12 + PERIOD, abs=1e-15)


def test_edges_fail_when_the_run_is_short_or_a_clock_is_still():
    rise = np.arange(8) * PERIOD / 8 + 30e-12
    time, values = clocks(rise, np.full(8, PERIOD / 2))
    with pytest.raises(waves.WaveError):
        phases.period_edges(time, values, VDD / 2, 20e-12, 4)
    values[6] = np.zeros_like(time)
    with pytest.raises(waves.WaveError):
        phases.period_edges(time, values, VDD / 2, 20e-12, 1)
    with pytest.raises(waves.WaveError):
        phases.period_edges(time, values[:7], VDD / 2, 20e-12, 1)


# BAND SEARCH
TAPS = {"vlow": 0.30, "vmid": 0.42, "vhigh": 0.55}
OUTPUTS = {"vlow": 0.302, "vmid": 0.423, "vhigh": 0.552}


class Pool:
    def submit(self, function, *arguments):
        class Done:
            def result(self, value=function(*arguments)):
                return value
        return Done()


def stand_in(monkeypatch, f_vmid_ghz, runs):
    """The bench's runs replaced by known answers: band b at tap t runs at f_vmid_ghz[b] times 0.6, 1 or 1.4."""
    span = {"vlow": 0.6, "vmid": 1.0, "vhigh": 1.4}

    def band_windows(corner, name, bands, tap, vreg, period_of):
        runs.append((name, list(bands), tap, vreg))
        return {band: (f_vmid_ghz[band] * 1e9 * span[tap], 1e-3) for band in bands}

    def regulator_outputs(corner, taps, current, vreg):
        assert taps == TAPS and current == 1e-3 and vreg == TAPS["vmid"]
        return OUTPUTS

    monkeypatch.setattr(phases.model, "pump_and_taps", lambda corner, ns, name: ({}, {}, TAPS))
    monkeypatch.setattr(phases, "band_windows", band_windows)
    monkeypatch.setattr(phases, "regulator_outputs", regulator_outputs)


LADDER = [4.60, 4.09, 3.66, 3.32, 3.01, 2.78, 2.57, 2.39]


@pytest.mark.parametrize("ladder, band", [(LADDER, 1), ([f * 1.06 for f in LADDER], 2), ([f * 0.97 for f in LADDER], 1)])
def test_search_runs_every_band_at_the_regulators_output_for_vmid_and_keeps_the_nearer(monkeypatch, ladder, band):
    runs = []
    stand_in(monkeypatch, ladder, runs)
    chosen, taps, vreg, measured = phases.search({}, Pool())
    assert chosen == band and taps == TAPS and vreg == OUTPUTS
    assert runs == [("probe", [0], "vmid", TAPS["vmid"]), ("search0", [7, 6, 5, 4], "vmid", OUTPUTS["vmid"]),
                    ("search1", [3, 2, 1, 0], "vmid", OUTPUTS["vmid"])]
    assert measured == {(b, "vmid"): pytest.approx(ladder[b] * 1e9) for b in range(8)}


def test_search_runs_the_slow_half_alone_when_the_probe_shows_band_4_reaching_4_ghz(monkeypatch):
    runs = []
    stand_in(monkeypatch, [f * 1.5 for f in LADDER], runs)
    chosen, _, _, measured = phases.search({}, Pool())
    assert chosen == 6
    assert runs == [("probe", [0], "vmid", TAPS["vmid"]), ("search0", [7, 6, 5, 4], "vmid", OUTPUTS["vmid"])]
    assert sorted(measured) == [(b, "vmid") for b in range(4, 8)]


def test_search_runs_the_fast_half_when_the_slow_half_falls_short_against_the_probe(monkeypatch):
    runs = []
    stand_in(monkeypatch, [7.0, 6.0, 5.0, 4.2, 3.9, 3.5, 3.2, 3.0], runs)
    assert phases.search({}, Pool())[0] == 4
    assert [name for name, *_ in runs] == ["probe", "search0", "search1"]
    assert runs[-1] == ("search1", [3, 2, 1, 0], "vmid", OUTPUTS["vmid"])


def test_search_runs_an_end_band_at_its_tap_only_when_the_search_counts_it(monkeypatch):
    runs = []
    stand_in(monkeypatch, [f * 1.7 for f in LADDER], runs)
    assert phases.search({}, Pool())[0] == 7
    assert runs[-1] == ("search_vlow", [7], "vlow", OUTPUTS["vlow"])
    runs = []
    stand_in(monkeypatch, [f * 0.8 for f in LADDER], runs)
    assert phases.search({}, Pool())[0] == 0
    assert runs[-1] == ("search_vhigh", [0], "vhigh", OUTPUTS["vhigh"])


@pytest.mark.parametrize("scale", [0.5, 3.0])
def test_search_fails_when_no_band_reaches_4_ghz_within_the_taps(monkeypatch, scale):
    stand_in(monkeypatch, [f * scale for f in LADDER], [])
    with pytest.raises(band_search.SearchError):
        phases.search({}, Pool())


# ALIGNED STATE
def nominal_table(first_rise, periods=6, step=0.5e-12):
    """A table as a run that wrote all vectors gives: clk0 rising at first_rise + j T, a ring phase and a source."""
    time, values = clocks([first_rise], [PERIOD / 2], periods, step)
    return {"time": time, "clk0": values[0], "vreg": np.full_like(time, 0.42),
            **{f"xosc.ph{phase}": time * 1e9 + phase for phase in range(8)}}


def test_the_state_is_taken_so_that_clk0_rises_settle_and_align_periods_later():
    table = nominal_table(30e-12)
    state = phases.aligned_state(table, VDD / 2, PERIOD, 2 * PERIOD)
    last = 30e-12 + 5 * PERIOD
    when = last - (phases.SETTLE_PERIODS + phases.ALIGN) * PERIOD
    assert state["xosc.ph0"] == pytest.approx(when * 1e9, abs=0.5e-12 * 1e9)
    assert state["xosc.ph3"] == pytest.approx(when * 1e9 + 3, abs=0.5e-12 * 1e9)
    assert "vreg" not in state and "time" not in state


def test_a_state_before_the_settled_part_of_the_run_fails():
    with pytest.raises(waves.WaveError):
        phases.aligned_state(nominal_table(30e-12, periods=3), VDD / 2, PERIOD, 2 * PERIOD)
    table = nominal_table(30e-12)
    table["clk0"] = np.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        phases.aligned_state(table, VDD / 2, PERIOD, 0.0)


def test_a_state_without_ring_phases_fails():
    table = nominal_table(30e-12)
    del table["xosc.ph5"]
    with pytest.raises(spice.SimulationError):
        phases.aligned_state(table, VDD / 2, PERIOD, 2 * PERIOD)


# SAMPLE RUN LENGTH
class Runs(phases.Bench):
    """Sample runs replaced by known clocks whose clk0 first rises `first` seconds into the run."""

    def __init__(self, first):
        self.corner, self.first, self.stops = {"vdd": VDD}, first, []

    def run(self, name, seed, band, vreg, stop, state, vectors):
        self.stops.append(stop)
        rise = self.first + np.arange(8) * PERIOD / 8
        time, values = clocks(rise, np.full(8, PERIOD / 2), periods=8)
        keep = time <= stop
        return {"time": time[keep], **{f"v(clk{k})": value[keep] for k, value in enumerate(values)}}


def test_an_aligned_sample_runs_past_its_last_falling_edge_and_no_longer():
    runs = Runs((1 + phases.ALIGN) * PERIOD + 2e-12)
    spacing, duty = runs.sample(3, 1, 0.42, {}, PERIOD)
    assert np.allclose(spacing, 0, atol=1e-14) and np.allclose(duty, 0, atol=1e-6)
    assert runs.stops == [pytest.approx(2.525 * PERIOD)]


def test_a_sample_whose_clk0_comes_early_runs_again_for_the_full_length():
    runs = Runs(0.95 * PERIOD)
    runs.sample(3, 1, 0.42, {}, PERIOD)
    assert runs.stops == [pytest.approx(2.525 * PERIOD), pytest.approx(3.6 * PERIOD)]


def test_a_sample_short_at_the_full_length_fails():
    runs = Runs(0.95 * PERIOD)
    runs.run = lambda *arguments, run=runs.run: {key: value[:300] for key, value in run(*arguments).items()}
    with pytest.raises(waves.WaveError):
        runs.sample(3, 1, 0.42, {}, PERIOD)


def test_every_run_takes_200_steps_a_period_at_4_ghz():
    corner = {"header": "h.sp", "netlist": "n.sp"}
    text = phases.deck(corner, "sample3", "cells.sp", 1, 0.42, 0.6e-9, {"xosc.ph0": 0.0}, phases.CLOCKS)
    assert "tran 1p 600.000p 0 1.250p uic" in text


# SECANT
class Nominal:
    """The nominal ring at f(vreg) = 4 GHz exp(gain (vreg - v4)); records the runs."""

    def __init__(self, gain, v4):
        self.gain, self.v4, self.runs = gain, v4, []

    def nominal(self, name, band, vreg, state, period):
        self.runs.append((name, vreg, period))
        return 4e9 * np.exp(self.gain * (vreg - self.v4)), {"run": name}


@pytest.mark.parametrize("gain", [3.2, 4.0, 4.8])
def test_the_secant_starts_from_the_search_and_reaches_4_ghz(gain):
    ring = Nominal(gain, 0.43)
    f_search = 4e9 * np.exp(gain * (0.42 - 0.43))
    vreg, frequency, state = phases.secant(ring, 1, 0.42, f_search)
    assert abs(frequency / 4e9 - 1) < phases.TOLERANCE and vreg == pytest.approx(0.43, abs=5e-4)
    assert state == {"run": ring.runs[-1][0]} and len(ring.runs) <= 3
    first_vreg = 0.42 + np.log(4e9 / f_search) / phases.GAIN_GUESS
    assert ring.runs[0] == ("vreg1", pytest.approx(first_vreg), pytest.approx(phases.COLD_MARGIN / f_search))
    assert all(period == pytest.approx(0.25e-9) for _, _, period in ring.runs[1:])


def test_the_secant_fails_outside_the_vreg_limits_or_after_its_runs():
    with pytest.raises(phase_figures.FigureError):
        phases.secant(Nominal(0.5, 0.9), 1, 0.42, 4e9 * np.exp(0.5 * (0.42 - 0.9)))

    class Stuck(Nominal):
        def nominal(self, name, band, vreg, state, period):
            self.runs.append(name)
            return 4e9 * (1 + 0.01 * (-1) ** len(self.runs)), {}
    stuck = Stuck(4.0, 0.43)
    with pytest.raises(phase_figures.FigureError):
        phases.secant(stuck, 1, 0.42, 3.8e9)
    assert len(stuck.runs) == phases.SECANT_RUNS


def test_search_measures_a_band_given_in_place_of_its_own(monkeypatch):
    runs = []
    stand_in(monkeypatch, [f * 1.5 for f in LADDER], runs)
    chosen, _, _, measured = phases.search({}, Pool(), also=2)
    assert chosen == 6 and measured[2, "vmid"] == pytest.approx(LADDER[2] * 1.5e9)
    assert [name for name, *_ in runs] == ["probe", "search0", "search1"]
