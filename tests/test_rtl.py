import pytest

from orcdqs import rtl

HEADER = """// Test module.
module orcdqs_logic #(
    parameter int LOCK_CYCLES = 16,  // lock
    parameter int LOST_CYCLES = 4,  // lost
    parameter int BIAS_SETTLE_CYCLES = 100,  // bias
    parameter int HOLD_CLOSE_CYCLES = 2,  // hold
    parameter int REG_START_CYCLES = 6,  // regulator
    parameter int PRESET_SETTLE_CYCLES = 400,  // preset
    parameter int WINDOW_DEFAULT = 64,  // window
    parameter int LONG_STANDBY_DEFAULT = 1_048_576  // long standby
) (
    input logic ref_clk
);
  localparam int OTHER = 3;
endmodule
"""


def write(tmp_path, text):
    path = tmp_path / "orcdqs_logic.sv"
    path.write_text(text)
    return path


def test_known_answer(tmp_path):
    values = rtl.parameters(write(tmp_path, HEADER))
    assert values == {"LOCK_CYCLES": 16, "LOST_CYCLES": 4, "BIAS_SETTLE_CYCLES": 100, "HOLD_CLOSE_CYCLES": 2,
                      "REG_START_CYCLES": 6, "PRESET_SETTLE_CYCLES": 400, "WINDOW_DEFAULT": 64,
                      "LONG_STANDBY_DEFAULT": 1048576}


def test_project_source_has_every_name():
    values = rtl.parameters()
    assert set(rtl.NAMES) <= set(values)
    assert values["LOCK_CYCLES"] == 16 and values["LOST_CYCLES"] == 4
    assert values["LONG_STANDBY_DEFAULT"] != 2500


def test_garbled_line_fails(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, HEADER.replace("= 16,", "= 1x6,")))
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, HEADER.replace("parameter int LOST_CYCLES", "parameter LOST_CYCLES")))


def test_missing_parameter_fails(tmp_path):
    text = "".join(line for line in HEADER.splitlines(True) if "HOLD_CLOSE_CYCLES" not in line)
    with pytest.raises(rtl.RtlError, match="HOLD_CLOSE_CYCLES"):
        rtl.parameters(write(tmp_path, text))


def test_long_standby_off_the_unit_fails(tmp_path):
    for value in ("1_048_577", "1_048_584", "125_000"):
        with pytest.raises(rtl.RtlError, match="LONG_STANDBY_DEFAULT"):
            rtl.parameters(write(tmp_path, HEADER.replace("1_048_576", value)))
    assert rtl.parameters(write(tmp_path, HEADER.replace("1_048_576", "48")))["LONG_STANDBY_DEFAULT"] == 48


def test_duplicate_and_missing_file_fail(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, HEADER.replace("// lost", "// lost\n    parameter int LOST_CYCLES = 5,")))
    with pytest.raises(rtl.RtlError):
        rtl.parameters(tmp_path / "absent.sv")
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, "module other;\nendmodule\n"))
