import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]

# Import the study from this checkout whatever folder pytest was started in
if str(ROOT / "rules") not in sys.path:
    sys.path.insert(0, str(ROOT / "rules"))

import edge_study as edge  # noqa: E402
from edge_study import Piece, StudyError  # noqa: E402

WORK = ROOT / "build" / "edge_study" / "pytest"
COMMITTED = ROOT / "doc"
PROBE = "sky130_fd_sc_hs__probe_1"
WIDTH, HEIGHT = 1380, 3330
BOUNDARY = (edge.BOUNDARY, (0, 0, WIDTH, HEIGHT))
NPC = (95, 20)

# A template of one band, so that a probe cell meets no band of another layer
TEMPLATE = """\
[template]
mcon_pitch = 0.48
li1_track_x_offset = 0.24

[template.side.npc]
inset = 0.27
bottom_inset = 0.135
top_inset = 0.135
bands = [[1.0, 2.0]]

"""


def work_folder(name):
    WORK.mkdir(parents=True, exist_ok=True)
    prefix = re.sub(r"\W", "_", name)[:40]
    return Path(tempfile.mkdtemp(prefix=f"{prefix}-", dir=WORK))


@pytest.fixture
def folder(request):
    return work_folder(request.node.name)


@pytest.fixture(scope="module")
def rules():
    return edge.read_rules(edge.RULES)


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for (number, datatype), box in shapes:
            cell.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def probe(folder, *shapes):
    return write_gds(folder / "probe.gds", {PROBE: [BOUNDARY, *shapes]})


def rule_table(folder, old="", new=""):
    """TEMPLATE and the committed [rules], with old replaced by new once."""
    committed = edge.RULES.read_text()
    text = TEMPLATE + committed[committed.index("\n[rules]") + 1:]
    assert not old or text.count(old) == 1, f"{old!r} is not once in the table"
    path = folder / "rules.toml"
    path.write_text(text.replace(old, new))
    return path


def run(capsys, *argv):
    code = edge.main([str(arg) for arg in argv])
    return code, capsys.readouterr().err


def need_platform():
    gds = os.path.expandvars(edge.GDS)
    assert "$" not in gds, "FLOW_HOME is not set"
    assert os.path.isfile(gds), f"{gds}: no platform GDS"
    return gds


# SPACING REACH
@pytest.mark.parametrize("gap, found", [(265, True), (270, False)])
def test_npc_within_npc2_of_the_right_side(folder, rules, gap, found):
    assert rules[0]["npc"]["spacing"]["npc"] == 270
    gds = probe(folder, (NPC, (WIDTH - gap - 300, 1000, WIDTH - gap, 1500)))
    pieces = [p for p in edge.study(edge.read_cells(gds), *rules) if p.layer == "npc" and p.edge == "right"]
    assert pieces == ([Piece("probe_1", "npc", "right", 1000, 1500, gap)] if found else [])


# BANDS
@pytest.mark.parametrize("start, end, faults", [
    (2270, 2600, []),
    (2265, 2600, ["0.265 um apart, under npc.2"]),
    (600, 1270, []),
    (600, 1265, ["overlap 0.265 um, under npc.1"]),
])
def test_npc_band_against_a_piece_at_the_rules(folder, rules, start, end, faults):
    layers = rules[0]
    assert (layers["npc"]["spacing"]["npc"], layers["npc"]["width"]) == (270, 270)
    pieces = edge.study(edge.read_cells(probe(folder, (NPC, (WIDTH - 300, start, WIDTH, end)))), *rules)
    assert [why for _, why in edge.judge_band("npc", (1000, 2000), pieces, layers)] == faults


@pytest.mark.parametrize("start, code", [(2270, 0), (2265, 1)])
def test_main_names_the_band_and_the_piece(folder, capsys, start, code):
    gds = probe(folder, (NPC, (WIDTH - 300, start, WIDTH, 2600)))
    exit_code, err = run(capsys, "--gds", gds, "--rules", rule_table(folder), "--out-dir", folder / "out")
    assert exit_code == code, err
    if code:
        assert "[template.side.npc] band 1.000 to 2.000: probe_1 npc at its right side from 2.265 to 2.600" in err


# PICKS IN EITHER ORDER
def test_needed_inset_takes_the_nearest_piece(rules):
    near = Piece("b_cell", "li1", "left", 0, 500, 0)
    far = Piece("a_cell", "li1", "right", 0, 500, 100)
    for pieces in ([near, far], [far, near]):
        assert edge.needed_inset("li1", {"bands": []}, pieces, rules[0], edge.SIDES) == (170, near)


# Bug found by this case, now fixed: a layer spaced by a rule of 0 asked no inset
def test_needed_inset_keeps_nsdm_off_a_psdm_row_past_the_edge(rules):
    row = Piece("a_cell", "psdm", "bottom", 0, 1380, -190, kind="row")
    assert edge.needed_inset("nsdm", {"bands": []}, [row], rules[0], ("bottom",)) == (190, row)


def test_nearest_cells_take_the_nearest_ends():
    first = Piece("b_cell", "met1", "left", 450, 550, 0)
    second = Piece("a_cell", "met1", "right", 300, 900, 0)
    for pieces in ([first, second], [second, first]):
        assert edge.nearest_cells("met1", 500, pieces) == ((450, "b_cell"), (550, "b_cell"))


def test_extremes_take_the_lowest_highest_and_nearest():
    first = Piece("b_cell", "npc", "left", 100, 900, 50)
    second = Piece("a_cell", "npc", "right", 200, 800, 150)
    for pieces in ([first, second], [second, first]):
        assert edge.extremes(pieces, "npc", edge.SIDES) == (2, first, first, first)


# Bug found by this case, now fixed: a tie of highest end went to the later name
def test_extremes_break_a_tie_by_the_first_name():
    short = Piece("buf_1", "npc", "left", 100, 900, 50)
    long = Piece("buf_16", "npc", "left", 100, 900, 50)
    for pieces in ([short, long], [long, short]):
        assert edge.extremes(pieces, "npc", edge.SIDES) == (2, short, short, short)


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found.merged()


def test_edge_pieces_keep_each_distance_of_a_step():
    near_low = region((800, 0, 1000, 100), (700, 100, 900, 300))
    near_high = region((700, 0, 900, 200), (800, 200, 1000, 300))
    assert edge.edge_pieces(near_low, "right", 1000, HEIGHT, 270) == [(0, 100, 0, 0), (100, 300, 100, 0)]
    assert edge.edge_pieces(near_high, "right", 1000, HEIGHT, 270) == [(0, 200, 100, 0), (200, 300, 0, 0)]


def test_edge_pieces_merge_slices_at_one_distance():
    bump_low = region((900, 0, 1000, 300), (700, 50, 900, 100))
    bump_high = region((900, 0, 1000, 300), (700, 200, 900, 250))
    for shape in (bump_low, bump_high):
        assert edge.edge_pieces(shape, "right", 1000, HEIGHT, 270) == [(0, 300, 0, 0)]


# Bug found by this case, now fixed: a far prong split a taller near prong
def test_edge_pieces_keep_each_prong_of_a_u_whole():
    far_taller = region((800, 0, 1000, 50), (800, 50, 850, 300), (950, 50, 1000, 200))
    near_taller = region((800, 0, 1000, 50), (800, 50, 850, 200), (950, 50, 1000, 300))
    assert edge.edge_pieces(far_taller, "right", 1000, HEIGHT, 270) == [(0, 200, 0, 0), (50, 300, 150, 0)]
    assert edge.edge_pieces(near_taller, "right", 1000, HEIGHT, 270) == [(0, 300, 0, 0), (50, 200, 150, 0)]


# UNREADABLE PLATFORM GDS
def missing_gds(folder):
    return folder / "missing.gds", "missing.gds"


def garbled_gds(folder):
    path = folder / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    return path, "garbled.gds"


def gds_of_no_platform_cell(folder):
    return write_gds(folder / "jv.gds", {"jv_xor2_1": [BOUNDARY]}), "jv.gds"


def cell_without_boundary(folder):
    name = "sky130_fd_sc_hs__open_1"
    return write_gds(folder / "open.gds", {PROBE: [BOUNDARY], name: [(NPC, (0, 0, 300, 300))]}), name


def cell_with_two_boundaries(folder):
    return write_gds(folder / "two.gds", {PROBE: [BOUNDARY, (edge.BOUNDARY, (0, 0, 480, HEIGHT))]}), PROBE


@pytest.mark.parametrize("make", [missing_gds, garbled_gds, gds_of_no_platform_cell, cell_without_boundary,
                                  cell_with_two_boundaries])
def test_unreadable_gds_fails(folder, capsys, make):
    path, name = make(folder)
    with pytest.raises(StudyError, match=re.escape(name)):
        edge.read_cells(path)
    code, err = run(capsys, "--gds", path, "--out-dir", folder / "out")
    assert code == 1 and name in err, err


# UNREADABLE RULE TABLE
@pytest.mark.parametrize("old, new, words", [
    ("", "", None),
    ("[template]", "[template", "cannot parse"),
    (TEMPLATE[TEMPLATE.index("[template.side"):], "", "[template.side] is missing"),
    ("bands = [[1.0, 2.0]]", "bands = [[1.0, 2.0]]\nwidth = 0.27", "unknown key 'width'"),
    ("[[1.0, 2.0]]", "[[2.0, 1.0]]", "band [2.0, 1.0] is not [y0, y1]"),
    ("[[1.0, 2.0]]", "[[1.0, 1.0]]", "band [1.0, 1.0] is not [y0, y1]"),
    ("inset = 0.27", "inset = -0.27", "'inset' must be a length"),
    ('"npc.2" = 0.27\n', "", "no number 'npc.2'"),
    ('"npc.2" = 0.27', '"npc.2" = -0.27', "'npc.2'"),
    ("[[1.0, 2.0]]", "[[1.0, 1.0004]]", "band [1.0, 1.0004]"),
    ("mcon_pitch = 0.48", "mcon_pitch = 0", "mcon_pitch"),
], ids=["good", "garbled", "no sides", "unknown key", "band upside down", "empty band", "negative inset",
        "rule missing", "negative rule", "band under 1 nm", "contact pitch 0"])
def test_rule_table(folder, capsys, old, new, words):
    path = rule_table(folder, old, new)
    if words is None:
        assert edge.read_rules(path)[1]["npc"]["bands"] == [(1000, 2000)]
        return
    with pytest.raises(StudyError, match=re.escape(words)):
        edge.read_rules(path)
    code, err = run(capsys, "--rules", path, "--gds", probe(folder), "--out-dir", folder / "out")
    assert code == 1 and str(path) in err and words in err, err


def test_missing_rule_table_fails(folder, capsys):
    path = folder / "missing.toml"
    with pytest.raises(StudyError, match="no such rule table"):
        edge.read_rules(path)
    code, err = run(capsys, "--rules", path, "--gds", probe(folder), "--out-dir", folder / "out")
    assert code == 1 and str(path) in err, err


# THE PLATFORM
@pytest.fixture(scope="module")
def platform(rules):
    cells = edge.read_cells(need_platform())
    return cells, edge.study(cells, *rules)


@pytest.fixture(scope="module")
def fresh():
    need_platform()
    out = work_folder("fresh")
    result = subprocess.run([sys.executable, "rules/edge_study.py", "--out-dir", str(out), "--abuts"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    return result, out


def committed_rows():
    lines = (COMMITTED / edge.CSV_NAME).read_text().splitlines()
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def holds(row, cell):
    names = row["cells"].split()
    if names[:2] == ["all", "but"]:
        return cell not in names[2:]
    return names == ["all"] or cell in names


def test_a221o_1_npc_touches_its_right_side(platform):
    # The npc box (3.845, 0.155; 4.320, 0.525) was read from the GDS by the KLayout query
    # "shapes on layer 95/20 from cell sky130_fd_sc_hs__a221o_1"
    cells, pieces = platform
    assert [width for name, width, *_ in cells if name == "sky130_fd_sc_hs__a221o_1"] == [4320]
    found = [p for p in pieces if (p.cell, p.layer, p.edge, p.start, p.end, p.distance)
             == ("a221o_1", "npc", "right", 155, 525, 0)]
    assert len(found) == 1
    rows = [row for row in committed_rows() if (row["layer"], row["edge"], row["kind"], row["start"], row["end"],
                                                row["distance"]) == ("npc", "right", "piece", "0.155", "0.525", "0.000")]
    assert len(rows) == 1 and holds(rows[0], "a221o_1"), rows


@pytest.mark.parametrize("name", [edge.CSV_NAME, edge.NOTE_NAME])
def test_committed_study_is_fresh(fresh, name):
    result, out = fresh
    assert (out / name).is_file(), result.stderr
    assert (COMMITTED / name).read_text() == (out / name).read_text(), \
        f"doc/{name} differs from {out / name}; run make edge-study-commit"


def test_committed_bands_pass(fresh):
    result, _ = fresh
    assert result.returncode == 0 and result.stderr == "", result.stderr


def test_abutted_cells_are_in_the_signoff(fresh):
    result, _ = fresh
    printed = {line.split(":")[0] for line in result.stdout.splitlines()}
    with open(ROOT / "signoff" / "jv_cells.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["abuts"]
    assert printed, "--abuts printed no cell"
    assert sorted(printed - set(listed)) == []
