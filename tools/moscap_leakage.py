"""Gate current of kit transistors wired as each large capacitor of the analog blocks, for the area estimate."""

import json
import math
import sys
import tomllib
from pathlib import Path

from orcdqs import area, spice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/moscap_leakage"
CELLS = ("bias", "cp", "filter", "ldo")
CORNER = "ff"
# The held-control budget is set at ff and 105 C.
TEMP = 105
# A drawn capacitor's value is read at the typical corner, as the C elements' values are written.
TYPICAL = "tt"
DEVICES = tuple(f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("slvt", "lvt", "rvt", "sram"))
PROBE_FINS = 1000
PROBE_HZ = 1e6
# the pump code of N = 14, mid range
ICODE = 14
# the one gate length of the kit's cards
LENGTH = "21n"
# A C element is tried as kit transistors with the gate on its node; a drawn capacitor has its channel on the node.
GATE = "gate"
CHANNEL = "channel"

# NODES OF THE LARGE CAPACITORS
# Each node's voltage in the standby operating point and the device that drives it, none where the node is held.
# C1 sits at vctrl behind the closed hold switch, and the lock puts vctrl near vmid. vreg is grounded in standby,
# so the regulator runs here, at vmid, loaded by its bleed resistor and its drawn output capacitor.
NODES = {("filter", "vc1"): ("vmid", None), ("filter", "vctrl"): ("vmid", None), ("ldo", "vreg"): ("vreg", "xldo.nmp"),
         ("cp", "vbp"): ("vbp", "xcp.nm23"), ("cp", "vdum"): ("vdum", "xcp.nm31")}
VECTORS = {"vmid": "v(vmid)", "vreg": "v(vreg)", "vbp": "v(xcp.vbp)", "vdum": "v(xcp.vdum)"}
RAILS = ("vdd", "vss")


def corner(name, temp=None):
    """A kit corner's process, supply and parameters from the locked limits, at temp where given."""
    limits = tomllib.loads((ROOT / "signoff/orcdqs.limits.toml").read_text())
    found = [entry for entry in limits.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise area.AreaError(f"{len(found)} corners named {name} in the limits; one expected")
    entry = found[0]
    return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
            "temp": entry["temp"] if temp is None else temp, "params": dict(entry.get("params", {}))}


def header(where):
    return spice.header(where["process"], where["vdd"], where["temp"], **where["params"])


def large_capacitors(cells):
    """(cell, element, node, rail, farads) of every capacitor of a picofarad or more between a node and a rail."""
    found = []
    for cell in CELLS:
        for line in cells[cell]:
            words = line.split()
            if words[0][0].lower() != "c" or "wire_scale" in line:
                continue
            farads = area.capacitor_value(cell, words)
            if farads < area.LARGE_CAP_F:
                continue
            rails = [word for word in words[1:3] if word in RAILS]
            nodes = [word for word in words[1:3] if word not in RAILS]
            if len(rails) != 1 or len(nodes) != 1:
                raise area.AreaError(f"{cell}: {words[0]} is not between one node and one rail")
            if (cell, nodes[0]) not in NODES:
                raise area.AreaError(f"{cell}: {words[0]} holds {nodes[0]}, which has no bias here")
            found.append((cell, words[0], nodes[0], rails[0], farads))
    if not found:
        raise area.AreaError("no large capacitor in the blocks")
    return found


def capacitor_transistors(cells):
    """(cell, element, node, rail, device, fins) of every transistor drawn as a capacitor from a node to a rail."""
    found = []
    for cell in CELLS:
        for line in cells[cell]:
            words = line.split()
            if words[0][0].lower() not in "nm" or not area.capacitor_transistor(cell, words):
                continue
            node, rail = words[1], words[2]
            if rail not in RAILS or node in RAILS:
                raise area.AreaError(f"{cell}: {words[0]} is not a capacitor from one node to one rail")
            if (cell, node) not in NODES:
                raise area.AreaError(f"{cell}: {words[0]} holds {node}, which has no bias here")
            if [word.lower() for word in words if word.lower().startswith("l=")] != [f"l={LENGTH}"]:
                raise area.AreaError(f"{cell}: {words[0]} is not of the kit's one length, {LENGTH}")
            found.append((cell, words[0], node, rail, words[5], area.fins_of(cell, words)))
    return found


# DECKS
def standby_deck(where):
    """Bias, pump tri-stated at vmid as in standby, and the regulator on at vmid, for the capacitors' node voltages."""
    code = " ".join("vdd" if (ICODE >> bit) & 1 else "vss" for bit in range(5))
    return "\n".join([
        "* standby operating point", header(where), *(f".include {ROOT / 'build' / cell}.spice" for cell in CELLS),
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}",
        f"xbias en {code} iref vlow vmid vhigh vdd vss bias",
        "xcp vss vdd vss vdd en iref vmid vdd vss cp",
        "xldo vmid en vreg vdd vss ldo",
        ".control", "op", *(f"let node_{name} = {vector}" for name, vector in VECTORS.items()),
        *(f"let {driver_name(driver)} = @n.{driver}[ids]" for driver in drivers()),
        *(f"print node_{name}" for name in VECTORS), *(f"print {driver_name(driver)}" for driver in drivers()),
        ".endc", ".end", ""])


def drivers():
    return sorted({driver for _, driver in NODES.values() if driver})


def driver_name(driver):
    return "driver_" + driver.replace(".", "_")


def part(index, device, rail, volts, wiring, fins, ac=False):
    """A source at volts on node n{index} and fins of device from it to rail, wired by GATE or CHANNEL."""
    if wiring == GATE:
        terminals = f"{rail} n{index} {rail} {rail}"
    elif wiring == CHANNEL:
        terminals = f"n{index} {rail} n{index} n{index}"
    else:
        raise ValueError(f"no wiring {wiring!r}")
    return [f"Vn{index} n{index} 0 DC {volts:.6f}" + (" AC 1" if ac else ""),
            f"Ncap{index} {terminals} {device} nfin={fins} l={LENGTH}"]


def probe_deck(where, probes):
    """PROBE_FINS of each device between its node's voltage and its rail: gate current and capacitance."""
    lines = ["* gate current and capacitance per fin", header(where), "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for index, (device, rail, volts, wiring) in enumerate(probes):
        lines += part(index, device, rail, volts, wiring, PROBE_FINS, ac=True)
    lines += [".control", "op"]
    lines += [f"let gate{index} = -i(Vn{index})" for index in range(len(probes))]
    lines += [f"print gate{index}" for index in range(len(probes))]
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    lines += [f"let cap{index} = -imag(i(Vn{index})) / (2 * pi * {PROBE_HZ:g})" for index in range(len(probes))]
    lines += [f"print cap{index}" for index in range(len(probes))]
    return "\n".join(lines + [".endc", ".end", ""])


def sized_deck(where, parts):
    """Each capacitor as each device at its size, its node at the node's voltage."""
    lines = ["* kit transistors as capacitors", header(where), "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for index, (device, rail, volts, wiring, fins) in enumerate(parts):
        lines += part(index, device, rail, volts, wiring, fins)
    lines += [".control", "op"]
    lines += [f"let gate{index} = -i(Vn{index})" for index in range(len(parts))]
    lines += [f"print gate{index}" for index in range(len(parts))]
    return "\n".join(lines + [".endc", ".end", ""])


def read(log, names):
    found = spice.values(log)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise spice.SimulationError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]


# RUN
def standby(where, name):
    """Node voltages and driver currents of the standby operating point."""
    log = spice.run(standby_deck(where), FOLDER, name)
    volts = dict(zip(VECTORS, read(log, [f"node_{node}" for node in VECTORS])))
    currents = dict(zip(drivers(), read(log, [driver_name(driver) for driver in drivers()])))
    return volts, currents


def probe(where, probes, name):
    """Gate current and capacitance a fin of each probe, by probe."""
    log = spice.run(probe_deck(where, probes), FOLDER, name)
    gates = read(log, [f"gate{index}" for index in range(len(probes))])
    caps = read(log, [f"cap{index}" for index in range(len(probes))])
    per_fin = {probe: (gate / PROBE_FINS, cap / PROBE_FINS) for probe, gate, cap in zip(probes, gates, caps)}
    if any(cap <= 0 for _, cap in per_fin.values()):
        raise spice.SimulationError(f"{name}: a probe gave no gate capacitance")
    return per_fin


def measure():
    cells = area.subcircuits("\n".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in CELLS))
    where = corner(CORNER, TEMP)
    capacitors = large_capacitors(cells)
    transistors = capacitor_transistors(cells)
    volts, currents = standby(where, "standby")

    # one probe of each device at each distinct bias, and of each drawn capacitor as drawn
    biases = sorted({(rail, volts[NODES[(cell, node)][0]]) for cell, _, node, rail, _ in capacitors})
    probes = [(device, rail, bias, GATE) for rail, bias in biases for device in DEVICES]
    probes += [(device, rail, volts[NODES[(cell, node)][0]], CHANNEL) for cell, _, node, rail, device, _ in transistors]
    per_fin = probe(where, list(dict.fromkeys(probes)), "probe")

    parts = []
    for cell, element, node, rail, farads in capacitors:
        bias = volts[NODES[(cell, node)][0]]
        for device in DEVICES:
            fins = max(1, round(farads / per_fin[(device, rail, bias, GATE)][1]))
            parts.append((device, rail, bias, GATE, fins))
    parts += [(device, rail, volts[NODES[(cell, node)][0]], CHANNEL, fins)
              for cell, _, node, rail, device, fins in transistors]
    log = spice.run(sized_deck(where, parts), FOLDER, "sized")
    gates = iter(read(log, [f"gate{index}" for index in range(len(parts))]))
    sized = iter(parts)

    result = {"script": "tools/moscap_leakage.py", "corner": where["name"], "vdd": where["vdd"], "temp": where["temp"],
              "nodes": volts, "drivers": currents, "capacitors": [], "transistors": []}
    for cell, element, node, rail, farads in capacitors:
        devices = []
        for device in DEVICES:
            _, _, bias, _, fins = next(sized)
            gate = next(gates)
            devices.append({"device": device, "fins": fins, "fin_farads": per_fin[(device, rail, bias, GATE)][1],
                            "gate_amps": gate})
        driver = NODES[(cell, node)][1]
        record = {"cell": cell, "element": element, "node": node, "rail": rail, "volts": volts[NODES[(cell, node)][0]],
                  "farads": farads, "held": driver is None, "devices": devices}
        if driver:
            record.update(driver=driver, driver_amps=currents[driver])
        result["capacitors"].append(record)
    if not transistors:
        return result

    # the drawn capacitors' capacitance a fin at the typical corner's standby voltage
    typical = corner(TYPICAL)
    typical_volts, _ = standby(typical, "standby_typical")
    probes = [(device, rail, typical_volts[NODES[(cell, node)][0]], CHANNEL)
              for cell, _, node, rail, device, _ in transistors]
    typical_fin = probe(typical, list(dict.fromkeys(probes)), "probe_typical")
    result["typical"] = {"corner": typical["name"], "vdd": typical["vdd"], "temp": typical["temp"],
                         "nodes": typical_volts}
    for cell, element, node, rail, device, fins in transistors:
        bias, typical_bias = volts[NODES[(cell, node)][0]], typical_volts[NODES[(cell, node)][0]]
        driver = NODES[(cell, node)][1]
        record = {"cell": cell, "element": element, "node": node, "rail": rail, "device": device, "fins": fins,
                  "volts": bias, "gate_amps": next(gates), "corner_fin_farads": per_fin[(device, rail, bias, CHANNEL)][1],
                  "fin_corner": typical["name"], "fin_volts": typical_bias,
                  "fin_farads": typical_fin[(device, rail, typical_bias, CHANNEL)][1], "held": driver is None}
        if driver:
            record.update(driver=driver, driver_amps=currents[driver])
        result["transistors"].append(record)
    return result


def main():
    path = FOLDER / "leakage.json"
    path.unlink(missing_ok=True)
    result = measure()
    path.write_text(json.dumps(result, indent=1) + "\n")
    figures = area.leakage(path.read_text())
    for (cell, element), figure in figures.capacitors.items():
        if figure.drawn:
            print(f"{cell} {element}: drawn as {figure.fins} fins of {figure.device}, {figure.fin_farads * 1e15:.4f} fF "
                  f"a fin at {figure.fin_corner} and {figure.fin_volts:.3f} V, {figure.farads * 1e12:.2f} pF")
        print(f"{cell} {element}: {figure.device} at {figure.volts:.3f} V, {figure.fins} fins, "
              f"{abs(figure.gate_amps) * 1e9:.3f} nA, {abs(figure.gate_amps) / figure.farads * 1e-3:.3f} nA per pF, "
              f"budget {figure.budget_amps * 1e9:.3f} nA ({figure.budget}): {figure.kind}")
    print(f"written {path.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (area.AreaError, spice.SimulationError) as error:
        print(f"moscap_leakage: {error}", file=sys.stderr)
        sys.exit(1)
