import argparse
import sys
import time
from pathlib import Path

from char.characterise import areas_of, characterise_all, library_of
from char.errors import CharacterisationError
from char.function import condition
from char.views import interpolate

CORNER = "tt_025C_1v80"


def gather(netlists, lef_paths, library_path, out, jobs):
    library = library_of(library_path)
    corner = next((corner for corner in library.corners if corner.name == CORNER), None)
    if corner is None:
        raise CharacterisationError(f"no corner {CORNER} in {library.settings['limits']}")
    cells = [library.cell(netlist.stem, netlist) for netlist in netlists]
    names = list(dict.fromkeys(cell.name for cell in cells))
    areas = areas_of(lef_paths or [Path(f"build/lef/{name}.lef") for name in names], names)
    results = characterise_all([(cell, corner, out / "char" / f"{index}-{cell.name}")
                                for index, cell in enumerate(cells, 1)], library, jobs)
    columns = []
    for netlist, result in zip(netlists, results):
        # Magic writes wire resistors only for an RC extraction
        lines = netlist.read_text().splitlines()
        parasitics = "RC" if any(line[:1] in "Rr" for line in lines if line) else "C"
        columns.append((f"{result.cell.name}, {parasitics}", areas[result.cell.name], result))
    return library.grid, corner, columns


def table(grid, corner, columns):
    transition, load = grid.nominal_transition, grid.nominal_load

    def at(result, values):
        return interpolate(grid.transitions, result.loads, values, transition, load)

    rows = {"area (um2)": [f"{area:.3f}" for _, area, _ in columns]}
    first = columns[0][2].cell
    for pin in first.inputs:
        for edge, name in (("rise", "tplh"), ("fall", "tphl")):
            rows[f"{pin} to output, {name} (ps)"] = [
                f"{max(at(result, arc.delay[edge]) for arc in result.arcs if arc.pin == pin) * 1000:.1f}"
                for _, _, result in columns]
    internal = [sum(at(result, arc.energy[edge]) for arc in result.arcs for edge in ("rise", "fall"))
                / (2 * len(result.arcs)) * 1000 for _, _, result in columns]
    half_cv2 = 0.5 * load * corner.vdd ** 2 * 1000
    rows["energy per output transition, internal (fJ)"] = [f"{value:.2f}" for value in internal]
    rows["energy per output transition, internal + load 1/2 C V^2 (fJ)"] = [
        f"{value + half_cv2:.2f}" for value in internal]
    leakage = [{condition(state): power for state, power in result.leakage} for _, _, result in columns]
    for state in leakage[0]:
        rows[f"leakage {state} (pW)"] = [f"{powers[state] * 1000:.1f}" for powers in leakage]
    rows["leakage mean (pW)"] = [f"{sum(power for _, power in result.leakage) / len(result.leakage) * 1000:.1f}"
                                 for _, _, result in columns]
    lines = [f"| {corner.name}, {transition:g} ns, {load * 1000:g} fF | "
             + " | ".join(label for label, _, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    lines += [f"| {name} | " + " | ".join(values) + " |" for name, values in rows.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.hd",
                                     description=f"Characterise extracted cells at {CORNER} and print "
                                                 "one Markdown table of them side by side.")
    parser.add_argument("netlists", nargs="+", type=Path, help="extracted netlists, each named CELL.spice")
    parser.add_argument("--library", default="char/cells.toml")
    parser.add_argument("--lef", nargs="+", type=Path, help="default: build/lef/CELL.lef")
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    start = time.time()
    try:
        grid, corner, columns = gather(args.netlists, args.lef, args.library, args.out, args.jobs)
    except CharacterisationError as error:
        print(f"compare.hd: {error}", file=sys.stderr)
        return 1
    print(table(grid, corner, columns))
    transients = sum(result.transients for _, _, result in columns)
    print(f"compare.hd: {len(columns)} netlists at {corner.name}, {transients} transients, "
          f"{time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
