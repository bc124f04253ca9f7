import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from char_support import CASES, ROOT, cell_of_function, fails, grid_of_lists
from char.characterise import (Corner, assemble, grid_corners, measure, model_subset, nominal, old_method_check,
                               ports_of, transients)
from char.errors import CharacterisationError
from char.reference import bounds_of

KIT = CASES / "char_method_kit"
LIBRARY = KIT / "kit.lib.spice"
NETLIST = KIT / "cell.spice"
XOR = ROOT / "build" / "extracted" / "jv_xor2_1.spice"
SS = Corner("ss_100C_1v60", "ss", 1.6, 100.0)


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's model library cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"no model library at {path}")
    return path


def block(path, name):
    """The .subckt block of a file by name, as written."""
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    last = next(index for index in range(first, len(lines)) if lines[index].split()[:1] == [".ends"])
    return "\n".join(lines[first:last + 1])


def words_of(text):
    return [" ".join(line.split()) for line in text.splitlines()]


# MODEL SUBSET
def test_subset_keeps_the_used_subcircuits_and_what_they_use():
    text = model_subset(LIBRARY, "tt", [NETLIST])
    fets = (KIT / "fets.spice").resolve()
    assert block(fets, "sky130_fd_pr__nfet_01v8") in text
    assert block(fets, "sky130_fd_pr__fet_core") in text
    assert "sky130_fd_pr__pfet_01v8" not in text
    assert f"* 2 of the 3 subcircuits of {fets}" in text


def test_subset_keeps_a_comment_between_continuation_lines():
    text = model_subset(LIBRARY, "tt", [NETLIST])
    # The comment sits between '+ l=0.15 w=1' and '+ nf=1', and the block's first '+' line is a bare '+ '
    lines = text.splitlines()
    start = lines.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1")
    assert lines[start:start + 7] == [
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1", "+ ", "+ l=0.15 w=1", "* + deltox = 0.3", "+ nf=1",
        "xcore d g s b sky130_fd_pr__fet_core l={l} w={w}", ".ends sky130_fd_pr__nfet_01v8"]


def test_subset_takes_only_its_own_section():
    text = model_subset(LIBRARY, "tt", [NETLIST])
    lines = words_of(text)
    assert ".param corner_factor=1" in lines
    assert ".param sw_vth_shift=0 sw_tox_shift=0" in lines
    assert "corner_factor=2" not in text
    assert "ss_only_shift" not in text
    assert not any(line.lower().startswith((".lib", ".endl")) for line in lines)


def test_subset_of_an_unused_file_is_its_comment():
    text = model_subset(LIBRARY, "tt", [NETLIST])
    unused = (KIT / "unused.spice").resolve()
    assert f"* 0 of the 2 subcircuits of {unused}" in text
    assert "sky130_fd_pr__res_generic_po" not in text
    assert "sky130_fd_pr__cap_mim_m3_1" not in text


def test_file_with_a_model_is_included_whole():
    text = model_subset(LIBRARY, "tt", [NETLIST])
    models = (KIT / "models.spice").resolve()
    assert models.is_absolute()
    assert f".include \"{models}\"" in text.splitlines()
    # Its subcircuit is read, not copied
    assert "r0 r0 r1 r=1000" not in text


def test_subset_keeps_the_section_order():
    lines = model_subset(LIBRARY, "tt", [NETLIST]).splitlines()
    fets, unused, models = (next(index for index, line in enumerate(lines) if str((KIT / name).resolve()) in line)
                            for name in ("fets.spice", "unused.spice", "models.spice"))
    parameters = lines.index(".param corner_factor=1")
    assert parameters < fets < unused < models


def test_missing_library_fails():
    path = KIT / "nokit.lib.spice"
    fails(lambda: model_subset(path, "tt", [NETLIST]), str(path))


def test_missing_section_fails():
    fails(lambda: model_subset(LIBRARY, "nokit", [NETLIST]), str(LIBRARY), "nokit")


def test_missing_included_file_fails():
    path = KIT / "missing_include.lib.spice"
    fails(lambda: model_subset(path, "tt", [NETLIST]), str(path), "nofile.spice", "does not exist")


def test_undefined_kit_subcircuit_fails():
    fails(lambda: model_subset(LIBRARY, "tt", [KIT / "cell_unknown_device.spice"]),
          str(LIBRARY), "sky130_fd_pr__pfet_01v8_hvt")


def test_section_calling_another_fails():
    path = KIT / "calls_section.lib.spice"
    fails(lambda: model_subset(path, "tt", [NETLIST]), str(path), "calls another section")


def test_subset_keeps_a_subcircuit_with_spaced_parameters():
    text = model_subset(LIBRARY, "tt", [KIT / "cell_spaced.spice"])
    fets = (KIT / "fets.spice").resolve()
    assert block(fets, "sky130_fd_pr__nfet_01v8") in text
    assert block(fets, "sky130_fd_pr__fet_core") in text


def test_whole_file_with_an_indented_subcircuit_defines_it():
    text = model_subset(KIT / "tab_subckt.lib.spice", "tt", [NETLIST])
    assert f".include \"{(KIT / 'tab_models.spice').resolve()}\"" in text.splitlines()


def test_real_kit_subset_keeps_the_diode_of_the_esd_diode():
    text = model_subset(kit_path(), "tt", [CASES / "char_method_esd_cell.spice"])
    names = {line.split()[1] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    assert "sky130_fd_pr__diode_pw2nd_05v5_esd" in names
    assert "sky130_fd_pr__diode_pw2nd_05v5" in names


def supply_currents(folder, name, model_line):
    """The supply current of jv_xor2_1 at its four input states, as ngspice prints it."""
    nodes = {"A": "in_a", "B": "in_b", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "out"}
    ports = ports_of(XOR, "jv_xor2_1")
    lines = ["jv_xor2_1 supply current at its four input states", model_line, f".include \"{XOR}\"",
             ".options gmin=1e-18", ".temp 25", "vsupply vdd 0 1.8", "va in_a 0 0", "vb in_b 0 0",
             "xdut " + " ".join(nodes[port] for port in ports) + " jv_xor2_1",
             ".control", "set num_threads=1", "set numdgt=15"]
    for a in (0, 1.8):
        for b in (0, 1.8):
            lines += [f"alter va dc = {a}", f"alter vb dc = {b}", "op", "let current = -vsupply#branch",
                      "print current", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"{deck}: ngspice exited with {done.returncode}:\n{log[-2000:]}"
    errors = [line for line in log.splitlines() if line.strip().lower().startswith(("error", "fatal"))]
    assert not errors, f"{deck}: {errors[0]}"
    currents = re.findall(r"^current = (\S+)$", done.stdout, re.MULTILINE)
    assert len(currents) == 4, f"{deck}: {len(currents)} currents printed, 4 expected:\n{done.stdout[-2000:]}"
    assert all(math.isfinite(float(value)) and float(value) > 0 for value in currents), currents
    return currents


# About 10 s: the second deck loads the kit's whole library
def test_subset_gives_the_library_s_supply_current(tmp_path):
    kit = kit_path()
    assert XOR.is_file(), f"{XOR}: no such file"
    subset = tmp_path / "models.spice"
    subset.write_text(model_subset(kit, "tt", [XOR]))
    cut = supply_currents(tmp_path, "subset", f".include \"{subset}\"")
    whole = supply_currents(tmp_path, "library", f".lib \"{kit}\" tt")
    assert cut == whole
    # The cut is real: the subset is smaller than the kit's transistor file alone
    assert subset.stat().st_size < (kit.parent / "continuous" / "models_fet.spice").stat().st_size


# MEASURE
VDD = 1.8
# The deck's times of the first entry, rounded to 6 digits in ns as it writes them; the ramp is 0.1 / 0.6 ns
T0, RISE_END, T1, FALL_END, STOP, LAST = 0.1e-9, 0.266667e-9, 1.30333e-9, 1.47e-9, 2.50667e-9, 2.50567e-9
# Output edges: start and length in s
FIRST, SECOND = (0.18e-9, 100e-12), (1.40333e-9, 160e-12)
SUPPLY, CHARGE = -2.5e-5, 1.5e-6
NODES = [k / 16 + (0.012 * math.sin(3 * k) if 0 < k < 16 else 0.0) for k in range(17)]


def smooth(u):
    u = min(max(u, 0.0), 1.0)
    return 3 * u * u - 2 * u * u * u


def inverse(fraction):
    """Where the smooth step reaches a fraction of its height."""
    return 0.5 - math.sin(math.asin(1 - 2 * fraction) / 3)


def run_of(function, key):
    cell = cell_of_function(function)
    runs = {run.key: run for run in transients(cell, grid_of_lists([0.1, 0.2]), [0.001, 0.002])}
    run = runs[key]
    assert [f"{value:.6g}" for value in (run.t0, run.t0 + run.transition / 0.6, run.t1,
                                         run.t1 + run.transition / 0.6, run.stop, run.stop - 0.001)] == \
        ["0.1", "0.266667", "1.30333", "1.47", "2.50667", "2.50567"]
    return run


def input_at(t):
    points = [(0.0, 0.0), (T0, 0.0), (RISE_END, VDD), (T1, VDD), (FALL_END, 0.0), (STOP, 0.0)]
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va + (vb - va) * (t - ta) / (tb - ta)
    raise ValueError(t)


def output_at(t, sense, height=1.0):
    first = smooth((t - FIRST[0]) / FIRST[1])
    second = smooth((t - SECOND[0]) / SECOND[1])
    pulse = first - second
    if sense == "negative":
        pulse = 1.0 - pulse
    elif sense == "hidden":
        pulse = 0.0
    return VDD * height * pulse


def write_wave(path, run, sense, height=1.0, until=STOP):
    times = {0.0, T0, RISE_END, 0.7e-9, 1.0e-9, T1, FALL_END, 2.0e-9, LAST, STOP}
    times |= {start + node * length for start, length in (FIRST, SECOND) for node in NODES}
    pin = run.pin.lower()
    lines = [f" time v(out) v(in_{pin}) i(vsupply) i(v{pin})"]
    for t in sorted(time for time in times if time <= until):
        lines.append(" " + " ".join(f"{value:.17e}" for value in (t, output_at(t, sense, height), input_at(t),
                                                                   SUPPLY, CHARGE)))
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_figures():
    middle = inverse(0.5)
    delay1 = FIRST[0] + middle * FIRST[1] - (T0 + RISE_END) / 2
    delay2 = SECOND[0] + middle * SECOND[1] - (T1 + FALL_END) / 2
    spread = inverse(0.8) - inverse(0.2)
    return [delay1, spread * FIRST[1], delay2, spread * SECOND[1]]


def integrals():
    return [SUPPLY * (T1 - T0), SUPPLY * (STOP - T1), CHARGE * (T1 - T0), CHARGE * (STOP - T1)]


def check_values(found, timing, settled):
    assert len(found) == len(timing) + 6
    for value, want in zip(found, timing):
        assert abs(value - want) < 1e-15, (value, want)
    for value, want in zip(found[len(timing):], integrals()):
        assert value == pytest.approx(want, rel=1e-12, abs=0)
    assert found[-2:] == pytest.approx(settled, rel=0, abs=1e-12)


def test_measure_positive_run(tmp_path):
    run = run_of("A ^ B", "A.nB.0.0")
    assert run.sense == "positive"
    found = measure(run, write_wave(tmp_path / "A.nB.0.0.txt", run, "positive"), VDD)
    check_values(found, hand_figures(), [VDD, 0.0])


def test_measure_negative_run_swaps_the_edges(tmp_path):
    run = run_of("A ^ B", "A.B.0.0")
    assert run.sense == "negative"
    found = measure(run, write_wave(tmp_path / "A.B.0.0.txt", run, "negative"), VDD)
    check_values(found, hand_figures(), [0.0, VDD])


def test_measure_hidden_run(tmp_path):
    run = run_of("A & B", "A.nB.0.0")
    assert run.sense == "hidden"
    found = measure(run, write_wave(tmp_path / "A.nB.0.0.txt", run, "hidden"), VDD)
    check_values(found, [], [0.0, 0.0])


def test_measure_uses_the_deck_s_rounded_windows(tmp_path):
    run = run_of("A ^ B", "A.nB.0.0")
    found = measure(run, write_wave(tmp_path / "A.nB.0.0.txt", run, "positive"), VDD)
    # Unrounded, the first window is 1.2033333 ns, 2.8 parts per million longer than the deck's
    unrounded = SUPPLY * (run.t1 - run.t0) * 1e-9
    assert abs(found[4] - unrounded) > 1e-6 * abs(unrounded)


def test_measure_missing_file_fails(tmp_path):
    run = run_of("A ^ B", "A.nB.0.0")
    path = tmp_path / "A.nB.0.0.txt"
    fails(lambda: measure(run, path, VDD), str(path), "no such file")


def test_measure_short_file_fails(tmp_path):
    run = run_of("A ^ B", "A.nB.0.0")
    path = write_wave(tmp_path / "A.nB.0.0.txt", run, "positive", until=2.0e-9)
    fails(lambda: measure(run, path, VDD), str(path), "ends at")


def test_measure_output_short_of_half_fails(tmp_path):
    run = run_of("A ^ B", "A.nB.0.0")
    path = write_wave(tmp_path / "A.nB.0.0.txt", run, "positive", height=0.4)
    fails(lambda: measure(run, path, VDD), str(path), "A.nB.0.0", "no rise crossing")


# OLD METHOD CHECK
def committed_bounds():
    table = tomllib.loads((ROOT / "char" / "cells.toml").read_text())["reference"]
    settings = {name: value for name, value in table.items() if name not in ("step_ps", "corner")}
    return bounds_of(settings, "char/cells.toml: [reference]")


class Case:
    """Records of both methods for a cell on a 3 x 3 grid at the slow corner, the same unless changed."""

    def __init__(self, function="A ^ B"):
        self.cell = cell_of_function(function)
        self.grid = grid_of_lists([0.05, 0.1, 0.2], load_count=3)
        self.loads = [0.001, 0.005, 0.02]
        self.runs = transients(self.cell, self.grid, self.loads)
        corners = grid_corners(self.grid)
        self.twins = [run for run in self.runs if nominal(run, self.grid) or run.index in corners]
        self.records = {f"leak.{index}": [(2 + index) * 1e-12] for index in range(4)}
        for run in self.runs:
            i, j = run.index
            settled = [self.cell.function({**run.side, run.pin: level}) * SS.vdd for level in (1, 0)]
            energy = [-(8 + i + 2 * j) * 1e-15, -(9 + i + 2 * j) * 1e-15, -3.3e-15 - 1e-16 * i, 3.3e-15 + 1e-16 * i]
            timing = [100e-12, (30 + 10 * i + 20 * j) * 1e-12, (120 + 10 * i + 5 * j) * 1e-12,
                      (25 + 8 * i + 15 * j) * 1e-12]
            self.records[run.key] = (timing if run.sense != "hidden" else []) + energy + settled
            if run in self.twins:
                self.records[f"old.{run.key}"] = list(self.records[run.key])

    def key(self, pin, sense, index):
        return next(run.key for run in self.runs if (run.pin, run.sense, run.index) == (pin, sense, index))

    def check(self, folder):
        charges = {run.key: tuple(self.records[f"old.{run.key}"][-4:-2])
                   for run in self.twins if nominal(run, self.grid)}
        return old_method_check(self.cell, SS, self.grid, self.loads, self.twins, self.records, charges,
                                committed_bounds(), folder)


@pytest.mark.parametrize("function, count", [("A ^ B", 104), ("A & B", 64)])
def test_equal_records_pass(tmp_path, function, count):
    comparison = Case(function).check(tmp_path)
    assert comparison.misses == []
    assert comparison.count == count
    lines = (tmp_path / "old_method.txt").read_text().splitlines()
    assert lines[-1] == "misses: 0"
    assert lines[0].startswith("delay: largest 0 %")


def test_delay_off_at_a_grid_corner_fails(tmp_path):
    case = Case()
    bounds = committed_bounds()
    # 0.6 % and 0.6 ps of the 100 ps delay: past both bounds
    assert bounds.delay_pct < 0.6 and bounds.delay_ps < 0.6
    case.records[case.key("A", "positive", (0, 0))][0] += 0.6e-12
    report = tmp_path / "old_method.txt"
    fails(lambda: case.check(tmp_path), "jv_test_1 at ss_100C_1v60", "misses the bounds of the old method at 1 of ",
          str(report))
    lines = report.read_text().splitlines()
    assert "misses: 1" in lines
    assert lines[-1].startswith("  delay A positive rise [0][0]: 100.6 against 100 ps, 0.6 %, 0.6 ps")


@pytest.mark.parametrize("index", [(0, 1), (1, 1), (1, 2)])
def test_delay_off_away_from_the_grid_corners_passes(tmp_path, index):
    case = Case()
    case.records[case.key("A", "positive", index)][0] += 0.6e-12
    comparison = case.check(tmp_path)
    assert comparison.misses == []
    assert comparison.count == 104


def test_missing_twin_fails(tmp_path):
    case = Case()
    key = case.key("B", "negative", (2, 2))
    del case.records[f"old.{key}"]
    fails(lambda: case.check(tmp_path), f"no record of {key} by the old method")
    assert not (tmp_path / "old_method.txt").exists()


# THE PRODUCT RUN
LOOSE_STEP = ROOT / "tests" / "faults" / "char_loose_step.patch"
COMMAND = ["--cells", "jv_xor2_1", "--corners", "ss_100C_1v60"]


def char_run(library, out):
    return subprocess.run([sys.executable, "-m", "char", "--library", str(library), *COMMAND, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


# About 15 s of ngspice: the loose step stops the run early
@pytest.fixture(scope="module")
def loose_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loose_step")
    library = folder / "cells.toml"
    shutil.copyfile(ROOT / "char" / "cells.toml", library)
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH: the planted bug char_loose_step.patch cannot be applied")
    done = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch", str(library), str(LOOSE_STEP)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{LOOSE_STEP} does not apply to char/cells.toml:\n{done.stdout}{done.stderr}")
    settings = tomllib.loads(library.read_text())["grid"]
    step = (settings["reltol"], settings["chgtol"], settings["trtol"], settings["max_step_ps"])
    if step != (1e-3, 1e-14, 7, 1000):
        pytest.fail(f"{library}: the patched step control is {step}, not ngspice's defaults with a 1 ns ceiling")
    return char_run(library, folder / "out")


def test_loose_step_fails_the_run(loose_run):
    assert loose_run.returncode == 1, loose_run.stdout + loose_run.stderr


def test_loose_step_misses_the_old_method(loose_run):
    assert loose_run.returncode == 1, loose_run.stdout + loose_run.stderr
    assert "misses the bounds of the old method" in loose_run.stderr, loose_run.stderr


# About 25 s of ngspice: 196 transients and 20 twins by the old method
def test_unpatched_copy_passes(tmp_path):
    library = tmp_path / "cells.toml"
    shutil.copyfile(ROOT / "char" / "cells.toml", library)
    done = char_run(library, tmp_path / "out")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "out" / "char" / "ss_100C_1v60" / "jv_xor2_1" / "old_method.txt").read_text() \
        .splitlines()[-1] == "misses: 0"
    assert "beside the old method, 104 entries of the grid corners" in done.stdout


def test_subcircuit_of_a_nested_include_is_defined():
    text = model_subset(KIT / "nested.lib.spice", "tt", [KIT / "cell_nested.spice"])
    assert f".include \"{(KIT / 'nested_outer.spice').resolve()}\"" in text.splitlines()
