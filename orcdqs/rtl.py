"""Parameters of the control logic, read from its SystemVerilog source, and its register map with reset values."""

import re
from dataclasses import dataclass
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "rtl" / "orcdqs_logic.sv"
NAMES = ("LOCK_CYCLES", "LOST_CYCLES", "BIAS_SETTLE_CYCLES", "HOLD_CLOSE_CYCLES", "REG_START_CYCLES",
         "PRESET_SETTLE_CYCLES", "WINDOW_DEFAULT", "LONG_STANDBY_DEFAULT")
LONG_STANDBY_UNIT = 16  # reference cycles in one count of SEARCH[31:12]
WINDOW_SYNC_CYCLES = 2  # reference flops between in_window and the lock counters
LINE = re.compile(r"\s*parameter\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([0-9][0-9_]*)\s*,?\s*(//.*)?")
SYNCHRONISER = re.compile(r"\bwindow_meta\s*<=\s*in_window\s*;.*?\bwindow_sync\s*<=\s*window_meta\s*;.*?"
                          r"\bwindow_sync\s*\)", re.S)


# REGISTER MAP
@dataclass(frozen=True)
class Field:
    register: str
    name: str
    low: int
    width: int
    reset: int


ADDRESSES = {"CTRL": 0x00, "CONFIG": 0x04, "STATUS": 0x08, "SEARCH": 0x0C}

# The datasheet's register table, reset column included
FIELDS = (
    Field("CTRL", "enable", 0, 1, 0),
    Field("CTRL", "standby", 1, 1, 0),
    Field("CONFIG", "n", 0, 5, 14),
    Field("CONFIG", "auto_band", 8, 1, 1),
    Field("CONFIG", "band", 16, 3, 0),
    Field("STATUS", "lock", 0, 1, 0),
    Field("STATUS", "lost_lock", 1, 1, 0),
    Field("STATUS", "error", 2, 1, 0),
    Field("STATUS", "band_valid", 3, 1, 0),
    Field("STATUS", "band", 4, 3, 7),
    Field("STATUS", "state", 8, 4, 0),
    Field("STATUS", "n_refused", 12, 1, 0),
    Field("STATUS", "window_refused", 13, 1, 0),
    Field("SEARCH", "window", 0, 10, 64),
    Field("SEARCH", "long_standby", 12, 20, 57394),
)


class RtlError(ValueError):
    pass


def fields(register):
    found = [field for field in FIELDS if field.register == register]
    if not found:
        raise RtlError(f"no register {register!r}")
    return found


def reset_word(register):
    """The register's reset value by the table, reserved bits 0."""
    return sum(field.reset << field.low for field in fields(register))


def field_value(field, word):
    if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word < 1 << 32:
        raise RtlError(f"{field.register} read {word!r}, not a 32-bit word")
    return word >> field.low & ((1 << field.width) - 1)


def parameters(path=None):
    """Every `parameter int NAME = value` of the orcdqs_logic header, as integers, and WINDOW_SYNC_CYCLES once the
    source is seen to pass in_window through its two flops to the lock counters."""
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
    if SYNCHRONISER.search(text) is None:
        raise RtlError(f"{path} does not take in_window through window_meta and window_sync to the lock counters")
    found["WINDOW_SYNC_CYCLES"] = WINDOW_SYNC_CYCLES
    return found
