import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from char.errors import CharacterisationError

LAYERS = {"diff": (65, 20), "poly": (66, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "hvtp": (78, 44), "hvi": (75, 20)}


def read_cell(gds, cell, error=CharacterisationError):
    """The layout of a GDS and its cell of that name."""
    if not Path(gds).is_file():
        raise error(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as reason:
        raise error(f"{gds}: {reason}") from None
    if not layout.has_cell(cell):
        raise error(f"{gds} has no cell {cell}")
    return layout, layout.cell(cell)


def count_gates(gds, cell):
    """Gates of a cell's layout by flavour, read from its layers: each piece of poly over diff is one."""
    layout, top = read_cell(gds, cell)

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    layers = {name: region(name) for name in LAYERS}
    counts = Counter()
    for gate in (layers["poly"] & layers["diff"]).merged().each():
        piece = db.Region(gate)

        def over(name):
            return not (piece & layers[name]).is_empty()

        where = f"{cell}: the gate at {gate.bbox().center()} (dbu)"
        if over("hvi"):
            raise CharacterisationError(f"{where} is thick oxide, not a 1.8 V device")
        if over("nsdm") == over("psdm"):
            raise CharacterisationError(f"{where} lies in {'both' if over('nsdm') else 'neither'} of nsdm and psdm")
        if over("psdm"):
            model = "pfet_01v8_hvt" if over("hvtp") else "pfet_01v8_lvt" if over("lvtn") else "pfet_01v8"
        else:
            model = "nfet_01v8_lvt" if over("lvtn") else "nfet_01v8"
        counts[model] += 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.gates",
                                     description="Count the gates of cells in a GDS by flavour.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            counts = count_gates(args.gds, cell)
            print(f"{cell}: " + ", ".join(f"{model} = {count}" for model, count in sorted(counts.items())))
    except CharacterisationError as error:
        print(f"compare.gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
