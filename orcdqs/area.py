"""Area estimate of each analog block from its fins, its capacitors and the kit cells that it places."""

import dataclasses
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

# CAPACITOR DENSITIES
# The kit has no capacitor device. Capacitors of a picofarad or more sit on quiet nodes and are taken as thin-oxide
# MOS capacitors; the smaller ones are taken as metal fingers over the cell.
LARGE_CAP_F = 1e-12
MOS_CAP_F_PER_UM2 = 10e-15
MOM_CAP_F_PER_UM2 = 2e-15

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(ValueError):
    pass


@dataclasses.dataclass
class Count:
    fins: int = 0
    caps_large: float = 0.0       # F
    caps_small: float = 0.0       # F
    kit_um2: float = 0.0

    def add(self, other):
        self.fins += other.fins
        self.caps_large += other.caps_large
        self.caps_small += other.caps_small
        self.kit_um2 += other.kit_um2

    def devices_um2(self):
        return LAYOUT_FACTOR * self.fins * FIN_PITCH_UM * DEVICE_PITCHES * GATE_PITCH_UM

    def caps_um2(self):
        return self.caps_large / MOS_CAP_F_PER_UM2 + self.caps_small / MOM_CAP_F_PER_UM2

    def total_um2(self):
        return self.devices_um2() + self.caps_um2() + self.kit_um2


def value(text):
    """A SPICE number with its suffix, in SI units."""
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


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


def count(name, cells, kit):
    """Fins, capacitance and kit-cell area of subcircuit name and everything under it. Wire loads are not parts."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    total = Count()
    for line in cells[name]:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "nm":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise AreaError(f"{name}: {words[0]} has no single nfin")
            total.fins += int(value(fins[0].split("=")[1]))
        elif kind == "c":
            if "wire_scale" in line:
                continue
            match = re.search(r"\{\s*([\d.]+[a-z]*)\s*\*\s*cap_scale\s*\}", words[3] if len(words) > 3 else "")
            if not match:
                raise AreaError(f"{name}: {words[0]} is not written as a value times cap_scale")
            farads = value(match.group(1))
            if farads >= LARGE_CAP_F:
                total.caps_large += farads
            else:
                total.caps_small += farads
        elif kind == "x":
            target = words[-1]
            if target in kit:
                total.kit_um2 += kit[target]
            else:
                total.add(count(target, cells, kit))
        elif kind in "rvb":
            continue
        else:
            raise AreaError(f"{name}: no rule for {words[0]}")
    return total


def instances(name, cells):
    """(instance, subcircuit) of the X lines of subcircuit name."""
    return [(line.split()[0], line.split()[-1]) for line in cells[name] if line.split()[0][0].lower() == "x"]
