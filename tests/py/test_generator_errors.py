import shutil
import subprocess

import pytest

from generator import ROOT, run_jv_cell

CASES = ROOT / "tests" / "cases"
BASE = CASES / "xor2_base"
CELL = "jv_xor2_1"


def cell_folder(tmp_path, case):
    # Each case folder holds only the file it breaks; the other comes from the base
    folder = tmp_path / "cell"
    shutil.copytree(BASE, folder)
    if case:
        source = CASES / f"xor2_{case}"
        files = list(source.iterdir())
        assert files, f"{source} is empty"
        for path in files:
            shutil.copy(path, folder / path.name)
    return folder


def test_base_builds(tmp_path):
    result = run_jv_cell(CELL, cell_folder(tmp_path, None), tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "lef", "json"):
        assert (tmp_path / f"{CELL}.{suffix}").is_file()


@pytest.mark.parametrize("case, words", [
    ("contact_net", ["XNA2", "columns 4 and 6", "a_inv", "a_buf"]),
    ("unplaced", ["XNE", "not placed"]),
    ("placed_twice", ["XNA", "placed twice"]),
    ("even_gate", ["[[gate]] 2", "odd", f"{CELL}.toml"]),
    ("unknown_level", ["lane9"]),
    ("pin_off_net", ["pin A", "li1"]),
    ("multiplier", ["multipliers", f"{CELL}.spice:12"]),
    ("npc_side", [CELL, "npc", "left side", "0.745", "[template.side.npc]"]),
])
def test_broken_placement(tmp_path, case, words):
    result = run_jv_cell(CELL, cell_folder(tmp_path, case), tmp_path)
    message = result.stderr
    assert result.returncode != 0, f"{case} was accepted"
    for word in words:
        assert word in message, f"{case}: '{word}' not in: {message}"
    assert not (tmp_path / f"{CELL}.gds").exists(), f"{case} left a GDS behind"


# KNOWN BUGS
def test_fractional_nf(tmp_path):
    result = run_jv_cell(CELL, cell_folder(tmp_path, "fractional_nf"), tmp_path)
    assert result.returncode != 0, "nf=1.5 was accepted"
    assert "nf" in result.stderr and "XNY" in result.stderr, result.stderr


def test_duplicate_device(tmp_path):
    result = run_jv_cell(CELL, cell_folder(tmp_path, "duplicate_device"), tmp_path)
    assert result.returncode != 0, "two devices named XNY were accepted"
    assert "XNY" in result.stderr, result.stderr


def test_pin_not_port(tmp_path):
    result = run_jv_cell(CELL, cell_folder(tmp_path, "pin_not_port"), tmp_path)
    assert result.returncode != 0, "a pin on the internal net mux was accepted"
    assert "mux" in result.stderr, result.stderr


def test_unknown_level_names_the_cell(tmp_path):
    result = run_jv_cell(CELL, cell_folder(tmp_path, "unknown_level"), tmp_path)
    assert result.returncode != 0
    assert CELL in result.stderr, result.stderr


def test_missing_placement(tmp_path):
    folder = cell_folder(tmp_path, None)
    (folder / f"{CELL}.toml").unlink()
    result = run_jv_cell(CELL, folder, tmp_path)
    assert result.returncode != 0
    assert str(folder / f"{CELL}.toml") in result.stderr, result.stderr


def test_missing_schematic(tmp_path):
    folder = cell_folder(tmp_path, None)
    (folder / f"{CELL}.spice").unlink()
    result = run_jv_cell(CELL, folder, tmp_path)
    assert result.returncode != 0
    assert str(folder / f"{CELL}.spice") in result.stderr, result.stderr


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
