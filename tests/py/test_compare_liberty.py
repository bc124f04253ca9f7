import functools
import math
import os
import re
from pathlib import Path

import pytest

from char_support import CASES, ROOT, fails as failing
from compare.liberty import LibertyError, Table, read, value

GOOD = CASES / "liberty_good.lib"
BAD = CASES / "liberty_bad_cells.lib"
SPLIT = CASES / "liberty_split_sense.lib"
JEVRA = ROOT / "lib" / "jevra__tt_025C_1v80.lib"
PLATFORM_CELLS = ["sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__xnor2_1", "sky130_fd_sc_hs__xor2_2"]


def fails(call, *words):
    return failing(call, *words, error=LibertyError)


# The platform's files take some seconds each to parse; we parse each once
@functools.lru_cache(maxsize=None)
def library(path):
    return read(path)


def platform(corner):
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; it names the OpenROAD-flow-scripts whose sky130hs Liberty we read")
    path = Path(home) / "platforms" / "sky130hs" / "lib" / f"sky130_fd_sc_hs__{corner}.lib"
    if not path.is_file():
        pytest.fail(f"no {path}: FLOW_HOME={home} lacks the platform's Liberty")
    return library(path)


def kit_hd():
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        pytest.fail("PDK_ROOT is not set; it names the kit whose hd Liberty we read")
    path = Path(root) / pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"no {path}: the kit lacks its hd Liberty")
    return library(path)


def good():
    return library(GOOD).cell("jv_case_1")


# GOOD FILE
def test_units_are_read_not_assumed():
    units = library(GOOD).units
    assert (units.time_ps, units.capacitance_pf, units.leakage_pw) == (1.0, 0.001, 1.0)


def test_cell_figures():
    cell = good()
    assert (cell.name, cell.area, cell.cell_leakage_power, cell.output) == ("jv_case_1", 3.5, 2.5, "Y")
    assert cell.leakage_power == {"!A": 2.0, "A": 3.0}
    assert cell.capacitance == {"A": 1.5, "B": 2.25}


def test_the_named_cell_is_read_and_not_its_neighbour():
    assert good().area == 3.5
    fails(lambda: library(GOOD).cell("jv_case_other"), str(GOOD), "cell jv_case_other: no cell_leakage_power")


def test_arcs_with_and_without_when():
    cell = good()
    assert [(arc.related_pin, arc.when, arc.timing_sense) for arc in cell.arcs] == [
        ("A", None, "negative_unate"), ("B", "!A", "negative_unate"), ("B", "A", "positive_unate")]
    assert cell.arc("A") is cell.arcs[0]
    assert cell.arc("B", "A") is cell.arcs[2] and cell.arc("B", "!A") is cell.arcs[1]


def test_tables_keep_transitions_in_rows_and_loads_in_columns():
    arc = good().arc("A")
    table = arc.cell_rise
    assert (table.transitions, table.loads) == ([10.0, 100.0], [1.0, 5.0, 20.0])
    assert table.values == [[11.0, 15.0, 30.0], [21.0, 25.0, 40.0]]
    # Each kind has its own first figure, whatever order the file puts them in
    firsts = [getattr(arc, kind).values[0][0]
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    assert firsts == [11.0, 12.0, 13.0, 14.0]
    assert arc.rise_transition.transitions == [10.0, 100.0]


def test_negative_figures_are_kept():
    cell = good()
    assert cell.arc("B", "A").cell_rise.values[0][0] == -1.5
    assert cell.power("A").fall_power.values == [[-1.0, -2.0, -3.0], [-4.0, -5.0, -6.0]]


def test_internal_power_of_the_output():
    cell = good()
    assert [(power.pin, power.related_pin, power.when) for power in cell.powers] == [
        ("Y", "A", None), ("Y", "B", None)]
    assert cell.power("B").rise_power.values[0][0] == 7.0
    assert cell.power("B").fall_power.values[1][2] == 18.0


def test_hidden_power_of_the_inputs_is_read():
    [hidden] = good().hidden
    assert (hidden.pin, hidden.related_pin, hidden.when) == ("A", "A", None)
    assert (hidden.rise_power.transitions, hidden.rise_power.loads) == ([10.0, 100.0], [])
    assert hidden.rise_power.values == [0.5, 0.75]
    assert hidden.fall_power.values == [0.25, 0.125]


# LOOKUPS
def test_missing_file():
    path = CASES / "liberty_absent.lib"
    fails(lambda: read(path), str(path), "no such file")


def test_missing_cell():
    fails(lambda: library(GOOD).cell("jv_nothing"), str(GOOD), "no cell jv_nothing")


def test_missing_arc():
    cell = good()
    fails(lambda: cell.arc("A", "B"), str(GOOD), "cell jv_case_1", "no timing from A when B")
    fails(lambda: cell.arc("B"), str(GOOD), "no timing from B without when", "B when !A; B when A")


def test_missing_internal_power():
    fails(lambda: good().power("A", "B"), str(GOOD), "cell jv_case_1", "no internal_power from A when B")


def test_missing_leakage_state():
    fails(lambda: good().leakage_power["A&B"], str(GOOD), "cell jv_case_1", "no leakage_power when 'A&B'")


def test_missing_input_pin():
    fails(lambda: good().capacitance["Y"], str(GOOD), "cell jv_case_1", "no input pin 'Y'")


# INTERPOLATION
def test_value_at_every_grid_point_is_the_table_value():
    table = good().arc("A").cell_rise
    for i, transition in enumerate(table.transitions):
        for j, load in enumerate(table.loads):
            assert value(table, transition, load) == table.values[i][j]


def test_value_between_grid_points():
    table = good().arc("A").cell_rise
    # Midway in both: (11 + 15 + 21 + 25) / 4
    assert value(table, 55.0, 3.0) == pytest.approx(18.0)
    # A quarter of the way to 100 and midway from 5 to 20: 22.5 + (32.5 - 22.5) / 4
    assert value(table, 32.5, 12.5) == pytest.approx(25.0)


@pytest.mark.parametrize("transition, load, words", [
    (math.nextafter(10.0, 0.0), 5.0, ["transition runs from 10 to 100"]),
    (math.nextafter(100.0, math.inf), 5.0, ["transition runs from 10 to 100"]),
    (55.0, math.nextafter(1.0, 0.0), ["load runs from 1 to 20"]),
    (55.0, math.nextafter(20.0, math.inf), ["load runs from 1 to 20"]),
    (math.nan, 5.0, ["transition nan"]),
])
def test_value_just_outside_the_table_fails(transition, load, words):
    table = good().arc("A").cell_rise
    fails(lambda: value(table, transition, load), str(GOOD), "cell jv_case_1", "timing from A without when",
          "cell_rise", f"the point (transition {transition!r}, load {load!r}) is outside the table", *words)


def test_value_of_a_table_of_one_index_fails():
    table = good().hidden[0].rise_power
    fails(lambda: value(table, 10.0, 1.0), str(GOOD), "pin A, internal_power without when, rise_power",
          "a table of one index has no load")


def test_value_of_a_table_of_one_point_fails():
    table = Table("liberty_case: cell_rise", [10.0], [1.0, 2.0], [[1.0, 2.0]])
    fails(lambda: value(table, 10.0, 1.0), "liberty_case: cell_rise", "one transition point")
    table = Table("liberty_case: cell_rise", [10.0, 20.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]])
    assert value(table, 20.0, 1.0) == 3.0


# GARBLED FILES
@pytest.mark.parametrize("name, words", [
    ("unclosed_brace", [":1:", "library (liberty_unclosed_brace) is not closed; a '}' is missing"]),
    ("extra_brace", [":13:", "a '}' closes no group"]),
    ("unterminated_string", [":8:", "a string is not closed on its line"]),
    ("unterminated_comment", [":5:", "a comment is not closed"]),
    ("bare_line", [":6:", "expected ':' or '(' after 'area', found '1.0'"]),
    ("no_semicolon", [":7:", "expected ';' after 'area : 1.0', found 'cell_leakage_power'"]),
    ("no_library", [":1:", "cell outside a library group"]),
    ("empty", ["no library group"]),
    ("no_time_unit", ["library: no time_unit"]),
    ("time_unit_unknown", [":2:", "time_unit '1fs' is not in ps, ns, us, ms, s"]),
    ("capacitive_load_unit_one_argument", [":4:", "capacitive_load_unit has 1 arguments"]),
])
def test_garbled_file_fails(name, words):
    path = CASES / f"liberty_{name}.lib"
    fails(lambda: read(path), str(path), *words)


# FAULTY CELLS
def test_the_faulty_cells_differ_from_a_good_one():
    cell = library(BAD).cell("control")
    assert [(arc.related_pin, arc.when) for arc in cell.arcs] == [("A", None)]
    assert len(cell.powers) == 1 and len(cell.hidden) == 1


TIMING = "pin Y, timing from A without when"
RISE = f"{TIMING}, cell_rise"


@pytest.mark.parametrize("name, words", [
    ("no_area", ["no area"]),
    ("area_text", ["area is 'big', not a number"]),
    ("same_leakage", ["a second leakage_power when A"]),
    ("no_direction", ["pin A: no direction"]),
    ("no_capacitance", ["pin A: no capacitance"]),
    ("two_outputs", ["2 output pins; we read cells of one"]),
    ("no_output", ["0 output pins"]),
    ("no_related_pin", ["pin Y, timing: no related_pin"]),
    ("no_timing_sense", [f"{TIMING}: no timing_sense"]),
    ("no_cell_fall", [f"{TIMING}: no cell_fall table"]),
    ("two_cell_fall", [f"{TIMING}: a second cell_fall table"]),
    ("no_fall_power", ["pin Y, internal_power from A without when: no fall_power table"]),
    ("no_hidden_fall_power", ["pin A, internal_power without when: no fall_power table"]),
    ("rows_short", [f"{RISE}: values has 1 rows; index_1 has 2 points"]),
    ("rows_long", [f"{RISE}: values has 3 rows; index_1 has 2 points"]),
    ("row_short", [f"{RISE}: values row 2 has 1 numbers; index_2 has 2 points"]),
    ("row_long", [f"{RISE}: values row 2 has 3 numbers; index_2 has 2 points"]),
    ("hidden_short", ["pin A, internal_power without when, rise_power: values has 1 numbers; index_1 has 2"]),
    ("hidden_long", ["pin A, internal_power without when, rise_power: values has 3 numbers; index_1 has 2"]),
    ("index_empty", [f"{RISE}: index_1 is empty"]),
    ("index_flat", [f"{RISE}: index_1 does not increase at point 2, 1 then 1"]),
    ("index_reversed", [f"{RISE}: index_2 does not increase at point 2, 2 then 1"]),
    ("value_text", [f"{RISE}: values row 2 item 2 is 'x', not a number"]),
    ("value_empty", [f"{RISE}: values row 2 item 2 is '', not a number"]),
    ("value_nan", [f"{RISE}: values row 2 item 2 is 'nan', not a number"]),
    ("no_index_1", [f"{RISE}: no index_1"]),
    ("no_values", [f"{RISE}: no values"]),
    ("same_arc", [f"{TIMING}: ambiguous, the same related_pin and when as the group at line"]),
    ("same_arc_when", ["pin Y, timing from A when B: ambiguous"]),
    ("same_power", ["pin Y, internal_power from A without when: ambiguous"]),
    ("load_first", [f"{RISE}: template load_first has variable_1 total_output_net_capacitance, "
                    "not an input transition"]),
    ("no_template", [f"{RISE}: template 'delay_9x9' is not in the library"]),
    ("one_variable", [f"{RISE}: template energy_2: no variable_2"]),
    ("twice", ["a second cell twice"]),
])
def test_faulty_cell_fails(name, words):
    message = fails(lambda: library(BAD).cell(name), str(BAD), f"cell {name}", *words)
    assert re.match(rf"{re.escape(str(BAD))}:\d+: ", message)


# TIMING SENSE
def test_arcs_told_apart_by_sense_alone_are_read():
    cell = library(SPLIT).cell("split")
    assert [(arc.related_pin, arc.when, arc.timing_sense) for arc in cell.arcs] == [
        ("A", None, "positive_unate"), ("A", None, "negative_unate"), ("B", "A", "negative_unate")]
    assert cell.arc("A", timing_sense="positive_unate") is cell.arcs[0]
    assert cell.arc("A", None, "negative_unate") is cell.arcs[1]
    # A pin of one group needs no sense
    assert cell.arc("B", "A") is cell.arcs[2] and cell.arc("B", "A", "negative_unate") is cell.arcs[2]


def test_arc_without_sense_on_a_split_pin_fails():
    cell = library(SPLIT).cell("split")
    fails(lambda: cell.arc("A"), str(SPLIT), "cell split", "timing from A without when is split by timing_sense",
          "positive_unate and negative_unate", "give the timing_sense")


def test_arc_of_a_sense_not_written_fails():
    cell = library(SPLIT).cell("split")
    fails(lambda: cell.arc("B", "A", "positive_unate"), "no timing from B when A positive_unate",
          "A without when positive_unate; A without when negative_unate; B when A")
    fails(lambda: cell.arc("A", "B"), "no timing from A when B")


def test_same_pin_when_and_sense_fail():
    lines = SPLIT.read_text().splitlines()
    start = lines.index("    cell (same_sense) {")
    first, _, third = [n for n, line in enumerate(lines, 1) if n > start and line.strip() == "timing () {"]
    # The third group clashes with the first, not with the second of the other sense
    fails(lambda: library(SPLIT).cell("same_sense"), f"{SPLIT}:{third}: cell same_sense, pin Y, timing from A "
          f"when B: ambiguous, the same related_pin and when as the group at line {first}, and the same "
          "timing_sense positive_unate")


# PLATFORM LIBERTY
def test_platform_xor2_1_at_25C():
    platform_library = platform("tt_025C_1v80")
    units = platform_library.units
    assert (units.time_ps, units.capacitance_pf, units.leakage_pw) == (1000.0, 1.0, 1000.0)
    cell = platform_library.cell("sky130_fd_sc_hs__xor2_1")
    assert cell.area == 12.7872
    assert cell.leakage_power["!A&B"] == 0.14267
    assert cell.output == "X"
    # The platform puts its arc conditions in parentheses, and its leakage states not
    assert cell.arc("A", "(!B)").cell_fall.values[0][0] == 0.08743


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_100C_1v80"])
@pytest.mark.parametrize("name", PLATFORM_CELLS)
def test_platform_cells_read(corner, name):
    cell = platform(corner).cell(name)
    assert sorted(cell.leakage_power) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert sorted(cell.capacitance) == ["A", "B"]
    arcs = [(arc.related_pin, arc.when) for arc in cell.arcs]
    assert sorted(arcs) == [("A", "(!B)"), ("A", "(B)"), ("B", "(!A)"), ("B", "(A)")]
    assert sorted((power.related_pin, power.when) for power in cell.powers) == sorted(arcs)
    assert [(power.pin, power.when, power.rise_power.loads) for power in cell.hidden] == [
        ("A", None, []), ("B", None, [])]
    table = cell.arcs[0].cell_rise
    assert (table.transitions[0], table.transitions[-1], table.loads[0]) == (0.01, 1.5, 0.0)
    assert value(table, table.transitions[-1], table.loads[-1]) == table.values[-1][-1]


def test_platform_xor2_1_at_100C():
    cell = platform("tt_100C_1v80").cell("sky130_fd_sc_hs__xor2_1")
    assert cell.cell_leakage_power == 7.88314
    # Seven loads at 100 C where 25 C has fifteen
    assert len(cell.arc("A", "(!B)").cell_fall.loads) == 7


def test_platform_negative_figures_are_read():
    cell = platform("tt_025C_1v80").cell("sky130_fd_sc_hs__xor2_1")
    assert cell.arc("B", "(A)").cell_fall.values[-1][0] == -0.0052
    assert cell.power("A", "(!B)").fall_power.values[0][-1] == -0.13817


def test_kit_hd_xor2_1_arcs_are_told_apart_by_sense():
    # The hd file writes no when on xor2_1's arcs: two from each pin, one of each sense
    cell = kit_hd().cell("sky130_fd_sc_hd__xor2_1")
    assert cell.output == "X"
    assert sorted((arc.related_pin, arc.when, arc.timing_sense) for arc in cell.arcs) == [
        ("A", None, "negative_unate"), ("A", None, "positive_unate"),
        ("B", None, "negative_unate"), ("B", None, "positive_unate")]
    positive, negative = cell.arc("A", timing_sense="positive_unate"), cell.arc("A", timing_sense="negative_unate")
    assert positive is not negative and positive.cell_rise.values != negative.cell_rise.values
    fails(lambda: cell.arc("A"), "sky130_fd_sc_hd__xor2_1", "timing from A without when is split by timing_sense "
          "into positive_unate and negative_unate")
    # Its internal power has one group a pin, so it keeps its key of related_pin and when
    assert [(power.related_pin, power.when) for power in cell.powers] == [("A", None), ("B", None)]
    assert cell.power("B").rise_power is not cell.power("A").rise_power


# JEVRA LIBERTY
def written(pattern, text):
    match = re.search(pattern, text, re.S)
    assert match, f"{pattern} not in {JEVRA}"
    return match.groups()


def numbers(text):
    return [float(item) for item in text.split(",")]


def jevra_text():
    text = JEVRA.read_text()
    return text[text.index('cell ("jv_xor2_1")'):]


def test_jevra_figures_are_those_written():
    # Figures are taken from the file's text, so that a new `make lib-commit` keeps the test
    text = jevra_text()
    cell = library(JEVRA).cell("jv_xor2_1")
    assert cell.area == float(*written(r'area : ([^;]+);', text))
    assert cell.cell_leakage_power == float(*written(r'cell_leakage_power : ([^;]+);', text))
    assert cell.leakage_power["!A&B"] == float(*written(r'when : "!A&B";\s*value : ([^;]+);', text))
    assert cell.capacitance["B"] == float(*written(r'pin \("B"\) \{[^}]*?capacitance : ([^;]+);', text))
    units = library(JEVRA).units
    assert (units.time_ps, units.capacitance_pf, units.leakage_pw) == (1000.0, 1.0, 1000.0)


def test_jevra_cell_rise_and_its_interpolation():
    index_1, index_2, rows = written(r'related_pin : "A";\s*timing_sense : "positive_unate";\s*when : "!B";'
                                     r'.*?cell_rise \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
                                     r'\s*values\(([^;]*)\);', jevra_text())
    transitions, loads = numbers(index_1), numbers(index_2)
    values = [numbers(row) for row in re.findall(r'"([^"]*)"', rows)]
    table = library(JEVRA).cell("jv_xor2_1").arc("A", "!B").cell_rise
    assert (table.transitions, table.loads, table.values) == (transitions, loads, values)
    assert value(table, transitions[1], loads[2]) == values[1][2]
    # Midway between the first two points of each index: the mean of the four corners
    middle = (values[0][0] + values[0][1] + values[1][0] + values[1][1]) / 4
    assert value(table, (transitions[0] + transitions[1]) / 2, (loads[0] + loads[1]) / 2) == pytest.approx(middle)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60"])
def test_jevra_corners_read(corner):
    cell = library(ROOT / "lib" / f"jevra__{corner}.lib").cell("jv_xor2_1")
    assert cell.output == "Y"
    assert [(arc.related_pin, arc.when) for arc in cell.arcs] == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    assert [(power.related_pin, power.when) for power in cell.powers] == [(arc.related_pin, arc.when)
                                                                           for arc in cell.arcs]
