import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .characterise import (CharacterisationError, SUPPLY_PORTS, areas_of, cell_of, characterise,
                           corners_of, grid_of, models_path, ports_of, read_toml)
from .views import liberty, verilog

GENERATOR = "char (python -m char)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char",
                                     description="Characterise the extracted cells at every corner and "
                                                 "write Liberty and Verilog.")
    parser.add_argument("--library", default="char/cells.toml")
    parser.add_argument("--cells", nargs="+", help="default: every cell of the configuration that has an output")
    parser.add_argument("--corners", nargs="+", help="default: every corner of the locked limits")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", nargs="+", default=None, help="default: build/lef/CELL.lef")
    parser.add_argument("--out", default="build")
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
    library_path = Path(args.library)
    library = read_toml(library_path)
    for part in ("library", "grid", "cell"):
        if part not in library:
            raise CharacterisationError(f"{library_path}: no [{part}]")
    settings = library["library"]
    grid = grid_of(library_path, library["grid"])
    models = models_path(settings.get("models", ""))
    options = settings.get("options", "")
    corners = corners_of(settings.get("limits", ""))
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
    unknown = [name for name in names if name not in library["cell"]]
    if unknown:
        raise CharacterisationError(f"{library_path}: no [cell.{unknown[0]}] (its function and load)")
    cells = [cell_of(name, library["cell"][name], netlists / f"{name}.spice", library_path) for name in names]
    lef_paths = [Path(path) for path in args.lef] if args.lef else [Path(f"build/lef/{name}.lef") for name in names]
    areas = areas_of(lef_paths, names)

    out = Path(args.out)
    jobs = [(cell, corner) for corner in corners for cell in cells]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {job: pool.submit(characterise, job[0], job[1], grid,
                                    out / "char" / job[1].name / job[0].name, models, options)
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    # VIEWS
    digests = {cell.name: cell.digest for cell in cells}
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"{settings.get('name', 'jevra')}__{corner.name}"
        text = liberty(name, corner, [results[(cell, corner)] for cell in cells], grid, areas, digests, GENERATOR)
        (out / "lib" / f"{name}.lib").write_text(text)
    typical = settings.get("verilog_corner")
    if typical and typical in {corner.name for corner in corners}:
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        source = f"lib/{settings.get('name', 'jevra')}__{typical}.lib"
        for cell in cells:
            result = next(results[job] for job in jobs if job[0] is cell and job[1].name == typical)
            (out / "verilog" / f"{cell.name}.v").write_text(verilog(result, grid, source, GENERATOR))

    transients = sum(result.transients for result in results.values())
    print(f"char: {len(cells)} cells at {len(corners)} corners: {len(jobs)} ngspice processes, "
          f"{transients} transients, {args.jobs} workers, {time.time() - start:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
