"""ngspice runs for the benches, and the corner header for runs outside signoff."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters|"
                    r"Undefined parameter|is not a valid .* line")
ROOT = Path(__file__).resolve().parent.parent
# ngspice runs at this niceness. CI runs every bench side by side on eight cores; the loop bench, the longest, sets
# 0 so that its runs take the cores they need and the others share the rest.
NICENESS = 10


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff gives a command bench, as a dict."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "wire_scale": float(os.environ["SIGNOFF_WIRE_SCALE"]), "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
                "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "dir": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing.args[0]} is unset") from None


def run(deck, folder, name, end=None):
    """Run one deck in folder. Any ngspice error, a non-zero exit or a transient that stops short of end raises.

    There is no limit in seconds: a loaded machine runs any deck at half speed, and signoff's own minutes for the
    bench guard against a hang."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        pdk = os.environ["PDK_ROOT"]
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["nice", "-n", str(NICENESS), "ngspice", "-b", f"{name}.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    if match := ERRORS.search(log):
        raise SimulationError(f"{name}: ngspice: {match.group(0).strip()}; see {folder / name}.log")
    if end is not None:
        reached = re.findall(r"(?m)^\s*tstop_reached\s*=\s*(\S+)", log)
        if not reached or float(reached[-1]) < end * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient stopped short of {end:g} s; see {folder / name}.log")
    return log


def end_marker():
    """Control lines that print how far the last transient got, for run(end=...)."""
    return "let tstop_reached = time[length(time)-1]\nprint tstop_reached"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as file:
        names = file.readline().split()
        data = np.loadtxt(file, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape} values for the columns {names}")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def header(process="tt", vdd=0.7, temp=25, res_scale=1.0, cap_scale=1.0, wire_scale=1.0):
    """The same header that signoff writes, for long runs made outside it."""
    pdk = os.environ["PDK_ROOT"]
    return "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm", ".option seed=1", f".temp {temp}",
                      f".param vdd={vdd}", f".param res_scale={res_scale}", f".param cap_scale={cap_scale}",
                      f".param wire_scale={wire_scale}", ""])


def subcircuit(text, name):
    """The one .subckt block called name in a netlist's text, continuation lines joined."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", re.sub(r"\n\+", " ", text))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} subcircuits {name} in the netlist; one expected")
    return found[0]


def values(log):
    """name = number lines of a log, the last of each name."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found


def workers(wanted):
    """ngspice processes a bench may hold at once: signoff already runs one bench a core, so a bench's own pool
    takes at most a quarter of the cores it may use (two of eight, one of two)."""
    if wanted < 1:
        raise ValueError(f"a pool of {wanted} workers")
    return max(1, min(wanted, len(os.sched_getaffinity(0)) // 4))


def cpu_minutes():
    """CPU minutes, user and system, of the ngspice runs that this process has waited for."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60
