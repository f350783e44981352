"""Area estimate of each analog block from its fins, its capacitors and the kit cells that it places."""

import dataclasses
import json
import math
import re

# KIT PITCHES
# A standard-cell site of the kit's library is one contacted gate pitch wide (54 nm) and ten fin pitches tall
# (270 nm), so the fin pitch is 27 nm.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
# A device of one finger takes its gate and one shared diffusion contact, two gate pitches along the fin.
DEVICE_PITCHES = 2
# Wells, their spacing, guard rings and the routing of hand-drawn analog cells, over the bare fins
LAYOUT_FACTOR = 3.0

# CAPACITOR KINDS
# The kit has no capacitor device. A capacitor of a picofarad or more is a MOS capacitor of kit transistors where the
# gate current of the least leaking one fits its node's budget, and metal fingers otherwise. The smaller ones are
# metal fingers over the cell. A transistor drawn as a capacitor (drain, source and body on one net, gate on another)
# is a MOS capacitor of its fins times its measured capacitance a fin.
LARGE_CAP_F = 1e-12
MOS_CAP_F_PER_UM2 = 10e-15
MOM_CAP_F_PER_UM2 = 2e-15
MOS = "MOS"
METAL = "metal"
# Held control (architecture, Budgets): all charge lost from C1 and C2 in standby at most 100 pA per pF
HELD_BUDGET_A_PER_F = 100.0
# The gate current of a capacitor on a driven node is a load on its driver, held to 1% of the driver's current.
DRIVEN_SHARE = 0.01
# A device counts as a MOS capacitor only where its gate capacitance per fin, over the bare fin footprint, reaches
# the density that the area takes.
BARE_FIN_UM2 = FIN_PITCH_UM * DEVICE_PITCHES * GATE_PITCH_UM

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(ValueError):
    pass


@dataclasses.dataclass
class Count:
    fins: int = 0
    caps_mos: float = 0.0         # F
    caps_metal: float = 0.0       # F
    kit_um2: float = 0.0

    def add(self, other):
        self.fins += other.fins
        self.caps_mos += other.caps_mos
        self.caps_metal += other.caps_metal
        self.kit_um2 += other.kit_um2

    def devices_um2(self):
        return LAYOUT_FACTOR * self.fins * FIN_PITCH_UM * DEVICE_PITCHES * GATE_PITCH_UM

    def caps_um2(self):
        return self.caps_mos / MOS_CAP_F_PER_UM2 + self.caps_metal / MOM_CAP_F_PER_UM2

    def total_um2(self):
        return self.devices_um2() + self.caps_um2() + self.kit_um2


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A large capacitor, the least leaking kit device that can make it, and the kind that its budget allows."""
    cell: str
    element: str
    node: str
    farads: float
    volts: float
    device: str
    fins: int
    gate_amps: float
    budget_amps: float
    budget: str
    kind: str
    drawn: bool = False
    fin_farads: float = 0.0
    fin_volts: float = 0.0
    fin_corner: str = ""


@dataclasses.dataclass(frozen=True)
class Leakage:
    script: str
    corner: str
    vdd: float
    temp: float
    capacitors: dict


def value(text):
    """A SPICE number with its suffix, in SI units."""
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitor_value(cell, words):
    """Farads of a capacitor line's words, written as a value times cap_scale."""
    match = re.fullmatch(r"\{\s*([\d.]+[a-z]*)\s*\*\s*cap_scale\s*\}", words[3] if len(words) > 3 else "")
    if not match:
        raise AreaError(f"{cell}: {words[0]} is not written as a value times cap_scale")
    return value(match.group(1))


def subcircuits(text):
    """{name: [element lines]} of every .subckt in text, continuation lines joined."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            if current in found:
                raise AreaError(f"{current} is defined twice")
            found[current] = []
        elif key == ".ends":
            current = None
        elif current is not None and not key.startswith("."):
            found[current].append(line)
    return found


def kit_sizes(lef_text):
    """{macro: area in um2} from a LEF's SIZE lines."""
    sizes = {}
    for name, width, height in re.findall(r"(?ms)^MACRO\s+(\S+).*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text):
        sizes.setdefault(name, float(width) * float(height))
    return sizes


def fins_of(cell, words):
    """nfin of a transistor line's words."""
    fins = [word for word in words if word.lower().startswith("nfin=")]
    if len(fins) != 1:
        raise AreaError(f"{cell}: {words[0]} has no single nfin")
    return int(value(fins[0].split("=")[1]))


def capacitor_transistor(cell, words):
    """True where a transistor line's drain, source and body share one net and its gate is on another."""
    if len(words) < 6:
        raise AreaError(f"{cell}: {words[0]} has no drain, gate, source, body and model")
    drain, gate, source, body = (word.lower() for word in words[1:5])
    return drain == source == body != gate


def count(name, cells, kit, capacitors):
    """Fins, capacitance by kind and kit-cell area of subcircuit name and everything under it. Wire loads are not parts.

    capacitors holds the Capacitor of each large capacitor and capacitor transistor by (subcircuit, element)."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    total = Count()
    for line in cells[name]:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "nm":
            fins = fins_of(name, words)
            if not capacitor_transistor(name, words):
                total.fins += fins
                continue
            capacitor = capacitors.get((name, words[0]))
            if capacitor is None or not capacitor.drawn:
                raise AreaError(f"{name}: {words[0]} is wired as a capacitor and has no measured capacitance a fin")
            if (capacitor.device, capacitor.fins) != (words[5], fins):
                raise AreaError(f"{name}: {words[0]} is {fins} fins of {words[5]}, its capacitance was read for "
                                f"{capacitor.fins} fins of {capacitor.device}")
            total.caps_mos += capacitor.farads
        elif kind == "c":
            if "wire_scale" in line:
                continue
            farads = capacitor_value(name, words)
            if farads < LARGE_CAP_F:
                total.caps_metal += farads
                continue
            capacitor = capacitors.get((name, words[0]))
            if capacitor is None or capacitor.drawn:
                raise AreaError(f"{name}: {words[0]} of {farads * 1e12:g} pF has no gate-current figure")
            if not math.isclose(capacitor.farads, farads, rel_tol=1e-9):
                raise AreaError(f"{name}: {words[0]} is {farads * 1e12:g} pF, its gate current was read at "
                                f"{capacitor.farads * 1e12:g} pF")
            if capacitor.kind == MOS:
                total.caps_mos += farads
            else:
                total.caps_metal += farads
        elif kind == "x":
            target = words[-1]
            if target in kit:
                total.kit_um2 += kit[target]
            else:
                total.add(count(target, cells, kit, capacitors))
        elif kind in "rvb":
            continue
        else:
            raise AreaError(f"{name}: no rule for {words[0]}")
    return total


def instances(name, cells):
    """(instance, subcircuit) of the X lines of subcircuit name."""
    return [(line.split()[0], line.split()[-1]) for line in cells[name] if line.split()[0][0].lower() == "x"]


# GATE CURRENT
def kind(gate_amps, budget_amps):
    """MOS where the gate current fits the budget, else metal fingers."""
    for number in (gate_amps, budget_amps):
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise AreaError(f"{number!r} is not a current")
    if budget_amps <= 0:
        raise AreaError(f"a budget of {budget_amps:g} A")
    return MOS if abs(gate_amps) <= budget_amps else METAL


def budget(record):
    """The gate current that a capacitor's node allows (A), and why."""
    farads = _number(record, "farads")
    if record.get("held") is True:
        return HELD_BUDGET_A_PER_F * farads, "held in standby, 100 pA per pF"
    if record.get("held") is False:
        driver = _number(record, "driver_amps")
        return DRIVEN_SHARE * abs(driver), f"driven, 1% of its driver's {abs(driver) * 1e6:.3g} uA"
    raise AreaError(f"{record.get('cell')} {record.get('element')}: held is not true or false")


def dense_enough(device):
    return _number(device, "fin_farads") / BARE_FIN_UM2 >= MOS_CAP_F_PER_UM2


def choose(devices):
    """The least leaking of the devices dense enough, each sized to the same capacitance."""
    dense = [device for device in devices if dense_enough(device)]
    if not dense:
        raise AreaError("no device reaches the MOS capacitor density")
    best = min(dense, key=lambda device: abs(_number(device, "gate_amps")))
    if _number(best, "gate_amps") == 0:
        raise AreaError(f"{best.get('device')} reads no gate current")
    return best


def leakage(text):
    """The Leakage of a tools/moscap_leakage.py run from its JSON text. Anything missing or garbled raises."""
    try:
        run = json.loads(text)
        capacitors = {}
        for record in run["capacitors"]:
            key = (record["cell"], record["element"])
            if key in capacitors:
                raise AreaError(f"{key} is given twice")
            if _number(record, "farads") <= 0:
                raise AreaError(f"{key} has no capacitance")
            best = choose(record["devices"])
            budget_amps, why = budget(record)
            capacitors[key] = Capacitor(record["cell"], record["element"], record["node"], _number(record, "farads"),
                                        _number(record, "volts"), best["device"], int(best["fins"]),
                                        _number(best, "gate_amps"), budget_amps, why, kind(best["gate_amps"], budget_amps))
        for record in run["transistors"]:
            key = (record["cell"], record["element"])
            if key in capacitors:
                raise AreaError(f"{key} is given twice")
            capacitors[key] = drawn(record)
        result = Leakage(run["script"], run["corner"], _number(run, "vdd"), _number(run, "temp"), capacitors)
    except AreaError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise AreaError(f"the gate-current figures are garbled: {error!r}") from None
    if not capacitors:
        raise AreaError("the gate-current figures hold no capacitor")
    return result


def drawn(record):
    """The Capacitor of a transistor drawn as a capacitor: its fins times its capacitance a fin, always MOS."""
    name = f"{record['cell']} {record['element']}"
    fins = record["fins"]
    if not isinstance(fins, int) or isinstance(fins, bool) or fins < 1:
        raise AreaError(f"{name}: {fins!r} is not a count of fins")
    if _number(record, "fin_farads") <= 0:
        raise AreaError(f"{name} has no capacitance a fin")
    if not dense_enough(record):
        raise AreaError(f"{name}: {record['device']} is below the MOS capacitor density")
    if _number(record, "gate_amps") == 0:
        raise AreaError(f"{name} reads no gate current")
    if not isinstance(record["fin_corner"], str) or not record["fin_corner"]:
        raise AreaError(f"{name}: {record['fin_corner']!r} is not a corner")
    farads = fins * _number(record, "fin_farads")
    budget_amps, why = budget({**record, "farads": farads})
    # A drawn capacitor has no metal alternative in the estimate, so a gate current over its budget is a fault.
    if kind(record["gate_amps"], budget_amps) != MOS:
        raise AreaError(f"{name}: {abs(record['gate_amps']) * 1e9:.3g} nA of gate current is over its budget of "
                        f"{budget_amps * 1e9:.3g} nA ({why})")
    return Capacitor(record["cell"], record["element"], record["node"], farads, _number(record, "volts"),
                     record["device"], fins, _number(record, "gate_amps"), budget_amps, why, MOS, True,
                     _number(record, "fin_farads"), _number(record, "fin_volts"), record["fin_corner"])


def _number(record, name):
    if name not in record:
        raise AreaError(f"no {name} in the gate-current figures")
    number = record[name]
    if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
        raise AreaError(f"{name} = {number!r} is not a number")
    return float(number)
