#!/usr/bin/env python3
"""Write an xschem symbol for each named ASAP7 standard cell, pins in the order of the kit's .subckt line."""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
OUTPUTS = {"Y", "QN", "Q", "H", "L", "CON", "SN"}


def ports(cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", KIT.read_text())
    if not match:
        raise SystemExit(f"kitsym: {cell} is not in {KIT}")
    return match[1].split()


def symbol(cell):
    pins = ports(cell)
    height = 20 * len(pins)
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             f'K {{type=primitive\nformat="@name @pinlist {cell}"\ntemplate="name=X1"}}', "V {}", "S {}", "E {}",
             f"B 4 -30 -10 30 {height - 10} {{}}", f"T {{{cell}}} -30 {height - 5} 0 0 0.15 0.15 {{}}",
             "T {@name} -30 -25 0 0 0.2 0.2 {}"]
    for index, pin in enumerate(pins):
        y = 20 * index
        direction = "out" if pin in OUTPUTS else "inout" if pin in ("VDD", "VSS") else "in"
        lines += [f"L 4 -40 {y} -30 {y} {{}}", f"B 5 -42.5 {y - 2.5} -37.5 {y + 2.5} {{name={pin} dir={direction}}}",
                  f"T {{{pin}}} -25 {y - 5} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        Path(__file__).resolve().parent.parent.joinpath("xschem/symbols", f"{cell}.sym").write_text(symbol(cell))
