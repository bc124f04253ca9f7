import argparse
import csv
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = "$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
RULES = ROOT / "rules" / "sky130hs.toml"
CSV_NAME = "edge_study.csv"
NOTE_NAME = "edge_study.md"
COMMAND = "$PYTHON_EXE rules/edge_study.py"
PREFIX = "sky130_fd_sc_hs__"
BOUNDARY = (236, 0)
FAR = 10**6

# Layer: GDS number, datatype, width rule, and the rules that space it from each layer of a
# neighbour (its own spacing first). A rule of 0 means the two may touch but not overlap.
LAYERS = {
    "npc": (95, 20, "npc.1", {"npc": "npc.2"}),
    "nsdm": (93, 44, "nsd.1", {"nsdm": "nsd.2", "psdm": 0}),
    "psdm": (94, 20, "psd.1", {"psdm": "psd.2", "nsdm": 0}),
    "nwell": (64, 20, "nwell.1", {"nwell": "nwell.2a"}),
    "lvtn": (125, 44, "lvtn.1a", {"lvtn": "lvtn.2", "hvtp": "lvtn.9"}),
    "hvtp": (78, 44, "hvtp.1", {"hvtp": "hvtp.2", "lvtn": "lvtn.9"}),
    "poly": (66, 20, "poly.1a", {"poly": "poly.2", "diff": "poly.4"}),
    "diff": (65, 20, "difftap.1", {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.4"}),
    "tap": (65, 44, "difftap.1", {"tap": "difftap.3", "diff": "difftap.3"}),
    "li1": (67, 20, "li.1", {"li1": "li.3"}),
    "licon1": (66, 44, "licon.1", {"licon1": "licon.2"}),
    "mcon": (67, 44, "ct.1", {"mcon": "ct.2"}),
    "met1": (68, 20, "m1.1", {"met1": "m1.2"}),
}
EDGES = ("left", "right", "bottom", "top")
INSETS = {"inset": ("left", "right"), "bottom_inset": ("bottom",), "top_inset": ("top",)}
SIDES = ("left", "right")
ENDS = ("bottom", "top")


class StudyError(Exception):
    pass


def nm(value):
    return round(value * 1000)


def um(value):
    return f"{value / 1000:.3f}"


@dataclass(frozen=True)
class Piece:
    cell: str
    layer: str
    edge: str
    start: int      # along the edge, nm: y at a side, x at an end
    end: int
    distance: int   # from the edge into the cell, nm; negative past it
    part: int = 0   # which connected shape of the layer near this edge it belongs to
    kind: str = "piece"  # at an end also "row", across the cell as rails and wells are, and
                         # "contacts", a rail contact on every site
    tail: int = 0   # of a row or a run of contacts: from its end to the right side, nm


# RULE TABLE
def read_rules(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise StudyError(f"{path}: no such rule table")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot parse: {error}")
    rules = table.get("rules")
    template = table.get("template")
    if not isinstance(rules, dict) or not isinstance(template, dict):
        raise StudyError(f"{path}: needs [template] and [rules]")

    def rule(name):
        if name == 0:
            return 0
        value = rules.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StudyError(f"{path}: [rules] has no number '{name}'")
        if value <= 0:
            raise StudyError(f"{path}: [rules] '{name}' must be above 0")
        return nm(value)

    layers = {}
    for layer, (number, datatype, width, spacings) in LAYERS.items():
        layers[layer] = {
            "gds": (number, datatype),
            "width": rule(width),
            "spacing": {other: rule(name) for other, name in spacings.items()},
            "rule_names": {other: name for other, name in spacings.items()},
            "width_name": width,
        }
    sides = template.get("side")
    if not isinstance(sides, dict):
        raise StudyError(f"{path}: [template.side] is missing")
    bands = {}
    for layer, entry in sides.items():
        where = f"{path}: [template.side.{layer}]"
        if layer not in LAYERS:
            raise StudyError(f"{where}: no such layer in the study")
        if not isinstance(entry, dict):
            raise StudyError(f"{where} is not a table")
        unknown = set(entry) - {"inset", "bottom_inset", "top_inset", "bands"}
        if unknown:
            raise StudyError(f"{where}: unknown key '{sorted(unknown)[0]}'")
        values = {}
        for key in INSETS:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise StudyError(f"{where}: '{key}' must be a length of 0 or more")
            values[key] = nm(value)
        pairs = entry.get("bands")
        if not isinstance(pairs, list):
            raise StudyError(f"{where}: 'bands' must be a list of [y0, y1]")
        values["bands"] = []
        for pair in pairs:
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in pair)
                    or nm(pair[0]) >= nm(pair[1])):
                raise StudyError(f"{where}: band {pair!r} is not [y0, y1] with y0 < y1 in whole nm")
            values["bands"].append((nm(pair[0]), nm(pair[1])))
        bands[layer] = values
    grid, offset = template.get("mcon_pitch"), template.get("li1_track_x_offset")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in (grid, offset)):
        raise StudyError(f"{path}: [template] needs mcon_pitch and li1_track_x_offset")
    if nm(grid) <= 0 or nm(offset) < 0:
        raise StudyError(f"{path}: [template] mcon_pitch must be above 0 and li1_track_x_offset 0 or more")
    return layers, bands, nm(grid), nm(offset)


# PLATFORM CELLS
def read_cells(path):
    path = str(path)
    if not os.path.isfile(path):
        raise StudyError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StudyError(f"{path}: cannot read: {error}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise StudyError(f"{path}: database unit {layout.dbu} um, not 0.001")
    boundary = layout.find_layer(*BOUNDARY)
    cells = []
    for cell in layout.each_cell():
        if not cell.name.startswith(PREFIX):
            continue
        boxes = [shape.bbox() for shape in cell.shapes(boundary).each()] if boundary is not None else []
        if len(boxes) != 1:
            raise StudyError(f"{path}: {cell.name} has {len(boxes)} boundaries on {BOUNDARY[0]}/{BOUNDARY[1]}, not one")
        box = boxes[0]
        if box.left != 0 or box.bottom != 0:
            raise StudyError(f"{path}: {cell.name}'s boundary does not start at the origin")
        regions = {}
        for layer, (number, datatype, *_rest) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            regions[layer] = region.merged()
        cells.append((cell.name, box.right, box.top, regions))
    if not cells:
        raise StudyError(f"{path}: no {PREFIX}* cell")
    return sorted(cells, key=lambda item: item[0])


def window(edge, width, height, reach):
    if edge == "left":
        return db.Box(-FAR, -FAR, reach, height + FAR)
    if edge == "right":
        return db.Box(width - reach, -FAR, width + FAR, height + FAR)
    if edge == "bottom":
        return db.Box(-FAR, -FAR, width + FAR, reach)
    return db.Box(-FAR, height - reach, width + FAR, height + FAR)


def edge_pieces(region, edge, width, height, reach):
    """Pieces of a layer within reach of one edge: (start, end, distance, part), merged where
    neighbouring slices of one connected shape keep the same distance from the edge."""
    near = (region & db.Region(window(edge, width, height, reach))).merged()
    if edge in ENDS:
        # slice across the edge: turn x into y, cut, and turn back
        near = near.transformed(db.Trans(db.Trans.M45))
    pieces = []
    shapes = sorted(near.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for part, shape in enumerate(shapes):
        slices = []
        for polygon in db.Region(shape).decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
            box = polygon.bbox()
            if edge in SIDES:
                distance = box.left if edge == "left" else width - box.right
            else:
                # after the turn, x holds the old y and y the old x
                distance = box.left if edge == "bottom" else height - box.right
            slices.append((box.bottom, box.top, distance))
        merged = []
        for distance in sorted({item[2] for item in slices}):
            run = []
            for low, high, _ in sorted(item for item in slices if item[2] == distance):
                if run and run[-1][1] >= low:
                    run[-1][1] = max(run[-1][1], high)
                else:
                    run.append([low, high])
            merged += [(low, high, distance) for low, high in run]
        pieces += [(low, high, distance, part) for low, high, distance in merged]
    return sorted(pieces)


def study(cells, layers, bands, grid, offset):
    pieces = []
    contact = layers["mcon"]["width"]
    for name, width, height, regions in cells:
        short = name.removeprefix(PREFIX)
        for layer, spec in layers.items():
            reach = max(spec["spacing"].values())
            inset = bands.get(layer, {}).get("inset", 0)
            for edge in EDGES:
                found = edge_pieces(regions[layer], edge, width, height, reach)
                if edge in SIDES:
                    pieces += [Piece(short, layer, edge, *item) for item in found]
                    continue
                rail = [item for item in found
                        if layer == "mcon" and item[1] - item[0] == contact and item[2] == -contact // 2]
                centres = sorted((start + end) // 2 for start, end, *_ in rail)
                if rail and centres == list(range(offset, width, grid)):
                    found = [item for item in found if item not in rail]
                    first, last = min(rail), max(rail)
                    pieces.append(Piece(short, layer, edge, first[0], last[1], first[2], first[3], "contacts",
                                        width - last[1]))
                for start, end, distance, part in found:
                    if start <= inset and end >= width - inset:
                        pieces.append(Piece(short, layer, edge, start, end, distance, part, "row", width - end))
                    else:
                        pieces.append(Piece(short, layer, edge, start, end, distance, part))
    return pieces


# BANDS
def separation(ours, theirs_start, theirs_end, theirs_distance):
    """Across and along the side between our piece (start, end, distance) and theirs."""
    across = ours[2] + theirs_distance
    along = max(ours[0], theirs_start) - min(ours[1], theirs_end)
    return across, along


def judge_band(layer, band, pieces, layers):
    """Faults of one band against every platform piece at a side; a band reaches the side.
    A platform shape that the band touches joins it, so only a notch that the band opens
    beside such a shape counts, not the shape's own corners."""
    faults = []
    ours = (band[0], band[1], 0)
    joined = set()
    for piece in pieces:
        if piece.edge in SIDES and piece.layer == layer and piece.distance <= 0:
            if separation(ours, piece.start, piece.end, piece.distance)[1] < 0:
                joined.add((piece.cell, piece.edge, piece.part))
    for piece in pieces:
        if piece.edge not in SIDES:
            continue
        spacing = layers[layer]["spacing"].get(piece.layer)
        if spacing is None:
            continue
        across, along = separation(ours, piece.start, piece.end, piece.distance)
        if piece.layer != layer:
            if across < 0 and along < 0:
                faults.append((piece, f"{piece.layer} overlaps it"))
            elif spacing and math.hypot(max(across, 0), max(along, 0)) < spacing:
                gap = round(math.hypot(max(across, 0), max(along, 0)))
                faults.append((piece, f"{um(gap)} um apart, under {layers[layer]['rule_names'][piece.layer]}"))
            continue
        if across <= 0 and along < 0:
            if -along < layers[layer]["width"]:
                faults.append((piece, f"overlap {um(-along)} um, under {layers[layer]['width_name']}"))
            continue
        if along == 0 and (piece.cell, piece.edge, piece.part) in joined:
            continue
        gap = round(math.hypot(max(across, 0), max(along, 0)))
        if gap < spacing:
            faults.append((piece, f"{um(gap)} um apart, under {layers[layer]['rule_names'][piece.layer]}"))
    return faults


def needed_inset(layer, entry, pieces, layers, edges):
    """Least inset (nm) that keeps a free shape of the layer legal against every platform piece
    at these edges, and the piece that sets it. A piece equal to one of our bands is left out,
    since our own band keeps our shapes from it; every jv cell draws the rails."""
    need, worst = 0, None
    for piece in pieces:
        if piece.edge not in edges:
            continue
        spacing = layers[layer]["spacing"].get(piece.layer)
        if spacing is None:
            continue
        if (edges == INSETS["inset"] and piece.layer == layer and piece.distance <= 0
                and (piece.start, piece.end) in entry["bands"]):
            continue
        value = spacing - piece.distance
        if value > need or (value == need and worst is not None and piece.cell < worst.cell):
            need, worst = value, piece
    return need, worst


def nearest_cells(layer, value, pieces):
    """The piece end of the layer at a side nearest below and nearest above a band edge,
    each with its cell; a tie goes to the first cell by name."""
    below, above = None, None
    for piece in pieces:
        if piece.layer != layer or piece.edge not in SIDES:
            continue
        for end in (piece.start, piece.end):
            if end < value and (below is None or end > below[0] or (end == below[0] and piece.cell < below[1])):
                below = (end, piece.cell)
            if end > value and (above is None or end < above[0] or (end == above[0] and piece.cell < above[1])):
                above = (end, piece.cell)
    return below, above


def crossing_faults(pieces):
    """Platform pieces that cross a top or bottom edge must be rows, or rail contacts on every
    site, since a facing row's own rails, wells and contacts meet them there."""
    faults = []
    for piece in pieces:
        if piece.edge not in ENDS or piece.distance >= 0 or piece.kind != "piece":
            continue
        faults.append(f"{piece.cell} {piece.layer} crosses its {piece.edge} edge from {um(piece.start)} to "
                      f"{um(piece.end)} and is neither a row nor a rail contact on every site")
    return faults


def judge(pieces, layers, bands):
    """Verdict of every band and inset of the template against the study."""
    report = {"faults": crossing_faults(pieces), "layers": {}}
    for layer, entry in bands.items():
        facts = {"bands": [], "nearest": []}
        for band in entry["bands"]:
            faults = judge_band(layer, band, pieces, layers)
            facts["bands"].append((band, faults))
            for piece, why in faults:
                report["faults"].append(
                    f"[template.side.{layer}] band {um(band[0])} to {um(band[1])}: {piece.cell} {piece.layer} at its "
                    f"{piece.edge} side from {um(piece.start)} to {um(piece.end)}: {why}")
            for value in band:
                below, above = nearest_cells(layer, value, pieces)
                facts["nearest"].append((value, below, above))
        for key, edges in INSETS.items():
            need, worst = needed_inset(layer, entry, pieces, layers, edges)
            facts[key] = (entry[key], need, worst)
            if entry[key] < need:
                report["faults"].append(
                    f"[template.side.{layer}] {key} {um(entry[key])} um is under the {um(need)} um that "
                    f"{worst.cell}'s {worst.layer} needs, {um(worst.distance)} um from its {worst.edge} edge")
        report["layers"][layer] = facts
    return report


def abuts(report):
    """The platform cells to abut in the sign-off: for each band edge, the nearest piece on
    either side, and for each inset the piece that sets it."""
    cells = {}
    for layer, facts in report["layers"].items():
        for value, below, above in facts["nearest"]:
            for side, found in (("below", below), ("above", above)):
                if found:
                    cells.setdefault(found[1], []).append(f"{layer} {side} {um(value)}")
        for key in INSETS:
            _, need, worst = facts[key]
            if worst is not None:
                cells.setdefault(worst.cell, []).append(f"{layer} {key}")
    return dict(sorted(cells.items()))


# OUTPUT
def holders(cells, every):
    """The cells of a piece, or all but a few where that is shorter."""
    if len(cells) == len(every):
        return "all"
    rest = sorted(set(every) - set(cells))
    if len(rest) < len(cells):
        return "all but " + " ".join(rest)
    return " ".join(sorted(cells))


def write_csv(path, pieces, cell_names, source):
    groups = {}
    for piece in pieces:
        end = piece.end if piece.kind == "piece" else piece.tail
        key = (piece.layer, EDGES.index(piece.edge), piece.kind, piece.start, end, piece.distance)
        groups.setdefault(key, set()).add(piece.cell)
    order = list(LAYERS)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by rules/edge_study.py from {source}; do not edit.\n")
        handle.write("# Pieces of each layer within its spacing rule of each edge of the sky130hs cells, in um:\n")
        handle.write("# along the edge from start to end, at a distance into the cell (negative past the edge).\n")
        handle.write("# A row runs across the cell at an end, and contacts are a rail contact on every site;\n")
        handle.write("# for both, end is measured from the right side.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["layer", "edge", "kind", "start", "end", "distance", "count", "cells"])
        for key in sorted(groups, key=lambda k: (order.index(k[0]),) + k[1:]):
            layer, edge, kind, start, end, distance = key
            cells = groups[key]
            writer.writerow([layer, EDGES[edge], kind, um(start), um(end), um(distance), len(cells),
                             holders(cells, cell_names)])


def extremes(pieces, layer, edges):
    chosen = [p for p in pieces if p.layer == layer and p.edge in edges]
    if not chosen:
        return None
    low = min(chosen, key=lambda p: (p.start, p.cell))
    high = min(chosen, key=lambda p: (-p.end, p.cell))
    near = min(chosen, key=lambda p: (p.distance, p.cell))
    return len({p.cell for p in chosen}), low, high, near


def write_note(path, pieces, layers, bands, report, cell_count, source):
    lines = [
        "# Edge study of the sky130hs cells",
        "",
        f"Written by `rules/edge_study.py` from `{source}` ({cell_count} cells); do not edit. "
        "`make edge-study` writes it again under `build/edge_study/`.",
        "",
        "For every layer, the study takes the pieces of each platform cell that lie within the layer's "
        "spacing rule of an edge: the left and right sides, where cells of one row meet, and the bottom "
        "and top, where facing rows meet. A piece's distance is from the edge into the cell, negative "
        "past it. The pieces are in `doc/edge_study.csv`.",
        "",
        "## Pieces at the sides",
        "",
        "| layer | cells | lowest start | highest end | nearest the side |",
        "|-------|-------|--------------|-------------|------------------|",
    ]
    for layer in layers:
        found = extremes(pieces, layer, SIDES)
        if found is None:
            lines.append(f"| {layer} | 0 | | | |")
            continue
        count, low, high, near = found
        lines.append(f"| {layer} | {count} | {um(low.start)} ({low.cell}) | {um(high.end)} ({high.cell}) | "
                     f"{um(near.distance)} ({near.cell}) |")
    lines += [
        "",
        "## Pieces at the ends",
        "",
        "Rows run across the cell, as rails, wells and implants do, and rail contacts sit on every site; "
        "the last column is the nearest other piece.",
        "",
        "| layer | cells | least distance of a row piece | nearest other piece |",
        "|-------|-------|-------------------------------|---------------------|",
    ]
    for layer in layers:
        chosen = [p for p in pieces if p.layer == layer and p.edge in ENDS]
        rows = [p for p in chosen if p.kind != "piece"]
        others = [p for p in chosen if p.kind == "piece"]
        row = min(rows, key=lambda p: (p.distance, p.cell)) if rows else None
        other = min(others, key=lambda p: (p.distance, p.cell)) if others else None
        lines.append(f"| {layer} | {len({p.cell for p in chosen})} | "
                     f"{um(row.distance) + ' (' + row.cell + ')' if row else ''} | "
                     f"{um(other.distance) + ' (' + other.cell + ', ' + other.edge + ')' if other else ''} |")
    lines += [
        "",
        "## The template's side bands against the study",
        "",
        "A band is a piece that a jv cell draws to a side. It must overlap each platform piece of its layer "
        "by the width rule or clear it by the spacing rule, and clear the layers that the rules space it "
        "from. The inset is how far a jv shape outside the bands keeps from a side, and the bottom and "
        "top insets how far one that does not cross those edges keeps from them, since a facing row "
        "meets a cell edge to edge; each must be at least what the nearest platform piece at that "
        "edge needs.",
        "",
        "| layer | bands (y, um) | faults | inset | needed, set by | bottom | needed, set by | top | needed, set by |",
        "|-------|---------------|--------|-------|----------------|--------|----------------|-----|----------------|",
    ]
    for layer, facts in report["layers"].items():
        shown = ", ".join(f"{um(b[0])} to {um(b[1])}" for b, _ in facts["bands"]) or "none"
        faults = sum(len(f) for _, f in facts["bands"])
        cells = []
        for key in INSETS:
            have, need, worst = facts[key]
            setter = f"{um(need)}, {worst.cell} {worst.layer} {worst.edge}" if worst else f"{um(need)}"
            cells += [um(have), setter]
        lines.append(f"| {layer} | {shown} | {faults} | {' | '.join(cells)} |")
    lines += [
        "",
        "## Nearest platform cells of each band edge",
        "",
        "| layer | band edge (um) | nearest piece end below | nearest piece end above |",
        "|-------|----------------|-------------------------|-------------------------|",
    ]
    for layer, facts in report["layers"].items():
        for value, below, above in facts["nearest"]:
            shown = [f"{um(found[0])} ({found[1]})" if found else "none" for found in (below, above)]
            lines.append(f"| {layer} | {um(value)} | {shown[0]} | {shown[1]} |")
    lines += ["", "## Verdict", ""]
    if report["faults"]:
        lines += [f"- {fault}" for fault in report["faults"]]
    else:
        lines.append("Every band and inset of `[template.side]` holds against every platform piece.")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edge_study.py")
    parser.add_argument("--gds", default=os.path.expandvars(GDS))
    parser.add_argument("--rules", default=str(RULES))
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--abuts", action="store_true", help="print the cells that the sign-off should abut")
    args = parser.parse_args(argv)
    try:
        if "$" in args.gds:
            raise StudyError(f"{args.gds}: FLOW_HOME is not set")
        layers, bands, grid, offset = read_rules(args.rules)
        cells = read_cells(args.gds)
        pieces = study(cells, layers, bands, grid, offset)
        report = judge(pieces, layers, bands)
        out = Path(args.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        source = GDS if args.gds == os.path.expandvars(GDS) else args.gds
        write_csv(out / CSV_NAME, pieces, [name.removeprefix(PREFIX) for name, *_ in cells], source)
        write_note(out / NOTE_NAME, pieces, layers, bands, report, len(cells), source)
    except StudyError as error:
        print(f"edge_study.py: {error}", file=sys.stderr)
        return 1
    if args.abuts:
        for cell, reasons in abuts(report).items():
            print(f"{PREFIX}{cell}: {'; '.join(reasons)}")
    for fault in report["faults"]:
        print(f"edge_study.py: {fault}", file=sys.stderr)
    return 1 if report["faults"] else 0


if __name__ == "__main__":
    sys.exit(main())
