import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from char_support import CASES, ROOT

# Import the generator from this checkout whatever folder pytest was started in
if str(ROOT / "pcell") not in sys.path:
    sys.path.insert(0, str(ROOT / "pcell"))

import device_table as table  # noqa: E402
from device_table import DeviceTableError  # noqa: E402

BENCH = ROOT / "benches" / "device_table.sp"
WIDTH_DECK = CASES / "device_nfet_width.sp"
WORK = ROOT / "build" / "device_table" / "pytest"
PFET = table.DEVICE_OF["sky130_fd_pr__pfet_01v8"]
NFET = table.DEVICE_OF["sky130_fd_pr__nfet_01v8"]


def work_folder(name):
    WORK.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name[:40]}-", dir=WORK))


@pytest.fixture
def folder(request):
    return work_folder(request.node.name)


def need_tools():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def one(rows, model, width, temp):
    found = [row for row in rows if row.device == model and row.width == width and row.temp == temp]
    assert len(found) == 1, f"{len(found)} rows for {model} W = {width} um at {temp} C"
    return found[0]


def printed(name):
    return table.read_lesson(ROOT / table.LESSON_RUN)[name]["value"]


# SIMULATION
@pytest.fixture(scope="module")
def fresh():
    need_tools()
    folder = work_folder("fresh")
    plan = table.sweep_plan(table.finger_widths(sorted(ROOT.glob(table.CELL_SCHEMATICS))))
    rows, version = table.simulate(folder, plan)
    (folder / "device_sweeps.csv").write_text(table.csv_text(rows))
    return table.read_csv(folder / "device_sweeps.csv")[0], version


def run_deck(deck):
    """Values that a deck prints as 'name = value'; any ngspice error fails."""
    need_tools()
    folder = work_folder(deck.stem)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode} on {deck}; see {folder / 'deck.log'}"
    table.check_log(log, deck)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^([\w()]+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise AssertionError(f"{deck}: line '{line.strip()}' of the log is not read") from None
    return values


def test_pfet_ioff_against_the_printed_run(fresh):
    rows, _ = fresh
    assert printed("ioff_std") == 2.802369e-10
    row = one(rows, PFET.model, 1.0, 25)
    assert row.length == 0.15
    assert row.ioff == pytest.approx(printed("ioff_std"), rel=0.01), \
        f"pfet_01v8 Ioff {row.ioff:.6e} A against the printed {printed('ioff_std'):.6e} A"


def test_committed_files_are_those_of_this_run(fresh):
    rows, version = fresh
    problems = table.check(ROOT, rows, version)
    assert not problems, "\n".join(problems)


def test_bench_reads_the_table_a_second_way(fresh):
    # The bench reads Vt by ngspice's linear crossing at 1 mV and sets the temperature with option temp
    rows, _ = fresh
    values = run_deck(BENCH)
    for device in table.DEVICES:
        for temp in table.TEMPERATURES:
            row = one(rows, device.model, 1.0, temp)
            names = {figure: f"{figure}_{device.short}_{temp}" for figure in ("vt", "ioff", "ion")}
            missing = [name for name in names.values() if name not in values]
            assert not missing, f"{BENCH.name} printed no {missing[0]}"
            assert abs(row.vt - values[names["vt"]]) < 0.5e-3, f"{names['vt']}: {row.vt} V and {values[names['vt']]} V"
            assert row.ioff == pytest.approx(values[names["ioff"]], rel=1e-3), names["ioff"]
            assert row.ion == pytest.approx(values[names["ion"]], rel=1e-3), names["ion"]


def test_ion_doubles_with_width(fresh):
    rows, _ = fresh
    values = run_deck(WIDTH_DECK)
    row = one(rows, NFET.model, 1.0, 25)
    for name in ("i(vnarrow)", "i(vwide)", "i(voff)"):
        assert name in values, f"{WIDTH_DECK.name} printed no {name}"
    assert values["i(vnarrow)"] == pytest.approx(row.ion, rel=1e-3)
    assert values["i(voff)"] == pytest.approx(row.ioff, rel=1e-3)
    # Ion of W = 2 um is 3.6 % over twice W = 1 um in these models; a factor of 2 or an Ioff is far outside
    assert values["i(vwide)"] == pytest.approx(2 * row.ion, rel=0.05)


def test_sweeps_cover_every_cell_width():
    rows, _ = table.read_csv(ROOT / table.SWEEPS_CSV)
    keys = {(row.device, row.width, row.temp) for row in rows}
    for path in sorted(ROOT.glob(table.CELL_SCHEMATICS)):
        for line in path.read_text().splitlines():
            match = re.search(r"sky130_fd_pr__(\w)fet\w*\s.*\bw=([\d.]+)", line, re.I)
            if not match:
                continue
            for device in table.DEVICES:
                if device.polarity != match.group(1).lower():
                    continue
                for temp in table.TEMPERATURES:
                    assert (device.model, float(match.group(2)), temp) in keys, \
                        f"{table.SWEEPS_CSV} has no {device.short} at W = {match.group(2)} um, {temp} C ({path.name})"


# VT READER
# The level lies between unequal neighbours, so a linear, a swapped or a next-interval pick reads another Vt
GATE = [0.0, 0.1, 0.2, 0.3]
CURRENT = [1e-9, 1e-8, 1e-6, 1e-5]
LEVEL = 3e-8
EXPECTED = 0.1 + 0.1 * math.log(3) / math.log(100)


def test_threshold_cases_tell_the_picks_apart():
    linear = 0.1 + 0.1 * (LEVEL - 1e-8) / (1e-6 - 1e-8)
    swapped = 0.2 - 0.1 * math.log(3) / math.log(100)
    for wrong in (linear, swapped, 0.2):
        assert abs(wrong - EXPECTED) > 0.01


def test_threshold_on_a_rising_sweep():
    assert table.threshold(GATE, CURRENT, LEVEL, "case") == pytest.approx(EXPECTED, abs=1e-12)


def test_threshold_on_a_falling_sweep():
    assert table.threshold(GATE[::-1], CURRENT[::-1], LEVEL, "case") == pytest.approx(EXPECTED, abs=1e-12)


def test_threshold_of_a_pfet():
    gate = [-volts for volts in GATE]
    current = [-amps for amps in CURRENT]
    assert table.threshold(gate, current, LEVEL, "case") == pytest.approx(EXPECTED, abs=1e-12)
    assert table.threshold(gate[::-1], current[::-1], LEVEL, "case") == pytest.approx(EXPECTED, abs=1e-12)


def test_threshold_at_the_last_point():
    assert table.threshold(GATE, CURRENT, 1e-5, "case") == 0.3
    with pytest.raises(DeviceTableError, match="case: .*never reaches"):
        table.threshold(GATE, CURRENT, 1.0001e-5, "case")


def test_threshold_at_the_first_point():
    assert table.threshold(GATE, CURRENT, 1e-9, "case") == 0.0
    with pytest.raises(DeviceTableError, match="case: .*already at"):
        table.threshold(GATE, CURRENT, 0.9999e-9, "case")


def test_threshold_needs_a_monotonic_gate():
    with pytest.raises(DeviceTableError, match="not monotonic"):
        table.threshold([0.0, 0.2, 0.1, 0.3], CURRENT, LEVEL, "case")
    with pytest.raises(DeviceTableError, match="two or more points"):
        table.threshold(GATE, CURRENT[:3], LEVEL, "case")


# SWEEP FILES
NAMES = ["i(vsingle_x)", "i(vstack_x)"]


def test_sweep_reader_reads_a_whole_sweep():
    columns = table.read_sweep(CASES / "device_sweep_good.txt", NAMES, 4, 0.01)
    assert columns["v-sweep"] == [0.0, 0.01, 0.02, 0.03]
    assert columns["i(vsingle_x)"][1] == 2.75498374e-13
    assert columns["i(vstack_x)"][3] == 4.4e-14


@pytest.mark.parametrize("case, where", [
    ("device_sweep_unparsed.txt", ":3: '2.75498374e-1e' is not a number"),
    ("device_sweep_nan.txt", ":4: i(vsingle_x) is nan"),
    ("device_sweep_short_line.txt", ":5: 2 values, 3 expected"),
    ("device_sweep_few_points.txt", ": 2 sweep points, 4 expected"),
])
def test_sweep_reader_refuses_a_garbled_sweep(case, where):
    with pytest.raises(DeviceTableError) as error:
        table.read_sweep(CASES / case, NAMES, 4, 0.01)
    assert f"{case}{where}" in str(error.value)


def test_sweep_reader_needs_the_file(folder):
    with pytest.raises(DeviceTableError, match=f"{folder / 'sweep.txt'}: the sweep file is missing"):
        table.read_sweep(folder / "sweep.txt", NAMES, 4, 0.01)


def test_sweep_reader_needs_every_column():
    with pytest.raises(DeviceTableError, match=r"device_sweep_good.txt:1: no column i\(vbody_x\)"):
        table.read_sweep(CASES / "device_sweep_good.txt", NAMES + ["i(vbody_x)"], 4, 0.01)


# TOOLS AND RUNS
def fake_kit(folder, monkeypatch):
    models = folder / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* stands in for the kit's models\n")
    monkeypatch.setenv("PDK_ROOT", str(folder))


def fake_ngspice(folder, monkeypatch, script):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}/usr/bin{os.pathsep}/bin")


def simulate_one(folder, timeout=60):
    return table.simulate(folder / "run", [(PFET, 1.0)], temperatures=(25,), timeout=timeout)


def test_simulate_needs_ngspice(folder, monkeypatch):
    fake_kit(folder, monkeypatch)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(DeviceTableError, match="ngspice is not on PATH"):
        simulate_one(folder)


def test_simulate_needs_pdk_root(folder, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceTableError, match="PDK_ROOT is not set"):
        simulate_one(folder)


def test_simulate_needs_the_models(folder, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(folder))
    with pytest.raises(DeviceTableError, match="no model library at"):
        simulate_one(folder)


@pytest.mark.parametrize("script, message", [
    ("echo 'segmentation fault' >&2\nexit 139\n", "ngspice exited with 139: segmentation fault"),
    ("echo 'Error: unknown subckt: xsingle'\necho 'ngspice-45 done'\n", "ngspice: Error: unknown subckt"),
    ("echo 'ngspice-45 done'\n", "the sweep file is missing"),
    ("echo 'all fine'\n", "no 'ngspice-<version> done' line"),
])
def test_a_failed_run_is_an_error(folder, monkeypatch, script, message):
    fake_kit(folder, monkeypatch)
    fake_ngspice(folder, monkeypatch, script)
    with pytest.raises(DeviceTableError, match=re.escape(message)):
        simulate_one(folder)


def test_a_hung_run_is_an_error(folder, monkeypatch):
    fake_kit(folder, monkeypatch)
    fake_ngspice(folder, monkeypatch, "exec sleep 30\n")
    with pytest.raises(DeviceTableError, match="deck.sp: ngspice did not end within 1 s"):
        simulate_one(folder, timeout=1)


def test_command_fails_without_pdk_root(folder):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / "pcell" / "device_table.py"), "--out-dir", str(folder)],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


# CHECK OF THE COMMITTED FILES
def committed_copy(folder):
    for path in (table.SWEEPS_CSV, table.NOTE, table.LESSON_TABLE, table.LESSON_RUN):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    rows, _ = table.read_csv(folder / table.SWEEPS_CSV)
    _, version, _ = table.run_facts(folder / table.NOTE)
    return rows, version


def test_check_passes_on_the_committed_files(folder):
    rows, version = committed_copy(folder)
    assert table.check(folder, rows, version) == []


def test_check_names_a_changed_figure(folder):
    rows, version = committed_copy(folder)
    row = one(rows, PFET.model, 1.0, 25)
    doubled = [dataclasses.replace(other, ioff=2 * other.ioff) if other is row else other for other in rows]
    assert any("pfet_01v8 W = 1 um at 25 C: ioff" in problem for problem in table.check(folder, doubled, version))
    swapped = [dataclasses.replace(other, ioff=other.ion, ion=other.ioff) if other is row else other for other in rows]
    assert len(table.check(folder, swapped, version)) == 2


def test_check_names_a_new_width(folder):
    rows, version = committed_copy(folder)
    extra = rows + [dataclasses.replace(one(rows, PFET.model, 1.0, 25), width=0.65)]
    assert table.check(folder, extra, version) == \
        [f"{folder / table.SWEEPS_CSV}: no row for {PFET.model} W = 0.65 um at 25 C"]


def test_check_names_an_edited_note(folder):
    rows, version = committed_copy(folder)
    note = folder / table.NOTE
    text = note.read_text()
    assert "| 41.1 |" in text
    note.write_text(text.replace("| 41.1 |", "| 14.1 |", 1))
    assert any("the note is not the one" in problem for problem in table.check(folder, rows, version))
    assert any("names ngspice-" in problem for problem in table.check(folder, rows, "0"))


def test_check_needs_the_run_section(folder):
    rows, version = committed_copy(folder)
    note = folder / table.NOTE
    note.write_text(note.read_text().replace("## Run\n", "## Figures\n"))
    with pytest.raises(DeviceTableError, match="the note has no Run section"):
        table.check(folder, rows, version)


@pytest.mark.parametrize("path, message", [
    (table.NOTE, "the note is missing"),
    (table.SWEEPS_CSV, "the sweep table is missing"),
    (table.LESSON_TABLE, "the lesson's figures are missing"),
])
def test_check_needs_its_files(folder, path, message):
    rows, version = committed_copy(folder)
    (folder / path).unlink()
    with pytest.raises(DeviceTableError, match=f"{re.escape(str(folder / path))}: {message}"):
        table.check(folder, rows, version)


@pytest.mark.parametrize("case, message", [
    ("device_sweeps_garbled.csv", ":4: 8 fields, 9 expected"),
    ("device_sweeps_nan.csv", ":4: a field is not finite"),
])
def test_table_reader_refuses_a_garbled_table(case, message):
    with pytest.raises(DeviceTableError) as error:
        table.read_csv(CASES / case)
    assert f"{case}{message}" in str(error.value)


# CELL WIDTHS
def test_a_new_cell_adds_its_widths():
    landed = table.finger_widths(sorted(ROOT.glob(table.CELL_SCHEMATICS)))
    widths = table.finger_widths(sorted(ROOT.glob(table.CELL_SCHEMATICS)) + [CASES / "device_cell.spice"])
    assert widths["p"] == sorted(set(landed["p"]) | {0.65, 1.1})
    assert widths["n"] == sorted(set(landed["n"]) | {0.42})
    plan = table.sweep_plan(widths)
    for device in table.DEVICES:
        assert ((device, 0.65) in plan) == (device.polarity == "p"), device.short
        assert (device, 1.0) in plan


def test_width_reader_refuses_a_garbled_line():
    with pytest.raises(DeviceTableError, match=r"device_cell_garbled.spice:3: w = 0.8a is not a number"):
        table.finger_widths([CASES / "device_cell_garbled.spice"])


def test_width_reader_refuses_a_continued_line():
    # A width on a '+' line would otherwise be lost without a word
    with pytest.raises(DeviceTableError, match=r"device_cell_no_width.spice:3: XP has no w"):
        table.finger_widths([CASES / "device_cell_no_width.spice"])


def test_plan_refuses_widths_that_share_a_name():
    with pytest.raises(DeviceTableError, match="two cell widths of nfet_01v8 round to 420 nm"):
        table.sweep_plan({"n": [0.4201, 0.4202], "p": [0.42]})
