import os
import re
import subprocess

import pytest

from generator import ROOT
from rows_support import CASES, RESULTS, load

ODB = RESULTS / "6_final.odb"


check = load("rows_check", ROOT / "block" / "rows" / "check.py")
Inst, Row, Unreadable = check.Inst, check.Row, check.Unreadable

UNIT = 1000
HEIGHT = 3330
TAP_WIDTH = 480
XOR_WIDTH = 4320
CELLS = ["jv_xor2_1", "jv_tap_1"]


def row(index, orient):
    return Row(f"ROW_{index}", index * HEIGHT, HEIGHT, orient)


def inst(name, master, x, index, width):
    return Inst(name, master, x, index * HEIGHT, width, HEIGHT, "R0")


def tap(name, x, index=0):
    return inst(name, "jv_tap_1", x, index, TAP_WIDTH)


def xor(name, x, index=0):
    return inst(name, "jv_xor2_1", x, index, XOR_WIDTH)


def judged(insts, rows=(row(0, "R0"),)):
    return check.judge(UNIT, list(rows), insts, CELLS)


def named(faults, *words):
    return [f for f in faults if all(w in f for w in words)]


# PARSE_INVENTORY
GOOD = """\
OpenROAD 26Q2
Features included (+) or not (-): +GPU +GUI +Python
This program is licensed under the BSD-3 license. See the LICENSE file for details.
[INFO ODB-0227] LEF file: sky130_fd_sc_hs.tlef, created 13 layers
jv_unit 1000
jv_row ROW_0 3330 3330 R0
jv_row ROW_1 6660 3330 MX
jv_inst TAP_0 jv_tap_1 0 3330 480 3330 R0
jv_inst par_l0_0 jv_xor2_1 480 6660 4320 3330 MX
jv_inst FILLER_0 sky130_fd_sc_hs__fill_8 4800 3330 3840 3330 R0
jv_end 2 3
"""


def test_inventory_parses_past_the_banner():
    unit, rows, insts = check.parse_inventory(GOOD)
    assert unit == 1000
    assert rows == [Row("ROW_0", 3330, 3330, "R0"), Row("ROW_1", 6660, 3330, "MX")]
    assert insts == [Inst("TAP_0", "jv_tap_1", 0, 3330, 480, 3330, "R0"),
                     Inst("par_l0_0", "jv_xor2_1", 480, 6660, 4320, 3330, "MX"),
                     Inst("FILLER_0", "sky130_fd_sc_hs__fill_8", 4800, 3330, 3840, 3330, "R0")]


@pytest.mark.parametrize("old, new, words", [
    ("jv_unit 1000\n", "", "cannot parse 'jv_row ROW_0"),
    ("jv_end 2 3\n", "", "cut short"),
    ("jv_end 2 3", "jv_end 3 3", "counts 3 rows"),
    ("jv_end 2 3", "jv_end 2 4", "4 instances"),
    ("jv_end 2 3\n", "jv_end 2 3\njv_row ROW_2 9990 3330 R0\n", "after the end line"),
    ("0 3330 480", "0 3330 48O", "cannot parse 'jv_inst TAP_0"),
    ("6660 3330 MX", "6660 3330 R180", "cannot parse 'jv_row ROW_1"),
    ("4800 3330 3840", "4800 3330 0", "cannot parse 'jv_inst FILLER_0"),
], ids=["no_unit", "no_end", "end_rows", "end_insts", "after_end", "garbled_number", "orient", "zero_width"])
def test_broken_inventory_is_unreadable(old, new, words):
    assert old in GOOD
    with pytest.raises(Unreadable, match=re.escape(words)):
        check.parse_inventory(GOOD.replace(old, new))


def test_inventory_of_banner_alone_has_no_unit():
    with pytest.raises(Unreadable, match="no unit line"):
        check.parse_inventory("OpenROAD 26Q2\njv_end 0 0\n")


# JUDGE: MASTERS
def test_foreign_master_is_named():
    faults = judged([tap("tap", 0), xor("x", 480), inst("u_inv", "sky130_fd_sc_hs__inv_1", 4800, 0, 1440)])
    assert faults and named(faults, "sky130_fd_sc_hs__inv_1", "u_inv") == faults


def test_kit_tap_is_named():
    faults = judged([tap("tap", 0), xor("x", 480), inst("kit", check.KIT_TAP, 4800, 0, TAP_WIDTH)])
    assert named(faults, "platform's tap", check.KIT_TAP)


def test_block_without_jv_tap_fails():
    faults = judged([xor("x", 0)])
    assert named(faults, "no jv_tap_1: the block holds no jv tap")


# JUDGE: TAP REACH
def test_cell_at_exactly_fifteen_um_passes():
    assert judged([tap("tap", 0), xor("x", TAP_WIDTH + 15000 - XOR_WIDTH)]) == []


def test_cell_one_nm_past_fifteen_um_fails():
    faults = judged([tap("tap", 0), xor("x", TAP_WIDTH + 15001 - XOR_WIDTH)])
    assert faults and named(faults, "x (jv_xor2_1)", "15.001 um") == faults


@pytest.mark.parametrize("order", [1, -1], ids=["far_first", "near_first"])
def test_nearer_of_two_taps_counts(order):
    far, near = tap("far", 0), tap("near", 30000)
    cell = xor("x", 20000)
    assert judged([far, cell]) != [], "the far tap alone should be out of reach"
    assert judged([far, near][::order] + [cell]) == []


# JUDGE: WELLS
# The cell sits in row 1; nwell and pwell name the row that shares each of its wells
WELLS = {"R0": {"rows": ["MX", "R0", "MX"], "nwell": 2, "pwell": 0},
         "MX": {"rows": ["R0", "MX", "R0"], "nwell": 0, "pwell": 2}}


def well_case(orient, tapped, orients=None):
    rows = [row(i, o) for i, o in enumerate(orients or WELLS[orient]["rows"])]
    taps = [tap(f"tap_{index}", 0, index) for index in tapped]
    return judged(taps + [xor("x", 480, 1)], rows)


@pytest.mark.parametrize("orient", ["R0", "MX"])
@pytest.mark.parametrize("well", ["nwell", "pwell"])
def test_tap_sharing_one_well_leaves_the_other_untapped(orient, well):
    faults = well_case(orient, [WELLS[orient][well]])
    assert faults and named(faults, "x (jv_xor2_1): a well of its row", "has no jv_tap_1") == faults


@pytest.mark.parametrize("orient", ["R0", "MX"])
def test_taps_sharing_each_well_pass(orient):
    assert well_case(orient, [WELLS[orient]["nwell"], WELLS[orient]["pwell"]]) == []


def test_neighbour_of_same_orientation_shares_no_well():
    faults = well_case("R0", [0, 2], orients=["MX", "R0", "R0"])
    assert named(faults, "x (jv_xor2_1): a well of its row")


def test_cell_in_no_row_fails():
    faults = judged([tap("tap", 0), xor("x", 480, 5)])
    assert named(faults, "x (jv_xor2_1)", "in no row")


@pytest.mark.parametrize("fill", check.FILL)
def test_fill_is_not_judged(fill):
    assert judged([tap("tap", 0), inst("filler", fill, 100000, 5, 480)]) == []


def test_tap_is_not_judged():
    assert judged([tap("tap", 0), tap("stray", 100000, 5)]) == []


# TAP_REACH
def test_reach_finds_the_middle_of_a_gap():
    assert check.tap_reach((200, 900), [(1000, 1100), (0, 100)]) == 450


def test_reach_of_a_cell_over_a_tap_is_from_its_far_end():
    assert check.tap_reach((0, 1000), [(900, 950)]) == 900


def test_reach_past_a_nested_tap():
    assert check.tap_reach((0, 210), [(0, 100), (10, 20), (200, 210)]) == 50


# ROUTED BLOCK
def edited(tmp_path, edit):
    out = tmp_path / f"{edit}.odb"
    env = dict(os.environ, JV_ODB=str(ODB), JV_OUT=str(out), JV_EDIT=edit)
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CASES / "rows_edit.tcl")],
                         capture_output=True, text=True, env=env, timeout=300)
    assert run.returncode == 0 and out.is_file(), f"{edit}: {run.stdout}{run.stderr}"
    return out


def test_routed_block_passes(capsys):
    assert ODB.is_file(), f"{ODB} is not built; run make block first"
    assert check.main([str(ODB)]) == 0, capsys.readouterr().out


def test_routed_block_prints_master_counts(capsys):
    check.main([str(ODB)])
    out = capsys.readouterr().out
    assert re.search(r"^jv_xor2_1 +31$", out, re.M), out
    for master in ["jv_tap_1", "sky130_fd_sc_hs__fill_1"]:
        assert re.search(rf"^{master} +[1-9]\d*$", out, re.M), out


@pytest.mark.parametrize("edit, words", [
    ("add_inverter", "foreign master sky130_fd_sc_hs__inv_1: 1 instance(s), first foreign_inverter"),
    ("swap_tap", "the platform's tap sky130_fd_sc_hs__tapvpwrvgnd_1 is placed"),
    ("join_tap", "the platform's tap sky130_fd_sc_hs__tapvpwrvgnd_1 is placed"),
    ("drop_taps", "no jv_tap_1: the block holds no jv tap"),
])
def test_edited_block_fails(tmp_path, capsys, edit, words):
    odb = edited(tmp_path, edit)
    assert check.main([str(odb)]) == 1
    assert f"FAIL {words}" in capsys.readouterr().out


def test_block_with_other_def_units_passes(tmp_path, capsys):
    odb = edited(tmp_path, "def_units")
    assert check.main([str(odb)]) == 0, capsys.readouterr().out


def test_missing_database_cannot_be_judged(tmp_path, capsys):
    assert check.main([str(tmp_path / "6_final.odb")]) == 2
    assert "no such database" in capsys.readouterr().err


def test_garbled_database_cannot_be_judged(tmp_path, capsys):
    odb = tmp_path / "6_final.odb"
    odb.write_text("jv_unit 1000\nnot a database\n")
    assert check.main([str(odb)]) == 2
    assert "OpenROAD exited" in capsys.readouterr().err


@pytest.mark.parametrize("config", ["none.toml", "rows_garbled.toml"])
def test_broken_config_cannot_be_judged(capsys, config):
    assert check.main([str(ODB), "--config", str(CASES / config)]) == 2
    assert config in capsys.readouterr().err


def test_config_with_library_not_a_table_cannot_be_judged():
    assert check.main([str(ODB), "--config", str(CASES / "rows_library_not_table.toml")]) == 2


def test_openroad_off_path_is_unreadable():
    with pytest.raises(Unreadable, match="openroad-absent: not found on PATH"):
        check.read_inventory(ODB, openroad="openroad-absent")
