"""Print the area estimate of every block of the analog top as a reStructuredText table (make area)."""

import os
import sys
from pathlib import Path

from orcdqs import area

ROOT = Path(__file__).resolve().parent.parent
LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
# The oscillator's own parts; the PHY's input buffers (xphy) that load each phase are the PHY's, not the IP's.
OSCILLATOR_PARTS = {"regulator": ("xldo",), "ring": ("xring",), "phase buffers": tuple(f"xbuffer{k}" for k in range(8)),
                    "divider and dummy loads": ("xdivider",) + tuple(f"xdummy{k}" for k in range(1, 8))}
NAMES = {"xrefbuf": "reference buffer", "xpfd": "PFD", "xcp": "pump", "xbias": "bias", "xfilter": "filter",
         "xdiv": "divider", "xlock_window": "lock window"}


def main():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "build").glob("*.spice")))
    text += "\n" + "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))
    cells = area.subcircuits(text)
    if not LEF.exists():
        raise area.AreaError(f"{LEF} is missing")
    kit = area.kit_sizes(LEF.read_text())

    rows = []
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
                    total.add(area.count(parts[name], cells, kit) if parts[name] in cells else
                              area.Count(kit_um2=kit[parts[name]]))
                rows.append((label, total))
        elif instance.lower() in NAMES:
            rows.append((NAMES[instance.lower()], area.count(target, cells, kit)))
        else:
            raise area.AreaError(f"{instance} of the analog top has no block name")

    whole = area.Count()
    lines = [f"{'Block':<26}{'Fins':>7}{'Caps (pF)':>11}{'Kit cells (um2)':>17}{'Area (um2)':>12}"]
    for label, total in rows:
        whole.add(total)
        lines.append(f"{label:<26}{total.fins:>7}{(total.caps_large + total.caps_small) * 1e12:>11.2f}"
                     f"{total.kit_um2:>17.2f}{total.total_um2():>12.1f}")
    lines.append(f"{'total':<26}{whole.fins:>7}{(whole.caps_large + whole.caps_small) * 1e12:>11.2f}"
                 f"{whole.kit_um2:>17.2f}{whole.total_um2():>12.1f}")
    rule = "  ".join("=" * width for width in (24, 5, 9, 15, 10))
    print(rule)
    for index, line in enumerate(lines):
        cells_text = [line[:26].strip(), line[26:33].strip(), line[33:44].strip(), line[44:61].strip(), line[61:].strip()]
        print("  ".join(f"{cell:<{width}}" for cell, width in zip(cells_text, (24, 5, 9, 15, 10))).rstrip())
        if index == 0:
            print(rule)
    print(rule)
    print(f"devices {whole.devices_um2():.1f} um2, capacitors {whole.caps_um2():.1f} um2, kit cells {whole.kit_um2:.1f} um2")


if __name__ == "__main__":
    try:
        main()
    except area.AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
