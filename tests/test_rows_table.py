import pytest

from tools.rows_table import RowsError, entries, margin, rows, rst, where

CONFIG = """
[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 5
unit = "ps"

[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
min = 4
unit = "MHz"

[[spec]]
name = "relock_stretch"
figure = "model.relock_ns"
max = 150
unit = "ns"
stretch = true
"""
REPORT = {
    "figures": {"spec.jitter": 4.64656, "spec.bandwidth_low": 4.27028, "spec.relock_stretch": 128.0},
    "checks": {"spec": {
        "items": [{"name": "jitter", "status": "pass", "text": "4.64656 ps (at most 5) at tt"},
                  {"name": "bandwidth_low", "status": "pass",
                   "text": "4.27028 MHz (at least 4) at ss; 3 values from 4.2703 to 6.4191"}],
        "notes": ["jitter: the specification rates random jitter at the typical corner, as an estimate",
                  "stretch row relock_stretch, met on the schematic: 128 ns (at most 150) at ff temp=105"]}},
}


def test_margin_is_positive_where_met_for_either_limit():
    assert margin({"max": 10}, 3.0) == pytest.approx(7.0)
    assert margin({"max": 10}, 12.0) == pytest.approx(-2.0)
    assert margin({"min": 4}, 4.27) == pytest.approx(0.27)
    assert margin({"min": 4}, 3.99) == pytest.approx(-0.01)


def test_where_reads_the_corner_of_the_worst_figure():
    assert where("4.27028 MHz (at least 4) at ss; 3 values from 4.2703 to 6.4191") == "ss"
    assert where("128 ns (at most 150) at ff temp=105") == "ff temp=105"
    with pytest.raises(RowsError):
        where("4.27028 MHz at ss")


def test_entries_give_every_row_with_its_margin_and_source():
    table = entries(rows(CONFIG), REPORT)
    assert [entry[0] for entry in table] == ["jitter", "bandwidth_low", "relock_stretch"]
    assert table[0][1:5] == ("at most 5 ps", "4.647", "+0.3534", "tt")
    assert table[1][1:5] == ("at least 4 MHz", "4.27", "+0.2703", "ss")
    assert table[1][6] == "model from the schematic"
    assert table[2][4] == "ff temp=105" and table[2][7] == "stretch, met"
    assert rst(table, "a run").count("   * - ") == 4


def test_entries_refuse_a_missing_item_figure_or_check():
    with pytest.raises(RowsError):
        entries(rows(CONFIG + '\n[[spec]]\nname = "power"\nfigure = "power.total_mw"\nmax = 13\n'), REPORT)
    with pytest.raises(RowsError):
        entries(rows(CONFIG), {"figures": REPORT["figures"]})
    garbled = {"figures": {**REPORT["figures"], "spec.jitter": "4.6"}, "checks": REPORT["checks"]}
    with pytest.raises(RowsError):
        entries(rows(CONFIG), garbled)
    with pytest.raises(RowsError):
        rows('[[spec]]\nname = "jitter"\nfigure = "jitter.rms_ps"\n')
