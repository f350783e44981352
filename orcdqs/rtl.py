"""Parameters of the control logic, read from its SystemVerilog source."""

import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "rtl" / "orcdqs_logic.sv"
NAMES = ("LOCK_CYCLES", "LOST_CYCLES", "BIAS_SETTLE_CYCLES", "HOLD_CLOSE_CYCLES", "REG_START_CYCLES",
         "PRESET_SETTLE_CYCLES", "WINDOW_DEFAULT", "LONG_STANDBY_DEFAULT")
LONG_STANDBY_UNIT = 16  # reference cycles in one count of SEARCH[31:12]
LINE = re.compile(r"\s*parameter\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([0-9][0-9_]*)\s*,?\s*(//.*)?")


class RtlError(ValueError):
    pass


def parameters(path=None):
    """Every `parameter int NAME = value` of the orcdqs_logic header, as integers."""
    path = Path(path) if path is not None else SOURCE
    try:
        text = path.read_text()
    except OSError as error:
        raise RtlError(f"cannot read {path}: {error}") from None

    header = re.search(r"module\s+orcdqs_logic\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if header is None:
        raise RtlError(f"{path} has no orcdqs_logic module with a parameter list")

    found = {}
    for line in header.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = LINE.fullmatch(line)
        if match is None:
            raise RtlError(f"unreadable parameter line in {path}: {line.strip()!r}")
        name, value = match.group(1), int(match.group(2).replace("_", ""))
        if name in found:
            raise RtlError(f"{name} is declared twice in {path}")
        found[name] = value

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RtlError(f"{path} lacks {', '.join(missing)}")
    if found["LONG_STANDBY_DEFAULT"] % LONG_STANDBY_UNIT:
        raise RtlError(f"LONG_STANDBY_DEFAULT in {path} is not a multiple of {LONG_STANDBY_UNIT} cycles")
    return found
