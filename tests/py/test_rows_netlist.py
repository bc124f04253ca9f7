import subprocess

import pytest

from generator import ROOT
from rows_support import CASES, RESULTS, load

BENCH = CASES / "rows_parity_bench.v"
XOR2_MODEL = ROOT / "cells" / "jv_xor2_1" / "jv_xor2_1.v"
ROUTED = RESULTS / "6_final.v"
WALKING = {(1 << i) for i in range(32)} | {~(1 << i) & 0xFFFFFFFF for i in range(32)}
RANDOM_VECTORS = 500


netlist = load("rows_netlist", ROOT / "block" / "rows" / "netlist.py")


def leaves(count):
    return [f"n{i}" for i in range(count)]


def simulate(tmp_path, design):
    sim = tmp_path / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(BENCH), str(XOR2_MODEL), str(design)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    vectors = []
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] == "jv_vector":
            vectors.append((int(words[1], 16), int(words[2], 16), words[3]))
    return vectors


def assert_parity(vectors):
    assert len(vectors) >= len(WALKING) + RANDOM_VECTORS, f"the bench printed {len(vectors)} vectors"
    assert WALKING <= {a << 16 | b for a, b, _ in vectors}, "a walking one or zero is missing"
    wrong = [(a, b, par) for a, b, par in vectors if par != str(bin(a << 16 | b).count("1") % 2)]
    assert not wrong, f"{len(wrong)} wrong, first a = {wrong[0][0]:04x} b = {wrong[0][1]:04x} par = {wrong[0][2]}"


# PARITY_TREE
@pytest.mark.parametrize("count", [2, 3, 5, 7, 8, 9, 31, 32])
def test_tree_has_one_cell_fewer_than_leaves(count):
    assert len(netlist.parity_tree(leaves(count))) == count - 1


@pytest.mark.parametrize("count", [2, 3, 5, 7, 8, 9, 31, 32])
def test_last_cell_drives_the_root(count):
    tree = netlist.parity_tree(leaves(count), root="top")
    assert tree[-1][2]["Y"] == "top"
    assert [pins["Y"] for _, _, pins in tree].count("top") == 1


@pytest.mark.parametrize("count", [0, 1])
def test_tree_of_fewer_than_two_leaves_fails(count):
    with pytest.raises(ValueError, match=f"parity tree: {count} input nets"):
        netlist.parity_tree(leaves(count))


# SIMULATION
def test_written_netlist_computes_parity(tmp_path):
    design = tmp_path / "jv_rows.v"
    design.write_text(netlist.netlist())
    assert_parity(simulate(tmp_path, design))


# The routed netlist names only jv_xor2_1; fill and tap cells are left out of it
def test_routed_netlist_computes_parity(tmp_path):
    assert ROUTED.is_file(), f"{ROUTED} is not built; run make block first"
    assert_parity(simulate(tmp_path, ROUTED))


def test_bench_that_prints_nothing_fails(tmp_path):
    with pytest.raises(AssertionError, match="printed 0 vectors"):
        assert_parity([])
