import difflib
import json
import subprocess

import pytest

from generator import FROZEN, ROOT, run_jv_cell

CASES = ROOT / "tests" / "cases"
CELL = "jv_xor2_1"


def case(name):
    path = CASES / f"place_xor2_{name}.json"
    assert path.is_file(), f"{path} is missing"
    return path


def changed_lines(old, new):
    diff = difflib.unified_diff(old.read_text().splitlines(), new.read_text().splitlines(), lineterm="", n=0)
    return [line for line in diff if line[:1] in "+-" and line[:3] not in ("+++", "---")]


def test_frozen_builds(tmp_path):
    result = run_jv_cell(CELL, tmp_path, placement=FROZEN)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "lef"):
        assert (tmp_path / f"{CELL}.{suffix}").is_file()


# Each case is the frozen placement with one line changed or added, or the frozen
# schematic so changed beside it, so that it fails for its own reason alone
@pytest.mark.parametrize("path", sorted(p for p in CASES.glob("place_xor2_*.json") if p != FROZEN), ids=lambda p: p.stem)
def test_case_is_a_small_edit(path):
    lines = changed_lines(FROZEN, path)
    assert 1 <= len(lines) <= 2, f"{path.name} differs from {FROZEN.name} in: {lines}"
    schematics = json.loads(path.read_text())["schematics"]
    frozen = json.loads(FROZEN.read_text())["schematics"]
    if schematics != frozen:
        assert schematics == [str(path.with_suffix(".spice").relative_to(ROOT))]
        lines = changed_lines(ROOT / frozen[0], path.with_suffix(".spice"))
        assert 1 <= len(lines) <= 2, f"{path.stem}.spice differs from {frozen[0]} in: {lines}"


@pytest.mark.parametrize("name, words", [
    ("contact_net", ["XNA2", "column 6", "a_inv", "a_buf"]),
    ("unplaced", ["XNE", "not placed"]),
    ("placed_twice", ["XNA", "placed twice"]),
    ("even_gate", [CELL, "XNA2", "column 4", "gate columns are odd"]),
    ("unknown_level", ["lane9", "not a pad level"]),
    ("pin_off_net", ["pin A", "li1"]),
    ("multiplier", ["multipliers", "place_xor2_multiplier.spice:12"]),
    ("npc_side", [CELL, "npc", "right side", "0.745", "[template.side.npc]"]),
    ("bare_level", ["place_xor2_bare_level.json", "wires 1", "'from'", "not a level name"]),
])
def test_broken_placement(tmp_path, name, words):
    result = run_jv_cell(CELL, tmp_path, placement=case(name))
    message = result.stderr
    assert result.returncode != 0, f"{name} was accepted"
    for word in words:
        assert word in message, f"{name}: '{word}' not in: {message}"
    assert not (tmp_path / f"{CELL}.gds").exists(), f"{name} left a GDS behind"


# KNOWN BUGS
def test_fractional_nf(tmp_path):
    result = run_jv_cell(CELL, tmp_path, placement=case("fractional_nf"))
    assert result.returncode != 0, "nf=1.5 was accepted"
    assert "nf" in result.stderr and "XNY" in result.stderr, result.stderr


def test_duplicate_device(tmp_path):
    result = run_jv_cell(CELL, tmp_path, placement=case("duplicate_device"))
    assert result.returncode != 0, "two devices named XNY were accepted"
    assert "XNY" in result.stderr, result.stderr


def test_pin_not_port(tmp_path):
    result = run_jv_cell(CELL, tmp_path, placement=case("pin_not_port"))
    assert result.returncode != 0, "a pin on the internal net mux was accepted"
    assert "mux" in result.stderr, result.stderr


@pytest.mark.parametrize("name", ["unknown_level", "wire_level"])
def test_unknown_level_names_the_cell(tmp_path, name):
    result = run_jv_cell(CELL, tmp_path, placement=case(name))
    assert result.returncode != 0
    assert "lane9" in result.stderr, result.stderr
    assert CELL in result.stderr, result.stderr


def test_missing_placement(tmp_path):
    placement = tmp_path / f"{CELL}.json"
    result = run_jv_cell(CELL, tmp_path, placement=placement)
    assert result.returncode != 0
    assert str(placement) in result.stderr, result.stderr


def test_missing_schematic(tmp_path):
    schematic = tmp_path / f"{CELL}.spice"
    plan = json.loads(FROZEN.read_text())
    plan["schematics"] = [str(schematic)]
    placement = tmp_path / f"{CELL}.json"
    placement.write_text(json.dumps(plan))
    result = run_jv_cell(CELL, tmp_path, placement=placement)
    assert result.returncode != 0
    assert str(schematic) in result.stderr, result.stderr


# KIT
def test_unknown_kit():
    result = subprocess.run(["make", "--no-print-directory", "kit", "PDK=nokit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "'nokit'" in result.stdout + result.stderr


def test_known_kit():
    result = subprocess.run(["make", "--no-print-directory", "kit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
