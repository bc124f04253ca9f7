import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from char.characterise import ports_of, read_toml
from char.errors import CharacterisationError

from .gates import read_cell

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "magic" / "extract_cell.tcl"
PREFIX = "sky130_fd_pr__"
BODIES = {"nfet": "VNB", "pfet": "VPB"}


class ExtractionError(CharacterisationError):
    pass


# LEF
def lef_ports(lef, cell):
    """The cell's pins in the order of its LEF macro."""
    if not Path(lef).is_file():
        raise ExtractionError(f"{lef}: no such LEF")
    ports, inside = [], False
    for line in Path(lef).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["MACRO"]:
            raise ExtractionError(f"{lef}: MACRO {cell} has no END before MACRO {' '.join(words[1:2])}")
        elif inside and words[:1] == ["PIN"] and len(words) > 1:
            ports.append(words[1])
    if not inside:
        raise ExtractionError(f"{lef}: no MACRO {cell}")
    if not ports:
        raise ExtractionError(f"{lef}: MACRO {cell} has no PIN")
    return ports


# NETLIST
def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def node_name(node):
    """Magic's node names as ngspice and the bench read them: a_1_2# to a_1_2, X.t3 to X__t3."""
    return node.replace("#", "").replace(".", "__")


class Netlist:
    def __init__(self, text, where):
        self.where = where
        self.name, self.ports, self.devices, self.resistors, self.capacitors = None, [], [], [], []
        ended = False
        for line in statements(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and self.name is not None:
                raise ExtractionError(f"{where}: more than one .subckt")
            if ended:
                raise ExtractionError(f"{where}: '{line}' stands after .ends")
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ExtractionError(f"{where}: a .subckt with no name")
                self.name, self.ports = words[1], words[2:]
            elif keyword == ".ends":
                if self.name is None:
                    raise ExtractionError(f"{where}: .ends before .subckt")
                ended = True
            elif self.name is None:
                raise ExtractionError(f"{where}: '{line}' stands outside the .subckt")
            elif keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) != 5:
                    raise ExtractionError(f"{where}: {words[0]} is not a four-terminal device: '{line}'")
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                self.devices.append((words[0], nodes[:4], nodes[4], params))
            elif keyword[0] == "r":
                if len(words) != 4:
                    raise ExtractionError(f"{where}: unparsed resistor '{line}'")
                self.resistors.append((words[1], words[2]))
            elif keyword[0] == "c":
                if len(words) != 4:
                    raise ExtractionError(f"{where}: unparsed capacitor '{line}'")
                self.capacitors.append((words[1], words[2]))
            else:
                raise ExtractionError(f"{where}: unparsed line '{line}'")
        if self.name is None:
            raise ExtractionError(f"{where}: no .subckt")
        if not ended:
            raise ExtractionError(f"{where}: no .ends; the netlist is cut short")

    def counts(self):
        return Counter(model.removeprefix(PREFIX) for _, _, model, _ in self.devices)

    def nets(self):
        """Each node's net: the port that it reaches through wire resistance, or itself."""
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in self.resistors:
            a, b = root(first), root(second)
            if a != b:
                # A port stays the name of its net
                if a in self.ports:
                    parent[b] = a
                else:
                    parent[a] = b
        return root


def describe(counts):
    total = sum(counts.values())
    return f"{total} ({', '.join(f'{count} {model}' for model, count in sorted(counts.items()))})"


def check_devices(netlist, expected):
    counts = netlist.counts()
    if not counts:
        raise ExtractionError(f"{netlist.where}: Magic extracted no device from {netlist.name}")
    if counts != Counter(expected):
        raise ExtractionError(f"{netlist.where}: Magic extracted {describe(counts)} devices, "
                              f"not the {describe(Counter(expected))} of the cell")


def check_bodies(netlist):
    net = netlist.nets()
    for port in BODIES.values():
        if port not in netlist.ports:
            raise ExtractionError(f"{netlist.where}: no body port {port}")
    for name, nodes, model, _ in netlist.devices:
        kind = model.removeprefix(PREFIX)[:4]
        if kind not in BODIES:
            raise ExtractionError(f"{netlist.where}: {name} is a {model}, neither an nfet nor a pfet")
        if net(nodes[3]) != BODIES[kind]:
            raise ExtractionError(f"{netlist.where}: the body of {name} ({model}) is on {net(nodes[3])}, "
                                  f"not on {BODIES[kind]}")


def number(value):
    try:
        return f"{float(value):g}"
    except ValueError:
        return value


def device_keys(netlist):
    """Each device as its model, sizes and the ports or inner nets of its terminals."""
    net = netlist.nets()
    keys = []
    for _, nodes, model, params in netlist.devices:
        terminals = tuple(net(node) if net(node) in netlist.ports else "inner" for node in nodes)
        keys.append((model, terminals, tuple(sorted((key, number(value)) for key, value in params.items()))))
    return Counter(keys)


def same_devices(ours, theirs):
    """The devices that one netlist holds and the other does not, as lines; none when they agree."""
    ours_keys, theirs_keys = device_keys(ours), device_keys(theirs)
    lines = []
    for label, keys in ((f"only in {ours.where}", ours_keys - theirs_keys),
                        (f"only in {theirs.where}", theirs_keys - ours_keys)):
        for (model, terminals, params), count in sorted(keys.items()):
            sizes = " ".join(f"{key}={value}" for key, value in params)
            lines.append(f"{label}: {count} x {model} on {' '.join(terminals)}, {sizes}")
    return lines


def rewrite(text, cell, ports, header, where):
    netlist = Netlist(text, where)
    nodes = set(netlist.ports)
    for _, terminals, _, _ in netlist.devices:
        nodes.update(terminals)
    for pair in netlist.resistors + netlist.capacitors:
        nodes.update(pair)
    # Without resistance Magic makes ports only of the well labels; a label still names its net
    missing = [port for port in ports if port not in nodes]
    extra = [port for port in netlist.ports if port not in ports]
    if missing or extra:
        raise ExtractionError(f"{where}: {cell} has {' '.join(ports)}, but Magic "
                              + (f"found no net {' '.join(missing)}" if missing else "")
                              + (" and " if missing and extra else "")
                              + (f"made ports {' '.join(extra)}" if extra else ""))
    renamed = {}
    for node in nodes:
        renamed.setdefault(node_name(node), set()).add(node)
    clashes = [f"{' and '.join(sorted(names))} to {name}" for name, names in renamed.items() if len(names) > 1]
    if clashes:
        raise ExtractionError(f"{where}: renaming would join nodes: {'; '.join(sorted(clashes))}")
    lines = [f"* {header}", f".subckt {cell} {' '.join(ports)}"]
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            continue
        if keyword[0] in "xrc":
            count = 5 if keyword[0] == "x" else 3
            words = [words[0]] + [node_name(word) if k < count - 1 and "=" not in word else word
                                  for k, word in enumerate(words[1:])]
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# EXTRACTION
# signoff's extraction reads the cell flattened, with the pin shapes of li1 and the metals taken out
# and the text labels kept, so a port is where its label is
PIN_LAYERS = [(layer, 16) for layer in range(67, 73)]


def flat_gds(gds, cell, path):
    layout, top = read_cell(gds, cell, ExtractionError)
    top.flatten(True)
    for layer, datatype in PIN_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            top.shapes(index).clear()
    if top.bbox().empty():
        raise ExtractionError(f"{cell} in {gds} is empty")
    top.name = "flat"
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path


def cell_gds(gds, cell, path):
    """A copy of the one cell, under its own name."""
    layout, top = read_cell(gds, cell, ExtractionError)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path


def signoff_config(cells, ports, gds, out, limits):
    """A configuration under which `signoff extract` extracts the cells with resistance, each matched
    to our extraction without it."""
    for cell in cells:
        cell_gds(gds, cell, out / "gds" / f"{cell}.gds")
    lines = [f"# Written by python -m compare.extract from {gds}: each cell's schematic is our own",
             "# extraction of it without resistance, so signoff's match only names its nets",
             f'include = "{limits}"', "", "[library]",
             f"cells = [{', '.join(f'{chr(34)}{cell}{chr(34)}' for cell in cells)}]",
             f'layout = "{out}/gds/{{cell}}.gds"', f'schematic = "{out}/c/{{cell}}.spice"', 'parasitics = "rc"']
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(ports[cell])}"']
    path = out / "signoff.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_magic(cell, gds, parasitics, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "") / "libs.tech" / "magic"
    rcfile = rcfile / f"{os.environ.get('PDK', '')}.magicrc"
    if not rcfile.is_file():
        raise ExtractionError(f"no Magic startup file {rcfile}: PDK_ROOT and PDK name the kit")
    env = dict(os.environ, CELL=cell, GDS=str(gds), OUT_DIR=str(folder), PARASITICS=parasitics)
    log = folder / "extract.log"
    try:
        with open(log, "w") as out:
            status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                    env=env, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    text = log.read_text(errors="replace")
    said = [line for line in text.splitlines() if line.startswith("extract_cell:")]
    if status != 0 or not (folder / "flat.spice").is_file() or not said or "wrote" not in said[-1]:
        reason = said[-1].removeprefix("extract_cell: ") if said else f"Magic exited with {status}; see {log}"
        raise ExtractionError(f"{cell} ({parasitics}): {reason}")
    return (folder / "flat.spice").read_text()


def port_order(cell, lef=None, schematic=None):
    if schematic is not None:
        return ports_of(Path(schematic), cell)
    return lef_ports(lef, cell)


def extract(cell, gds, ports, parasitics, out, devices=None):
    """out/PARASITICS/CELL.spice, its ports in the order given, checked for its devices and bodies."""
    folder = out / "magic" / parasitics / cell
    flat = flat_gds(gds, cell, folder / "flat.gds")
    try:
        text = run_magic("flat", flat, parasitics, folder)
    except ExtractionError as error:
        raise ExtractionError(f"{cell}: {error}") from None
    target = out / parasitics / f"{cell}.spice"
    header = f"{cell}, extracted by Magic ({parasitics}) from {gds} with magic/extract_cell.tcl"
    written = rewrite(text, cell, ports, header, str(target))
    netlist = Netlist(written, str(target))
    if devices is not None:
        check_devices(netlist, devices)
    check_bodies(netlist)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(written)
    return target


def expected_devices(library_path, cell):
    entries = read_toml(library_path).get("cell", {})
    if cell not in entries or "devices" not in entries[cell]:
        raise ExtractionError(f"{library_path}: no devices of {cell} ([cell.{cell}] devices)")
    return entries[cell]["devices"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.extract",
                                     description="Extract cells from a GDS with magic/extract_cell.tcl, with "
                                                 "capacitance only and with resistance, and check their devices.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, required=True)
    order = parser.add_mutually_exclusive_group(required=True)
    order.add_argument("--lef", type=Path, help="the port order, from the cell's macro")
    order.add_argument("--schematic", help="the port order, from the cell's .subckt; {cell} stands for its name")
    parser.add_argument("--library", type=Path, default=Path("char/cells.toml"), help="each cell's devices")
    parser.add_argument("--parasitics", nargs="+", choices=["c", "rc"], default=["c", "rc"])
    parser.add_argument("--out", type=Path, default=Path("build/compare/magic"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--signoff-config", metavar="LIMITS",
                        help="also write OUT/signoff.toml, including these limits, for `signoff extract`")
    args = parser.parse_args(argv)
    try:
        jobs = [(cell, port_order(cell, args.lef, args.schematic and args.schematic.format(cell=cell)),
                 parasitics, expected_devices(args.library, cell))
                for cell in args.cells for parasitics in args.parasitics]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            futures = [pool.submit(extract, cell, args.gds, ports, parasitics, args.out, devices)
                       for cell, ports, parasitics, devices in jobs]
            failures = []
            for future in futures:
                try:
                    print(f"compare.extract: wrote {future.result()}", file=sys.stderr)
                except ExtractionError as error:
                    failures.append(str(error))
        if failures:
            raise ExtractionError("\n".join(failures))
        if args.signoff_config:
            ports = {cell: order for cell, order, _, _ in jobs}
            print(f"compare.extract: wrote {signoff_config(args.cells, ports, args.gds, args.out, args.signoff_config)}",
                  file=sys.stderr)
    except ExtractionError as error:
        print(f"compare.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
