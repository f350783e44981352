"""Figures of the logic's OpenROAD flow, read from its metrics and its corner slack report."""

import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
UNCONSTRAINED_NS = 1e6  # OpenSTA gives a huge slack where no path is constrained
AGREEMENT_NS = 0.001
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT_LINE = re.compile(rf"time_unit_ns\s+({NUMBER})")
SLACK_LINE = re.compile(rf"(\w+)\s+(\w+)\s+({NUMBER})")
POWER_HEADING = "report_power"
CORNER_LINE = re.compile(r"Corner:\s+(\w+)")
CONGESTION_LINE = re.compile(r"comment: capacity:(\d+) usage:(\d+) overflow:(\d+)")
UNROUTED_CODE = "[ERROR DRT-0255]"
UNROUTED_LINE = re.compile(r"\[ERROR DRT-0255\] Maze Route cannot find path of net (\S+) in worker of routeBox .*")
TOTAL_LINE = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%")


class FlowFiguresError(ValueError):
    pass


def metrics(text, source="metrics"):
    """The flat dictionary of one step's metrics file."""
    try:
        found = json.loads(text)
    except ValueError as error:
        raise FlowFiguresError(f"{source} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowFiguresError(f"{source} holds no dictionary of metrics")
    return found


def count(found, key, source="metrics"):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowFiguresError(f"{source} has no count {key} (found {value!r})")
    return value


def number(found, key, source="metrics"):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowFiguresError(f"{source} has no number {key} (found {value!r})")
    return float(value)


def route_violations(route_metrics, source="route metrics"):
    """The detailed router's violations plus the nets that break the antenna rule after it."""
    return sum(count(route_metrics, key, source) for key in ROUTE_KEYS)


def congestion_violations(text, source="congestion report"):
    """The global router's congested places, each with more wires than tracks, from its congestion report."""
    entries = [line.strip() for line in text.splitlines() if line.strip().startswith("violation type:")]
    comments = [CONGESTION_LINE.fullmatch(line.strip()) for line in text.splitlines()
                if line.strip().startswith("comment:")]
    if not entries:
        raise FlowFiguresError(f"{source} lists no congested place")
    if len(comments) != len(entries) or None in comments:
        raise FlowFiguresError(f"{source}: {len(entries)} violations against {len(comments)} readable comments")
    for match in comments:
        capacity, usage, overflow = (int(value) for value in match.groups())
        if overflow <= 0 or usage - capacity != overflow:
            raise FlowFiguresError(f"{source}: a place with capacity {capacity}, usage {usage}, overflow {overflow}")
    return len(entries)


def unrouted_nets(text, source="detailed route log"):
    """The nets for which the detailed router found no path, each counted once, from its log."""
    nets = set()
    for line in text.splitlines():
        if UNROUTED_CODE not in line:
            continue
        match = UNROUTED_LINE.fullmatch(line.strip())
        if match is None:
            raise FlowFiguresError(f"unreadable line in {source}: {line.strip()!r}")
        nets.add(match.group(1))
    if not nets:
        raise FlowFiguresError(f"{source} names no net without a path")
    return len(nets)


def corner_report(text, source="corner slack report"):
    """(time unit in ns, {(check, corner): slack in ns}) with setup and hold at every corner once."""
    unit = None
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        unit_match = UNIT_LINE.fullmatch(line)
        slack_match = SLACK_LINE.fullmatch(line)
        if unit_match is not None:
            if unit is not None:
                raise FlowFiguresError(f"{source} gives the time unit twice")
            unit = float(unit_match.group(1))
            if not unit > 0:
                raise FlowFiguresError(f"{source} gives a time unit of {unit} ns")
        elif slack_match is not None and slack_match.group(1) in CHECKS and slack_match.group(2) in CORNERS:
            key = (slack_match.group(1), slack_match.group(2))
            if key in slacks:
                raise FlowFiguresError(f"{source} gives {key[0]} at {key[1]} twice")
            value = float(slack_match.group(3))
            if abs(value) >= UNCONSTRAINED_NS:
                raise FlowFiguresError(f"{source}: no constrained {key[0]} path at {key[1]}")
            slacks[key] = value
        else:
            raise FlowFiguresError(f"unreadable line in {source}: {line!r}")

    if unit is None:
        raise FlowFiguresError(f"{source} gives no time unit")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowFiguresError(f"{source} lacks {', '.join(missing)}")
    return unit, slacks


def worst(slacks, check):
    """(slack in ns, corner) of the worst corner for one check."""
    candidates = [(value, corner) for (name, corner), value in slacks.items() if name == check]
    if not candidates:
        raise FlowFiguresError(f"no {check} slack to pick from")
    return min(candidates)


def figures(route_metrics, finish_metrics, report_text):
    """The three flow figures, with the corner of each worst slack, checked against the flow's own worst."""
    unit, slacks = corner_report(report_text)
    found = {"route_violations": route_violations(route_metrics)}
    for check in CHECKS:
        slack, corner = worst(slacks, check)
        flow_slack = number(finish_metrics, FINISH_KEYS[check], "final report metrics") * unit
        if abs(flow_slack - slack) > AGREEMENT_NS:
            raise FlowFiguresError(f"worst {check} slack {slack:.4f} ns over the corners differs from the final "
                                   f"report's {flow_slack:.4f} ns")
        found[f"{check}_slack_ns"] = slack
        found[f"{check}_corner"] = corner
    return found


def power_report(text, source="final report"):
    """{corner: total power in W} from the report_power section of the flow's final report, every corner once."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().endswith(POWER_HEADING)]
    if len(starts) != 1:
        raise FlowFiguresError(f"{source} holds {len(starts)} report_power sections, not one")
    powers = {}
    corner = None
    for line in lines[starts[0] + 1:]:
        line = line.strip()
        corner_match = CORNER_LINE.fullmatch(line)
        total_match = TOTAL_LINE.fullmatch(line)
        if corner_match is not None:
            corner = corner_match.group(1)
        elif total_match is not None:
            if corner not in CORNERS or corner in powers:
                raise FlowFiguresError(f"{source}: a power total under corner {corner!r}")
            powers[corner] = float(total_match.group(1))
            if not math.isfinite(powers[corner]) or powers[corner] <= 0:
                raise FlowFiguresError(f"{source}: a total power of {powers[corner]} W at {corner}")
            corner = None
        elif line.startswith("finish ") or line.startswith("=="):
            break
    missing = [corner for corner in CORNERS if corner not in powers]
    if missing:
        raise FlowFiguresError(f"{source} gives no total power at {', '.join(missing)}")
    return powers
