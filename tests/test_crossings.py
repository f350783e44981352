import json
import time

import pytest

from tools import crossings

LOW = crossings.Row("range_high", "ring.f_high_ghz", "Highest frequency", minimum=4.0)
HIGH = crossings.Row("range_low", "ring.f_low_ghz", "Lowest frequency", maximum=3.0)
BOTH = crossings.Row("window", "ring.start_ns", "Start", minimum=1.0, maximum=40.0)
KNOWN = {row.name: row for row in (LOW, HIGH, BOTH)}

VALUES = """row,where,value,unit,netlist
range_high,ss temp=0.0 wire_scale=1.0,3.9,GHz,schematic
range_low,ss temp=0.0 wire_scale=1.0,2.5,GHz,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest frequency | at least 4 | 3.9 | GHz | ss temp=0.0 wire_scale=1.0 | 3.9 | 3.9 | missed on the schematic |
| Lowest frequency | at most 3 | 2.5 | GHz | ss temp=0.0 wire_scale=1.0 | 2.5 | 2.5 | met on the schematic |
| Start | at least 1, at most 40 |  | ns |  |  |  | not measured |
"""

PRINTED = """# band 0 searched
f_high_ghz = 3.9
f_low_ghz = 2.5
supply_ma = 1.741
cpu_minutes = 3.02
"""


def write_run(base, crossing="ss_cold", bench="ring", values=VALUES, table=TABLE, printed=PRINTED):
    folder = base / crossing / bench / "spec"
    (folder / bench / "ss_temp_0.0_wire_scale_1.0").mkdir(parents=True)
    if values is not None:
        (folder / "values.csv").write_text(values)
    if table is not None:
        (folder / "table.md").write_text(table)
    (folder / bench / "ss_temp_0.0_wire_scale_1.0" / "command.log").write_text(printed)
    (base / crossing / f"{bench}.json").write_text(json.dumps({"minutes": 2.5}))
    (base / crossing / f"{bench}.log").write_text("ring ss: f_high_ghz=3.9\nError: vreg did not settle\nNot a sign-off.\n")


def test_min_and_max_rows_are_judged_at_their_limits():
    assert crossings.judge(4.0, LOW) == "met"
    assert crossings.judge(3.99, LOW) == "missed"
    assert crossings.judge(3.0, HIGH) == "met"
    assert crossings.judge(3.01, HIGH) == "missed"
    assert crossings.judge(0.5, BOTH) == "missed"
    assert crossings.judge(41, BOTH) == "missed"
    assert crossings.judge(20, BOTH) == "met"
    assert BOTH.limit == "min 1, max 40"


def test_values_and_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    run = crossings.collect("ss_cold", "ring", KNOWN, tmp_path)
    lines = {(line.row, line.figure): line for line in run.lines}
    assert lines["range_high", "ring.f_high_ghz"].verdict == "missed"
    assert lines["range_high", "ring.f_high_ghz"].limit == "min 4"
    assert lines["range_low", "ring.f_low_ghz"].verdict == "met"
    assert lines["range_low", "ring.f_low_ghz"].value == "2.5"
    assert lines["no row", "ring.supply_ma"].value == "1.741"
    assert lines["no row", "ring.supply_ma"].where == "ss temp=0.0 wire_scale=1.0"
    assert lines["window", "ring.start_ns"].verdict == "not measured"
    assert ("no row", "ring.f_high_ghz") not in lines
    assert ("no row", "ring.cpu_minutes") not in lines
    assert run.minutes == 2.5 and run.cpu_minutes == 3.02
    assert run.failure == "Error: vreg did not settle"
    log = tmp_path / "ss_cold" / "ring.log"
    log.write_text("row window, not measured: 1 of 1 runs gave no value: no line 'start_ns = number'\nNot a sign-off.\n")
    failure = crossings.collect("ss_cold", "ring", KNOWN, tmp_path).failure
    assert failure == "1 of 1 runs gave no value: no line 'start_ns = number'"


def test_rows_in_either_order_are_judged_alike():
    forward = [("range_high", "a", 3.9), ("range_low", "a", 3.5)]
    lines = crossings.lines_of("ring", forward, {}, {}, KNOWN)
    backward = crossings.lines_of("ring", forward[::-1], {}, {}, KNOWN)
    assert [line.verdict for line in lines] == ["missed", "missed"]
    assert sorted((line.row, line.verdict) for line in lines) == sorted((line.row, line.verdict) for line in backward)


def test_a_run_with_no_values_is_a_failure_with_its_last_error(tmp_path):
    write_run(tmp_path, values=None)
    run = crossings.collect("ss_cold", "ring", KNOWN, tmp_path)
    assert run.failure.endswith("Error: vreg did not settle")
    assert "values.csv is missing" in run.failure
    assert run.lines == ()


def test_a_run_that_printed_nothing_fails(tmp_path):
    write_run(tmp_path, printed="# nothing\n")
    assert crossings.collect("ss_cold", "ring", KNOWN, tmp_path).failure.startswith("no figure printed")


def test_a_run_never_started_fails(tmp_path):
    assert crossings.collect("ss_cold", "ring", KNOWN, tmp_path).failure.startswith("not run")


def test_garbled_files_raise(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    path.write_text("row,value\nrange_low,2.5\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    path.write_text(VALUES.replace("2.5", "2.5x"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    path.write_text(VALUES.replace("3.9", "nan"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    table = tmp_path / "table.md"
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(table)
    table.write_text(TABLE.replace("| Status |", "|"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(table)
    table.write_text(TABLE + "| Start | at most 40 |\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(table)
    printed = tmp_path / "command.log"
    printed.write_text("f_low_ghz = fast\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(printed)


def test_a_garbled_figure_fails_the_run(tmp_path):
    write_run(tmp_path, printed="f_low_ghz = 2.5\nsupply_ma = 1.7.4\n")
    assert "supply_ma" in crossings.collect("ss_cold", "ring", KNOWN, tmp_path).failure


def test_a_value_of_an_unknown_row_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.lines_of("ring", [("range_mid", "a", 3.0)], {}, {}, KNOWN)
    with pytest.raises(crossings.CrossingError):
        crossings.lines_of("ring", [], {"Middle frequency": "met"}, {}, KNOWN)


def test_escaped_bars_stay_in_a_cell():
    assert crossings.cells(r"| a \| b | c |") == ["a | b", "c"]


def test_rows_of_the_configuration_and_its_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 4\n')
    config = tmp_path / "top.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 2\n')
    known = crossings.rows(config)
    assert (known["a"].minimum, known["a"].maximum) == (4, None)
    assert (known["b"].minimum, known["b"].maximum) == (None, 2)
    config.write_text('[[spec]]\nname = "c"\nfigure = "x.c"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.rows(config)
    with pytest.raises(crossings.CrossingError):
        crossings.rows(tmp_path / "missing.toml")


def test_project_rows_are_read():
    known = crossings.rows()
    assert known["pfd_overlap"].maximum == 160
    assert known["bandwidth_low"].minimum == 4
    assert known["bandwidth_low"].figure == "model.bandwidth_min_mhz"


def test_commands_carry_every_setting_of_the_crossing():
    line = crossings.command("ff_hot_low_supply", "ldo")
    assert line[:6] == ["signoff", "sim", "signoff/orcdqs.toml", "ldo", "--corner", "ff"]
    assert "temp=105" in line and "vdd=0.665" in line and "wire_scale=1.0" in line
    assert line[-2:] == ["--out", "build/crossings/ff_hot_low_supply/ldo"]


def test_the_model_runs_after_the_other_benches_of_its_crossing():
    jobs = crossings.order(["ss_cold", "ff_large_passives"], ["model", "pfd", "divider"])
    assert jobs[-2:] == [("ss_cold", "model"), ("ff_large_passives", "model")]
    assert jobs[0] == ("ss_cold", "pfd")


def test_a_row_whose_own_wires_the_run_replaced_is_left_out():
    doubled = crossings.Row("range_low_wire2x", "ring.f_low_ghz", "Lowest, doubled", maximum=3.0,
                            at={"temp": [0, 105], "wire_scale": 2.0})
    known = KNOWN | {doubled.name: doubled}
    values = [("range_low_wire2x", "ss temp=0.0 wire_scale=1.0", 2.5), ("range_low", "ss temp=0.0 wire_scale=1.0", 3.5)]
    lines = crossings.lines_of("ring", values, {}, {}, known)
    assert [(line.row, line.verdict) for line in lines] == [("range_low", "missed")]
    kept = crossings.lines_of("ring", [("range_low_wire2x", "ss temp=0.0 wire_scale=2.0", 3.5)], {}, {}, known)
    assert [(line.row, line.verdict) for line in kept] == [("range_low_wire2x", "missed")]


def test_a_bench_with_no_row_gives_its_figures_alone(tmp_path):
    header = "\n".join(TABLE.splitlines()[:2]) + "\n"
    write_run(tmp_path, bench="bias", values="row,where,value,unit,netlist\n", table=header, printed="iu_ua = 0.33\n")
    run = crossings.collect("ss_cold", "bias", KNOWN, tmp_path)
    assert run.failure == ""
    assert [(line.figure, line.row, line.value) for line in run.lines] == [("bias.iu_ua", "no row", "0.33")]


def test_a_row_unmeasured_outside_its_corners_is_no_failure():
    relock = crossings.Row("relock", "model.relock_ns", "Relock", maximum=300, corners=["ff"])
    known = KNOWN | {relock.name: relock}
    status = {"Relock": "not measured"}
    assert crossings.lines_of("model", [], status, {}, known, "ss")[0].verdict == "not measured, outside the row's corners"
    assert crossings.lines_of("model", [], status, {}, known, "ff")[0].verdict == "not measured"
    assert crossings.lines_of("ring", [], {"Start": "not measured"}, {}, KNOWN, "ss")[0].verdict == "not measured"


def test_the_schedule_keeps_within_four_processes_and_runs_the_model_last(monkeypatch):
    started, busy, most = [], [0], [0]

    def fake(crossing, bench):
        started.append((crossing, bench))
        busy[0] += crossings.BENCHES[bench]
        most[0] = max(most[0], busy[0])
        time.sleep(0.01)
        busy[0] -= crossings.BENCHES[bench]

    monkeypatch.setattr(crossings, "run", fake)
    jobs = crossings.order(["ss_cold", "ff_large_passives"], list(crossings.BENCHES))
    crossings.schedule(jobs)
    assert sorted(started) == sorted(jobs)
    assert most[0] <= crossings.PROCESSES
    for crossing in ("ss_cold", "ff_large_passives"):
        assert max(started.index((crossing, bench)) for bench in crossings.BENCHES if bench != "model") < \
            started.index((crossing, "model"))
