import hashlib
import json

import pytest

from char_support import CASES, fails
from compare.speed import bench_figure, main, nominal_point, report_of, slowest_in_tables

CELL, FIGURE = "jv_case_1", "spec.case_1_speed"
# Timing groups in the order of the file: (related_pin, when, timing_sense)
GROUPS = [("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
          ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]
POSITIONS = [(group, kind) for group in GROUPS for kind in ("cell_rise", "cell_fall")]
GRID = """[grid]
transitions = [0.05, 0.15]
max_transition = 1.0
first_load = 0.0005
loads = 2
settle_ns = 0.8
settle_per_ramp = 1.0
settle_ns_per_pf = 70.0
nominal_transition = {transition}
nominal_load = {load}
reltol = 2e-4
chgtol = 1e-16
trtol = 1
max_step_ps = 1000
"""


# TINY FILES
def table(kind, rows, transitions="0.05, 0.15", loads="0.005, 0.015"):
    return (f'{kind} ("delay_2x2") {{ index_1 ("{transitions}"); index_2 ("{loads}"); '
            f'values ({", ".join(chr(34) + row + chr(34) for row in rows)}); }}')


def flat(value):
    return [f"{value!r}, {value!r}"] * 2


def liberty_text(delays, time_unit="1ns", capacitance="1, pf", groups=GROUPS, cell=CELL):
    """delays: (group, kind): rows of a 2x2 table in time_unit; a float stands for a flat table."""
    timings = []
    for group in groups:
        pin, when, sense = group
        tables = []
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = delays.get((group, kind), 0.05)
            tables.append(table(kind, flat(rows) if isinstance(rows, float) else rows))
        timings.append(f'timing () {{ related_pin : "{pin}"; when : "{when}"; timing_sense : {sense};\n'
                       + "\n".join(tables) + "\n}")
    return f"""library ("speed_case") {{
    time_unit : "{time_unit}";
    leakage_power_unit : "1nW";
    capacitive_load_unit ({capacitance});
    lu_table_template ("delay_2x2") {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }}
    cell ("{cell}") {{
        area : 4.0;
        cell_leakage_power : 1.0;
        pin ("A") {{ direction : input; capacitance : 0.002; }}
        pin ("B") {{ direction : input; capacitance : 0.002; }}
        pin ("Y") {{ direction : output; function : "A^B";
{chr(10).join(timings)}
        }}
    }}
}}
"""


def files(tmp_path, delays=None, bench=100.0, liberty=None, report=None, transition=0.1, load=0.01):
    lib = tmp_path / "case.lib"
    lib.write_text(liberty if liberty is not None else liberty_text(delays or {}))
    library = tmp_path / "cells.toml"
    library.write_text(GRID.format(transition=transition, load=load))
    path = tmp_path / "report.json"
    if report is None:
        report = {"verdict": "OPEN", "figures": {"spec.case_1_rise_fall": 3.6, FIGURE: bench},
                  "inputs": {str(lib): hashlib.sha256(lib.read_bytes()).hexdigest()}}
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    return lib, path, library


def run(lib, report, library, within="3", cell=CELL, figure=FIGURE):
    return main([str(lib), str(report), "--cell", cell, "--figure", figure, "--within", within,
                 "--library", str(library)])


def judged(tmp_path, capsys, tables_ns, bench=100.0):
    code = run(*files(tmp_path, {(GROUPS[0], "cell_rise"): tables_ns}, bench))
    return code, capsys.readouterr()


# LIMIT
@pytest.mark.parametrize("tables_ns, met", [
    (0.10301, False), (0.10299, True), (0.09699, False), (0.09701, True)])
def test_just_past_three_percent_fails_and_just_inside_passes(tmp_path, capsys, tables_ns, met):
    code, out = judged(tmp_path, capsys, tables_ns)
    assert code == (0 if met else 1), out.out + out.err
    assert ("within 3 %" if met else "past 3 %") in out.out
    if not met:
        assert "differ by" in out.err and CELL in out.err and FIGURE in out.err


@pytest.mark.parametrize("tables_ns, met", [(0.10305, False), (0.09705, True)])
def test_the_reference_is_the_bench_figure(tmp_path, capsys, tables_ns, met):
    # 103.05 ps is 2.96 % of the tables but 3.05 % of the bench; 97.05 ps is 3.04 % and 2.95 %
    code, out = judged(tmp_path, capsys, tables_ns)
    assert code == (0 if met else 1), out.out + out.err
    assert "of the bench's figure" in out.out


def test_both_figures_and_the_difference_are_printed(tmp_path, capsys):
    code, out = judged(tmp_path, capsys, 0.101, bench=100.0)
    assert code == 0, out.err
    assert "101.00 ps" in out.out and f"{FIGURE} 100.00 ps" in out.out and "+1.00 %" in out.out
    assert "at 0.1 ns and 10 fF" in out.out


# GREATEST
@pytest.mark.parametrize("position", POSITIONS, ids=[f"{pin}_when_{when}_{kind}" for (pin, when, _), kind
                                                       in POSITIONS])
def test_the_greatest_is_picked_in_every_position(tmp_path, position):
    # Every entry differs, so that a pick of the first, the last or the mean shows
    delays = {place: 0.1 + 0.001 * index for index, place in enumerate(POSITIONS)}
    delays[position] = 0.2
    lib, _, library = files(tmp_path, delays)
    delay, words, count = slowest_in_tables(lib, CELL, *nominal_point(library))
    (pin, when, _), kind = position
    assert delay == pytest.approx(200.0) and count == 8
    assert words.startswith(f"{kind} from {pin} when {when} (")


@pytest.mark.parametrize("sense, kind, words", [
    ("positive_unate", "cell_rise", "(A rises, Y rises)"), ("positive_unate", "cell_fall", "(A falls, Y falls)"),
    ("negative_unate", "cell_rise", "(A falls, Y rises)"), ("negative_unate", "cell_fall", "(A rises, Y falls)"),
    ("non_unate", "cell_fall", "(A moves, Y falls)")])
def test_the_edges_of_the_slowest_are_named(tmp_path, sense, kind, words):
    groups = [("A", "B", sense)]
    lib, _, library = files(tmp_path, liberty=liberty_text({(groups[0], kind): 0.2}, groups=groups))
    assert slowest_in_tables(lib, CELL, *nominal_point(library))[1] == f"{kind} from A when B {words}"


# READING
def test_the_point_is_read_from_the_grid(tmp_path):
    # Bilinear: 0.25 ns in the middle of the table, 0.1 ns at its first corner
    rows = ["0.1, 0.3", "0.2, 0.4"]
    delays = {(GROUPS[0], "cell_rise"): rows}
    lib, _, library = files(tmp_path, delays)
    assert slowest_in_tables(lib, CELL, *nominal_point(library))[0] == pytest.approx(250.0)
    lib, _, library = files(tmp_path, delays, transition=0.05, load=0.005)
    assert slowest_in_tables(lib, CELL, *nominal_point(library))[0] == pytest.approx(100.0)


def test_the_units_are_read(tmp_path):
    rows = ["100, 300", "200, 400"]
    liberty = liberty_text({(GROUPS[0], "cell_rise"): rows}, time_unit="1ps", capacitance="1, ff")
    liberty = liberty.replace("0.05, 0.15", "50, 150").replace("0.005, 0.015", "5, 15")
    lib, _, library = files(tmp_path, liberty=liberty)
    assert slowest_in_tables(lib, CELL, *nominal_point(library))[0] == pytest.approx(250.0)


# FAILURES
def test_missing_liberty(tmp_path):
    lib, report, library = files(tmp_path)
    lib.unlink()
    fails(lambda: slowest_in_tables(lib, CELL, 0.1, 0.01), str(lib), "no such file")


def test_missing_report(tmp_path):
    missing = tmp_path / "absent.json"
    fails(lambda: report_of(missing), str(missing), "no such file")


def test_missing_grid_file(tmp_path):
    missing = tmp_path / "absent.toml"
    fails(lambda: nominal_point(missing), str(missing), "no such file")


def test_grid_without_the_nominal_point(tmp_path):
    library = tmp_path / "cells.toml"
    library.write_text(GRID.format(transition=0.1, load=0.01).replace("nominal_load = 0.01\n", ""))
    fails(lambda: nominal_point(library), str(library), "no 'nominal_load'")
    library.write_text("[library]\nname = \"jevra\"\n")
    fails(lambda: nominal_point(library), str(library), "no [grid]")


def test_missing_cell(tmp_path):
    lib, _, _ = files(tmp_path)
    fails(lambda: slowest_in_tables(lib, "jv_nothing", 0.1, 0.01), str(lib), "no cell jv_nothing")


def test_cell_without_timing(tmp_path):
    lib, _, _ = files(tmp_path, liberty=liberty_text({}, groups=[]))
    fails(lambda: slowest_in_tables(lib, CELL, 0.1, 0.01), str(lib), CELL, "no timing group")


def test_missing_figure(tmp_path):
    report = {"figures": {"spec.case_1_rise_fall": 3.6},
              "checks": {"spec": {"items": [{"name": "case_1_speed", "status": "fail",
                                             "text": "1 of 1 runs gave no value"}]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    fails(lambda: bench_figure(report_of(path), path, FIGURE), str(path), f"no figure '{FIGURE}'",
          "spec.case_1_rise_fall", "1 of 1 runs gave no value")


def test_report_without_figures(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "ERROR"}))
    fails(lambda: bench_figure(report_of(path), path, FIGURE), str(path), "no figures table")


@pytest.mark.parametrize("figure", ["294.0 ps", None, True, {"value": 294.0}, float("nan"), float("inf"), 0, -3.0])
def test_figure_that_is_not_a_delay(tmp_path, figure):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {FIGURE: figure}}))
    fails(lambda: bench_figure(report_of(path), path, FIGURE), str(path), f"figure '{FIGURE}'")


@pytest.mark.parametrize("text", ['{"figures": {"spec.case_1_speed": 294.0}', "", "[1, 2]", "\xff\xfe"])
def test_garbled_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_bytes(text.encode("latin-1"))
    fails(lambda: report_of(path), str(path))


@pytest.mark.parametrize("name, words", [
    ("liberty_unclosed_brace.lib", ["is not closed"]),
    ("liberty_no_semicolon.lib", [":7:", "expected ';'"]),
])
def test_garbled_liberty(name, words):
    path = CASES / name
    fails(lambda: slowest_in_tables(path, CELL, 0.1, 0.01), str(path), *words)


@pytest.mark.parametrize("transitions, loads, words", [
    ("", "0.005, 0.015", ["index_1 item 1 is '', not a number"]),
    ("0.1", "0.005, 0.015", ["values has 2 rows; index_1 has 1 points"]),
    ("0.15, 0.25", "0.005, 0.015", ["outside the table", "transition runs from 0.15 to 0.25"]),
    ("0.05, 0.15", "0.015, 0.025", ["outside the table", "load runs from 0.015 to 0.025"]),
])
def test_table_without_the_point(tmp_path, transitions, loads, words):
    lib, _, _ = files(tmp_path)
    text = lib.read_text().replace('index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015")',
                                   f'index_1 ("{transitions}"); index_2 ("{loads}")', 1)
    lib.write_text(text)
    fails(lambda: slowest_in_tables(lib, CELL, 0.1, 0.01), str(lib), "cell_rise", *words)


def test_table_of_one_point(tmp_path):
    lib, _, _ = files(tmp_path)
    text = lib.read_text().replace('index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); '
                                   'values ("0.05, 0.05", "0.05, 0.05")',
                                   'index_1 ("0.1"); index_2 ("0.005, 0.015"); values ("0.05, 0.05")', 1)
    lib.write_text(text)
    fails(lambda: slowest_in_tables(lib, CELL, 0.1, 0.01), str(lib), "cell_rise", "one transition point")


def test_slowest_entry_that_is_not_a_delay(tmp_path):
    delays = {place: -0.01 for place in POSITIONS}
    lib, _, _ = files(tmp_path, delays)
    fails(lambda: slowest_in_tables(lib, CELL, 0.1, 0.01), str(lib), CELL, "not a delay")


# THE COMMAND
def test_command_fails_with_the_file_named(tmp_path, capsys):
    lib, report, library = files(tmp_path)
    report.write_text("{garbled")
    assert run(lib, report, library) == 1
    out = capsys.readouterr()
    assert f"compare.speed: {report}: not JSON" in out.err and out.out == ""


def test_command_fails_on_a_liberty_that_the_run_did_not_read(tmp_path, capsys):
    lib, report, library = files(tmp_path, {(GROUPS[0], "cell_rise"): 0.1})
    lib.write_text(liberty_text({(GROUPS[0], "cell_rise"): 0.2}))
    assert run(lib, report, library) == 1
    assert f"{lib} has changed since the run of {report}" in capsys.readouterr().err
    data = json.loads(report.read_text())
    data["inputs"] = {"lib/other.lib": "0" * 64}
    report.write_text(json.dumps(data))
    assert run(lib, report, library) == 1
    assert f"its inputs do not hold {lib}" in capsys.readouterr().err
    del data["inputs"]
    report.write_text(json.dumps(data))
    assert run(lib, report, library) == 1
    assert "no inputs table" in capsys.readouterr().err


@pytest.mark.parametrize("within", ["0", "-3", "nan", "three"])
def test_limit_must_be_a_positive_number(tmp_path, within):
    with pytest.raises(SystemExit) as caught:
        run(*files(tmp_path), within=within)
    assert caught.value.code == 2
