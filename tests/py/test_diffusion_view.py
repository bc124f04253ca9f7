import json
import re
import subprocess

import pytest

from generator import JV_CELL, ROOT, RULES

CASES = ROOT / "tests" / "cases"
JV_PLACE = ROOT / "build" / "cmake" / "jv-place"
BUILT = ROOT / "build" / "diffusion" / "jv_xor2_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "jv_xor2_1.spice"

# By hand from the rule table: gate columns stand 0.24 um apart, a gate is 0.15 um long, a licon
# 0.17 um wide, and an open end reaches licon.5c = 0.06 um past its licon
COLUMN, GATE, LICON, END = 0.24, 0.15, 0.17, 0.06


def devices(path):
    """Each device's model, gate, width and, by terminal net, diffusion area and perimeter."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        # Magic names a net's pieces NET__...
        drain, gate, source = (word.split("__")[0] for word in words[1:4])
        terminals = {}
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            figure = (float(values[area]), float(values[perimeter]))
            terminals[net] = tuple(a + b for a, b in zip(terminals.get(net, (0.0, 0.0)), figure))
        found.append((words[5], gate, float(values["w"]), terminals))
    assert found, f"{path}: no device"
    return found


def folded(tmp_path):
    placement = tmp_path / "folded.json"
    assert JV_PLACE.is_file(), f"{JV_PLACE} is not built; run make first"
    run = subprocess.run([str(JV_PLACE), "--rules", str(RULES), "--set", "folded",
                          "--member", f"jv_diffusion_folded={CASES / 'diffusion_folded.spice'}",
                          "--rlimit", "20000000", "--out", str(placement)],
                         capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert run.returncode == 0, run.stderr
    return placement


def jv_cell(*arguments):
    assert JV_CELL.is_file(), f"{JV_CELL} is not built; run make first"
    return subprocess.run([str(JV_CELL), "--rules", str(RULES), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


# BY HAND
def test_folded_inverter_by_hand(tmp_path):
    placement = folded(tmp_path)
    out = tmp_path / "folded.spice"
    run = jv_cell("--cell", "jv_diffusion_folded", "--placement", placement, "--gds", tmp_path / "f.gds",
                  "--lef", tmp_path / "f.lef", "--spice", out)
    assert run.returncode == 0, run.stderr
    plan = json.loads(placement.read_text())
    widths = {"XN": 0.42, "XP": 0.82}
    users = {}
    for f in plan["fingers"]:
        for side in ("left", "right"):
            users.setdefault((f["row"], f[side]), []).append(f["column"])
    lines = {line.split()[0]: line.split() for line in out.read_text().splitlines() if line.startswith("X")}
    assert sorted(lines) == ["XN", "XP_1", "XP_2"]
    shared = 0
    for f in plan["fingers"]:
        name = f["device"] if f["fingers"] == 1 else f"{f['device']}_{f['finger']}"
        w = widths[f["device"]]
        values = dict(word.split("=") for word in lines[name][6:])
        assert float(values["w"]) == pytest.approx(w)
        # the drain is on the left unless the finger is flipped
        drain, source = ("right", "left") if f["flip"] else ("left", "right")
        for side, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            gates = users[(f["row"], f[side])]
            if len(gates) == 2:
                shared += 1
                length = abs(gates[0] - gates[1]) * COLUMN - GATE
                want = (w * length / 2, (2 * length + 2 * w) / 2)
            else:
                length = abs(f[side] - f["column"]) * COLUMN - GATE / 2 + LICON / 2 + END
                want = (w * length, 2 * (length + w))
            assert float(values[area]) == pytest.approx(want[0], abs=1e-6), (name, side)
            assert float(values[perimeter]) == pytest.approx(want[1], abs=1e-6), (name, side)
    # the two P fingers share their middle contact
    assert shared == 2


# AGAINST MAGIC
def test_built_cell_carries_the_diffusion_that_magic_extracts():
    for path in (BUILT, EXTRACTED):
        assert path.is_file(), f"{path} is missing; run make and make lib first"
    ours, magic = devices(BUILT), devices(EXTRACTED)
    assert len(ours) == len(magic)
    unmatched = list(magic)
    for model, gate, w, terminals in ours:
        match = [d for d in unmatched if d[0] == model and d[1] == gate and d[2] == pytest.approx(w)
                 and set(d[3]) == set(terminals)]
        assert len(match) == 1, f"{model} with gate {gate}, w = {w}: {len(match)} devices in {EXTRACTED}"
        unmatched.remove(match[0])
        for net, (area, perimeter) in terminals.items():
            assert match[0][3][net][0] == pytest.approx(area, abs=1e-5), (gate, net)
            assert match[0][3][net][1] == pytest.approx(perimeter, abs=1e-4), (gate, net)


# ERRORS
def test_tap_has_no_diffusion_view(tmp_path):
    run = jv_cell("--cell", "jv_tap_1", "--tap", ROOT / "cells" / "jv_tap_1" / "jv_tap_1.toml", "--gds",
                  tmp_path / "t.gds", "--lef", tmp_path / "t.lef", "--spice", tmp_path / "t.spice")
    assert run.returncode == 2
    assert "the tap has none" in run.stderr
    assert not (tmp_path / "t.spice").exists()


def test_unwritable_view_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = jv_cell("--cell", "jv_diffusion_folded", "--placement", folded(tmp_path), "--gds", tmp_path / "f.gds",
                  "--lef", tmp_path / "f.lef", "--spice", blocker / "f.spice")
    assert run.returncode != 0
    assert re.search(r"file", run.stderr), run.stderr
