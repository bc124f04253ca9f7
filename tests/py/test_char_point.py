import hashlib
import os
import re
import shutil
import subprocess

import pytest

from char_support import CASES, ROOT
from char.characterise import corners_of

CELL = "jv_xor2_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / "jevra__ss_100C_1v60.lib"
CORNERS = [corner.name for corner in corners_of(ROOT / "signoff" / "jv_cells.limits.toml")]
KINDS = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
DECK = CASES / "char_point_ss.sp"
# Grid points of the ss table from A with B high: transition (ns), load (pF); the deck's ramp is
# the first transition's, and the test writes each load into it
POINTS = {"27fF": (0.284, 0.027016), "2.5fF": (0.284, 0.00246621)}
TRANSITION, LOAD = POINTS["27fF"]
# Points whose edges the committed cell does not tell apart, so a swapped edge would pass there
EDGE_MISSES = {
    "27fF": "jv_xor2_1 as re-sized on 2026-12-21: rise and fall transitions 0.361 and 0.355 ns, 1.7 % apart",
}


# LIBERTY
def block_after(text, start):
    """Text of the brace group that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[opening + 1:index]
    raise AssertionError(f"group at {start} is not closed")


def numbers(text):
    return [float(word) for word in text.split(",")]


def arc_tables(text, cell, pin, when):
    start = text.find(f"cell (\"{cell}\")")
    assert start >= 0, f"no cell {cell}"
    body = block_after(text, start)
    found = []
    for match in re.finditer(r"timing \(\) \{", body):
        group = block_after(body, match.start())
        if f"related_pin : \"{pin}\";" in group and f"when : \"{when}\";" in group:
            found.append(group)
    assert len(found) == 1, f"{len(found)} timing groups of {cell} from {pin} when {when}"
    tables = {}
    for kind in KINDS:
        match = re.search(kind + r" \(\"\w+\"\) \{\s*index_1\(\"([^\"]*)\"\);\s*index_2\(\"([^\"]*)\"\);"
                          r"\s*values\((.*?)\);", found[0], re.S)
        assert match, f"no {kind} in the timing group of {cell} from {pin} when {when}"
        rows = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", match.group(3))]
        tables[kind] = (numbers(match.group(1)), numbers(match.group(2)), rows)
    return tables


def value_at(table, transition, load):
    transitions, loads, rows = table
    assert transition in transitions and load in loads, f"{transition} ns, {load} pF not on the grid"
    return rows[transitions.index(transition)][loads.index(load)]


def point_of_liberty(point):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    transition, load = POINTS[point]
    tables = arc_tables(LIBERTY.read_text(), CELL, "A", "B")
    return {kind: value_at(tables[kind], transition, load) for kind in KINDS}


# SIMULATION
def simulate(tmp_path, point):
    transition, load = POINTS[point]
    assert transition == TRANSITION, f"{DECK.name} ramps at {TRANSITION} ns, not {transition} ns"
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make lib"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    text = DECK.read_text()
    assert "$PDK_ROOT" in text
    include = f".include \"{NETLIST.relative_to(ROOT)}\""
    assert include in text, f"{DECK.name} does not include {NETLIST.relative_to(ROOT)}"
    assert ".param load=27.016f\n" in text, f"{DECK.name} sets no .param load"
    text = text.replace(".param load=27.016f\n", f".param load={load * 1000:g}f\n")
    # Run the copy in tmp_path, where ngspice leaves bsim4v5.out, with the include made whole
    deck = tmp_path / DECK.name
    deck.write_text(text.replace("$PDK_ROOT", pdk_root).replace(include, f".include \"{NETLIST}\""))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (tmp_path / "deck.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}; see {tmp_path / 'deck.log'}"
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    assert not errors, errors
    measured = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            measured[words[1]] = float(words[2]) * 1e9
    assert sorted(measured) == sorted(KINDS), log[-2000:]
    return measured


@pytest.mark.parametrize("point", POINTS)
def test_table_point_against_a_second_simulation(tmp_path, point):
    table = point_of_liberty(point)
    measured = simulate(tmp_path, point)
    for kind in KINDS:
        assert measured[kind] == pytest.approx(table[kind], rel=0.01), \
            f"{kind}: {measured[kind]:.4f} ns simulated, {table[kind]:.4f} ns in {LIBERTY.name}"


@pytest.mark.parametrize("point", [pytest.param(point, marks=[pytest.mark.xfail(strict=True, reason=EDGE_MISSES[point])])
                                   if point in EDGE_MISSES else point for point in POINTS])
def test_table_point_tells_the_edges_apart(point):
    # A rising and a falling delay within 5 % of each other would let a swapped edge pass
    table = point_of_liberty(point)
    assert abs(table["cell_rise"] - table["cell_fall"]) > 0.05 * min(table["cell_rise"], table["cell_fall"])
    assert abs(table["rise_transition"] - table["fall_transition"]) > \
        0.05 * min(table["rise_transition"], table["fall_transition"])


def test_timing_group_reader():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    text = LIBERTY.read_text()
    when_low = arc_tables(text, CELL, "A", "!B")
    when_high = arc_tables(text, CELL, "A", "B")
    assert when_low["cell_rise"] != when_high["cell_rise"]
    with pytest.raises(AssertionError):
        arc_tables(text, CELL, "C", "B")
    with pytest.raises(AssertionError):
        arc_tables(text, "jv_nocell_1", "A", "B")
    with pytest.raises(AssertionError):
        value_at(when_high["cell_rise"], 0.3, LOAD)


# HEADER
def header_digests(path):
    assert path.is_file(), f"{path} is missing"
    header = path.read_text().split("*/", 1)[0]
    return dict(re.findall(r"^\s+(\S+) sha256 ([0-9a-f]{64})$", header, re.M))


def netlist_digest(path):
    assert path.is_file(), f"{path} is missing; run make lib"
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_names_the_extracted_netlist(corner):
    digests = header_digests(ROOT / "lib" / f"jevra__{corner}.lib")
    assert CELL in digests, f"lib/jevra__{corner}.lib names no netlist digest for {CELL}"
    assert digests[CELL] == netlist_digest(NETLIST), \
        f"lib/jevra__{corner}.lib was written from another {NETLIST.relative_to(ROOT)}"


def test_committed_libraries_are_those_of_the_corners():
    assert sorted(path.name for path in (ROOT / "lib").glob("*.lib")) == sorted(f"jevra__{name}.lib" for name in CORNERS)


def test_header_reader_needs_the_netlist(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        netlist_digest(tmp_path / f"{CELL}.spice")
    with pytest.raises(AssertionError, match="missing"):
        header_digests(tmp_path / "jevra__tt_025C_1v80.lib")


def test_header_reader_reads_only_the_header(tmp_path):
    digest = "0" * 64
    path = tmp_path / "jevra__tt_025C_1v80.lib"
    path.write_text(f"/* Written by char\n   {CELL} sha256 {digest}\n*/\nlibrary (\"x\") {{\n"
                    f"   jv_other_1 sha256 {'1' * 64}\n}}\n")
    assert header_digests(path) == {CELL: digest}
