"""Logic bench: the cocotb cases around the per-cycle plant in Icarus, then a reset test for unknown outputs."""

import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

from benches import command
from benches.command import BenchError
from benches.logic_tb import cases
from orcdqs import rtl

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "orcdqs_logic"


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    base.mkdir(parents=True, exist_ok=True)
    return base


def results(path):
    """(name, passed) of each test case in a JUnit file that cocotb wrote, in the order run."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from None
    return [(testcase.get("name", "?"), testcase.find("failure") is None and testcase.find("error") is None)
            for testcase in tree.iter("testcase")]


def run(runner, module, base, extra_env=None):
    xml = base / f"{module.rsplit('.', 1)[-1]}.xml"
    if xml.exists():
        xml.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    env.update(extra_env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=base / "sim", test_dir=base, results_xml=str(xml),
                    extra_env=env, timescale=("1ps", "1ps"), log_file=base / f"{module.rsplit('.', 1)[-1]}.log")
    except SystemExit as error:
        raise BenchError(f"{module}: the simulator exited with {error.code}") from None
    except Exception as error:
        raise BenchError(f"{module}: {error}") from None
    return results(xml)


def reset_mismatches(registers):
    """Print every register field read after reset beside the register table's reset value; the fields that differ.
    A register that was not read, or read unknown, differs in every field."""
    if not isinstance(registers, dict) or set(registers) != set(rtl.ADDRESSES) or not all(
            word is None or (isinstance(word, int) and 0 <= word < 1 << 32) for word in registers.values()):
        raise BenchError(f"the reset test's register reads are garbled: {registers!r}")
    mismatches = []
    for field in rtl.FIELDS:
        word = registers.get(field.register)
        read = "unknown" if word is None else rtl.field_value(field, word)
        same = read == field.reset
        print(f"reset {field.register}.{field.name} reads {read}, table {field.reset}{'' if same else ' DIFFERS'}")
        if not same:
            mismatches.append(f"{field.register}.{field.name}")
    for name, address in rtl.ADDRESSES.items():
        word = registers.get(name)
        if word is not None and word != rtl.reset_word(name):
            print(f"reset {name} reads {word:#010x}, table {rtl.reset_word(name):#010x} DIFFERS")
            mismatches.append(name)
    return mismatches


def main():
    if not SOURCES:
        raise BenchError("no RTL under rtl/")
    base = folder()
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=base / "sim", timescale=("1ps", "1ps"), always=True,
                     log_file=base / "build.log")
    except Exception as error:
        raise BenchError(f"Icarus could not build the RTL: {error}") from None

    # CASES AROUND THE PLANT
    outcomes = run(runner, "benches.logic_tb.cases", base)
    if len(outcomes) != cases.CASE_COUNT:
        raise BenchError(f"{len(outcomes)} of {cases.CASE_COUNT} cases reported; the run stopped early (see {base})")
    for name, passed in outcomes:
        print(f"{'pass' if passed else 'FAIL'} {name.replace('/', ' ').replace('=', ' ')}")
    failures = sum(not passed for _, passed in outcomes)

    # RESET TEST
    report = base / "reset.json"
    if report.exists():
        report.unlink()
    run(runner, "benches.logic_tb.reset", base, {"LOGIC_RESET_REPORT": str(report)})
    try:
        written = json.loads(report.read_text())
        unknown, registers = written["unknown"], written["registers"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the reset test left no report: {error}") from None
    for name in unknown:
        print(f"unknown after reset: {name}")
    failures += len(reset_mismatches(registers))

    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"reset_unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    command.run(main, "logic bench")
