import json
import tomllib

import klayout.db as db
import pytest

from generator import FROZEN, ROOT, RULES, TAP, run_jv_cell, um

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


# PLACEMENTS
SOURCES = {"jv_xor2_1": {"placement": FROZEN}, "jv_tap_1": {"tap": TAP}}
NPC_SIDE = CASES / "place_xor2_npc_side.json"


def tap_with_ptap_height(tmp_path, height):
    text = TAP.read_text()
    assert "ptap_height = 0.785\n" in text, f"{TAP} has no ptap_height of 0.785"
    tap = tmp_path / "tap" / TAP.name
    tap.parent.mkdir()
    tap.write_text(text.replace("ptap_height = 0.785\n", f"ptap_height = {height}\n"))
    return tap


# RULE TABLE COPIES
def table_lines(lines, table):
    header = f"[{table}]"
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
    start, end = table_lines(lines, f"template.side.{layer}")
    path, table = write_rules(tmp_path, lines[:start] + lines[end:])
    assert layer not in table["template"]["side"]
    return path


# The committed value must be the one the case was written against, or the case means nothing
def rules_editing(tmp_path, table_name, key, old, new):
    lines = RULES.read_text().splitlines(keepends=True)
    start, end = table_lines(lines, table_name)
    found = [k for k in range(start + 1, end) if lines[k].partition("=")[0].strip() == key]
    assert len(found) == 1, f"[{table_name}] of {RULES} has no single {key}"
    line = found[0]
    assert lines[line].partition("=")[2].strip() == old, \
        f"[{table_name}] {key} of {RULES} is '{lines[line].strip()}', not {old}"
    lines[line] = f"{key} = {new}\n"
    path, table = write_rules(tmp_path, lines)
    for part in table_name.split("."):
        table = table[part]
    assert table[key] == tomllib.loads(f"value = {new}")["value"]
    return path


def rules_changing(tmp_path, layer, key, old, new):
    return rules_editing(tmp_path, f"template.side.{layer}", key, old, new)


# REAL CELLS
@pytest.mark.parametrize("cell", ["jv_xor2_1", "jv_tap_1"])
def test_real_cell_builds(tmp_path, cell):
    result = run_jv_cell(cell, tmp_path, **SOURCES[cell])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{cell}.gds").is_file()


# The cases below stand on these figures
def test_xor2_figures(tmp_path):
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN)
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
    result = run_jv_cell("jv_tap_1", tmp_path, tap=TAP)
    assert result.returncode == 0, result.stderr
    psdm = boxes(tmp_path / "jv_tap_1.gds", "psdm")
    assert sorted((b.bottom, b.top) for b in psdm if b.left <= 0) == [(um(0.19), um(1.225)), (um(3.14), um(3.52))]


# TAP
def test_tap_psdm_off_its_band(tmp_path):
    result = run_jv_cell("jv_tap_1", tmp_path, tap=tap_with_ptap_height(tmp_path, 0.81))
    refused(result, "jv_tap_1", tmp_path, ["jv_tap_1", "psdm", "left side", "1.250", "[template.side.psdm]"])


def test_tap_psdm_on_a_listed_band(tmp_path):
    rules = rules_changing(tmp_path, "psdm", "bands", "[[1.66, 3.52], [0.19, 1.225], [3.14, 3.52]]",
                           "[[1.66, 3.52], [0.19, 1.25], [3.14, 3.52]]")
    result = run_jv_cell("jv_tap_1", tmp_path, tap=tap_with_ptap_height(tmp_path, 0.81), rules=rules)
    assert result.returncode == 0, result.stderr
    psdm = boxes(tmp_path / "jv_tap_1.gds", "psdm")
    assert sorted((b.bottom, b.top) for b in psdm if b.left <= 0) == [(um(0.19), um(1.25)), (um(3.14), um(3.52))]


# RULE TABLE COPIES
def test_missing_side_table(tmp_path):
    rules = rules_without(tmp_path, "met1")
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN, rules=rules)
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
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN, rules=rules)
    refused(result, "jv_xor2_1", tmp_path, ["jv_xor2_1", f"[template.side.{layer}]"] + words)


@pytest.mark.parametrize("layer, key, old, new", [
    ("met1", "top_inset", "0.385", "0.43"),
    ("mcon", "inset", "0.035", "0.155"),
])
def test_xor2_at_a_limit(tmp_path, layer, key, old, new):
    rules = rules_changing(tmp_path, layer, key, old, new)
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN, rules=rules)
    assert result.returncode == 0, result.stderr


# The extra poly contact's npc ends 0.055 from the right side
def test_npc_side_case_at_its_figure(tmp_path):
    rules = rules_changing(tmp_path, "npc", "inset", "0.27", "0.055")
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=NPC_SIDE, rules=rules)
    assert result.returncode == 0, result.stderr
    width = json.loads(NPC_SIDE.read_text())["sites"] * um(0.48)
    npc = boxes(tmp_path / "jv_xor2_1.gds", "npc")
    side = (db.Region(npc) & db.Region(db.Box(width - um(0.27), 0, width, HEIGHT))).bbox()
    assert (width - side.right, side.bottom) == (um(0.055), um(0.745)), npc


def test_npc_side_case_past_its_figure(tmp_path):
    rules = rules_changing(tmp_path, "npc", "inset", "0.27", "0.06")
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=NPC_SIDE, rules=rules)
    refused(result, "jv_xor2_1", tmp_path, ["npc", "right side", "0.745", "[template.side.npc]"])


# FOUND BUGS, NOW FIXED
# Any shape that crossed the bottom edge passed, a gate too, though the poly of the row below
# stands 0.105 um beyond the edge. A placement names only levels now, so a level at the edge
# takes the poly runs from stair_low across it.
def test_poly_past_the_bottom_edge(tmp_path):
    rules = rules_editing(tmp_path, "template.levels", "stair_low", "0.805", "0.0")
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN, rules=rules)
    refused(result, "jv_xor2_1", tmp_path, ["poly", "stair_low", "bottom edge"])
