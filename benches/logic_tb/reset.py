"""Reset test of the logic: every output known while reset is held and after its release, then every register read
after the release for the bench to set beside the register table."""

import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer

from orcdqs import rtl

SOURCE = Path(__file__).resolve().parents[2] / "rtl" / "orcdqs_logic.sv"
INPUTS = ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "in_window")


def outputs():
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", SOURCE.read_text(), re.M)
    if not names:
        raise RuntimeError(f"no outputs found in {SOURCE}")
    return names


def unknown(dut, names):
    return {name for name in names if not getattr(dut, name).value.is_resolvable}


async def read(dut, address):
    """One APB read on falling edges; None if the data is unknown."""
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await ReadOnly()
    value = dut.prdata.value
    await FallingEdge(dut.ref_clk)
    dut.psel.value, dut.penable.value = 0, 0
    return int(value) if value.is_resolvable else None


@cocotb.test()
async def reset_outputs(dut):
    """Reset held with the clock stopped, then running, then released: no output may be X or Z."""
    names = outputs()
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    await Timer(10, unit="ns")
    await ReadOnly()
    bad = unknown(dut, names)

    await Timer(1, unit="ns")
    Clock(dut.ref_clk, 4000, unit="ps").start()
    await ClockCycles(dut.ref_clk, 5)
    await ReadOnly()
    bad |= unknown(dut, names)

    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 5)
    await ReadOnly()
    bad |= unknown(dut, names)

    # REGISTERS
    registers = {}
    for name, address in rtl.ADDRESSES.items():
        registers[name] = await read(dut, address)

    Path(os.environ["LOGIC_RESET_REPORT"]).write_text(json.dumps({"outputs": names, "unknown": sorted(bad),
                                                                  "registers": registers}))
    assert not bad, f"unknown outputs after reset: {sorted(bad)}"
