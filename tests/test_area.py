import pytest

from orcdqs import area

CELLS = """
.subckt stage a b vdd vss
NM1 b a vss vss nmos_lvt nfin=4 l=21n
NM2 b a vdd vdd pmos_lvt nfin=6 l=21n
C1 b vss {2p*cap_scale}
C2 a vss {10f*cap_scale}
Cwire_a a vss {0.15f*wire_scale}
R1 a b {1k*res_scale}
.ends stage
.subckt top a c vdd vss
x1 a b vdd vss stage
x2 b c vdd vss stage
x3 vss vdd c d BUFx4_ASAP7_75t_R
.ends top
"""
LEF = """
MACRO BUFx4_ASAP7_75t_R
  CLASS CORE ;
  SIZE 0.378 BY 0.27 ;
END BUFx4_ASAP7_75t_R
MACRO INVx1_ASAP7_75t_R
  SIZE 0.162 BY 0.27 ;
END INVx1_ASAP7_75t_R
"""


def test_values_with_suffixes():
    assert area.value("69.8p") == pytest.approx(69.8e-12)
    assert area.value("10f") == pytest.approx(1e-14)
    assert area.value("17.5k") == pytest.approx(17.5e3)
    with pytest.raises(area.AreaError):
        area.value("p10")


def test_kit_sizes_from_the_lef():
    sizes = area.kit_sizes(LEF)
    assert sizes["BUFx4_ASAP7_75t_R"] == pytest.approx(0.378 * 0.27)
    assert sizes["INVx1_ASAP7_75t_R"] == pytest.approx(0.162 * 0.27)


def test_known_count_through_the_hierarchy():
    cells = area.subcircuits(CELLS)
    total = area.count("top", cells, area.kit_sizes(LEF))
    assert total.fins == 20
    assert total.caps_large == pytest.approx(4e-12)
    assert total.caps_small == pytest.approx(20e-15)
    assert total.kit_um2 == pytest.approx(0.378 * 0.27)
    devices = area.LAYOUT_FACTOR * 20 * 0.027 * 2 * 0.054
    caps = 4e-12 / area.MOS_CAP_F_PER_UM2 + 20e-15 / area.MOM_CAP_F_PER_UM2
    assert total.total_um2() == pytest.approx(devices + caps + 0.378 * 0.27)


def test_missing_or_garbled_parts_fail():
    cells = area.subcircuits(CELLS)
    with pytest.raises(area.AreaError):
        area.count("nothing", cells, {})
    with pytest.raises(area.AreaError):
        area.count("top", cells, {})  # the kit cell is unknown and no subcircuit
    bad = area.subcircuits(CELLS.replace("nfin=4 ", ""))
    with pytest.raises(area.AreaError):
        area.count("stage", bad, {})
    bad = area.subcircuits(CELLS.replace("{2p*cap_scale}", "2p"))
    with pytest.raises(area.AreaError):
        area.count("stage", bad, {})
    with pytest.raises(area.AreaError):
        area.subcircuits(CELLS + CELLS)
