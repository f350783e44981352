import pytest

from benches import ring


def test_the_probe_runs_the_swept_levels_and_the_start_tests_level_from_vmid():
    assert ring.probe_pairs(ring.ALL_LEVELS) == ring.PROBE
    assert ring.probe_pairs(ring.LEVELS) == ring.PROBE
    assert ring.probe_pairs(ring.EDGE_LEVELS) == [(0, ring.VMID - ring.STEP), (0, ring.VHIGH), (0, ring.VLOW)]


def test_a_probe_of_the_edge_levels_leaves_out_vmid_plus_10_mv():
    length = lambda levels: ring.schedule(ring.probe_pairs(levels), lambda band, level: ring.PROBE_PERIOD[level])[-1][4]
    window = lambda level, settle: ring.PROBE_PERIOD[level] * (settle + 1 + 1 / 8) + ring.EDGE
    edges = (window(ring.VMID - ring.STEP, ring.START_SETTLE) + 2 * ring.RAMP + window(ring.VHIGH, ring.LEVEL_SETTLE)
             + window(ring.VLOW, ring.LEVEL_SETTLE))
    assert length(ring.EDGE_LEVELS) == pytest.approx(edges, abs=2e-12)
    assert length(ring.ALL_LEVELS) - length(ring.EDGE_LEVELS) == pytest.approx(
        ring.RAMP + window(ring.VMID + ring.STEP, ring.LEVEL_SETTLE), abs=2e-12)


def test_a_rerun_holds_only_the_windows_that_were_off_one_run_a_level():
    off = [(7, ring.VHIGH), (0, ring.VLOW), (5, ring.VHIGH)]
    parts = ring.rerun_parts(off, lambda band, level: 1e-10 * (1 + band))
    assert sorted(parts) == ["level0", "level3"]
    windows = parts["level3"][0](1.0)
    assert [(band, level) for band, level, *_ in windows] == [(5, ring.VHIGH), (7, ring.VHIGH)]
    assert parts["level3"][1] == {ring.VHIGH}
    assert [(band, level) for band, level, *_ in parts["level0"][0](1.0)] == [(0, ring.VLOW)]
    stop = ring.LONGER * 1e-10 * (ring.START_SETTLE + 1 + 1 / 8) + ring.EDGE
    assert parts["level0"][0](ring.LONGER)[-1][4] == pytest.approx(stop, abs=1e-13)
