import math

import pytest

from char_support import CASES, ROOT, fails, netlist_text
from char.__main__ import main
from char.characterise import cell_of, corners_of, grid_of, library_of, loads_for, models_path, read_toml
from char.errors import CharacterisationError

GRID = {
    "transitions": [0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5],
    "max_transition": 1.0,
    "first_load": 0.0005,
    "loads": 7,
    "settle_ns": 0.8,
    "settle_per_ramp": 1.0,
    "settle_ns_per_pf": 70.0,
    "nominal_transition": 0.1,
    "nominal_load": 0.01,
    "reltol": 2e-4,
    "chgtol": 1e-16,
    "trtol": 1,
    "max_step_ps": 1000,
}
NUMBERS = ["max_transition", "first_load", "settle_ns", "settle_per_ramp", "settle_ns_per_pf",
           "nominal_transition", "nominal_load", "reltol", "chgtol", "trtol", "max_step_ps"]
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
ENTRY = {"function": "A ^ B", "output": "Y", "footprint": "xor2", "max_capacitance": 0.06}
LIBRARY = "char/cells.toml"
REFERENCE = {"step_ps": 5, "corner": "ss_100C_1v60", "delay_pct": 0.5, "delay_ps": 0.5, "energy_pct": 1.0,
             "energy_fj": 0.05, "leakage_pct": 0.1, "capacitance_pct": 0.1}


def netlist(tmp_path, ports=PORTS, name="jv_xor2_1"):
    path = tmp_path / f"{name}.spice"
    path.write_text(netlist_text(name, ports))
    return path


# READ_TOML
def test_missing_file_fails(tmp_path):
    fails(lambda: read_toml(tmp_path / "none.toml"), str(tmp_path / "none.toml"), "no such file")


def test_garbled_toml_fails():
    path = CASES / "char_garbled.toml"
    fails(lambda: read_toml(path), str(path), "line 3")


def test_committed_configuration_reads():
    library = read_toml(ROOT / LIBRARY)
    grid = grid_of(LIBRARY, library["grid"])
    assert grid.transitions == GRID["transitions"]
    assert (grid.first_load, grid.load_count, grid.max_transition) == (0.0005, 7, 1.0)


# GRID
def test_grid_reads():
    grid = grid_of(LIBRARY, GRID)
    assert grid.transitions == GRID["transitions"]
    assert isinstance(grid.trtol, float) and grid.trtol == 1.0
    assert (grid.reltol, grid.chgtol, grid.max_step_ps) == (2e-4, 1e-16, 1000.0)
    assert (grid.first_load, grid.load_count) == (0.0005, 7)


@pytest.mark.parametrize("name", NUMBERS)
def test_missing_grid_key_fails(name):
    table = {key: value for key, value in GRID.items() if key != name}
    fails(lambda: grid_of(LIBRARY, table), f"{LIBRARY}: [grid]", f"no '{name}'")


@pytest.mark.parametrize("name", NUMBERS)
@pytest.mark.parametrize("value", [0, 0.0, -1e-9, math.nan, math.inf])
def test_non_positive_grid_number_fails(name, value):
    fails(lambda: grid_of(LIBRARY, {**GRID, name: value}), f"{LIBRARY}: [grid]", f"'{name}' must be a positive number")


@pytest.mark.parametrize("name", NUMBERS)
@pytest.mark.parametrize("value", ["5", True, [5.0]])
def test_grid_number_of_wrong_kind_fails(name, value):
    fails(lambda: grid_of(LIBRARY, {**GRID, name: value}), f"{LIBRARY}: [grid]", f"'{name}' is not a float")


@pytest.mark.parametrize("name", NUMBERS)
def test_smallest_positive_grid_number_passes(name):
    grid = grid_of(LIBRARY, {**GRID, name: 1e-12})
    assert (grid.first_load if name == "first_load" else getattr(grid, name)) == 1e-12


@pytest.mark.parametrize("transitions, words", [
    (None, "needs two or more values"),
    ([0.01], "needs two or more values"),
    (0.01, "needs two or more values"),
    ([0.1, 0.05], "must rise strictly"),
    ([0.01, 0.1, 0.1], "must rise strictly"),
    ([0.01, 0.2, 0.1, 0.3], "must rise strictly"),
    ([0, 0.1], "must rise strictly from a positive value"),
    ([-0.01, 0.1], "must rise strictly from a positive value"),
    ([0.01, "0.1"], "must rise strictly"),
])
def test_bad_transitions_fail(transitions, words):
    table = dict(GRID)
    if transitions is None:
        del table["transitions"]
    else:
        table["transitions"] = transitions
    fails(lambda: grid_of(LIBRARY, table), f"{LIBRARY}: [grid]", "'transitions'", words)


def test_two_rising_transitions_pass():
    assert grid_of(LIBRARY, {**GRID, "transitions": [0.01, 0.010001]}).transitions == [0.01, 0.010001]


@pytest.mark.parametrize("loads", [None, 1, 0, 2.0, 7.0, True, "7"])
def test_bad_load_count_fails(loads):
    table = dict(GRID)
    if loads is None:
        del table["loads"]
    else:
        table["loads"] = loads
    fails(lambda: grid_of(LIBRARY, table), f"{LIBRARY}: [grid]", "'loads' must be a count of two or more")


def test_two_loads_pass():
    assert grid_of(LIBRARY, {**GRID, "loads": 2}).load_count == 2


# LOADS
def test_loads_of_the_committed_grid():
    grid = grid_of(LIBRARY, GRID)
    # index_2 of every table in lib/*.lib
    assert loads_for(grid, 0.06, "cell jv_xor2_1") == \
        [0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06]


@pytest.mark.parametrize("max_capacitance", [0.0005, 0.0004999, 0.0001])
def test_max_capacitance_at_or_below_the_first_load_fails(max_capacitance):
    grid = grid_of(LIBRARY, GRID)
    fails(lambda: loads_for(grid, max_capacitance, f"{LIBRARY}: cell jv_xor2_1"),
          f"{LIBRARY}: cell jv_xor2_1", f"max_capacitance {max_capacitance} pF", "first load 0.0005 pF")


def test_max_capacitance_just_above_the_first_load_passes():
    grid = grid_of(LIBRARY, {**GRID, "loads": 2})
    assert loads_for(grid, 0.0005001, "cell") == [0.0005, 0.0005001]


# CELL
def test_cell_reads(tmp_path):
    cell = cell_of("jv_xor2_1", ENTRY, netlist(tmp_path), LIBRARY)
    assert (cell.inputs, cell.output, cell.max_capacitance, cell.footprint) == (["A", "B"], "Y", 0.06, "xor2")
    assert cell.ports == PORTS


def test_cell_inputs_follow_the_netlist(tmp_path):
    cell = cell_of("jv_xor2_1", ENTRY, netlist(tmp_path, ["B", "VGND", "VNB", "VPB", "VPWR", "Y", "A"]), LIBRARY)
    assert cell.inputs == ["B", "A"]


@pytest.mark.parametrize("name", ["function", "output", "max_capacitance"])
def test_missing_cell_key_fails(tmp_path, name):
    entry = {key: value for key, value in ENTRY.items() if key != name}
    fails(lambda: cell_of("jv_xor2_1", entry, netlist(tmp_path), LIBRARY),
          f"{LIBRARY}: cell jv_xor2_1", f"no '{name}'")


@pytest.mark.parametrize("value", [0, -0.06, math.nan])
def test_non_positive_max_capacitance_fails(tmp_path, value):
    fails(lambda: cell_of("jv_xor2_1", {**ENTRY, "max_capacitance": value}, netlist(tmp_path), LIBRARY),
          f"{LIBRARY}: cell jv_xor2_1", "'max_capacitance' must be a positive number")


def test_garbled_function_fails(tmp_path):
    fails(lambda: cell_of("jv_xor2_1", {**ENTRY, "function": "A ^ (B"}, netlist(tmp_path), LIBRARY),
          f"{LIBRARY}: cell jv_xor2_1", "'A ^ (B'")


@pytest.mark.parametrize("function, reads", [
    ("A ^ C", "A, C"),
    ("A", "A"),
    ("!A", "A"),
    ("A ^ B ^ C", "A, B, C"),
    ("A ^ Y", "A, Y"),
])
def test_function_pins_differ_from_the_netlist_fails(tmp_path, function, reads):
    fails(lambda: cell_of("jv_xor2_1", {**ENTRY, "function": function}, netlist(tmp_path), LIBRARY),
          f"{LIBRARY}: cell jv_xor2_1", f"the function reads {reads}", "the cell's inputs are A, B")


def test_netlist_input_missing_from_the_function_fails(tmp_path):
    path = netlist(tmp_path, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])
    fails(lambda: cell_of("jv_xor2_1", ENTRY, path, LIBRARY), "the cell's inputs are A, B, C")


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "jv_xor2_1.spice"
    fails(lambda: cell_of("jv_xor2_1", ENTRY, path, LIBRARY), str(path), "no such file")


def test_netlist_of_another_cell_fails(tmp_path):
    path = netlist(tmp_path, PORTS, name="jv_xnor2_1")
    fails(lambda: cell_of("jv_xor2_1", ENTRY, path, LIBRARY), str(path), "no .subckt jv_xor2_1")


@pytest.mark.parametrize("port", ["Y", "VPB", "VGND"])
def test_netlist_missing_a_port_fails(tmp_path, port):
    path = netlist(tmp_path, [name for name in PORTS if name != port])
    fails(lambda: cell_of("jv_xor2_1", ENTRY, path, LIBRARY), str(path), f"has no port {port}")


# CORNERS
def test_committed_corners_read():
    corners = corners_of(ROOT / "signoff" / "jv_cells.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt_025C_1v80", "tt", 1.8, 25.0), ("tt_100C_1v80", "tt", 1.8, 100.0), ("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_corner_missing_vdd_fails():
    path = CASES / "char_corner_no_vdd.toml"
    fails(lambda: corners_of(path), f"{path}: corner 2", "no 'vdd'")


@pytest.mark.parametrize("text, words", [
    ("", ["no [[corner]]"]),
    ("[[corner]]\nprocess = \"tt\"\nvdd = 1.8\n", ["corner 1", "no 'name'"]),
    ("[[corner]]\nname = \"tt_025C_1v80\"\nvdd = 1.8\n", ["corner 1", "no 'process'"]),
    ("[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 0\n", ["'vdd' must be a positive number"]),
    ("[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = -1.8\n", ["'vdd' must be a positive number"]),
    ("[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = \"1.8\"\n", ["'vdd' is not a float"]),
    ("[[corner]]\nname = 25\nprocess = \"tt\"\nvdd = 1.8\n", ["'name' is not a str"]),
    ("[[corner]\nname = \"tt\"\n", ["line 1"]),
])
def test_bad_corner_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    fails(lambda: corners_of(path), str(path), *words)


def test_missing_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    fails(lambda: corners_of(path), str(path), "no such file")


# MODELS
def test_models_of_the_kit():
    assert models_path("$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice").is_file()


def test_models_of_a_kit_not_here_fail(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    fails(lambda: models_path("$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice"),
          "no model library at", "nokit/libs.tech/combined/sky130.lib.spice")


def test_models_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(lambda: models_path("$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice"), "PDK_ROOT is not set")


# COMMAND
def library_text(grid=True, cell="jv_xor2_1", function="A ^ B", reference=None):
    lines = ["[library]", "name = \"jevra\"", "limits = \"signoff/jv_cells.limits.toml\"",
             "models = \"$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice\"", ""]
    if grid:
        lines += ["[grid]"] + [f"{key} = {value}" for key, value in GRID.items()] + [""]
    reference = REFERENCE if reference is None else reference
    if reference:
        lines += ["[reference]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in reference.items()] + [""]
    lines += [f"[cell.{cell}]", f"function = \"{function}\"", "output = \"Y\"", "max_capacitance = 0.06", ""]
    return "\n".join(lines)


def run_main(capsys, arguments):
    code = main(arguments)
    return code, capsys.readouterr().err


def test_command_without_grid_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "cells.toml"
    path.write_text(library_text(grid=False))
    code, error = run_main(capsys, ["--library", str(path), "--cells", "jv_xor2_1", "--out", str(tmp_path)])
    assert code == 1 and f"{path}: no [grid]" in error, error


def test_command_with_missing_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "cells.toml"
    code, error = run_main(capsys, ["--library", str(path), "--out", str(tmp_path)])
    assert code == 1 and f"{path}: no such file" in error, error


def test_command_with_unknown_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "cells.toml"
    path.write_text(library_text())
    code, error = run_main(capsys, ["--library", str(path), "--cells", "jv_nocell_1", "--out", str(tmp_path)])
    assert code == 1 and f"{path}: no [cell.jv_nocell_1]" in error, error


def test_command_with_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "cells.toml"
    path.write_text(library_text())
    code, error = run_main(capsys, ["--library", str(path), "--corners", "nokit_025C_1v80", "--out", str(tmp_path)])
    assert code == 1 and "no corner nokit_025C_1v80 in signoff/jv_cells.limits.toml" in error, error


def test_command_with_function_not_of_the_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "cells.toml"
    path.write_text(library_text(function="A ^ C"))
    netlist(tmp_path)
    code, error = run_main(capsys, ["--library", str(path), "--cells", "jv_xor2_1", "--netlists", str(tmp_path),
                                    "--out", str(tmp_path)])
    assert code == 1 and f"{path}: cell jv_xor2_1: the function reads A, C" in error, error
    assert not (tmp_path / "char").exists() and not (tmp_path / "lib").exists()


# FOUND BUGS
@pytest.mark.parametrize("value", [math.nan, math.inf, True])
def test_transition_not_a_finite_number_fails(value):
    fails(lambda: grid_of(LIBRARY, {**GRID, "transitions": [0.01, value]}), f"{LIBRARY}: [grid]", "'transitions'")


@pytest.mark.parametrize("value", ["\"hot\"", "true"])
def test_garbled_corner_temperature_fails(tmp_path, value):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = {value}\n")
    fails(lambda: corners_of(path), str(path), "corner 1", "temp")


# Loads this close would print as equal values in index_2, so a clear error is the answer
def test_max_capacitance_just_above_the_first_load_fails():
    grid = grid_of(LIBRARY, GRID)
    fails(lambda: loads_for(grid, 0.0005000001, "cell jv_xor2_1"), "cell jv_xor2_1", "max_capacitance",
          "too close to the first load")


def test_subckt_continued_on_a_second_line_reads(tmp_path):
    cell = cell_of("jv_xor2_1", ENTRY, CASES / "char_subckt_continued.spice", LIBRARY)
    assert cell.ports == PORTS


def test_toml_not_utf8_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b"[grid]\nloads = 7 \xff\n")
    fails(lambda: read_toml(path), str(path))


# REFERENCE
def test_committed_reference_reads():
    library = library_of(ROOT / LIBRARY)
    assert (library.reference.step_ps, library.reference.corner) == (5.0, "ss_100C_1v60")
    assert library.reference.bounds.delay_ps == 0.5 and library.reference.bounds.capacitance_pct == 0.1


def test_library_without_reference_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(library_text(reference={}))
    fails(lambda: library_of(path), f"{path}: no [reference]")


@pytest.mark.parametrize("name", ["step_ps", "corner", "delay_pct", "capacitance_pct"])
def test_reference_without_a_key_fails(tmp_path, name):
    path = tmp_path / "cells.toml"
    path.write_text(library_text(reference={key: value for key, value in REFERENCE.items() if key != name}))
    fails(lambda: library_of(path), f"{path}: [reference]", f"'{name}'")


def test_reference_corner_not_of_the_limits_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(library_text(reference={**REFERENCE, "corner": "ff_n40C_1v95"}))
    fails(lambda: library_of(path), f"{path}: [reference]", "ff_n40C_1v95")


@pytest.mark.parametrize("value", [0, -5, "5"])
def test_reference_step_not_a_positive_number_fails(tmp_path, value):
    path = tmp_path / "cells.toml"
    path.write_text(library_text(reference={**REFERENCE, "step_ps": value}))
    fails(lambda: library_of(path), f"{path}: [reference]", "'step_ps'")


def test_old_method_refuses_the_product_folder(tmp_path, monkeypatch, capsys):
    code, error = run_main(capsys, ["--method", "reference", "--out", "build", "--cells", "jv_xor2_1"])
    assert code == 1 and "not into build/" in error, error
