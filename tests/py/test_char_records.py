import os
import time
from pathlib import Path

import pytest

from char_support import cell_of_function, grid_of_lists
from char.characterise import expected_records, parse, run_deck, transients
from char.errors import CharacterisationError

DECK = Path("build/char/tt_025C_1v80/jv_test_1/deck.sp")
EXPECTED = {"leak.0": 1, "A.B.0.0": 10, "B.nA.0.0": 6}
GOOD = {
    "leak.0": "1.5e-09",
    "A.B.0.0": "1.2E-10 3.4E-11 1.1E-10 3.0E-11 -1E-14 -2E-14 -3E-15 3E-15 1.8 6.0E-06",
    "B.nA.0.0": "-1E-16 -2E-16 -3E-17 3E-17 6.0E-06 6.0E-06",
}


def log_of(records, before="", after=""):
    lines = [" Reference value :  0.00000e+00", "Warning: Eta0 = -0.0286127 is negative."]
    lines += [before] if before else []
    lines += [f"R {name} {values}" for name, values in records.items()]
    lines += [after] if after else []
    return "\n".join(lines + ["ngspice-45 done", ""])


def fails(text, *words, expected=EXPECTED):
    with pytest.raises(CharacterisationError) as caught:
        parse(text, DECK, expected)
    message = str(caught.value)
    for word in [str(DECK)] + list(words):
        assert word in message, f"'{word}' not in: {message}"
    return message


# PARSE
def test_all_records_pass():
    records = parse(log_of(GOOD), DECK, EXPECTED)
    assert records == {
        "leak.0": [1.5e-09],
        "A.B.0.0": [1.2e-10, 3.4e-11, 1.1e-10, 3.0e-11, -1e-14, -2e-14, -3e-15, 3e-15, 1.8, 6.0e-06],
        "B.nA.0.0": [-1e-16, -2e-16, -3e-17, 3e-17, 6.0e-06, 6.0e-06],
    }


@pytest.mark.parametrize("name", list(GOOD))
def test_missing_record_fails(name):
    records = {key: value for key, value in GOOD.items() if key != name}
    fails(log_of(records), "1 records missing", name)


def test_empty_log_fails():
    fails("", "3 records missing", "leak.0")


@pytest.mark.parametrize("word", ["abc", "1.2E-10x", "--", "1,5e-9"])
def test_value_not_a_number_fails(word):
    fails(log_of({**GOOD, "leak.0": word}), "cannot be read", f"R leak.0 {word}")


def test_too_few_values_fail():
    short = " ".join(GOOD["A.B.0.0"].split()[:-1])
    fails(log_of({**GOOD, "A.B.0.0": short}), "record A.B.0.0 has 9 values, 10 expected")


def test_too_many_values_fail():
    fails(log_of({**GOOD, "B.nA.0.0": GOOD["B.nA.0.0"] + " 1.0"}), "record B.nA.0.0 has 7 values, 6 expected")


def test_record_with_no_values_fails():
    fails(log_of({**GOOD, "leak.0": ""}), "record leak.0 has 0 values, 1 expected")


def test_record_not_asked_for_fails():
    fails(log_of({**GOOD, "A.B.9.9": GOOD["A.B.0.0"]}), "record A.B.9.9", "none was asked for")


@pytest.mark.parametrize("line", [
    "Error: measure  delay1 (TRIG) : out of interval",
    "  error: no such vector v(out)",
    "Fatal error: cannot open model file",
    "Error: &delay1: no such variable.",
    "&delay1: no such variable.",
])
def test_ngspice_error_fails(line):
    fails(log_of(GOOD, before=line), "ngspice", line.strip())


def test_ngspice_error_after_the_records_fails():
    fails(log_of(GOOD, after="Error: measure  slew2 (TARG) : out of interval"), "slew2")


def test_record_twice_fails():
    text = log_of(GOOD, after=f"R leak.0 {GOOD['leak.0']}")
    fails(text, "record leak.0 appears twice")


@pytest.mark.parametrize("word", ["nan", "-nan", "NaN", "inf", "-inf"])
def test_not_finite_fails(word):
    values = GOOD["A.B.0.0"].split()
    values[0] = word
    fails(log_of({**GOOD, "A.B.0.0": " ".join(values)}), "record A.B.0.0 is not finite")


def test_other_lines_are_ignored():
    text = log_of(GOOD, before="Reference value :  4.97583e-09", after="RA.B.0.0 1 2 3")
    assert parse(text, DECK, EXPECTED)["leak.0"] == [1.5e-09]


# EXPECTED RECORDS
def test_expected_records_of_a_cell_with_hidden_arcs():
    cell = cell_of_function("A & !B")
    grid = grid_of_lists([0.01, 0.1, 1.0])
    runs = transients(cell, grid, [0.001, 0.01])
    expected = expected_records(cell, runs)
    # A drives Y when B is low (3 x 2 runs); B hides A at either level of B (3 x 1 runs each way)
    assert {name: count for name, count in expected.items() if name.startswith("leak.")} == \
        {"leak.0": 1, "leak.1": 1, "leak.2": 1, "leak.3": 1}
    assert sorted(name for name, count in expected.items() if count == 10) == \
        [f"A.nB.{i}.{j}" for i in range(3) for j in range(2)] + [f"B.A.{i}.{j}" for i in range(3) for j in range(2)]
    assert sorted(name for name, count in expected.items() if count == 6) == \
        [f"A.B.{i}.0" for i in range(3)] + [f"B.nA.{i}.0" for i in range(3)]
    assert len(expected) == 4 + len(runs)


def test_expected_records_of_a_three_input_xor():
    cell = cell_of_function("A ^ B ^ C")
    runs = transients(cell, grid_of_lists([0.01, 0.1]), [0.001, 0.01])
    expected = expected_records(cell, runs)
    assert len([name for name in expected if name.startswith("leak.")]) == 8
    assert len(runs) == 3 * 4 * 2 * 2
    assert len(expected) == 8 + len(runs)
    assert set(expected.values()) == {1, 10}


# RUN
def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


def test_ngspice_exit_fails_naming_the_deck(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'Error: unknown subckt: xdut'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    with pytest.raises(CharacterisationError) as caught:
        run_deck(folder, "title\n.end\n", EXPECTED)
    message = str(caught.value)
    assert str(folder / "deck.sp") in message, message
    assert "ngspice exited with 1" in message and "unknown subckt" in message, message
    assert (folder / "deck.log").read_text().startswith("Error: unknown subckt")


def test_ngspice_exit_without_output_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "exit 3\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CharacterisationError, match=r"deck\.sp: ngspice exited with 3: \(no output\)"):
        run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)


def test_ngspice_error_with_exit_zero_fails(tmp_path, monkeypatch):
    lines = "".join(f"echo 'R {name} {values}'\n" for name, values in GOOD.items())
    bin_folder = fake_ngspice(tmp_path / "bin", lines + "echo 'Error: measure slew1 (TARG) : out of interval' >&2\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CharacterisationError, match="out of interval"):
        run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)


def test_fake_ngspice_with_every_record_passes(tmp_path, monkeypatch):
    lines = "".join(f"echo 'R {name} {values}'\n" for name, values in GOOD.items())
    bin_folder = fake_ngspice(tmp_path / "bin", '[ "$1" = -b ] && [ -f "$2" ] || exit 9\n' + lines)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    records, cpu = run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)
    assert sorted(records) == sorted(EXPECTED) and cpu >= 0
    assert (tmp_path / "run" / "deck.sp").read_text() == "title\n.end\n"


def test_no_ngspice_on_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CharacterisationError) as caught:
        run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)
    message = str(caught.value)
    assert "ngspice is not on PATH" in message and "deck.sp" in message, message


# CPU TIME
def test_cpu_time_is_the_process_own_not_the_wall_clock(tmp_path, monkeypatch):
    lines = "".join(f"echo 'R {name} {values}'\n" for name, values in GOOD.items())
    waiting = fake_ngspice(tmp_path / "waiting", "sleep 0.6\n" + lines)
    monkeypatch.setenv("PATH", f"{waiting}{os.pathsep}{os.environ['PATH']}")
    start = time.monotonic()
    _, cpu = run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)
    assert time.monotonic() - start >= 0.6 and cpu < 0.2, cpu


def test_cpu_time_counts_a_busy_process(tmp_path, monkeypatch):
    lines = "".join(f"echo 'R {name} {values}'\n" for name, values in GOOD.items())
    busy = fake_ngspice(tmp_path / "busy", "i=0\nwhile [ $i -lt 200000 ]; do i=$((i + 1)); done\n" + lines)
    monkeypatch.setenv("PATH", f"{busy}{os.pathsep}{os.environ['PATH']}")
    start = time.monotonic()
    _, cpu = run_deck(tmp_path / "run", "title\n.end\n", EXPECTED)
    wall = time.monotonic() - start
    assert cpu > 0.1 and cpu <= wall * 1.05 + 0.01, (cpu, wall)
