import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
INVENTORY = HERE / "inventory.tcl"

TAP = "jv_tap_1"
KIT_TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
FILL = ("sky130_fd_sc_hs__fill_1", "sky130_fd_sc_hs__fill_2",
        "sky130_fd_sc_hs__fill_4", "sky130_fd_sc_hs__fill_8")
TAP_REACH_UM = 15.0
TIMEOUT_S = 300


class Unreadable(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    y: int
    height: int
    orient: str


@dataclass(frozen=True)
class Inst:
    name: str
    master: str
    x: int
    y: int
    width: int
    height: int
    orient: str


# INVENTORY
def parse_inventory(text):
    unit = None
    rows, insts = [], []
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        # OpenROAD's own banner and messages
        if not words or not words[0].startswith("jv_"):
            continue
        if end is not None:
            raise Unreadable(f"line {number}: '{line}' after the end line")
        key = words[0]
        try:
            if key == "jv_unit" and len(words) == 2 and unit is None:
                unit = int(words[1])
                if unit <= 0:
                    raise ValueError
            elif key == "jv_row" and len(words) == 5 and unit is not None:
                y, height = int(words[2]), int(words[3])
                if height <= 0 or words[4] not in ("R0", "MX"):
                    raise ValueError
                rows.append(Row(words[1], y, height, words[4]))
            elif key == "jv_inst" and len(words) == 8 and unit is not None:
                x, y, width, height = (int(v) for v in words[3:7])
                if width <= 0 or height <= 0:
                    raise ValueError
                insts.append(Inst(words[1], words[2], x, y, width, height, words[7]))
            elif key == "jv_end" and len(words) == 3:
                end = (int(words[1]), int(words[2]))
            else:
                raise ValueError
        except ValueError:
            raise Unreadable(f"line {number}: cannot parse '{line}'") from None
    if unit is None:
        raise Unreadable("no unit line: the inventory did not run")
    if end is None:
        raise Unreadable("no end line: the inventory was cut short")
    if end != (len(rows), len(insts)):
        raise Unreadable(f"the end line counts {end[0]} rows and {end[1]} instances; "
                         f"{len(rows)} and {len(insts)} were read")
    return unit, rows, insts


def read_inventory(odb, openroad="openroad"):
    odb = Path(odb)
    if not odb.is_file():
        raise Unreadable(f"{odb}: no such database")
    exe = shutil.which(openroad)
    if exe is None:
        raise Unreadable(f"{openroad}: not found on PATH")
    env = dict(os.environ, JV_ODB=str(odb))
    try:
        run = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(INVENTORY)],
                             capture_output=True, text=True, env=env, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise Unreadable(f"{odb}: OpenROAD took over {TIMEOUT_S} s") from None
    if run.returncode != 0:
        raise Unreadable(f"{odb}: OpenROAD exited {run.returncode}: {run.stderr.strip()[-400:]}")
    return parse_inventory(run.stdout)


# TAP REACH
def tap_reach(span, taps):
    """Farthest distance from a point of span (x0, x1) to the nearest tap span; None if no tap."""
    if not taps:
        return None
    # Merge taps that overlap, so that a tap inside a longer one hides no gap
    merged = []
    for t0, t1 in sorted(taps):
        if merged and t0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], t1))
        else:
            merged.append((t0, t1))
    taps = merged
    x0, x1 = span

    def distance(p):
        return min(max(t0 - p, p - t1, 0) for t0, t1 in taps)

    # The farthest point is an end of the span or the middle of a gap between taps
    points = [x0, x1]
    for (_, a1), (b0, _) in zip(taps, taps[1:]):
        middle = (a1 + b0) / 2
        if x0 < middle < x1:
            points.append(middle)
    return max(distance(p) for p in points)


def well_neighbours(rows):
    """For each row's y, the y of the rows that share its n-well and its p-well.

    A row in R0 has VGND below and VPWR above, so its n-well joins the row above, which must
    be flipped (MX) to abut it, and its p-well joins the row below.
    """
    by_y = {r.y: r for r in rows}
    shares = {}
    for r in rows:
        above, below = by_y.get(r.y + r.height), by_y.get(r.y - r.height)
        if r.orient == "R0":
            nwell, pwell = above, below
        else:
            nwell, pwell = below, above
        shares[r.y] = tuple(n.y if n is not None and n.orient != r.orient else None
                            for n in (nwell, pwell))
    return shares


# RULES
def judge(unit, rows, insts, cells):
    """The rules that the block breaks; empty when it keeps them all.

    cells are the jv masters that the block may hold besides jv_tap_1 and fill.
    """
    allowed = set(cells) | {TAP} | set(FILL)
    faults = []
    for master in sorted({i.master for i in insts} - allowed):
        names = sorted(i.name for i in insts if i.master == master)
        faults.append(f"foreign master {master}: {len(names)} instance(s), first {names[0]}")
    if any(i.master == KIT_TAP for i in insts):
        faults.append(f"the platform's tap {KIT_TAP} is placed; the rows take {TAP} only")
    taps = [i for i in insts if i.master == TAP]
    if not taps:
        faults.append(f"no {TAP}: the block holds no jv tap")

    row_ys = {r.y for r in rows}
    taps_in = {}
    for t in taps:
        taps_in.setdefault(t.y, []).append((t.x, t.x + t.width))
    shares = well_neighbours(rows)
    limit = TAP_REACH_UM * unit
    for i in sorted(insts, key=lambda i: i.name):
        if i.master == TAP or i.master in FILL:
            continue
        if i.y not in row_ys:
            faults.append(f"{i.name} ({i.master}) at y = {i.y / unit:.3f} um is in no row")
            continue
        # Each well of the cell is tapped in its own row or in the row that shares that well
        worst = 0
        for neighbour in shares[i.y]:
            spans = taps_in.get(i.y, []) + (taps_in.get(neighbour, []) if neighbour is not None else [])
            reach = tap_reach((i.x, i.x + i.width), spans)
            worst = None if reach is None or worst is None else max(worst, reach)
        if worst is None:
            faults.append(f"{i.name} ({i.master}): a well of its row at y = {i.y / unit:.3f} um "
                          f"has no {TAP}")
        elif worst > limit:
            faults.append(f"{i.name} ({i.master}): a point lies {worst / unit:.3f} um from the "
                          f"nearest {TAP} in its well, over {TAP_REACH_UM} um")
    return faults


def library_cells(config):
    try:
        with open(config, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{config}: {error}") from None
    library = data.get("library")
    if not isinstance(library, dict):
        raise Unreadable(f"{config}: [library] is not a table")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise Unreadable(f"{config}: [library] cells is not a list of cell names")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Hold a placed block to jv cells, jv_tap_1 and fill, with every cell "
                    f"within {TAP_REACH_UM} um of a jv tap. Exit 0 kept, 1 broken, 2 unreadable.")
    parser.add_argument("odb", help="the block's final database")
    parser.add_argument("--config", default=str(HERE.parents[1] / "signoff" / "jv_cells.toml"),
                        help="signoff configuration whose [library] cells may be placed")
    args = parser.parse_args(argv)
    try:
        cells = library_cells(args.config)
        unit, rows, insts = read_inventory(args.odb)
    except Unreadable as error:
        print(f"rows check: cannot judge: {error}", file=sys.stderr)
        return 2
    faults = judge(unit, rows, insts, cells)
    counts = {}
    for i in insts:
        counts[i.master] = counts.get(i.master, 0) + 1
    for master in sorted(counts):
        print(f"{master:34s} {counts[master]:5d}")
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"rows check: {'FAIL' if faults else 'PASS'} "
          f"({len(rows)} rows, {len(insts)} instances, {len(faults)} faults)")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
