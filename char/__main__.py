import argparse
import os
import sys
import time
from pathlib import Path

from .characterise import SUPPLY_PORTS, areas_of, characterise_all, library_of, ports_of, read_toml
from .errors import CharacterisationError
from .reference import summary_lines
from .views import liberty, verilog

GENERATORS = {"adaptive": ("char (python -m char)", "make lib"),
              "reference": ("char (python -m char --method reference), the old method with a 5 ps step ceiling",
                            "make char-reference")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char",
                                     description="Characterise the extracted cells at every corner and "
                                                 "write Liberty and Verilog.")
    parser.add_argument("--library", default="char/cells.toml")
    parser.add_argument("--cells", nargs="+", help="default: every cell of the configuration that has an output")
    parser.add_argument("--corners", nargs="+", help="default: every corner of the locked limits")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", nargs="+", default=None, help="default: build/lef/CELL.lef")
    parser.add_argument("--out", help="default: build, or build/reference for the old method")
    parser.add_argument("--method", choices=["adaptive", "reference"], default="adaptive",
                        help="reference is the old method, a 5 ps ceiling on the step; its views never go to build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        run(args)
    except CharacterisationError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


def run(args):
    start = time.time()
    library = library_of(args.library)
    settings, grid, corners = library.settings, library.grid, library.corners
    if args.corners:
        unknown = sorted(set(args.corners) - {corner.name for corner in corners})
        if unknown:
            raise CharacterisationError(f"no corner {', '.join(unknown)} in {settings['limits']}")
        corners = [corner for corner in corners if corner.name in args.corners]

    netlists = Path(args.netlists)
    names = args.cells
    if not names:
        config = read_toml(settings.get("config", ""))
        schematic = config.get("library", {}).get("schematic", "cells/{cell}/{cell}.spice")
        names = []
        for name in config.get("library", {}).get("cells", []):
            ports = ports_of(Path(schematic.format(cell=name)), name)
            if all(port in SUPPLY_PORTS for port in ports):
                continue
            names.append(name)
    cells = [library.cell(name, netlists / f"{name}.spice") for name in names]
    lef_paths = [Path(path) for path in args.lef] if args.lef else [Path(f"build/lef/{name}.lef") for name in names]
    areas = areas_of(lef_paths, names)

    out = Path(args.out or ("build/reference" if args.method == "reference" else "build"))
    if args.method == "reference" and out.resolve() == Path("build").resolve():
        raise CharacterisationError("the old method writes its views beside the product's, not into build/: "
                                    "give another --out")
    # The reference corner's jobs first: they also run the old method's slice, so they are the longest
    ordered = sorted(corners, key=lambda corner: corner.name != library.reference.corner)
    jobs = [(cell, corner, out / "char" / corner.name / cell.name) for corner in ordered for cell in cells]
    results = {(cell, corner): result
               for (cell, corner, _), result in zip(jobs, characterise_all(jobs, library, args.jobs, args.method))}

    # VIEWS
    name = settings.get("name", "jevra")
    digests = {cell.name: cell.digest for cell in cells}
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = liberty(f"{name}__{corner.name}", corner, [results[(cell, corner)] for cell in cells], grid, areas,
                       digests, *GENERATORS[args.method])
        (out / "lib" / f"{name}__{corner.name}.lib").write_text(text)
    typical = next((corner for corner in corners if corner.name == settings.get("verilog_corner")), None)
    if typical:
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        source = f"lib/{name}__{typical.name}.lib"
        for cell in cells:
            (out / "verilog" / f"{cell.name}.v").write_text(verilog(results[(cell, typical)], grid, source,
                                                                     *GENERATORS[args.method]))

    for result in results.values():
        if result.old is not None:
            print(f"char: {result.cell.name} at {result.corner.name} beside the old method, "
                  f"{result.old.count} entries of the grid corners:")
            for line in summary_lines(result.old):
                print(f"  {line}")
    transients = sum(result.transients for result in results.values())
    cpu = sum(result.cpu for result in results.values())
    print(f"char: {len(cells)} cells at {len(corners)} corners by the {args.method} method: {len(jobs)} ngspice "
          f"processes, {transients} transients, {cpu:.1f} s of ngspice CPU time, {args.jobs} workers, "
          f"{time.time() - start:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
