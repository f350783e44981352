"""Print the area estimate of every block of the analog top as a reStructuredText table (make area)."""

import os
import sys
from pathlib import Path

from orcdqs import area

ROOT = Path(__file__).resolve().parent.parent
LEAKAGE = ROOT / "build/moscap_leakage/leakage.json"
LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
# The oscillator's own parts; the PHY's input buffers (xphy) that load each phase are the PHY's, not the IP's.
OSCILLATOR_PARTS = {"regulator": ("xldo",), "ring": ("xring",), "phase buffers": tuple(f"xbuffer{k}" for k in range(8)),
                    "divider and dummy loads": ("xdivider",) + tuple(f"xdummy{k}" for k in range(1, 8))}
NAMES = {"xrefbuf": "reference buffer", "xpfd": "PFD", "xcp": "pump", "xbias": "bias", "xfilter": "filter",
         "xdiv": "divider", "xlock_window": "lock window", "xwindow_upb": "window complement loads",
         "xwindow_dnb": "window complement loads"}


def table(header, rows):
    """Lines of a reStructuredText simple table, numbers right aligned."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    right = [all(number(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(f"{str(cell):>{width}}" if flush else f"{str(cell):<{width}}"
                         for cell, width, flush in zip(row, widths, right)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def main():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "build").glob("*.spice")))
    text += "\n" + "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))
    cells = area.subcircuits(text)
    if not LEF.exists():
        raise area.AreaError(f"{LEF} is missing")
    kit = area.kit_sizes(LEF.read_text())
    if not LEAKAGE.exists():
        raise area.AreaError(f"{LEAKAGE.relative_to(ROOT)} is missing; tools/moscap_leakage.py writes it")
    leakage = area.leakage(LEAKAGE.read_text())
    capacitors = leakage.capacitors

    blocks = {}
    for instance, target in area.instances("orcdqs_analog", cells):
        if target == "oscillator":
            parts = dict(area.instances("oscillator", cells))
            placed = {name for names in OSCILLATOR_PARTS.values() for name in names}
            left = {name for name in parts if name not in placed and not name.lower().startswith("xphy")}
            if left:
                raise area.AreaError(f"oscillator instances with no block: {sorted(left)}")
            for label, names in OSCILLATOR_PARTS.items():
                total = area.Count()
                for name in names:
                    total.add(area.count(parts[name], cells, kit, capacitors) if parts[name] in cells else
                              area.Count(kit_um2=kit[parts[name]]))
                blocks.setdefault(label, area.Count()).add(total)
        elif instance.lower() in NAMES:
            blocks.setdefault(NAMES[instance.lower()], area.Count()).add(area.count(target, cells, kit, capacitors))
        else:
            raise area.AreaError(f"{instance} of the analog top has no block name")

    whole = area.Count()
    rows = []
    for label, total in list(blocks.items()) + [("total", None)]:
        if total is None:
            total = whole
        else:
            whole.add(total)
        rows.append([label, total.fins, f"{total.caps_mos * 1e12:.2f}", f"{total.caps_metal * 1e12:.2f}",
                     f"{total.kit_um2:.2f}", f"{total.total_um2():.1f}"])
    print("\n".join(table(["Block", "Fins", "MOS caps (pF)", "Metal caps (pF)", "Kit cells (um2)", "Area (um2)"], rows)))
    print(f"devices {whole.devices_um2():.1f} um2, capacitors {whole.caps_um2():.1f} um2, kit cells {whole.kit_um2:.1f} um2")
    print()

    rows = []
    for (cell, element), capacitor in sorted(capacitors.items()):
        device = f"{capacitor.device}, drawn" if capacitor.drawn else capacitor.device
        rows.append([f"{cell} {element} ({capacitor.node})", f"{capacitor.farads * 1e12:.2f}", capacitor.kind,
                     device, f"{capacitor.volts:.3f}", f"{abs(capacitor.gate_amps) * 1e9:.3f}",
                     f"{abs(capacitor.gate_amps) / capacitor.farads * 1e-3:.3f}", f"{capacitor.budget_amps * 1e9:.3f}",
                     capacitor.budget])
    header = ["Capacitor", "pF", "Kind", "Device", "Node (V)", "Gate (nA)", "nA per pF", "Budget (nA)",
              "Budget from"]
    print("\n".join(table(header, rows)))
    print(f"gate currents from {leakage.script} at {leakage.corner}, {leakage.vdd:g} V, {leakage.temp:g} C, standby")
    for (cell, element), capacitor in sorted(capacitors.items()):
        if capacitor.drawn:
            print(f"{cell} {element} is {capacitor.fins} fins of {capacitor.device} at {capacitor.fin_farads * 1e15:.4f} fF "
                  f"a fin, read at {capacitor.fin_corner} and {capacitor.fin_volts:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except area.AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
