import json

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

DENSE_F = 60e-18    # per fin, 20.6 fF/um2 over the bare fin footprint
SPARSE_F = 20e-18   # 6.9 fF/um2


def device(name, fin_farads, gate_amps):
    return {"device": name, "fins": 1000, "fin_farads": fin_farads, "gate_amps": gate_amps}


def run(gate_amps=50e-12, held=True):
    """A leakage run: stage C1 of 2 pF, held or driven by 1 uA."""
    record = {"cell": "stage", "element": "C1", "node": "b", "rail": "vss", "volts": 0.44, "farads": 2e-12,
              "held": held, "devices": [device("nmos_slvt", DENSE_F, 4 * gate_amps), device("nmos_sram", DENSE_F, gate_amps)]}
    if not held:
        record["driver_amps"] = -1e-6
    return {"script": "tools/moscap_leakage.py", "corner": "ff", "vdd": 0.735, "temp": 105, "capacitors": [record]}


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
    capacitors = area.leakage(json.dumps(run())).capacitors
    assert capacitors[("stage", "C1")].kind == area.MOS
    total = area.count("top", cells, area.kit_sizes(LEF), capacitors)
    assert total.fins == 20
    assert total.caps_mos == pytest.approx(4e-12)
    assert total.caps_metal == pytest.approx(20e-15)
    assert total.kit_um2 == pytest.approx(0.378 * 0.27)
    devices = area.LAYOUT_FACTOR * 20 * 0.027 * 2 * 0.054
    assert total.total_um2() == pytest.approx(devices + 400.0 + 10.0 + 0.378 * 0.27)

    capacitors = area.leakage(json.dumps(run(gate_amps=1e-9))).capacitors
    assert capacitors[("stage", "C1")].kind == area.METAL
    total = area.count("top", cells, area.kit_sizes(LEF), capacitors)
    assert total.caps_mos == 0
    assert total.caps_metal == pytest.approx(4.02e-12)
    assert total.caps_um2() == pytest.approx(2010.0)


def test_capacitor_densities():
    assert area.Count(caps_metal=10e-12).caps_um2() == pytest.approx(5000.0)
    assert area.Count(caps_mos=10e-12).caps_um2() == pytest.approx(1000.0)


def test_kind_against_the_budget():
    assert area.kind(300e-12, 200e-12) == area.METAL
    assert area.kind(200e-12, 300e-12) == area.MOS
    assert area.kind(-300e-12, 200e-12) == area.METAL
    for gate, budget in ((float("nan"), 1e-9), (1e-9, float("inf")), ("1e-9", 1e-9), (None, 1e-9), (1e-9, 0.0)):
        with pytest.raises(area.AreaError):
            area.kind(gate, budget)


def test_budgets_held_and_driven():
    held, why = area.budget({"farads": 10e-12, "held": True})
    assert held == pytest.approx(1e-9)
    assert "held" in why
    driven, why = area.budget({"farads": 40e-12, "held": False, "driver_amps": -290e-6})
    assert driven == pytest.approx(2.9e-6)
    assert "driven" in why
    with pytest.raises(area.AreaError):
        area.budget({"farads": 10e-12})
    with pytest.raises(area.AreaError):
        area.budget({"farads": 10e-12, "held": False})


def test_least_leaking_dense_device():
    first, second = device("a", DENSE_F, 30e-12), device("b", 2 * DENSE_F, -40e-12)
    for devices in ([first, second], [second, first]):
        assert area.choose(devices)["device"] == "a"
    sparse = device("c", SPARSE_F, 1e-12)
    assert area.choose([sparse, first])["device"] == "a"
    with pytest.raises(area.AreaError):
        area.choose([sparse])
    with pytest.raises(area.AreaError):
        area.choose([first, device("d", DENSE_F, 0.0)])


def test_leakage_figures_from_the_run():
    held = area.leakage(json.dumps(run(gate_amps=150e-12)))
    capacitor = held.capacitors[("stage", "C1")]
    assert (held.script, held.corner, held.temp) == ("tools/moscap_leakage.py", "ff", 105)
    assert capacitor.device == "nmos_sram"
    assert capacitor.budget_amps == pytest.approx(200e-12)
    assert capacitor.kind == area.MOS
    assert area.leakage(json.dumps(run(gate_amps=250e-12))).capacitors[("stage", "C1")].kind == area.METAL
    driven = area.leakage(json.dumps(run(gate_amps=5e-9, held=False))).capacitors[("stage", "C1")]
    assert driven.budget_amps == pytest.approx(10e-9)
    assert driven.kind == area.MOS


def test_missing_or_garbled_leakage_fails():
    good = run()
    garbled = [
        "",
        "{",
        json.dumps({**good, "capacitors": []}),
        json.dumps({key: value for key, value in good.items() if key != "corner"}),
    ]
    for name, bad in (("gate_amps", "79 nA"), ("gate_amps", None), ("gate_amps", 0.0), ("fin_farads", float("nan"))):
        broken = json.loads(json.dumps(good))
        broken["capacitors"][0]["devices"][1][name] = bad
        garbled.append(json.dumps(broken))
    broken = json.loads(json.dumps(good))
    del broken["capacitors"][0]["devices"][1]["gate_amps"]
    garbled.append(json.dumps(broken))
    broken = json.loads(json.dumps(good))
    broken["capacitors"][0]["farads"] = 0.0
    garbled.append(json.dumps(broken))
    broken = json.loads(json.dumps(good))
    broken["capacitors"].append(broken["capacitors"][0])
    garbled.append(json.dumps(broken))
    for text in garbled:
        with pytest.raises(area.AreaError):
            area.leakage(text)


def test_large_capacitor_without_its_figure_fails():
    cells = area.subcircuits(CELLS)
    with pytest.raises(area.AreaError):
        area.count("stage", cells, {}, {})
    changed = area.subcircuits(CELLS.replace("{2p*cap_scale}", "{3p*cap_scale}"))
    with pytest.raises(area.AreaError):
        area.count("stage", changed, {}, area.leakage(json.dumps(run())).capacitors)


def test_missing_or_garbled_parts_fail():
    cells = area.subcircuits(CELLS)
    capacitors = area.leakage(json.dumps(run())).capacitors
    with pytest.raises(area.AreaError):
        area.count("nothing", cells, {}, capacitors)
    with pytest.raises(area.AreaError):
        area.count("top", cells, {}, capacitors)  # the kit cell is unknown and no subcircuit
    bad = area.subcircuits(CELLS.replace("nfin=4 ", ""))
    with pytest.raises(area.AreaError):
        area.count("stage", bad, {}, capacitors)
    bad = area.subcircuits(CELLS.replace("{2p*cap_scale}", "2p"))
    with pytest.raises(area.AreaError):
        area.count("stage", bad, {}, capacitors)
    with pytest.raises(area.AreaError):
        area.subcircuits(CELLS + CELLS)
