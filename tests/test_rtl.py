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
    parameter int LONG_STANDBY_DEFAULT = 985_888  // long standby
) (
    input logic ref_clk
);
  localparam int OTHER = 3;
  always_ff @(posedge ref_clk) begin
    window_meta <= in_window;
    window_sync <= window_meta;
  end
  always_ff @(posedge ref_clk) if (window_sync) lock <= 1'b1;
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
                      "LONG_STANDBY_DEFAULT": 985888, "WINDOW_SYNC_CYCLES": 2}


def test_project_source_has_every_name():
    values = rtl.parameters()
    assert set(rtl.NAMES) <= set(values)
    assert values["LOCK_CYCLES"] == 16 and values["LOST_CYCLES"] == 16
    assert values["LONG_STANDBY_DEFAULT"] != 2500
    assert values["WINDOW_SYNC_CYCLES"] == 2


@pytest.mark.parametrize("change", [("window_sync <= window_meta;", "window_sync <= in_window;"),
                                    ("if (window_sync)", "if (in_window)"),
                                    ("window_meta <= in_window;", "")])
def test_window_without_its_synchroniser_fails(tmp_path, change):
    with pytest.raises(rtl.RtlError, match="in_window"):
        rtl.parameters(write(tmp_path, HEADER.replace(*change)))


def test_register_table_known_answers():
    assert {name: rtl.reset_word(name) for name in rtl.ADDRESSES} == {
        "CTRL": 0x0, "CONFIG": 0x0000010E, "STATUS": 0x00000070, "SEARCH": 0x0E032040}
    assert rtl.ADDRESSES == {"CTRL": 0x00, "CONFIG": 0x04, "STATUS": 0x08, "SEARCH": 0x0C}
    status = {field.name: field for field in rtl.fields("STATUS")}
    assert rtl.field_value(status["band"], 0x00003A5D) == 5
    assert rtl.field_value(status["state"], 0x00003A5D) == 10
    assert rtl.field_value(status["window_refused"], 0x00003A5D) == 1
    assert rtl.field_value(status["n_refused"], 0x00002A5D) == 0


def test_register_fields_do_not_overlap():
    for name in rtl.ADDRESSES:
        taken = 0
        for field in rtl.fields(name):
            bits = ((1 << field.width) - 1) << field.low
            assert not taken & bits and field.low + field.width <= 32 and 0 <= field.reset < 1 << field.width
            taken |= bits


# Standby after which the held droop passes the preset's own 30.59 mV error, from the model bench at ff and 105 C
# with the redesigned regulator, pump and filter (signoff sim model --corner ff --at temp=105)
MODEL_LONG_STANDBY = 918_313


def test_long_standby_default_is_the_model_benchs_figure():
    values = rtl.parameters()
    assert MODEL_LONG_STANDBY - rtl.LONG_STANDBY_UNIT < values["LONG_STANDBY_DEFAULT"] <= MODEL_LONG_STANDBY


def test_register_table_matches_the_defaults_of_the_source():
    values = rtl.parameters()
    search = {field.name: field.reset for field in rtl.fields("SEARCH")}
    assert search["window"] == values["WINDOW_DEFAULT"]
    assert search["long_standby"] * rtl.LONG_STANDBY_UNIT == values["LONG_STANDBY_DEFAULT"]


def test_garbled_register_reads_fail():
    field = rtl.fields("CTRL")[0]
    for word in (None, -1, 1 << 32, 1.0, True):
        with pytest.raises(rtl.RtlError):
            rtl.field_value(field, word)
    with pytest.raises(rtl.RtlError):
        rtl.fields("NOKIT")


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
    for value in ("985_889", "985_896", "125_000"):
        with pytest.raises(rtl.RtlError, match="LONG_STANDBY_DEFAULT"):
            rtl.parameters(write(tmp_path, HEADER.replace("985_888", value)))
    assert rtl.parameters(write(tmp_path, HEADER.replace("985_888", "48")))["LONG_STANDBY_DEFAULT"] == 48


def test_duplicate_and_missing_file_fail(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, HEADER.replace("// lost", "// lost\n    parameter int LOST_CYCLES = 5,")))
    with pytest.raises(rtl.RtlError):
        rtl.parameters(tmp_path / "absent.sv")
    with pytest.raises(rtl.RtlError):
        rtl.parameters(write(tmp_path, "module other;\nendmodule\n"))
