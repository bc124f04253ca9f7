import os
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from char_support import ROOT, fails
from char.characterise import read_toml
from compare.gates import count_gates, main

DIFF = (65, 20)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
HVI = (75, 20)
# One gate of W = 0.42 um and L = 0.15 um, with room for a second finger
ACTIVE = db.Box(0, 0, 1000, 420)
FINGER = db.Box(400, -130, 550, 550)
IMPLANT = db.Box(-200, -200, 1200, 700)
NO_CELL = "jv_xnor9_1"


def platform_gds():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; these tests read the sky130hs platform")
    path = Path(home) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; these tests read the sky130hs platform")
    return path


def gds_of(cell):
    if cell.startswith("sky130_fd_sc_hs__"):
        return platform_gds()
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make builds it")
    return path


def drawn(tmp_path, shapes, name="jv_gate_1"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def nfet(tmp_path):
    return drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER], NSDM: [IMPLANT]})


# COMMITTED TABLE
@pytest.mark.parametrize("cell", ["sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__xnor2_1", "sky130_fd_sc_hs__xor2_2",
                                  "jv_xor2_1"])
def test_gates_match_the_devices_of_the_library(cell):
    entries = read_toml(ROOT / "char" / "cells.toml")["cell"]
    assert cell in entries and "devices" in entries[cell], f"char/cells.toml has no devices of {cell}"
    assert count_gates(gds_of(cell), cell) == Counter(entries[cell]["devices"])


def test_hs_cell_without_lvtn_holds_only_nfet_01v8(tmp_path):
    layout = db.Layout()
    layout.read(str(platform_gds()))
    cell = layout.cell("sky130_fd_sc_hs__xor2_1")
    index = layout.find_layer(*LVTN)
    assert index is not None and not cell.shapes(index).is_empty(), "hs xor2_1 has no lvtn"
    cell.shapes(index).clear()
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    path = tmp_path / "no_lvtn.gds"
    layout.write(str(path), options)
    assert count_gates(path, "sky130_fd_sc_hs__xor2_1") == Counter({"nfet_01v8": 5, "pfet_01v8": 5})


# INPUTS
def test_missing_gds_fails(tmp_path):
    fails(lambda: count_gates(tmp_path / "none.gds", "jv_xor2_1"), str(tmp_path / "none.gds"), "no such GDS")


def test_missing_cell_fails(tmp_path):
    path = nfet(tmp_path)
    fails(lambda: count_gates(path, NO_CELL), str(path), f"has no cell {NO_CELL}")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS\n")
    fails(lambda: count_gates(path, "jv_gate_1"), str(path))


# FLAVOURS
@pytest.mark.parametrize("layers, model", [
    ([NSDM], "nfet_01v8"),
    ([NSDM, LVTN], "nfet_01v8_lvt"),
    ([PSDM], "pfet_01v8"),
    ([PSDM, LVTN], "pfet_01v8_lvt"),
    ([PSDM, HVTP], "pfet_01v8_hvt"),
], ids=["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"])
def test_flavour_of_a_gate(tmp_path, layers, model):
    path = drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER], **{layer: [IMPLANT] for layer in layers}})
    assert count_gates(path, "jv_gate_1") == Counter({model: 1})


@pytest.mark.parametrize("layers, word", [([NSDM, PSDM], "both"), ([], "neither")], ids=["both", "neither"])
def test_gate_in_both_or_neither_implant_fails(tmp_path, layers, word):
    path = drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER], **{layer: [IMPLANT] for layer in layers}})
    fails(lambda: count_gates(path, "jv_gate_1"), "jv_gate_1: the gate at 475,210 (dbu)",
          f"lies in {word} of nsdm and psdm")


def test_implant_that_only_abuts_the_gate_is_not_over_it(tmp_path):
    path = drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER], NSDM: [db.Box(-200, -200, 400, 700)],
                            PSDM: [db.Box(550, -200, 1200, 700)]})
    fails(lambda: count_gates(path, "jv_gate_1"), "lies in neither of nsdm and psdm")


def test_thick_oxide_fails(tmp_path):
    path = drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER], NSDM: [IMPLANT], HVI: [IMPLANT]})
    fails(lambda: count_gates(path, "jv_gate_1"), "the gate at 475,210 (dbu) is thick oxide")


# GATE PIECES
@pytest.mark.parametrize("second, gates", [
    (db.Box(550, -130, 700, 550), 1),
    (db.Box(551, -130, 701, 550), 2),
], ids=["abutting", "1 nm apart"])
def test_each_piece_of_poly_over_diff_is_one_gate(tmp_path, second, gates):
    path = drawn(tmp_path, {DIFF: [ACTIVE], POLY: [FINGER, second], NSDM: [IMPLANT]})
    assert count_gates(path, "jv_gate_1") == Counter({"nfet_01v8": gates})


def test_gates_of_placed_cells_count(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, part = layout.create_cell("jv_gate_2"), layout.create_cell("jv_gate_2_part")
    for layer, box in ((DIFF, ACTIVE), (POLY, FINGER)):
        part.shapes(layout.layer(*layer)).insert(box)
    top.shapes(layout.layer(*PSDM)).insert(db.Box(-200, -200, 1200, 2700))
    for y in (0, 2000):
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Vector(0, y))))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert count_gates(path, "jv_gate_2") == Counter({"pfet_01v8": 2})


# COMMAND
def test_command_prints_the_counts(tmp_path, capsys):
    path = nfet(tmp_path)
    assert main([str(path), "jv_gate_1"]) == 0
    assert capsys.readouterr().out == "jv_gate_1: nfet_01v8 = 1\n"


def test_command_with_a_missing_cell_fails(tmp_path, capsys):
    path = nfet(tmp_path)
    assert main([str(path), "jv_gate_1", NO_CELL]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"compare.gates: {path} has no cell {NO_CELL}\n"
