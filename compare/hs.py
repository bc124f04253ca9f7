import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from char.characterise import areas_of, characterise_all, library_of, model_subset
from char.errors import CharacterisationError
from char.function import Function, FunctionError, condition
from char.views import interpolate

from .extract import Netlist, same_devices
from .liberty import read as read_liberty, value as liberty_value

HS = "sky130_fd_sc_hs__"
NOMINAL = "tt_025C_1v80"
# Jevra architecture, S2: our Magic script is held to `signoff extract` on a jv cell
HELD_PCT = 1.0
# The balance bench's delays, simulated at the nominal point, against char's tables read there
BENCH_PCT = 3.0


def hs_name(cell):
    return HS + cell.removeprefix("jv_")


# FIGURES
def at(result, table, grid):
    return interpolate(grid.transitions, result.loads, table, grid.nominal_transition, grid.nominal_load)


def arc_label(pin, sense, sides, edge):
    moved = edge if sense == "positive" else {"rise": "fall", "fall": "rise"}[edge]
    side = " or ".join(", ".join(f"{name} = {level}" for name, level in state.items()) for state in sides)
    return f"{pin} {moved}s at {side}, output {edge}s"


def delays(result, grid):
    """Each arc's delay in ps at the nominal point, by label, with its pin, sides and output edge."""
    return {arc_label(arc.pin, arc.sense, arc.sides, edge): (arc.pin, arc.sides, edge,
                                                             at(result, arc.delay[edge], grid) * 1000)
            for arc in result.arcs for edge in ("rise", "fall")}


def balance(figures):
    """rise/fall and A/B in percent, as the balance bench defines them, from arc delays in ps."""
    slowest = {}
    for pin, _, edge, value in figures.values():
        slowest[pin, edge] = max(value, slowest.get((pin, edge), value))
    pins = sorted({pin for pin, _ in slowest})
    rise_fall = max(abs(slowest[pin, "rise"] - slowest[pin, "fall"])
                    / min(slowest[pin, "rise"], slowest[pin, "fall"]) for pin in pins) * 100
    between = max((max(slowest[pin, edge] for pin in pins) - min(slowest[pin, edge] for pin in pins))
                  / min(slowest[pin, edge] for pin in pins) for edge in ("rise", "fall")) * 100
    return rise_fall, between


def energy(result, grid):
    """Internal energy per output transition in fJ, the mean over every arc and edge."""
    values = [at(result, arc.energy[edge], grid) for arc in result.arcs for edge in ("rise", "fall")]
    return sum(values) / len(values) * 1000


def leakage(result):
    return {condition(state): power * 1000 for state, power in result.leakage}


# CHECK OF OUR SCRIPT
def held_to_signoff(ours, theirs, results, grid):
    """Lines on our extraction against signoff's: devices, then the largest delay difference."""
    lines, worst = [], {}
    for parasitics in ours:
        mine = Netlist(ours[parasitics].read_text(), str(ours[parasitics]))
        other = Netlist(theirs[parasitics].read_text(), str(theirs[parasitics]))
        differences = same_devices(mine, other)
        if differences:
            raise CharacterisationError(f"our extraction ({parasitics}) and signoff's differ in devices:\n"
                                        + "\n".join(differences))
        mine_delays = delays(results[ours[parasitics]], grid)
        other_delays = delays(results[theirs[parasitics]], grid)
        if mine_delays.keys() != other_delays.keys():
            raise CharacterisationError(f"our extraction ({parasitics}) and signoff's have different arcs")
        label, pct = max(((label, abs(mine_delays[label][3] / other_delays[label][3] - 1) * 100)
                          for label in mine_delays), key=lambda item: item[1])
        worst[parasitics] = pct
        lines.append(f"| {parasitics.upper()} | {len(mine.devices)} | same | {label}: "
                     f"{mine_delays[label][3]:.1f} against {other_delays[label][3]:.1f} ps | {pct:.2f} % | "
                     f"{'within' if pct <= HELD_PCT else 'past'} {HELD_PCT:g} % |")
    return lines, worst


# BALANCE BENCH
def same_function(cell, other):
    return (sorted(cell.inputs) == sorted(other.inputs)
            and all(cell.function(state) == other.function(state) for state in cell.function.states(cell.inputs)))


def bench_body(deck):
    lines = deck.read_text().splitlines()
    if not lines:
        raise CharacterisationError(f"{deck}: empty")
    body = lines[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        raise CharacterisationError(f"{deck}: no .end")
    return [line for line in body if line.strip().lower() != ".end"]


def run_bench(deck, cell, netlist, stand_in, models, options, corner, folder, others=()):
    """The bench's figures with the cell standing in for the one that the bench names; the netlists
    of the other cells that the bench names are given as others."""
    folder.mkdir(parents=True, exist_ok=True)
    subset = folder / "models.spice"
    subset.write_text(model_subset(models, corner.process, [netlist, *others]))
    body = bench_body(deck)
    title = deck.read_text().splitlines()[0]
    if cell.name != stand_in.name:
        title += f", {cell.name} standing in for {stand_in.name}"
    lines = [title,
             f".include {subset.resolve()}", f".option {options}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in (netlist, *others)]
    if cell.name != stand_in.name:
        inner = [stand_in.output if port == cell.output else port for port in cell.ports]
        if sorted(inner) != sorted(stand_in.ports):
            raise CharacterisationError(f"{cell.name} ({' '.join(cell.ports)}) cannot stand in for "
                                        f"{stand_in.name} ({' '.join(stand_in.ports)})")
        lines += [f".subckt {stand_in.name} {' '.join(stand_in.ports)}",
                  f"xcell {' '.join(inner)} {cell.name}", ".ends"]
    lines += body + [".end"]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "bench.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise CharacterisationError(f"{folder / 'bench.sp'}: ngspice failed; see {folder / 'bench.log'}")
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


def figure(figures, name, where):
    """A figure that the bench printed as a number."""
    if figures.get(name) is None:
        said = "printed no number" if name in figures else "printed nothing"
        raise CharacterisationError(f"{where}: the bench {said} under {name}")
    return figures[name]


# PLATFORM LIBERTY
_LIBERTIES = {}


def liberty_figures(path, name, result, grid):
    """The platform Liberty's figures of an hs cell at the nominal point, in ps, fJ and pW."""
    if path not in _LIBERTIES:
        _LIBERTIES[path] = read_liberty(path)
    entry = _LIBERTIES[path].cell(name)
    units = _LIBERTIES[path].units
    transition = grid.nominal_transition * 1000 / units.time_ps
    load = grid.nominal_load / units.capacitance_pf

    def holds(when, state):
        try:
            return Function(when)(state)
        except (FunctionError, KeyError) as error:
            raise CharacterisationError(f"{path}: {name}: when '{when}' at {condition(state)}: {error}") from None

    def timing_at(pin, sense, sides):
        groups = [timing for timing in entry.arcs if timing.related_pin == pin
                  and (timing.when is None or all(holds(timing.when, side) for side in sides))]
        # Arcs without when are told apart by their sense alone
        if len(groups) > 1:
            groups = [timing for timing in groups if timing.timing_sense == f"{sense}_unate"]
        if len(groups) != 1:
            raise CharacterisationError(f"{path}: {len(groups)} timing groups of {name} from {pin} at "
                                        f"{' or '.join(condition(side) for side in sides)}")
        return groups[0]

    figures = {}
    for arc in result.arcs:
        timing = timing_at(arc.pin, arc.sense, arc.sides)
        for edge in ("rise", "fall"):
            table = timing.cell_rise if edge == "rise" else timing.cell_fall
            figures[arc_label(arc.pin, arc.sense, arc.sides, edge)] = (
                arc.pin, arc.sides, edge, liberty_value(table, transition, load) * units.time_ps)
    powers = [liberty_value(getattr(power, f"{edge}_power"), transition, load)
              for power in entry.powers for edge in ("rise", "fall")]
    # Internal energy is in capacitive_load_unit x V^2
    energy_fj = sum(powers) / len(powers) * units.capacitance_pf * 1000
    cell = result.cell
    leak = {}
    for when, power in entry.leakage_power.items():
        states = [state for state in cell.function.states(cell.inputs) if holds(when, state)]
        if len(states) != 1:
            raise CharacterisationError(f"{path}: leakage of {name} when {when} covers {len(states)} states")
        leak[condition(states[0])] = power * units.leakage_pw
    return {"area": entry.area, "delays": figures, "energy": energy_fj, "leakage": leak}


# TABLES
def row(name, values):
    return f"| {name} | " + " | ".join(values) + " |"


def header(title, labels):
    return [row(title, labels), "|---" * (len(labels) + 1) + "|"]


def devices_table(netlists):
    lines = header("cell, netlist", ["devices", "by flavour", "W (um)", "L (um)"])
    for label, path in netlists:
        netlist = Netlist(path.read_text(), str(path))
        flavours = ", ".join(f"{count} `{model}`" for model, count in sorted(netlist.counts().items()))
        widths = sorted(float(params["w"]) for _, _, _, params in netlist.devices)
        lengths = sorted({float(params["l"]) for _, _, _, params in netlist.devices})
        lines.append(row(label, [str(len(netlist.devices)), flavours, f"{widths[0]:g} to {widths[-1]:g}",
                                 ", ".join(f"{length:g}" for length in lengths)]))
    return lines


def figures_table(title, columns, grid, vdd):
    """columns: (label, area, figures) where figures has delays, energy and leakage, or is None."""
    labels = [label for label, _, _ in columns]
    lines = header(title, labels)
    lines.append(row("area (um2)", [f"{area:.3f}" for _, area, _ in columns]))
    arcs = next(figures["delays"] for _, _, figures in columns)
    for label in arcs:
        lines.append(row(f"{label} (ps)", [f"{figures['delays'][label][3]:.1f}" for _, _, figures in columns]))
    lines.append(row("slowest arc (ps)", [f"{max(value for *_, value in figures['delays'].values()):.1f}"
                                         for _, _, figures in columns]))
    pairs = [balance(figures["delays"]) for _, _, figures in columns]
    lines.append(row("rise/fall (%)", [f"{rise_fall:.1f}" for rise_fall, _ in pairs]))
    lines.append(row("A/B (%)", [f"{between:.1f}" for _, between in pairs]))
    half_cv2 = 0.5 * grid.nominal_load * vdd ** 2 * 1000
    lines.append(row("energy per output transition, internal (fJ)",
                     [f"{figures['energy']:.2f}" for _, _, figures in columns]))
    lines.append(row("energy per output transition, internal + load 1/2 C V^2 (fJ)",
                     [f"{figures['energy'] + half_cv2:.2f}" for _, _, figures in columns]))
    states = list(next(figures["leakage"] for _, _, figures in columns))
    for state in states:
        lines.append(row(f"leakage {state} (pW)", [f"{figures['leakage'][state]:.1f}" for _, _, figures in columns]))
    lines.append(row("leakage mean (pW)", [f"{sum(figures['leakage'].values()) / len(figures['leakage']):.1f}"
                                           for _, _, figures in columns]))
    return lines


def char_figures(result, grid):
    return {"delays": delays(result, grid), "energy": energy(result, grid), "leakage": leakage(result)}


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.hs",
                                     description="Characterise the hs cells of the jv cells' names beside them, "
                                                 "and print the tables of the note.")
    parser.add_argument("--jv", nargs="*", default=[], help="jv cells built")
    parser.add_argument("--hs", nargs="+", required=True, help="hs cells")
    parser.add_argument("--jv-rc", default="build/extracted/{cell}.spice", help="signoff's extraction")
    parser.add_argument("--jv-c", default="build/compare/c/{cell}.spice", help="signoff's, capacitance only")
    parser.add_argument("--ours", default="build/compare/ours/{parasitics}/{cell}.spice",
                        help="our script's extraction of the jv cells")
    parser.add_argument("--hs-rc", default="build/compare/hs/signoff/{cell}.spice", help="signoff's extraction")
    parser.add_argument("--hs-c", default="build/compare/hs/{parasitics}/{cell}.spice", help="our script's")
    parser.add_argument("--lef", nargs="+", type=Path, required=True)
    parser.add_argument("--liberty", nargs="+", required=True, help="CORNER=PATH of the platform's Liberty")
    parser.add_argument("--bench", type=Path, default=Path("benches/balance.sp"))
    parser.add_argument("--library", default="char/cells.toml")
    parser.add_argument("--out", type=Path, default=Path("build/compare/beside_hs"))
    parser.add_argument("--method", choices=["adaptive", "reference"], default="adaptive",
                        help="char's step control; reference is the old method, a 5 ps step ceiling")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    start = time.time()
    try:
        lines = run(args)
    except CharacterisationError as error:
        print(f"compare.hs: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"compare.hs: {time.time() - start:.0f} s", file=sys.stderr)
    return 0


def run(args):
    library = library_of(args.library)
    grid = library.grid
    corners = {corner.name: corner for corner in library.corners}
    if NOMINAL not in corners:
        raise CharacterisationError(f"no corner {NOMINAL} in {library.settings['limits']}")
    liberties = {}
    for item in args.liberty:
        corner, _, path = item.partition("=")
        if not path:
            raise CharacterisationError(f"--liberty {item}: not CORNER=PATH")
        liberties[corner] = Path(path)
    unknown = [cell for cell in args.jv if hs_name(cell) not in args.hs]
    if unknown:
        raise CharacterisationError(f"no hs cell of the name of {', '.join(unknown)} among {', '.join(args.hs)}")

    # NETLISTS
    netlists = {}
    for cell in args.jv:
        netlists[cell, "rc"] = Path(args.jv_rc.format(cell=cell))
        netlists[cell, "c"] = Path(args.jv_c.format(cell=cell))
        for parasitics in ("c", "rc"):
            netlists[cell, f"ours-{parasitics}"] = Path(args.ours.format(cell=cell, parasitics=parasitics))
    for cell in args.hs:
        netlists[cell, "rc"] = Path(args.hs_rc.format(cell=cell))
        netlists[cell, "c"] = Path(args.hs_c.format(cell=cell, parasitics="c"))
        netlists[cell, "ours-rc"] = Path(args.hs_c.format(cell=cell, parasitics="rc"))
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise CharacterisationError(f"no netlist {', '.join(missing)}")

    # CHARACTERISATION
    jobs = []
    for (cell, kind), path in netlists.items():
        for corner in (library.corners if kind == "rc" else [corners[NOMINAL]]):
            jobs.append(((cell, kind, corner.name), library.cell(cell, path), corner))
    results = characterise_all([(cell, corner, args.out / "char" / f"{index}-{cell.name}")
                                for index, (_, cell, corner) in enumerate(jobs, 1)], library, args.jobs,
                                args.method)
    results = {key: result for (key, _, _), result in zip(jobs, results)}
    areas = areas_of(args.lef, args.jv + args.hs)

    lines = []
    # DEVICES
    lines += ["### Devices", ""]
    lines += devices_table([(f"`{cell}`, {kind}", netlists[cell, kind])
                            for cell in args.jv + args.hs for kind in ("rc",)])
    # FIGURES AT THE NOMINAL POINT
    nominal = corners[NOMINAL]
    for hs in args.hs:
        jv = next((cell for cell in args.jv if hs_name(cell) == hs), None)
        columns = []
        for cell in ([jv] if jv else []) + [hs]:
            columns.append((f"{cell}, RC", areas[cell], char_figures(results[cell, "rc", NOMINAL], grid)))
        for cell in ([jv] if jv else []) + [hs]:
            columns.append((f"{cell}, C", areas[cell], char_figures(results[cell, "c", NOMINAL], grid)))
        if NOMINAL in liberties:
            figures = liberty_figures(liberties[NOMINAL], hs, results[hs, "rc", NOMINAL], grid)
            columns.append((f"{hs}, platform Liberty", figures["area"], figures))
        lines += ["", f"### {hs}" + (f" and {jv}" if jv else ""), ""]
        lines += figures_table(f"{NOMINAL}, {grid.nominal_transition:g} ns, {grid.nominal_load * 1000:g} fF",
                               columns, grid, nominal.vdd)

    # CORNERS
    lines += ["", "### Corners", ""]
    labels = [corner.name for corner in library.corners]
    platform = [name for name in liberties]
    lines += header("slowest arc (ps) / internal energy (fJ) / leakage mean (pW)",
                    labels + [f"platform Liberty, {name}" for name in platform])
    for cell in args.jv + args.hs:
        values = []
        for corner in library.corners:
            result = results[cell, "rc", corner.name]
            figures = char_figures(result, grid)
            values.append(f"{max(value for *_, value in figures['delays'].values()):.1f} / "
                          f"{figures['energy']:.2f} / "
                          f"{sum(figures['leakage'].values()) / len(figures['leakage']):.1f}")
        for name in platform:
            if cell.startswith(HS):
                figures = liberty_figures(liberties[name], cell, results[cell, "rc", NOMINAL], grid)
                values.append(f"{max(value for *_, value in figures['delays'].values()):.1f} / "
                              f"{figures['energy']:.2f} / "
                              f"{sum(figures['leakage'].values()) / len(figures['leakage']):.1f}")
            else:
                values.append("")
        lines.append(row(f"{cell}, RC", values))

    # OUR SCRIPT AGAINST SIGNOFF'S
    lines += ["", "### Our extraction against signoff's", ""]
    lines += header("cell, parasitics", ["devices", "against signoff's", "largest delay difference",
                                         "relative", "bound"])
    for cell in args.jv:
        held, worst = held_to_signoff({kind: netlists[cell, f"ours-{kind}"] for kind in ("c", "rc")},
                                      {kind: netlists[cell, kind] for kind in ("c", "rc")},
                                      {path: results[cell, kind, NOMINAL]
                                       for (key, kind), path in netlists.items() if key == cell}, grid)
        lines += [line.replace("| ", f"| {cell}, ", 1) for line in held]
        if worst["c"] > HELD_PCT:
            raise CharacterisationError(f"our extraction of {cell} without resistance is {worst['c']:.2f} % "
                                        f"from signoff's, past {HELD_PCT:g} %; the hs columns C are ours")
    for cell in args.hs:
        held, _ = held_to_signoff({"rc": netlists[cell, "ours-rc"]}, {"rc": netlists[cell, "rc"]},
                                  {netlists[cell, "ours-rc"]: results[cell, "ours-rc", NOMINAL],
                                   netlists[cell, "rc"]: results[cell, "rc", NOMINAL]}, grid)
        lines += [line.replace("| ", f"| {cell}, ", 1) for line in held]

    # BALANCE BENCH
    lines += ["", "### Balance bench", ""]
    bench_text = args.bench.read_text()
    measured = []
    named = [jv for jv in args.jv if re.search(rf"\b{jv}\b", bench_text)]
    for jv in named:
        others = [netlists[other, "rc"] for other in named if other != jv]
        stand_in = library.cell(jv, netlists[jv, "rc"])
        # Every hs cell of the same function stands in, whatever its drive
        for cell in [jv] + [hs for hs in args.hs if same_function(library.cell(hs, netlists[hs, "rc"]), stand_in)]:
            figures = run_bench(args.bench, library.cell(cell, netlists[cell, "rc"]), netlists[cell, "rc"],
                                stand_in, library.models, library.options, nominal,
                                args.out / "bench" / cell, others)
            measured.append((cell, jv, figures))
    if measured:
        first = measured[0][1]
        names = [name.removeprefix(f"{first}_") for name in measured[0][2] if name.startswith(f"{first}_")]
        lines += header(f"{args.bench}, {NOMINAL}", [f"{cell}, RC" + (f", as {jv}" if cell != jv else "")
                                                     for cell, jv, _ in measured])
        for name in names:
            lines.append(row(name, [f"{figure(figures, f'{jv}_{name}', cell):.1f}"
                                    for cell, jv, figures in measured]))
        for cell, jv, figures in measured:
            char_worst = max(value for *_, value in delays(results[cell, "rc", NOMINAL], grid).values())
            bench_worst = figure(figures, f"{jv}_worst_ps", cell)
            if abs(bench_worst / char_worst - 1) * 100 > BENCH_PCT:
                raise CharacterisationError(f"{cell}: the balance bench's slowest arc {bench_worst:.1f} ps and "
                                            f"char's {char_worst:.1f} ps differ by more than {BENCH_PCT:g} %")
            lines.append(f"\n{cell}: slowest arc {bench_worst:.1f} ps on the bench, {char_worst:.1f} ps from "
                         f"char's tables ({(bench_worst / char_worst - 1) * 100:+.2f} %)")
    return lines


if __name__ == "__main__":
    sys.exit(main())
