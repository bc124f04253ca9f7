import re

import klayout.db as db
import pytest

from generator import ROOT, run_jv_cell

PLACEMENT = ROOT / "build" / "place" / "jv_xor2_1.json"
BASE, TWIN = "jv_xor2_1", "jv_xor2l_1"
# Jevra architecture, S3: only these differ between the members of a footprint set
MAY_DIFFER = {(65, 20), (78, 44), (93, 44), (94, 20)}  # diff, hvtp, nsdm, psdm


def gate_areas(schematic):
    areas = {}
    for line in schematic.read_text().splitlines():
        m = re.match(r"X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__\w+\s+w=(\S+)\s+l=(\S+)", line)
        if m:
            areas[m.group(1)] = areas.get(m.group(1), 0.0) + float(m.group(2)) * float(m.group(3))
    return areas


def lef_difference(base, twin, base_name, twin_name):
    a = base.splitlines()
    b = twin.replace(twin_name, base_name).splitlines()
    if len(a) != len(b):
        return f"{len(a)} lines against {len(b)}"
    for k, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return f"line {k}: '{x}' against '{y}'"
    return ""


def antenna(lef):
    found, pin = {}, None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["ANTENNAGATEAREA"]:
            found[pin] = float(words[1])
    return found


def layers(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        out[(info.layer, info.datatype)] = region
    return out


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert PLACEMENT.is_file(), f"{PLACEMENT} is not built; run make place first"
    out = tmp_path_factory.mktemp("twin")
    for cell in (BASE, TWIN):
        result = run_jv_cell(cell, out, placement=PLACEMENT)
        assert result.returncode == 0, result.stderr
    return out


def test_twin_lef_equals_the_base_lef_but_for_the_name(drawn):
    base = (drawn / f"{BASE}.lef").read_text()
    twin = (drawn / f"{TWIN}.lef").read_text()
    assert lef_difference(base, twin, BASE, TWIN) == ""


def test_antenna_gate_area_is_the_smaller_of_the_pair(drawn):
    base = gate_areas(ROOT / "cells" / BASE / f"{BASE}.spice")
    twin = gate_areas(ROOT / "cells" / TWIN / f"{TWIN}.spice")
    found = antenna((drawn / f"{BASE}.lef").read_text())
    assert set(found) == {"A", "B"}
    for pin, area in found.items():
        assert area == pytest.approx(min(base[pin], twin[pin]), abs=5e-5), pin
    # the members differ on A, so a pick of the larger or of the base alone shows
    assert twin["A"] != base["A"]


def test_only_diffusion_implant_and_hvtp_differ(drawn):
    base = layers(drawn / f"{BASE}.gds")
    twin = layers(drawn / f"{TWIN}.gds")
    differ = {key for key in set(base) | set(twin) if not (base.get(key, db.Region()) ^ twin.get(key, db.Region())).is_empty()}
    assert differ <= MAY_DIFFER, sorted(differ - MAY_DIFFER)
    assert (65, 20) in differ and (78, 44) in differ


def test_twin_alone_draws_hvtp(drawn):
    assert (78, 44) not in layers(drawn / f"{BASE}.gds") or layers(drawn / f"{BASE}.gds")[(78, 44)].is_empty()
    assert not layers(drawn / f"{TWIN}.gds")[(78, 44)].is_empty()


# THE COMPARISON ITSELF
LEF = "MACRO jv_a\n  PIN A\n    ANTENNAGATEAREA 0.1875 ;\n    RECT 0.1 0.2 0.3 0.4 ;\nEND jv_a\n"


def test_same_lef_after_the_name():
    assert lef_difference(LEF, LEF.replace("jv_a", "jv_b"), "jv_a", "jv_b") == ""


@pytest.mark.parametrize("change", [("0.1875", "0.1995"), ("0.3 0.4", "0.3 0.405"), ("END jv_a\n", "END jv_a\nEND\n")])
def test_a_changed_line_is_found(change):
    twin = LEF.replace(*change).replace("jv_a", "jv_b")
    assert lef_difference(LEF, twin, "jv_a", "jv_b") != ""


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gate_areas(tmp_path / "none.spice")
