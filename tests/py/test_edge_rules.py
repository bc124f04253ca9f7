import shutil
import tomllib

import klayout.db as db
import pytest

from generator import ROOT, RULES, run_jv_cell, um

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
HEIGHT = um(3.33)
LAYERS = {"poly": (66, 20), "mcon": (67, 44), "met1": (68, 20), "psdm": (94, 20), "npc": (95, 20)}


def refused(result, cell, out, words):
    message = result.stderr
    assert result.returncode != 0, f"accepted: {message}"
    for word in words:
        assert word in message, f"'{word}' not in: {message}"
    assert not (out / f"{cell}.gds").exists(), "a refused cell left a GDS behind"


def boxes(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.layer(*LAYERS[layer])
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return [polygon.bbox() for polygon in region.each()]


# CELL FOLDERS
def cell_copy(tmp_path, cell):
    folder = tmp_path / "cell"
    shutil.copytree(CELLS / cell, folder)
    return folder


def tap_with_ptap_height(tmp_path, height):
    folder = cell_copy(tmp_path, "jv_tap_1")
    placement = folder / "jv_tap_1.toml"
    text = placement.read_text()
    assert "ptap_height = 0.785\n" in text, f"{placement} has no ptap_height of 0.785"
    placement.write_text(text.replace("ptap_height = 0.785\n", f"ptap_height = {height}\n"))
    return folder


def xor2_npc_side(tmp_path):
    folder = tmp_path / "cell"
    shutil.copytree(CASES / "xor2_base", folder)
    for path in (CASES / "xor2_npc_side").iterdir():
        shutil.copy(path, folder / path.name)
    return folder


# RULE TABLE COPIES
def side_lines(lines, layer):
    header = f"[template.side.{layer}]"
    starts = [k for k, line in enumerate(lines) if line.strip() == header]
    assert len(starts) == 1, f"{RULES} has no single {header}"
    end = starts[0] + 1
    while end < len(lines) and not lines[end].startswith("["):
        end += 1
    return starts[0], end


def write_rules(tmp_path, lines):
    path = tmp_path / "rules" / "sky130hs.toml"
    path.parent.mkdir()
    path.write_text("".join(lines))
    with open(path, "rb") as handle:
        return path, tomllib.load(handle)


def rules_without(tmp_path, layer):
    lines = RULES.read_text().splitlines(keepends=True)
    start, end = side_lines(lines, layer)
    path, table = write_rules(tmp_path, lines[:start] + lines[end:])
    assert layer not in table["template"]["side"]
    return path


# The committed value must be the one the case was written against, or the case means nothing
def rules_changing(tmp_path, layer, key, old, new):
    lines = RULES.read_text().splitlines(keepends=True)
    start, end = side_lines(lines, layer)
    found = [k for k in range(start + 1, end) if lines[k].partition("=")[0].strip() == key]
    assert len(found) == 1, f"[template.side.{layer}] of {RULES} has no single {key}"
    line = found[0]
    assert lines[line].partition("=")[2].strip() == old, \
        f"[template.side.{layer}] {key} of {RULES} is '{lines[line].strip()}', not {old}"
    lines[line] = f"{key} = {new}\n"
    path, table = write_rules(tmp_path, lines)
    assert table["template"]["side"][layer][key] == tomllib.loads(f"value = {new}")["value"]
    return path


# REAL CELLS
@pytest.mark.parametrize("cell", ["jv_xor2_1", "jv_tap_1"])
def test_real_cell_builds(tmp_path, cell):
    result = run_jv_cell(cell, CELLS / cell, tmp_path, RULES)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{cell}.gds").is_file()


# The cases below stand on these figures
def test_xor2_figures(tmp_path):
    result = run_jv_cell("jv_xor2_1", CELLS / "jv_xor2_1", tmp_path, RULES)
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "jv_xor2_1.gds"
    met1 = boxes(gds, "met1")
    assert min(b.bottom for b in met1 if b.bottom >= 0) == um(0.385), met1
    assert max(b.top for b in met1 if b.top <= HEIGHT) == um(2.9), met1
    poly = boxes(gds, "poly")
    assert min(b.bottom for b in poly) == um(0.105), poly
    mcon = boxes(gds, "mcon")
    assert min(b.left for b in mcon) == um(0.155), mcon


def test_tap_figures(tmp_path):
    result = run_jv_cell("jv_tap_1", CELLS / "jv_tap_1", tmp_path, RULES)
    assert result.returncode == 0, result.stderr
    psdm = boxes(tmp_path / "jv_tap_1.gds", "psdm")
    assert sorted((b.bottom, b.top) for b in psdm if b.left <= 0) == [(um(0.19), um(1.225)), (um(3.14), um(3.52))]


# TAP
def test_tap_psdm_off_its_band(tmp_path):
    result = run_jv_cell("jv_tap_1", tap_with_ptap_height(tmp_path, 0.81), tmp_path, RULES)
    refused(result, "jv_tap_1", tmp_path, ["jv_tap_1", "psdm", "left side", "1.250", "[template.side.psdm]"])


def test_tap_psdm_on_a_listed_band(tmp_path):
    rules = rules_changing(tmp_path, "psdm", "bands", "[[1.66, 3.52], [0.19, 1.225], [3.14, 3.52]]",
                           "[[1.66, 3.52], [0.19, 1.25], [3.14, 3.52]]")
    result = run_jv_cell("jv_tap_1", tap_with_ptap_height(tmp_path, 0.81), tmp_path, rules)
    assert result.returncode == 0, result.stderr
    psdm = boxes(tmp_path / "jv_tap_1.gds", "psdm")
    assert sorted((b.bottom, b.top) for b in psdm if b.left <= 0) == [(um(0.19), um(1.25)), (um(3.14), um(3.52))]


# RULE TABLE COPIES
def test_missing_side_table(tmp_path):
    rules = rules_without(tmp_path, "met1")
    result = run_jv_cell("jv_xor2_1", CELLS / "jv_xor2_1", tmp_path, rules)
    refused(result, "jv_xor2_1", tmp_path, ["jv_xor2_1", "met1", "[template.side.met1]"])


@pytest.mark.parametrize("layer, key, old, new, words", [
    ("met1", "bottom_inset", "0.385", "0.39", ["met1", "bottom edge", "0.385"]),
    ("poly", "bottom_inset", "0.105", "0.11", ["poly", "bottom edge", "0.105"]),
    ("met1", "top_inset", "0.385", "0.435", ["met1", "top edge", "2.900"]),
    ("mcon", "inset", "0.035", "0.16", ["mcon", "left side", "within its inset"]),
    ("li1", "bands", "[[-0.085, 0.085], [3.245, 3.415]]", "[[-0.085, 0.085]]",
     ["li1", "left side", "3.245 to 3.415", "not one of its bands"]),
])
def test_xor2_past_a_limit(tmp_path, layer, key, old, new, words):
    rules = rules_changing(tmp_path, layer, key, old, new)
    result = run_jv_cell("jv_xor2_1", CELLS / "jv_xor2_1", tmp_path, rules)
    refused(result, "jv_xor2_1", tmp_path, ["jv_xor2_1", f"[template.side.{layer}]"] + words)


@pytest.mark.parametrize("layer, key, old, new", [
    ("met1", "top_inset", "0.385", "0.43"),
    ("mcon", "inset", "0.035", "0.155"),
])
def test_xor2_at_a_limit(tmp_path, layer, key, old, new):
    rules = rules_changing(tmp_path, layer, key, old, new)
    result = run_jv_cell("jv_xor2_1", CELLS / "jv_xor2_1", tmp_path, rules)
    assert result.returncode == 0, result.stderr


# The extra poly contact's npc starts 0.055 from the left side
def test_npc_side_case_at_its_figure(tmp_path):
    rules = rules_changing(tmp_path, "npc", "inset", "0.27", "0.055")
    result = run_jv_cell("jv_xor2_1", xor2_npc_side(tmp_path), tmp_path, rules)
    assert result.returncode == 0, result.stderr
    npc = boxes(tmp_path / "jv_xor2_1.gds", "npc")
    assert [(b.left, b.bottom) for b in npc] == [(um(0.055), um(0.745))], npc


def test_npc_side_case_past_its_figure(tmp_path):
    rules = rules_changing(tmp_path, "npc", "inset", "0.27", "0.06")
    result = run_jv_cell("jv_xor2_1", xor2_npc_side(tmp_path), tmp_path, rules)
    refused(result, "jv_xor2_1", tmp_path, ["npc", "left side", "0.745", "[template.side.npc]"])


# FOUND BUGS, NOW FIXED
# Any shape that crossed the bottom edge passed, a gate too, though the poly of the row below
# stands 0.105 um beyond the edge
def test_poly_past_the_bottom_edge(tmp_path):
    folder = cell_copy(tmp_path, "jv_xor2_1")
    placement = folder / "jv_xor2_1.toml"
    placement.write_text(placement.read_text() + '\n[[poly]]\nnet = "B"\npath = [[15, 0.2], [15, -0.05]]\n')
    result = run_jv_cell("jv_xor2_1", folder, tmp_path, RULES)
    refused(result, "jv_xor2_1", tmp_path, ["poly", "bottom edge"])
