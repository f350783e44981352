"""Run each block's shortest bench at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orcdqs.toml"
RUNS = ROOT / "build/crossings"
REPORT = ROOT / "doc/crossings.rst"

# Corner and --at settings of each crossing, in the order of the specification's section on corners
CROSSINGS = {
    "ss_cold": ("ss", (("temp", "0"),)),
    "ff_hot_low_supply": ("ff", (("temp", "105"), ("vdd", "0.665"))),
    "ss_small_passives": ("ss", (("res_scale", "0.8"), ("cap_scale", "0.8"))),
    "ff_large_passives": ("ff", (("res_scale", "1.2"), ("cap_scale", "1.2"))),
}

# The doubled wire loads stand in for layout, not for a range of the specification, so their rows run at the
# crossing's own wires. One signoff core runs a bench's points one after another.
FIXED = (("wire_scale", "1.0"),)
CORES = 1

# ngspice processes that each bench keeps running at once
BENCHES = {"divider": 2, "lock_window": 2, "ring": 2, "ldo": 2, "bias": 2, "pfd": 1, "cp": 1, "model": 2}

# The model bench takes its parameters from the block benches of its corner, so it runs last.
LAST = ("model",)
PROCESSES = 4


class CrossingError(Exception):
    pass


# RUNS
def command(crossing, bench):
    corner, settings = CROSSINGS[crossing]
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(CORES)]
    for name, value in settings + FIXED:
        line += ["--at", f"{name}={value}"]
    return line + ["--out", str((RUNS / crossing / bench).relative_to(ROOT))]


def describe(crossing):
    corner, settings = CROSSINGS[crossing]
    return " ".join([f"--corner {corner}"] + [f"--at {name}={value}" for name, value in settings + FIXED])


def run(crossing, bench):
    """One bench at one crossing; its output and wall minutes beside the run folder, which signoff empties."""
    folder = RUNS / crossing
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        code = subprocess.run(command(crossing, bench), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    record = {"command": " ".join(command(crossing, bench)), "returncode": code, "minutes": round(minutes, 2)}
    (folder / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"crossings: {crossing} {bench} ended with {code} after {minutes:.1f} minutes", flush=True)


def order(crossings, benches):
    """Jobs in the order they start: long benches first over every crossing, the last benches after all others."""
    first = [(crossing, bench) for bench in benches if bench not in LAST for crossing in crossings]
    return first + [(crossing, bench) for bench in benches if bench in LAST for crossing in crossings]


def schedule(jobs, processes=PROCESSES):
    """Start jobs in turn, each once its ngspice processes fit beside those running; a last bench waits for the
    other benches of its crossing."""
    lock = threading.Condition()
    pending = list(jobs)
    running = []
    threads = []

    def job(crossing, bench):
        try:
            run(crossing, bench)
        finally:
            with lock:
                running.remove((crossing, bench))
                lock.notify_all()

    def ready(crossing, bench):
        if sum(BENCHES[other] for _, other in running) + BENCHES[bench] > processes:
            return False
        if bench not in LAST:
            return True
        return not any(other[0] == crossing and other[1] not in LAST for other in pending + running)

    with lock:
        while pending:
            chosen = next((item for item in pending if ready(*item)), None)
            if chosen is None:
                lock.wait()
                continue
            pending.remove(chosen)
            running.append(chosen)
            thread = threading.Thread(target=job, args=chosen)
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()


# READING
@dataclass
class Row:
    name: str
    figure: str
    about: str
    minimum: float = None
    maximum: float = None
    at: dict = None
    corners: list = None

    @property
    def limit(self):
        return ", ".join(f"{word} {value:g}" for word, value in (("min", self.minimum), ("max", self.maximum))
                         if value is not None)


@dataclass
class Line:
    bench: str
    figure: str
    row: str
    where: str
    value: str
    limit: str
    verdict: str


def rows(config=ROOT / CONFIG):
    """Every [[spec]] row of the configuration and of the files it includes, by name."""
    config = Path(config)
    if not config.exists():
        raise CrossingError(f"{config} is missing")
    text = tomllib.loads(config.read_text())
    included = text.get("include", [])
    found = {}
    for other in [included] if isinstance(included, str) else included:
        found |= rows(ROOT / other)
    for entry in text.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise CrossingError(f"{config}: a [[spec]] row without a name or a figure")
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"{config}: row {entry['name']} has neither min nor max")
        found[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("about", entry["name"]),
                                   entry.get("min"), entry.get("max"), entry.get("at", {}),
                                   entry.get("corners"))
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{what}: '{text}' is not finite")
    return value


def read_values(path):
    """[(row, where, value)] of a run's spec/values.csv."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for count, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0]:
            raise CrossingError(f"{path}:{count}: expected five fields and a row name")
        values.append((line[0], line[1], number(line[2], f"{path}:{count}")))
    return values


def cells(line):
    """The cells of a Markdown table line, with escaped bars kept."""
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """{row text: status} of a run's spec/table.md."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 2 or cells(lines[0]) != header:
        raise CrossingError(f"{path}: the header is not the signoff table's")
    statuses = {}
    for count, line in enumerate(lines[2:], 3):
        found = cells(line)
        if found is None or len(found) != len(header):
            raise CrossingError(f"{path}:{count}: not a line of eight cells")
        statuses[found[0]] = found[-1]
    return statuses


def read_figures(path):
    """{name: value} of the lines 'name = number' that a bench printed."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            figures[match[1]] = number(match[2], f"{path}: {match[1]}")
    return figures


def last_error(path):
    """The last line of a log that tells of an error, or else its last line."""
    path = Path(path)
    if not path.exists():
        return f"{path.name} is missing"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    telling = [line for line in lines if re.search(r"error|fail|abort|traceback|cannot|timed out|killed", line, re.I)]
    return (telling or lines or ["the log is empty"])[-1]


# JUDGING
def held(row, where):
    """Whether a point keeps each single setting of the row's own; a crossing replaces the rows' ranges."""
    settings = dict(word.split("=", 1) for word in where.split() if "=" in word)
    for name, value in (row.at or {}).items():
        if isinstance(value, (int, float)) and name in settings and float(settings[name]) != value:
            return False
    return True


def judge(value, row):
    if row.minimum is not None and value < row.minimum:
        return "missed"
    if row.maximum is not None and value > row.maximum:
        return "missed"
    return "met"


def lines_of(bench, values, statuses, figures, known, corner=None):
    """Table lines of one run: each row's values judged, rows left unmeasured, and printed figures that no row names.

    figures maps each point's folder to the figures printed there. A row left unmeasured at a corner outside its own
    is not a failure, since its bench may measure that figure only at the row's corners."""
    lines = []
    for name, where, value in values:
        if name not in known:
            raise CrossingError(f"values.csv names row {name}, which no configuration holds")
        row = known[name]
        if not held(row, where):
            continue
        lines.append(Line(bench, row.figure, name, where, f"{value:g}", row.limit, judge(value, row)))
    measured = {name for name, _, _ in values}
    for text, status in statuses.items():
        row = next((row for row in known.values() if text in (row.about, row.name)), None)
        if row is None:
            raise CrossingError(f"table.md names a row '{text}' that no configuration holds")
        if row.name not in measured:
            outside = row.corners and corner not in row.corners
            lines.append(Line(bench, row.figure, row.name, "", "", row.limit,
                              f"{status}, outside the row's corners" if outside else status))
    named = {row.figure for row in known.values()} | {f"{bench}.cpu_minutes"}
    places = {re.sub(r"[ =]", "_", where): where for _, where, _ in values}
    for point, printed in sorted(figures.items()):
        for name, value in printed.items():
            if f"{bench}.{name}" not in named:
                lines.append(Line(bench, f"{bench}.{name}", "no row", places.get(point, point), f"{value:g}", "",
                                  "no row"))
    return lines


@dataclass
class Run:
    crossing: str
    bench: str
    minutes: float = None
    cpu_minutes: float = None
    failure: str = ""
    lines: list = ()


def collect(crossing, bench, known, base=RUNS):
    """The outcome of one run folder; any run that left no figures is a failure with its last error line."""
    folder, log = base / crossing / bench, base / crossing / f"{bench}.log"
    record = base / crossing / f"{bench}.json"
    if not record.exists():
        return Run(crossing, bench, failure="not run: no record of the run")
    minutes = json.loads(record.read_text())["minutes"]
    try:
        values = read_values(folder / "spec/values.csv")
        statuses = read_table(folder / "spec/table.md")
    except CrossingError as error:
        return Run(crossing, bench, minutes, failure=f"{str(error).replace(f'{base}/', '')}; {last_error(log)}")
    try:
        figures = {point.parent.name: read_figures(point)
                   for point in sorted((folder / "spec" / bench).glob("*/command.log"))}
    except CrossingError as error:
        return Run(crossing, bench, minutes, failure=str(error))
    spent = [printed["cpu_minutes"] for printed in figures.values() if "cpu_minutes" in printed]
    cpu = sum(spent) if spent else None
    lines = lines_of(bench, values, statuses, figures, known, CROSSINGS[crossing][0])
    unmeasured = [line.row for line in lines if line.verdict.startswith("not measured") and "outside" not in line.verdict]
    failure = reason(log, unmeasured[0]) if unmeasured else ""
    if not any(figures.values()):
        failure = f"no figure printed: {failure or last_error(log)}".replace(f"{ROOT}/", "")
    return Run(crossing, bench, minutes, cpu, failure, lines)


def reason(log, name):
    """Why signoff left a row unmeasured, as its log says, or else the log's last error line."""
    lines = Path(log).read_text(errors="replace").splitlines() if Path(log).exists() else []
    said = [line for line in lines if line.startswith(f"row {name}, not measured: ")]
    found = said[0].split(": ", 1)[1] if said else last_error(log)
    return found.replace(f"{ROOT}/", "")


# REPORT
def table(header, rows):
    """Lines of a reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def report(runs):
    text = ["Crossings", "=========", "",
            "tools/crossings.py generated this page from the runs of ``make crossings``: each block's shortest bench "
            "at each crossing of the specification's ranges, every figure judged against the limit of each row that "
            "names it, whatever the row's own corners. Doubled wire loads are not a crossing, so each run holds "
            "``wire_scale`` at 1.0 and the rows for doubled wires are left out.", ""]
    for crossing in dict.fromkeys(run.crossing for run in runs):
        chosen = [run for run in runs if run.crossing == crossing]
        title = f"{crossing}: {describe(crossing)}"
        text += [title, "-" * len(title), ""]
        text += table(["Bench", "Wall minutes", "CPU minutes", "Outcome"],
                      [[run.bench, f"{run.minutes:.1f}" if run.minutes is not None else "",
                        f"{run.cpu_minutes:.1f}" if run.cpu_minutes is not None else "",
                        f"failed: {run.failure}" if run.failure else "ran"] for run in chosen]) + [""]
        lines = [line for run in chosen for line in run.lines]
        if lines:
            text += table(["Bench", "Figure", "Row", "Where", "Value", "Limit", "Verdict"],
                          [[line.bench, line.figure, line.row, line.where, line.value, line.limit, line.verdict]
                           for line in lines]) + [""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="this crossing alone")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="this bench alone")
    parser.add_argument("--report", action="store_true", help="rebuild the report from the run folders, no runs")
    options = parser.parse_args()
    crossings = options.crossing or list(CROSSINGS)
    benches = options.bench or list(BENCHES)
    if not options.report:
        schedule(order(crossings, benches))
    known = rows()
    runs = [collect(crossing, bench, known) for crossing in CROSSINGS for bench in BENCHES]
    REPORT.write_text(report(runs))
    missed = [line for run in runs for line in run.lines if line.verdict == "missed"]
    failed = [run for run in runs if run.failure]
    for run in failed:
        print(f"crossings: {run.crossing} {run.bench} failed: {run.failure}")
    for line in missed:
        print(f"crossings: missed {line.row} {line.value} ({line.limit}) at {line.where}")
    print(f"crossings: {len(runs)} runs, {len(failed)} failed, {len(missed)} values missed; {REPORT.relative_to(ROOT)}")
    return int(bool(failed or missed))


if __name__ == "__main__":
    sys.exit(main())
