import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1].parent
RULES = ROOT / "rules" / "sky130hs.toml"
JV_CELL = ROOT / "build" / "cmake" / "jv-cell"


def run_jv_cell(cell, folder, out):
    # Fail rather than skip when jv-cell is missing, so that a bare checkout cannot pass
    assert JV_CELL.is_file(), f"{JV_CELL} is not built; run make first"
    out = Path(out)
    command = [
        str(JV_CELL),
        "--rules", str(RULES),
        "--cell", cell,
        "--dir", str(folder),
        "--gds", str(out / f"{cell}.gds"),
        "--lef", str(out / f"{cell}.lef"),
        "--place", str(out / f"{cell}.json"),
    ]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)
