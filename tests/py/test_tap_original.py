import os
from pathlib import Path

import klayout.db as db
import pytest

from generator import ROOT
from original import drawing, same_drawing

TAP_GDS = ROOT / "build" / "gds" / "jv_tap_1.gds"


def kit_libraries():
    flow = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    assert flow, "FLOW_HOME is not set"
    assert pdk, "PDK_ROOT is not set"
    kit = os.environ.get("PDK", "sky130A")
    files = [Path(flow) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds",
             Path(pdk) / kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"]
    for path in files:
        assert path.is_file(), f"no kit library {path}"
    return files


@pytest.fixture(scope="module")
def kit_taps():
    taps = []
    for path in kit_libraries():
        layout = db.Layout()
        layout.read(str(path))
        for cell in layout.each_cell():
            if "__tap" in cell.name:
                taps.append((cell.name, drawing(layout, cell.name)))
    assert len(taps) >= 6, "too few kit tap cells found"
    return taps


@pytest.fixture(scope="module")
def ours():
    assert TAP_GDS.is_file(), f"{TAP_GDS} is not built; run make first"
    layout = db.Layout()
    layout.read(str(TAP_GDS))
    return drawing(layout, "jv_tap_1")


# signoff's original check leaves out cells with no device, so this test stands in for the tap
def test_tap_differs_from_every_kit_tap(ours, kit_taps):
    same = [name for name, theirs in kit_taps if same_drawing(ours, theirs)]
    assert not same, f"jv_tap_1 draws as {same}"


def test_comparison_finds_a_turned_copy(kit_taps):
    name, theirs = kit_taps[0]
    turned = {layer: region.transformed(db.Trans(2, True, 1000, -700)) for layer, region in theirs.items()}
    assert same_drawing(theirs, turned), f"{name} turned and moved was not found equal"


def test_comparison_finds_a_five_nm_change(kit_taps):
    name, theirs = kit_taps[0]
    changed = dict(theirs)
    changed["met1"] = theirs["met1"].sized(5, 0)
    assert not same_drawing(theirs, changed), f"{name} with met1 5 nm wider was found equal"


def test_comparison_reads_every_layer(kit_taps):
    name, theirs = kit_taps[0]
    for layer in ("diffusion", "met1"):
        assert not theirs[layer].is_empty(), f"{name} has no {layer}"
