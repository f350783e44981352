"""Flow bench: the logic through the kit's stock OpenROAD flow to a routed and timed layout, then its figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from benches import command
from benches.command import BenchError
from orcdqs.flow_figures import (UNROUTED_CODE, FlowFiguresError, congestion_violations, figures, metrics, power_report,
                                 unrouted_nets)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "orcdqs_logic"
VARIANT = "base"
LOG_TAIL = 25
CONGESTION_STOP = "GRT-0116"


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base / "orfs"
    # The flow's make rules skip any step whose result exists, so every run starts from an empty folder.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def read(path, missing_ok=False):
    if missing_ok and not path.exists():
        return ""
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"the flow left no {path}: {error}") from None


def tail(path):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join(lines[-LOG_TAIL:])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD flow Makefile")
    if not CONFIG.is_file():
        raise BenchError(f"no flow configuration at {CONFIG}")
    work = folder()
    stage = Path("logs") / PLATFORM / DESIGN / VARIANT

    # FLOW
    # Yosys's abc hangs where TMPDIR is long, so the flow gets /tmp.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_VARIANT={VARIANT}",
               str(stage / "6_report.log")]
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                check=False)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    if result.returncode != 0:
        stopped = f"the flow stopped with exit code {result.returncode} (log {log}):\n{tail(log)}"
        # Where the routers run out of room the flow stops in routing: the global router on congestion, with its
        # congestion report, or the detailed router on nets it finds no path for, named in its log. Those places
        # are the routing figure; the layout is not finished, so no slack or power is printed and their rows fail.
        try:
            if CONGESTION_STOP in read(work / stage / "5_1_grt.log", missing_ok=True):
                violations = congestion_violations(read(reports / "congestion.rpt"))
            elif UNROUTED_CODE in read(work / stage / "5_2_route.log", missing_ok=True):
                violations = unrouted_nets(read(work / stage / "5_2_route.log"), "5_2_route.log")
            else:
                raise BenchError(stopped)
        except FlowFiguresError as error:
            raise BenchError(f"{error}; {stopped}") from None
        print(f"the flow stopped in routing with exit code {result.returncode} (log {log}), so no slack or power "
              f"is read", file=sys.stderr)
        print(f"route_violations = {violations}")
        return

    # FIGURES
    try:
        found = figures(metrics(read(work / stage / "5_2_route.json"), "5_2_route.json"),
                        metrics(read(work / stage / "6_report.json"), "6_report.json"),
                        read(reports / "6_corner_slack.rpt"))
        powers = power_report(read(reports / "6_finish.rpt"), "6_finish.rpt")
    except FlowFiguresError as error:
        raise BenchError(str(error)) from None

    print(f"worst setup at {found['setup_corner']}, worst hold at {found['hold_corner']}", file=sys.stderr)
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    # The flow's power takes its default switching activity, with div at the SDC's 400 MHz.
    print(", ".join(f"power at {corner} {watts * 1e6:.1f} uW" for corner, watts in powers.items()), file=sys.stderr)
    print(f"logic_power_uw = {max(powers.values()) * 1e6:.2f}")


if __name__ == "__main__":
    command.run(main, "flow bench")
