import os
from pathlib import Path

import pytest

from tisym import TisymError
from tisym.char import libread
from tisym.char.libread import LibertyError, Table, locate

CASES = Path(__file__).parent / "cases" / "liberty"
OURS = CASES / "tisym_test__tt_025C_1v80.lib"

SMALL = r'''/* a small library
   over two lines */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    cell ("one") {
        area : 3.75; /* after an attribute */
        pin (A) {
            direction : input;
            function : "(!B & C)";
        }
        table ("t") {
            index_1 ("1, 2, \
                      3");
            values ("0.1, 0.2", \
                    "0.3, 0.4");
        }
        empty () {
        }
    }
}
'''


def kit_liberty(corner: str) -> Path:
    # the project requires the kit, so a missing one fails here
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    return path


def test_parse_groups_and_attributes():
    library = libread.parse(SMALL)
    assert (library.kind, library.args) == ("library", ["small"])
    assert library.attributes == {"time_unit": "1ns"}
    assert library.complex["capacitive_load_unit"] == [["1.0", "pf"]]
    assert library.complex["voltage_map"] == [["VPWR", "1.8"], ["VGND", "0.0"]]

    cell = library.find("cell", "one")
    assert cell.attributes["area"] == "3.75"
    assert cell.line == 8
    pin = cell.find("pin", "A")
    assert pin.attributes == {"direction": "input", "function": "(!B & C)"}
    assert [group.kind for group in cell.groups] == ["pin", "table", "empty"]
    assert cell.find("empty").args == []
    assert cell.all("pin") == [pin]
    assert cell.all("bus") == []


def test_parse_continuation_lines():
    table = libread.parse(SMALL).find("cell").find("table")
    assert table.complex["index_1"] == [["1, 2,                       3"]]
    assert table.complex["values"] == [["0.1, 0.2", "0.3, 0.4"]]
    assert table.line == 14


def test_find_raises_on_missing_or_repeated():
    library = libread.parse(SMALL)
    with pytest.raises(LibertyError, match="no cell \\(two\\)"):
        library.find("cell", "two")
    with pytest.raises(LibertyError, match="2 groups voltage"):
        libread.parse('lib (x) { voltage (a) { } voltage (b) { } }').find("voltage")
    with pytest.raises(LibertyError, match="no attribute leakage"):
        library.find("cell").attribute("leakage")


@pytest.mark.parametrize("text, line, message", [
    ('library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n}\n', 6, "closes no group"),
    ('library (x) {\n  cell (a) {\n    area : 1;\n  }\n', 5, "end of text inside library"),
    ('library (x) {\n  cell (a) {\n    area : 1;\n', 4, "end of text inside cell"),
    ('library (x) {\n  area : 1\n  pin (a) { }\n}\n', 2, "missing ';' after attribute area"),
    ('library (x) {\n  area : 1\n}\n', 2, "missing ';' after attribute area"),
    ('library (x) {\n  index_1 ("1, 2")\n  values ("1, 2");\n}\n', 2, "missing ';' after index_1"),
    ('library (x) {\n  time_unit : "1ns;\n  area : 1;\n}\n', 2, "string is not closed"),
    ('library (x) {\n  area : 1;\n  /* no end\n  area : 2;\n}\n', 3, "comment is not closed"),
    ('library (x) {\n  area : ;\n}\n', 2, "has no value"),
    ('library (x) {\n  f (1,, 2);\n}\n', 2, "expected an argument"),
    ('library (x) {\n  f (1 2);\n}\n', 2, "expected ',' or '\\)'"),
    ('library (x) {\n  f (1, 2;\n}\n', 2, "expected ',' or '\\)'"),
    ('library (x) {\n  a b;\n}\n', 2, "expected ':' or '\\('"),
    ('library (x) { }\nlibrary (y) { }\n', 1, "exactly one group"),
])
def test_garbled_text_raises_with_line(text, line, message):
    with pytest.raises(LibertyError, match=message) as caught:
        libread.parse(text)
    assert caught.value.line == line
    assert isinstance(caught.value, TisymError)


def test_error_names_the_source_and_its_line():
    with pytest.raises(LibertyError) as caught:
        libread.parse('cell (a) {\n  area : 1\n}\n', source="x.lib", line=40)
    assert str(caught.value) == "x.lib:41: missing ';' after attribute area"


def test_missing_file_raises(tmp_path):
    missing = tmp_path / "none.lib"
    with pytest.raises(LibertyError) as caught:
        libread.read_cell(missing, "tc_buf")
    assert str(missing) in str(caught.value) and "tc_buf" in str(caught.value)
    with pytest.raises(LibertyError, match="none.lib"):
        libread.header(missing)


def test_missing_cell_raises():
    with pytest.raises(LibertyError) as caught:
        libread.read_cell(OURS, "tc_inv")
    assert str(OURS) in str(caught.value) and "tc_inv" in str(caught.value)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.rindex("timing_sense")], "end of text inside 4 open groups"),
    (lambda text: text.replace('direction : "output";', 'direction : "output"'), "missing ';'"),
    (lambda text: text.replace('function : "(A)";', 'function : "(A);'), "string is not closed"),
    (lambda text: text + "}\n", "closes no group"),
])
def test_garbled_file_raises(tmp_path, cut, message):
    path = tmp_path / "garbled.lib"
    path.write_text(cut(OURS.read_text()))
    with pytest.raises(LibertyError, match=message) as caught:
        libread.read_cell(path, "tc_buf").timing("X", "A").cell_rise
    assert caught.value.line is not None and str(path) in str(caught.value)


def test_read_cell_of_a_small_file():
    cell = libread.read_cell(OURS, "tc_buf")
    assert cell.area == 5.44
    assert cell.leakage == [("!A", 0.0024), ("A", 0.0026)]
    assert cell.cell_leakage_power == 0.0025
    assert cell.pins == ["A", "X"]
    pin = cell.pin("A")
    assert (pin.direction, pin.capacitance, pin.rise_capacitance, pin.fall_capacitance, pin.max_transition) \
        == ("input", 0.0025, 0.0026, 0.0024, 1.5)
    assert (cell.pin("X").function, cell.pin("X").max_capacitance) == ("(A)", 0.1300151)
    timing = cell.timing("X", "A")
    assert (timing.timing_sense, timing.timing_type) == ("positive_unate", "combinational")
    assert timing.cell_rise.values[3][3] == 0.18
    assert timing.cell_rise.index_2[-1] == 0.1300151
    assert cell.power("X", "A").rise_power.at(0.122474, 0.00806272) == 0.02


def test_missing_items_raise():
    cell = libread.read_cell(OURS, "tc_buf")
    with pytest.raises(LibertyError, match="no attribute max_capacitance"):
        cell.pin("A").max_capacitance
    with pytest.raises(LibertyError, match="no attribute function"):
        cell.pin("A").function
    with pytest.raises(LibertyError, match="no pin \\(Y\\)"):
        cell.pin("Y")
    with pytest.raises(LibertyError, match="no timing groups related to B"):
        cell.timing("X", "B")
    with pytest.raises(LibertyError, match="no internal_power groups related to B"):
        cell.power("X", "B")


INDEX_1 = [0.0, 1.0, 4.0]
INDEX_2 = [10.0, 20.0, 60.0]
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [13.0, 17.0, 19.0]]


@pytest.mark.parametrize("x, expected", [
    (0.0, (0, 0)), (0.25, (0, 1)), (0.75, (0, 1)), (1.0, (1, 1)), (1.5, (1, 2)), (3.5, (1, 2)), (4.0, (2, 2)),
])
def test_locate(x, expected):
    assert locate(INDEX_1, x) == expected


@pytest.mark.parametrize("x, y, expected", [
    (0.0, 10.0, 1.0),
    (1.0, 20.0, 5.0),
    (4.0, 60.0, 19.0),
    (0.25, 10.0, 1.5),
    (3.5, 10.0, 3.0 + 10.0 * 2.5 / 3.0),
    (1.0, 15.0, 4.0),
    (1.0, 50.0, 9.5),
    (0.25, 50.0, 6.6875),
    (3.5, 12.0, 3.4 + 10.4 * 2.5 / 3.0),
])
def test_table_at(x, y, expected):
    assert Table(INDEX_1, INDEX_2, VALUES).at(x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(-0.1, 10.0), (4.1, 10.0), (1.0, 9.99), (1.0, 60.5)])
def test_table_at_outside_raises(x, y):
    with pytest.raises(LibertyError, match="outside the index"):
        Table(INDEX_1, INDEX_2, VALUES).at(x, y)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 1.0, 1.0], INDEX_2),
    ([0.0, 4.0, 1.0], INDEX_2),
    (INDEX_1, [60.0, 20.0, 10.0]),
])
def test_index_must_increase(index_1, index_2):
    with pytest.raises(LibertyError, match="not strictly increasing"):
        Table(index_1, index_2, VALUES)


def test_values_must_match_index():
    with pytest.raises(LibertyError, match="do not match"):
        Table(INDEX_1, INDEX_2, VALUES[:2])


def test_kit_buf_1():
    cell = libread.read_cell(kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__buf_1")
    timing = cell.timing("X", "A")
    assert timing.cell_rise.at(0.01, 0.0005) == 0.0490569
    assert timing.cell_fall.at(0.01, 0.0005) == 0.0593383
    assert cell.pin("A").capacitance == 0.002103
    assert cell.area == 3.7536
    assert cell.cell_leakage_power == 0.001181018


def test_kit_header():
    header = libread.header(kit_liberty("tt_025C_1v80"))
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (header["time_unit"], header["capacitive_load_unit"], header["leakage_power_unit"],
            header["voltage_unit"]) == ("1ns", 1.0, "1nW", "1V")
    assert (header["nom_voltage"], header["nom_temperature"], header["operating_conditions"]) \
        == (1.8, 25.0, "tt_025C_1v80")
    assert (header["input_threshold_pct_rise"], header["output_threshold_pct_fall"],
            header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_fall"],
            header["slew_derate_from_library"]) == (50.0, 50.0, 20.0, 80.0, 1.0)
