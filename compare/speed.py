import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

from char.characterise import grid_of, read_toml
from char.errors import CharacterisationError

from .files import json_of
from .liberty import read as read_liberty, value as liberty_value

KINDS = ("cell_rise", "cell_fall")


class SpeedError(CharacterisationError):
    pass


# NOMINAL POINT
def nominal_point(library_path):
    """The grid's nominal transition in ns and load in pF."""
    table = read_toml(library_path)
    if not isinstance(table.get("grid"), dict):
        raise SpeedError(f"{library_path}: no [grid]")
    grid = grid_of(library_path, table["grid"])
    return grid.nominal_transition, grid.nominal_load


# TABLES
def edge_words(arc, kind, output):
    edge = "rises" if kind == "cell_rise" else "falls"
    moved = {"positive_unate": edge, "negative_unate": "falls" if edge == "rises" else "rises"}
    when = f" when {arc.when}" if arc.when is not None else ""
    return f"{kind} from {arc.related_pin}{when} ({arc.related_pin} {moved.get(arc.timing_sense, 'moves')}, " \
           f"{output} {edge})"


def slowest_in_tables(liberty_path, cell_name, transition_ns, load_pf):
    """The greatest cell_rise or cell_fall of the cell's timing groups at the point, in ps, and its words."""
    library = read_liberty(liberty_path)
    cell = library.cell(cell_name)
    units = library.units
    if not cell.arcs:
        raise SpeedError(f"{liberty_path}: cell {cell_name}: no timing group on pin {cell.output}")
    transition, load = transition_ns * 1000 / units.time_ps, load_pf / units.capacitance_pf
    found = []
    for arc in cell.arcs:
        for kind in KINDS:
            delay = liberty_value(getattr(arc, kind), transition, load) * units.time_ps
            found.append((delay, edge_words(arc, kind, cell.output)))
    delay, words = max(found, key=lambda item: item[0])
    if not delay > 0:
        raise SpeedError(f"{liberty_path}: cell {cell_name}: the slowest table entry at {transition_ns:g} ns and "
                         f"{load_pf * 1000:g} fF is {delay:g} ps ({words}), not a delay")
    return delay, words, len(found)


# REPORT
def report_of(report_path):
    path = Path(report_path)
    report = json_of(path, SpeedError)
    if not isinstance(report, dict):
        raise SpeedError(f"{path}: not a signoff report, whose top is a table")
    return report


def said_of(report, name):
    # A figure that a spec row did not get is missing; its item says why
    group, _, item = name.partition(".")
    checks = report.get("checks")
    check = checks.get(group) if isinstance(checks, dict) else None
    items = check.get("items") if isinstance(check, dict) else None
    for entry in items if isinstance(items, list) else []:
        if isinstance(entry, dict) and entry.get("name") == item and entry.get("text"):
            return f"; its item {group}:{item} says: {entry['text']}"
    return ""


def bench_figure(report, report_path, name):
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise SpeedError(f"{report_path}: no figures table")
    if name not in figures:
        known = ", ".join(figures) or "none"
        raise SpeedError(f"{report_path}: no figure '{name}' under figures (there are {known})"
                         + said_of(report, name))
    figure = figures[name]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise SpeedError(f"{report_path}: figure '{name}' is {json.dumps(figure)}, not a number")
    if not figure > 0:
        raise SpeedError(f"{report_path}: figure '{name}' is {figure:g}, not a delay")
    return float(figure)


def held_to_report(report, report_path, liberty_path):
    # Hold the Liberty to the copy that the report's run read, so that both describe one cell
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise SpeedError(f"{report_path}: no inputs table; we cannot tell that its run read {liberty_path}")
    here = Path(liberty_path).resolve()
    digests = [digest for name, digest in inputs.items() if Path(name).resolve() == here]
    if not digests:
        raise SpeedError(f"{report_path}: its inputs do not hold {liberty_path}; we cannot tell that its run "
                         f"read the same Liberty")
    digest = hashlib.sha256(Path(liberty_path).read_bytes()).hexdigest()
    if digests[0] != digest:
        raise SpeedError(f"{liberty_path} has changed since the run of {report_path} (sha256 {digest} here, "
                         f"{digests[0]} there); run the sign-off again")


# RUN
def percent(text):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number of percent")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.speed",
                                     description="Hold the slowest arc of a cell in a Liberty, read at the grid's "
                                                 "nominal point, to a bench's figure in a signoff report.")
    parser.add_argument("liberty", type=Path, help="the Liberty of one corner")
    parser.add_argument("report", type=Path, help="the signoff report.json of the run of the bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--figure", required=True, help="the bench's slowest arc in ps, as the report names it")
    parser.add_argument("--within", type=percent, required=True,
                        help="the limit in percent, of the bench's figure")
    parser.add_argument("--library", type=Path, default=Path("char/cells.toml"),
                        help="char's library file, whose [grid] holds the nominal point")
    args = parser.parse_args(argv)
    try:
        transition, load = nominal_point(args.library)
        tables, words, count = slowest_in_tables(args.liberty, args.cell, transition, load)
        report = report_of(args.report)
        bench = bench_figure(report, args.report, args.figure)
        held_to_report(report, args.report, args.liberty)
    except CharacterisationError as error:
        print(f"compare.speed: {error}", file=sys.stderr)
        return 1
    difference = (tables / bench - 1) * 100
    met = abs(difference) <= args.within
    print(f"{args.cell} at {transition:g} ns and {load * 1000:g} fF")
    print(f"{args.liberty}: {tables:.2f} ps, the greatest of {count} table entries: {words}")
    print(f"{args.report}: {args.figure} {bench:.2f} ps")
    print(f"tables against the bench: {difference:+.2f} % of the bench's figure, "
          f"{'within' if met else 'past'} {args.within:g} %")
    if not met:
        print(f"compare.speed: {args.cell}: the slowest arc in {args.liberty} and {args.figure} in {args.report} "
              f"differ by {difference:+.2f} %, past {args.within:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
