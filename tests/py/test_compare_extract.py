import os
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from char_support import CASES, ROOT, fails
from char.characterise import read_toml
from compare.extract import (SCRIPT, Netlist, check_bodies, check_devices, extract, flat_gds, lef_ports, port_order,
                             rewrite, run_magic, same_devices)

HS_CELL = "sky130_fd_sc_hs__xor2_1"
HS_PORTS = ["A", "B", "X", "VGND", "VNB", "VPB", "VPWR"]
HS_DEVICES = {"nfet_01v8_lvt": 5, "pfet_01v8": 5}
INVERTER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
# No such cell anywhere
NO_CELL = "jv_xnor9_1"
LVTN = (125, 44)
PWELL_LABEL = (64, 59)
MET1 = (68, 20)


def platform(relative):
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; these tests read the sky130hs platform")
    path = Path(home) / "platforms" / "sky130hs" / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing; these tests read the sky130hs platform")
    return path


def built(relative):
    path = ROOT / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing; make builds it")
    return path


def subckt(ports, *lines, name="flat"):
    return "\n".join(["* NGSPICE file created from flat.ext - technology: sky130A", "",
                      f".subckt {name} {' '.join(ports)}", *lines, ".ends"]) + "\n"


def inverter(*extra, ports=INVERTER_PORTS, body=("VNB", "VPB")):
    return subckt(ports,
                  f"X0 Y A VGND {body[0]} {NFET} ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15",
                  f"X1 Y A VPWR {body[1]} {PFET} ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15",
                  *extra, name="jv_inv_1")


# LEF
def test_lef_ports_keep_the_macro_order():
    assert lef_ports(CASES / "extract_ports.lef", "jv_one_1") == ["Y", "A", "VPWR", "VGND"]


def test_lef_ports_of_the_platform_macro():
    assert lef_ports(platform("lef/sky130_fd_sc_hs_merged.lef"), HS_CELL) == HS_PORTS


def test_lef_missing_file_fails(tmp_path):
    fails(lambda: lef_ports(tmp_path / "none.lef", "jv_one_1"), str(tmp_path / "none.lef"), "no such LEF")


@pytest.mark.parametrize("cell", [NO_CELL, "jv_one"])
def test_lef_missing_macro_fails(cell):
    path = CASES / "extract_ports.lef"
    fails(lambda: lef_ports(path, cell), str(path), f"no MACRO {cell}")


def test_lef_macro_without_pin_fails():
    path = CASES / "extract_ports.lef"
    fails(lambda: lef_ports(path, "jv_bare_1"), str(path), "MACRO jv_bare_1 has no PIN")


def test_lef_macro_without_end_fails():
    path = CASES / "extract_unterminated.lef"
    fails(lambda: lef_ports(path, "jv_open_1"), str(path), "jv_open_1")


# NETLIST
def test_netlist_reads_continuations():
    path = CASES / "extract_continued.spice"
    netlist = Netlist(path.read_text(), str(path))
    assert (netlist.name, netlist.ports) == ("flat", ["A", "VGND", "VNB", "VPB"])
    assert [(name, nodes, model) for name, nodes, model, _ in netlist.devices] == [
        ("X0", ["Y", "A", "VGND", "VNB"], NFET), ("X1", ["Y", "A", "VPWR", "VPB"], PFET)]
    assert netlist.devices[0][3] == {"ad": "0.1092", "pd": "1.36", "as": "0.1092", "ps": "1.36", "w": "0.42",
                                     "l": "0.15"}
    assert netlist.counts() == Counter({"nfet_01v8": 1, "pfet_01v8": 1})


@pytest.mark.parametrize("text, words", [
    (inverter("M2 Y A VGND VNB nfet w=0.42 l=0.15"), ["unparsed line 'M2 Y A VGND VNB nfet w=0.42 l=0.15'"]),
    (inverter(".option scale=1e-6"), ["unparsed line '.option scale=1e-6'"]),
    (inverter(f"X2 Y A VGND {NFET} w=0.42 l=0.15"), ["X2 is not a four-terminal device"]),
    (inverter(f"X2 Y A VGND VNB VNB {NFET} w=0.42 l=0.15"), ["X2 is not a four-terminal device"]),
    (inverter("R0 Y Y__t0"), ["unparsed resistor 'R0 Y Y__t0'"]),
    (inverter("C0 Y A VGND 0.1f"), ["unparsed capacitor 'C0 Y A VGND 0.1f'"]),
    (f"X0 Y A VGND VNB {NFET} w=0.42 l=0.15\n" + inverter(), ["stands outside the .subckt", "X0 Y A VGND VNB"]),
    (inverter() + inverter(), ["more than one .subckt"]),
    (".subckt\n.ends\n", ["a .subckt with no name"]),
    ("* NGSPICE file created from flat.ext - technology: sky130A\n", ["no .subckt"]),
    ("", ["no .subckt"]),
], ids=["M device", "option", "three terminals", "five terminals", "resistor without value", "capacitor of three",
        "device before .subckt", "two .subckt", ".subckt without name", "comment only", "empty"])
def test_netlist_refuses(text, words):
    fails(lambda: Netlist(text, "cell.spice"), "cell.spice", *words)


def test_netlist_without_ends_fails():
    path = CASES / "extract_truncated.spice"
    fails(lambda: Netlist(path.read_text(), str(path)), str(path), ".ends")


def test_nets_name_a_port_whichever_side_the_resistor_writes_it():
    for first, second in (("R0 VNB__t0 VNB__n0 10", "R1 VNB__n0 VNB 5"),
                          ("R0 VNB__n0 VNB__t0 10", "R1 VNB VNB__n0 5"),
                          ("R1 VNB VNB__n0 5", "R0 VNB__t0 VNB__n0 10")):
        net = Netlist(inverter(first, second), "cell.spice").nets()
        assert [net(node) for node in ("VNB__t0", "VNB__n0", "VNB", "a_1_2")] == ["VNB", "VNB", "VNB", "a_1_2"]


# DEVICE COUNT
def test_devices_of_the_cell_pass():
    check_devices(Netlist(inverter(), "cell.spice"), {"nfet_01v8": 1, "pfet_01v8": 1})


@pytest.mark.parametrize("devices", [{"nfet_01v8": 2, "pfet_01v8": 1}, {"pfet_01v8": 1}],
                         ids=["one fewer", "one more"])
def test_device_count_off_by_one_fails(devices):
    fails(lambda: check_devices(Netlist(inverter(), "cell.spice"), devices), "cell.spice",
          "Magic extracted 2 (1 nfet_01v8, 1 pfet_01v8) devices", "of the cell")


def test_swapped_flavour_fails_in_both_orders():
    fails(lambda: check_devices(Netlist(inverter(), "cell.spice"), {"nfet_01v8_lvt": 1, "pfet_01v8": 1}),
          "1 nfet_01v8, 1 pfet_01v8) devices", "not the 2 (1 nfet_01v8_lvt, 1 pfet_01v8)")
    lvt = inverter().replace(NFET, NFET + "_lvt")
    fails(lambda: check_devices(Netlist(lvt, "cell.spice"), {"nfet_01v8": 1, "pfet_01v8": 1}),
          "1 nfet_01v8_lvt, 1 pfet_01v8) devices", "not the 2 (1 nfet_01v8, 1 pfet_01v8)")


def test_no_device_fails():
    empty = subckt(INVERTER_PORTS, "C0 Y A 0.1f", name="jv_inv_1")
    fails(lambda: check_devices(Netlist(empty, "cell.spice"), {"nfet_01v8": 1, "pfet_01v8": 1}),
          "cell.spice", "no device", "jv_inv_1")


# BODIES
def test_body_through_two_resistors_passes():
    for resistors in (("R0 VNB__t0 VNB__n0 10", "R1 VNB__n0 VNB 5"), ("R1 VNB VNB__n0 5", "R0 VNB__n0 VNB__t0 10")):
        check_bodies(Netlist(inverter(*resistors, body=("VNB__t0", "VPB")), "cell.spice"))


def test_body_on_a_net_without_port_fails():
    netlist = Netlist(inverter("R0 VNB__t0 VNB__n0 10", body=("VNB__t0", "VPB")), "cell.spice")
    fails(lambda: check_bodies(netlist), "cell.spice", f"the body of X0 ({NFET})", "not on VNB")


def test_body_on_the_other_well_fails_in_both_orders():
    fails(lambda: check_bodies(Netlist(inverter(body=("VNB", "VNB")), "cell.spice")),
          f"the body of X1 ({PFET}) is on VNB, not on VPB")
    fails(lambda: check_bodies(Netlist(inverter(body=("VPB", "VPB")), "cell.spice")),
          f"the body of X0 ({NFET}) is on VPB, not on VNB")


@pytest.mark.parametrize("port", ["VNB", "VPB"])
def test_missing_body_port_fails(port):
    ports = [name for name in INVERTER_PORTS if name != port]
    fails(lambda: check_bodies(Netlist(inverter(ports=ports), "cell.spice")), "cell.spice", f"no body port {port}")


def test_device_neither_nfet_nor_pfet_fails():
    esd = "sky130_fd_pr__esd_nfet_g5v0d10v5"
    netlist = Netlist(inverter(f"X2 A VGND VGND VNB {esd} w=5.4 l=0.6"), "cell.spice")
    fails(lambda: check_bodies(netlist), "cell.spice", f"X2 is a {esd}, neither an nfet nor a pfet")


# REWRITE
MAGIC_INVERTER = subckt(["VNB", "VPB"],
                        f"X0 Y A a_1_2# VNB {NFET} ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15",
                        f"X1 Y.t0 A VPWR VPB {PFET} w=0.84 l=0.15",
                        "X2 a_1_2# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                        "C0 a_1_2# Y 0.0712f",
                        "C1 Y VNB 0.1f $ **FLOATING",
                        "R0 Y Y.t0 12.5")


def test_rewrite_orders_ports_as_the_lef_and_renames_nodes():
    text = rewrite(MAGIC_INVERTER, "jv_inv_1", INVERTER_PORTS, "jv_inv_1, extracted", "out.spice")
    assert text.splitlines() == [
        "* jv_inv_1, extracted",
        ".subckt jv_inv_1 A VGND VNB VPB VPWR Y",
        f"X0 Y A a_1_2 VNB {NFET} ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15",
        f"X1 Y__t0 A VPWR VPB {PFET} w=0.84 l=0.15",
        f"X2 a_1_2 A VGND VNB {NFET} w=0.42 l=0.15",
        "C0 a_1_2 Y 0.0712f",
        "C1 Y VNB 0.1f",
        "R0 Y Y__t0 12.5",
        ".ends"]
    netlist = Netlist(text, "out.spice")
    assert (netlist.name, netlist.ports) == ("jv_inv_1", INVERTER_PORTS)


def test_lef_pin_that_is_no_net_fails():
    fails(lambda: rewrite(MAGIC_INVERTER, "jv_inv_1", INVERTER_PORTS + ["B"], "", "out.spice"),
          "out.spice", "jv_inv_1 has A VGND VNB VPB VPWR Y B", "found no net B")


def test_port_that_the_lef_lacks_fails():
    text = MAGIC_INVERTER.replace(".subckt flat VNB VPB", ".subckt flat VNB VPB VSUBS")
    fails(lambda: rewrite(text, "jv_inv_1", INVERTER_PORTS, "", "out.spice"), "out.spice", "made ports VSUBS")


@pytest.mark.parametrize("device, words", [
    (f"X3 a_1_2 A VGND VNB {NFET} w=0.42 l=0.15", "a_1_2 and a_1_2# to a_1_2"),
    ("R1 Y__t0 Y 1.0", "Y.t0 and Y__t0 to Y__t0"),
], ids=["hash", "dot"])
def test_renaming_that_joins_nodes_fails(device, words):
    text = MAGIC_INVERTER.replace(".ends", device + "\n.ends")
    fails(lambda: rewrite(text, "jv_inv_1", INVERTER_PORTS, "", "out.spice"), "out.spice",
          "renaming would join nodes", words)


def test_renaming_that_joins_a_capacitor_node_fails():
    text = MAGIC_INVERTER.replace(".ends", f"X3 a_3_4 A VGND VNB {NFET} w=0.42 l=0.15\nC2 a_3_4# VGND 0.01f\n.ends")
    fails(lambda: rewrite(text, "jv_inv_1", INVERTER_PORTS, "", "out.spice"), "out.spice",
          "renaming would join nodes", "a_3_4 and a_3_4# to a_3_4")


# SAME DEVICES
def test_same_devices_agree():
    ours, theirs = Netlist(inverter(), "ours"), Netlist(inverter(), "theirs")
    assert same_devices(ours, theirs) == []


def test_same_devices_ignore_the_order():
    lines = inverter().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    assert same_devices(Netlist(inverter(), "ours"), Netlist("\n".join(lines), "theirs")) == []


def test_changed_width_names_both_sides_in_both_orders():
    wide = inverter().replace("w=0.84", "w=0.85")
    for first, second, ours, theirs in ((inverter(), wide, "0.84", "0.85"), (wide, inverter(), "0.85", "0.84")):
        lines = same_devices(Netlist(first, "ours"), Netlist(second, "theirs"))
        assert len(lines) == 2, lines
        assert lines[0].startswith(f"only in ours: 1 x {PFET} on Y A VPWR VPB,")
        assert lines[0].endswith(f" w={ours}")
        assert lines[1].startswith(f"only in theirs: 1 x {PFET} on Y A VPWR VPB,")
        assert lines[1].endswith(f" w={theirs}")


def test_missing_device_is_listed():
    lines = inverter().splitlines()
    del lines[4]
    whole, short = Netlist(inverter(), "whole"), Netlist("\n".join(lines), "short")
    line = f"only in whole: 1 x {PFET} on Y A VPWR VPB, ad=0.2184 as=0.2184 l=0.15 pd=2.2 ps=2.2 w=0.84"
    assert same_devices(whole, short) == [line]
    assert same_devices(short, whole) == [line]


def test_terminal_behind_a_resistor_is_its_port():
    behind = inverter("R0 A__t1 A 35.2").replace("Y A VGND", "Y A__t1 VGND")
    assert same_devices(Netlist(behind, "rc"), Netlist(inverter(), "c")) == []
    assert same_devices(Netlist(inverter(), "c"), Netlist(behind, "rc")) == []


def test_terminal_on_an_inner_net_is_not_its_port():
    apart = inverter().replace("Y A VGND", "Y A__t1 VGND")
    lines = same_devices(Netlist(apart, "rc"), Netlist(inverter(), "c"))
    assert [line.split(",")[0] for line in lines] == [f"only in rc: 1 x {NFET} on Y inner VGND VNB",
                                                       f"only in c: 1 x {NFET} on Y A VGND VNB"]


# LAYOUTS
def layout_with(name, shapes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), items in shapes.items():
        for item in items:
            cell.shapes(layout.layer(layer, datatype)).insert(item)
    if child is not None:
        inner = layout.create_cell(child[0])
        for (layer, datatype), items in child[1].items():
            for item in items:
                inner.shapes(layout.layer(layer, datatype)).insert(item)
        cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    return layout


def written(layout, path):
    layout.write(str(path))
    return path


def shapes_on(layout, cell, layer):
    index = layout.find_layer(*layer)
    return [] if index is None else list(cell.shapes(index).each())


def flat_of(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


BOX = db.Box(0, 0, 1000, 1000)
LABEL = db.Text("A", db.Trans(db.Vector(500, 500)))


# FLAT GDS
def test_flat_gds_drops_pin_shapes_and_keeps_labels(tmp_path):
    pins = {(layer, 16): [BOX] for layer in range(67, 73)}
    kept = {(64, 16): [BOX], (66, 16): [BOX], (67, 20): [BOX], (68, 5): [LABEL], (67, 5): [LABEL],
            PWELL_LABEL: [db.Text("VNB", db.Trans())]}
    source = written(layout_with("jv_pins_1", kept, child=("jv_pins_1_part", pins)), tmp_path / "pins.gds")
    layout, top = flat_of(flat_gds(source, "jv_pins_1", tmp_path / "flat.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["flat"]
    for layer in pins:
        assert shapes_on(layout, top, layer) == [], f"{layer} kept"
    for layer, items in kept.items():
        found = shapes_on(layout, top, layer)
        assert len(found) == 1, f"{layer}: {found}"
        assert found[0].is_text() == isinstance(items[0], db.Text), f"{layer}: {found[0]}"
    assert shapes_on(layout, top, PWELL_LABEL)[0].text_string == "VNB"
    assert shapes_on(layout, top, (68, 5))[0].text_string == "A"


def test_flat_gds_missing_file_fails(tmp_path):
    fails(lambda: flat_gds(tmp_path / "none.gds", "jv_one_1", tmp_path / "flat.gds"),
          str(tmp_path / "none.gds"), "no such GDS")


def test_flat_gds_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS\n")
    fails(lambda: flat_gds(path, "jv_one_1", tmp_path / "flat.gds"), str(path))


def test_flat_gds_missing_cell_fails(tmp_path):
    path = written(layout_with("jv_box_1", {MET1: [BOX]}), tmp_path / "box.gds")
    fails(lambda: flat_gds(path, NO_CELL, tmp_path / "flat.gds"), str(path), f"has no cell {NO_CELL}")


@pytest.mark.parametrize("shapes", [{}, {(68, 16): [BOX], (67, 16): [BOX]}], ids=["empty", "pin shapes only"])
def test_flat_gds_empty_cell_fails(tmp_path, shapes):
    path = written(layout_with("jv_empty_1", shapes), tmp_path / "empty.gds")
    fails(lambda: flat_gds(path, "jv_empty_1", tmp_path / "flat.gds"), "jv_empty_1", str(path), "is empty")


# MAGIC SCRIPT
def magic_script(cell, gds, out, parasitics="c"):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "") / "libs.tech" / "magic"
    rcfile = rcfile / f"{os.environ.get('PDK', '')}.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"no Magic startup file {rcfile}; PDK_ROOT and PDK must name the kit")
    env = dict(os.environ, CELL=cell, GDS=str(gds), OUT_DIR=str(out), PARASITICS=parasitics)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    said = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("extract_cell:")]
    return result.returncode, said


def script_fails(cell, gds, out, *words, parasitics="c"):
    status, said = magic_script(cell, gds, out, parasitics)
    assert status == 1, f"exit {status}: {said}"
    assert said, "no extract_cell: line"
    for word in words:
        assert word in said[-1], f"'{word}' not in: {said[-1]}"


def test_script_missing_gds_fails(tmp_path):
    script_fails("jv_one_1", tmp_path / "none.gds", tmp_path / "out", f"no GDS {tmp_path / 'none.gds'}")


def test_script_missing_cell_fails(tmp_path):
    path = written(layout_with("jv_box_1", {MET1: [BOX]}), tmp_path / "box.gds")
    script_fails(NO_CELL, path, tmp_path / "out", f"{path} has no cell {NO_CELL}")


@pytest.mark.parametrize("shapes", [{}, {(68, 5): [LABEL]}], ids=["empty", "label only"])
def test_script_cell_without_paint_fails(tmp_path, shapes):
    path = written(layout_with("jv_empty_1", shapes), tmp_path / "empty.gds")
    script_fails("jv_empty_1", path, tmp_path / "out", f"jv_empty_1 in {path} has no paint")


def test_script_unknown_parasitics_fails(tmp_path):
    path = written(layout_with("jv_box_1", {MET1: [BOX]}), tmp_path / "box.gds")
    script_fails("jv_box_1", path, tmp_path / "out", "PARASITICS is 'x', not c or rc", parasitics="x")


def test_extract_of_a_cell_holding_only_a_label_fails(tmp_path):
    path = written(layout_with("jv_label_1", {(68, 5): [LABEL]}), tmp_path / "label.gds")
    fails(lambda: extract("jv_label_1", path, ["A"], "c", tmp_path / "out"), "jv_label_1", "has no paint")


def test_run_magic_names_the_script_message(tmp_path):
    path = written(layout_with("jv_box_1", {MET1: [BOX]}), tmp_path / "box.gds")
    fails(lambda: run_magic(NO_CELL, path, "c", tmp_path / "out"), f"{NO_CELL} (c)", f"has no cell {NO_CELL}")


# PLATFORM CELL
@pytest.fixture(scope="module")
def hs_gds(tmp_path_factory):
    """hs xor2_1 alone, so that Magic reads little."""
    layout = db.Layout()
    layout.read(str(platform("gds/sky130_fd_sc_hs.gds")))
    if not layout.has_cell(HS_CELL):
        pytest.fail(f"the platform GDS has no {HS_CELL}")
    options = db.SaveLayoutOptions()
    options.add_cell(layout.cell(HS_CELL).cell_index())
    path = tmp_path_factory.mktemp("hs") / f"{HS_CELL}.gds"
    layout.write(str(path), options)
    return path


@pytest.fixture(scope="module")
def hs_c(hs_gds, tmp_path_factory):
    ports = lef_ports(platform("lef/sky130_fd_sc_hs_merged.lef"), HS_CELL)
    return extract(HS_CELL, hs_gds, ports, "c", tmp_path_factory.mktemp("hs_c"), HS_DEVICES)


def edited_copy(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(HS_CELL))
    layout.write(str(target))
    return target


def test_hs_cell_extracts_its_devices_in_the_lef_order(hs_c):
    netlist = Netlist(hs_c.read_text(), str(hs_c))
    assert hs_c.parent.name == "c"
    assert (netlist.name, netlist.ports) == (HS_CELL, HS_PORTS)
    assert netlist.counts() == Counter(HS_DEVICES)
    assert len(netlist.devices) == 10


def test_hs_cell_with_resistance_holds_the_same_devices(hs_gds, hs_c, tmp_path):
    path = extract(HS_CELL, hs_gds, HS_PORTS, "rc", tmp_path, HS_DEVICES)
    rc = Netlist(path.read_text(), str(path))
    assert rc.resistors, "no wire resistor in the extraction with resistance"
    assert same_devices(rc, Netlist(hs_c.read_text(), str(hs_c))) == []


def test_hs_cell_without_lvtn_fails_the_device_check(hs_gds, tmp_path):
    def strip(layout, cell):
        index = layout.find_layer(*LVTN)
        assert index is not None and not cell.shapes(index).is_empty(), f"{HS_CELL} has no lvtn"
        cell.shapes(index).clear()

    path = edited_copy(hs_gds, tmp_path / "no_lvtn.gds", strip)
    fails(lambda: extract(HS_CELL, path, HS_PORTS, "c", tmp_path / "out", HS_DEVICES),
          "Magic extracted 10 (5 nfet_01v8, 5 pfet_01v8) devices", "not the 10 (5 nfet_01v8_lvt, 5 pfet_01v8)")


def test_hs_cell_without_the_vnb_label_fails_the_port_check(hs_gds, tmp_path):
    # Magic names the substrate VSUBS then, so rewrite stops the run before check_bodies
    def strip(layout, cell):
        index = layout.find_layer(*PWELL_LABEL)
        labels = [] if index is None else [shape for shape in cell.shapes(index).each()
                                           if shape.is_text() and shape.text_string == "VNB"]
        assert len(labels) == 1, f"{HS_CELL} has {len(labels)} VNB labels on 64/59"
        cell.shapes(index).erase(labels[0])

    path = edited_copy(hs_gds, tmp_path / "no_vnb.gds", strip)
    fails(lambda: extract(HS_CELL, path, HS_PORTS, "c", tmp_path / "out", HS_DEVICES),
          f"{HS_CELL} has A B X VGND VNB VPB VPWR, but Magic found no net VNB")


def test_hs_cell_emptied_fails(hs_gds, tmp_path):
    path = edited_copy(hs_gds, tmp_path / "empty.gds", lambda layout, cell: cell.clear())
    fails(lambda: extract(HS_CELL, path, HS_PORTS, "c", tmp_path / "out", HS_DEVICES), HS_CELL, "is empty")


# OUR CELL
def test_jv_xor2_1_extracts_in_the_schematic_order(tmp_path):
    gds = built("build/gds/jv_xor2_1.gds")
    devices = read_toml(ROOT / "char" / "cells.toml")["cell"]["jv_xor2_1"]["devices"]
    ports = port_order("jv_xor2_1", schematic=ROOT / "cells" / "jv_xor2_1" / "jv_xor2_1.spice")
    path = extract("jv_xor2_1", gds, ports, "c", tmp_path, devices)
    netlist = Netlist(path.read_text(), str(path))
    assert netlist.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert netlist.counts() == Counter({"nfet_01v8": 6, "pfet_01v8": 6})
