import json

import pytest

from orcdqs import area
from tools import moscap_leakage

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
.subckt regulator g vreg vdd vss
NMP vreg g vdd vdd pmos_slvt nfin=8 l=21n
NMCO vreg vss vreg vreg pmos_slvt nfin=5000 l=21n
NMS vreg vss side vreg pmos_slvt nfin=3 l=21n
.ends regulator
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
    return {"script": "tools/moscap_leakage.py", "corner": "ff", "vdd": 0.735, "temp": 105, "capacitors": [record],
            "transistors": []}


def drawn(**changes):
    """regulator NMCO, 5000 fins of 63 aF at tt (77 aF at ff), driven by 290 uA."""
    record = {"cell": "regulator", "element": "NMCO", "node": "vreg", "rail": "vss", "device": "pmos_slvt",
              "fins": 5000, "volts": 0.46, "gate_amps": 2e-9, "corner_fin_farads": 77e-18, "fin_corner": "tt",
              "fin_volts": 0.44, "fin_farads": 63e-18, "held": False, "driver": "xldo.nmp", "driver_amps": -290e-6}
    record.update(changes)
    return record


def run_with_drawn(**changes):
    result = run()
    result["transistors"] = [drawn(**changes)]
    return result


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


def test_capacitor_transistor_wiring():
    assert area.capacitor_transistor("x", "NMCO vreg vss vreg vreg pmos_slvt nfin=5".split())
    assert area.capacitor_transistor("x", "NMCO VREG vss vreg vreg pmos_slvt nfin=5".split())
    assert not area.capacitor_transistor("x", "NMS vreg vss side vreg pmos_slvt nfin=5".split())
    assert not area.capacitor_transistor("x", "NMS vreg vss vreg vss pmos_slvt nfin=5".split())
    assert not area.capacitor_transistor("x", "NMD a a a a nmos_lvt nfin=5".split())
    with pytest.raises(area.AreaError):
        area.capacitor_transistor("x", "NMCO vreg vss vreg vreg".split())


def test_drawn_capacitor_counted_as_mos_capacitance():
    cells = area.subcircuits(CELLS)
    capacitors = area.leakage(json.dumps(run_with_drawn())).capacitors
    total = area.count("regulator", cells, {}, capacitors)
    assert total.fins == 11
    assert total.caps_mos == pytest.approx(315e-15)
    assert total.caps_metal == 0
    devices = area.LAYOUT_FACTOR * 11 * 0.027 * 2 * 0.054
    assert total.total_um2() == pytest.approx(devices + 31.5)


def test_drawn_capacitor_figures():
    capacitor = area.leakage(json.dumps(run_with_drawn())).capacitors[("regulator", "NMCO")]
    assert capacitor.drawn
    assert (capacitor.device, capacitor.fins, capacitor.kind) == ("pmos_slvt", 5000, area.MOS)
    assert capacitor.farads == pytest.approx(315e-15)
    assert (capacitor.fin_farads, capacitor.fin_volts, capacitor.fin_corner) == (63e-18, 0.44, "tt")
    assert capacitor.gate_amps == pytest.approx(2e-9)
    assert capacitor.budget_amps == pytest.approx(2.9e-6)
    assert "driven" in capacitor.budget
    held = area.leakage(json.dumps(run_with_drawn(held=True, gate_amps=30e-12))).capacitors[("regulator", "NMCO")]
    assert held.budget_amps == pytest.approx(31.5e-12)
    with pytest.raises(area.AreaError):
        area.leakage(json.dumps(run_with_drawn(held=True, gate_amps=33e-12)))
    assert area.leakage(json.dumps(run_with_drawn(gate_amps=-2.8e-6))).capacitors[("regulator", "NMCO")].kind == area.MOS


def test_drawn_capacitor_over_its_budget_or_garbled_fails():
    bad = [{"gate_amps": 3e-6}, {"gate_amps": -3e-6}, {"gate_amps": 0.0}, {"fin_farads": 0.0},
           {"fin_farads": float("nan")}, {"fin_farads": 20e-18}, {"fin_farads": "63a"}, {"fins": "5000"}, {"fins": 0},
           {"fins": True}, {"fins": 5000.0}, {"fin_corner": ""}, {"fin_corner": None}, {"held": None},
           {"driver_amps": None}]
    for changes in bad:
        with pytest.raises(area.AreaError):
            area.leakage(json.dumps(run_with_drawn(**changes)))
    for name in ("fin_farads", "fins", "fin_volts", "fin_corner", "gate_amps", "device", "volts"):
        broken = run_with_drawn()
        del broken["transistors"][0][name]
        with pytest.raises(area.AreaError):
            area.leakage(json.dumps(broken))
    twice = run_with_drawn(cell="stage", element="C1")
    with pytest.raises(area.AreaError):
        area.leakage(json.dumps(twice))
    without = run()
    del without["transistors"]
    with pytest.raises(area.AreaError):
        area.leakage(json.dumps(without))


def test_drawn_capacitor_without_its_figure_fails():
    cells = area.subcircuits(CELLS)
    with pytest.raises(area.AreaError):
        area.count("regulator", cells, {}, area.leakage(json.dumps(run())).capacitors)
    capacitors = area.leakage(json.dumps(run_with_drawn())).capacitors
    as_element = {("regulator", "NMCO"): capacitors[("stage", "C1")]}
    with pytest.raises(area.AreaError):
        area.count("regulator", cells, {}, as_element)
    for old, new in (("nfin=5000", "nfin=6000"), ("vreg vreg pmos_slvt", "vreg vreg pmos_lvt")):
        with pytest.raises(area.AreaError):
            area.count("regulator", area.subcircuits(CELLS.replace(old, new)), {}, capacitors)
    drawn_as_element = {("stage", "C1"): capacitors[("regulator", "NMCO")]}
    with pytest.raises(area.AreaError):
        area.count("stage", cells, {}, drawn_as_element)


def test_capacitor_transistors_found_in_the_blocks():
    lines = ["NMP vreg g vdd vdd pmos_slvt nfin=512 l=21n", "NMCO vreg vss vreg vreg pmos_slvt nfin=640000 l=21n"]
    cells = {"bias": [], "cp": [], "filter": [], "ldo": lines}
    assert moscap_leakage.capacitor_transistors(cells) == [("ldo", "NMCO", "vreg", "vss", "pmos_slvt", 640000)]
    for old, new in (("vreg vss vreg vreg", "vreg g vreg vreg"), ("vreg vss vreg vreg", "tail vss tail tail"),
                     ("vreg vss vreg vreg", "vdd vss vdd vdd"), ("l=21n", "l=42n"), (" l=21n", "")):
        changed = {**cells, "ldo": [line.replace(old, new) for line in lines]}
        with pytest.raises(area.AreaError):
            moscap_leakage.capacitor_transistors(changed)


def test_capacitor_wiring_in_the_decks():
    assert moscap_leakage.part(3, "pmos_slvt", "vss", 0.4, moscap_leakage.CHANNEL, 7) == [
        "Vn3 n3 0 DC 0.400000", "Ncap3 n3 vss n3 n3 pmos_slvt nfin=7 l=21n"]
    assert moscap_leakage.part(0, "nmos_sram", "vdd", 0.628, moscap_leakage.GATE, 9, ac=True) == [
        "Vn0 n0 0 DC 0.628000 AC 1", "Ncap0 vdd n0 vdd vdd nmos_sram nfin=9 l=21n"]
    with pytest.raises(ValueError):
        moscap_leakage.part(0, "nmos_sram", "vdd", 0.628, "body", 9)
