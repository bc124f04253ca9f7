import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1].parent
RULES = ROOT / "rules" / "sky130hs.toml"
JV_CELL = ROOT / "build" / "cmake" / "jv-cell"
FROZEN = ROOT / "tests" / "cases" / "place_xor2_frozen.json"
TAP = ROOT / "cells" / "jv_tap_1" / "jv_tap_1.toml"


def run_jv_cell(cell, out, *, placement=None, tap=None, rules=RULES):
    # Fail rather than skip when jv-cell is missing, so that a bare checkout cannot pass
    assert JV_CELL.is_file(), f"{JV_CELL} is not built; run make first"
    assert (placement is None) != (tap is None), "give jv-cell a placement or a tap TOML"
    out = Path(out)
    source = ["--placement", str(placement)] if tap is None else ["--tap", str(tap)]
    command = [
        str(JV_CELL),
        "--rules", str(rules),
        "--cell", cell,
        *source,
        "--gds", str(out / f"{cell}.gds"),
        "--lef", str(out / f"{cell}.lef"),
    ]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)


def um(value):
    return round(value * 1000)


# LEF
def lef_of(path):
    size = None
    rects = []
    pin = None
    layer = None
    section = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin, section = words[1], "PIN"
        elif words[0] == "OBS":
            pin, section = None, "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            x0, y0, x1, y1 = (um(float(v)) for v in words[1:5])
            rects.append({"section": section, "pin": pin, "layer": layer, "box": db.Box(x0, y0, x1, y1)})
        elif words[0] == "END" and len(words) == 1 and section == "OBS":
            section = None
    return size, rects
