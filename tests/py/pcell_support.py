import os
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from generator import ROOT, RULES

INSTANCES = ROOT / "pcell" / "instances.toml"
JV_PCELL = ROOT / "build" / "cmake" / "jv-pcell"
EXTRACT = ROOT / "magic" / "extract.tcl"
RUNS = ROOT / "build" / "pcell_extract"

PINS = {"fet": {"D", "G", "S", "B"}, "tap": {"B"}, "guard_ring": {"B"}, "via_stack": {"A"}}
# Magic's names of li1, met1 and met2 in .ext port records
PIN_LAYERS = {"fet": {"D": "m1", "G": "m1", "S": "m1", "B": "li"}, "tap": {"B": "li"}, "guard_ring": {"B": "li"},
              "via_stack": {"A": "m2"}}
# The budget's cap on the sweep and our cap on Magic processes at a time
MOST_INSTANCES = 20
PROCESSES = 2
# A hung Magic or jv-pcell fails the run; the limit is never a pass
TIMEOUT = 300
TOLERANCE_PICOMETRES = 1000
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)


class ExtractionError(ValueError):
    pass


# SWEEP
def sweep_of(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            root = tomllib.load(handle)
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ExtractionError(f"{path}: {error}") from None
    instances = root.get("instance")
    if not isinstance(instances, list) or not instances:
        raise ExtractionError(f"{path}: no [[instance]]")
    if len(instances) > MOST_INSTANCES:
        raise ExtractionError(f"{path}: {len(instances)} instances, more than the budget's {MOST_INSTANCES}")
    names = set()
    for k, instance in enumerate(instances, 1):
        where = f"{path}: [[instance]] {k}"
        for key in ("name", "pcell"):
            if key not in instance:
                raise ExtractionError(f"{where}: no '{key}'")
        if instance["name"] in names:
            raise ExtractionError(f"{where}: name '{instance['name']}' is given twice")
        names.add(instance["name"])
        if instance["pcell"] not in PINS:
            raise ExtractionError(f"{where}: pcell = {instance['pcell']!r} is not fet, tap, guard_ring or via_stack")
        if instance["pcell"] == "fet":
            for key in ("model", "w", "l", "nf"):
                if key not in instance:
                    raise ExtractionError(f"{where}: no '{key}'")
    return instances


def model_name(text):
    return text if text.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + text


# NETLIST READER
@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    w: float
    l: float
    line: int

    @property
    def drain(self):
        return self.terminals[0]

    @property
    def gate(self):
        return self.terminals[1]

    @property
    def source(self):
        return self.terminals[2]

    @property
    def bulk(self):
        return self.terminals[3]


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    devices: list = field(default_factory=list)


DEVICE_KEYS = {"w", "l", "ad", "as", "pd", "ps"}


def statements(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise ExtractionError(f"{path}: {error}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            # A continuation of a comment or a blank line would vanish unread
            if not joined or not joined[-1][1] or joined[-1][1].startswith("*"):
                raise ExtractionError(f"{path}:{number}: continuation with nothing to continue: {stripped}")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def device_of(words, where):
    nodes = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if key.lower() not in DEVICE_KEYS:
                raise ExtractionError(f"{where}: unknown parameter '{key}'")
            if key.lower() in params:
                raise ExtractionError(f"{where}: '{key}' given twice")
            # Plain numbers only: a SPICE suffix would mean Magic scaled the units
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise ExtractionError(f"{where}: {key} = '{value}' is not a plain number") from None
        elif params:
            raise ExtractionError(f"{where}: '{word}' after the parameters")
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise ExtractionError(f"{where}: {len(nodes) - 1} terminals, a FET has 4 (d g s b)")
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"{where}: no {key}")
    return nodes[:4], nodes[4], params


def read_netlist(path):
    """Devices of the one subcircuit of a Magic ext2spice netlist."""
    path = Path(path)
    netlist = None
    ended = False
    names = set()
    for number, text in statements(path):
        where = f"{path}:{number}"
        words = text.split()
        # Blank lines and comments are all that is skipped
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ended:
            raise ExtractionError(f"{where}: '{text}' after .ends")
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            if len(set(words[2:])) != len(words[2:]):
                raise ExtractionError(f"{where}: a port is named twice")
            netlist = Netlist(path, words[1], words[2:])
        elif head == ".ends":
            if netlist is None:
                raise ExtractionError(f"{where}: .ends before .subckt")
            ended = True
        elif head.startswith("x"):
            if netlist is None:
                raise ExtractionError(f"{where}: device outside .subckt")
            if words[0] in names:
                raise ExtractionError(f"{where}: device {words[0]} is given twice")
            names.add(words[0])
            terminals, model, params = device_of(words, where)
            netlist.devices.append(Device(words[0], model, tuple(terminals), params["w"], params["l"], number))
        else:
            raise ExtractionError(f"{where}: cannot read: {text}")
    if netlist is None:
        raise ExtractionError(f"{path}: no .subckt")
    if not ended:
        raise ExtractionError(f"{path}: .subckt {netlist.name} has no .ends")
    return netlist


# EXT READER
# Records of a flat .ext without parasitics that name nothing we check
EXT_HEADER = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters"}


def unquote(word, where):
    if len(word) < 3 or word[0] != '"' or word[-1] != '"':
        raise ExtractionError(f"{where}: '{word}' is not a quoted name")
    return word[1:-1]


def read_nets(path):
    """Ports of a Magic .ext file with their layers, and its nets, each a set of its names."""
    path = Path(path)
    ports = {}
    names = []
    equivs = []
    for number, text in statements(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words:
            continue
        record = words[0]
        if record in EXT_HEADER:
            continue
        if record == "device":
            # Devices are read from the SPICE netlist
            continue
        if record == "port":
            if len(words) != 8:
                raise ExtractionError(f"{where}: port record of {len(words)} fields, not 8")
            name = unquote(words[1], where)
            if name in ports:
                raise ExtractionError(f"{where}: port {name} is given twice")
            ports[name] = words[7]
        elif record in ("node", "substrate"):
            if len(words) < 7:
                raise ExtractionError(f"{where}: {record} record of {len(words)} fields")
            # Magic writes a substrate record of type space when no drawn shape is the substrate
            if record == "substrate" and words[6] == "space":
                continue
            name = unquote(words[1], where)
            if name in names:
                raise ExtractionError(f"{where}: node {name} is given twice")
            names.append(name)
        elif record == "equiv":
            if len(words) != 3:
                raise ExtractionError(f"{where}: equiv record of {len(words)} fields, not 3")
            equivs.append((unquote(words[1], where), unquote(words[2], where)))
        else:
            raise ExtractionError(f"{where}: cannot read: {text}")
    if not names and not ports:
        raise ExtractionError(f"{path}: no node and no port")
    nets = [{name} for name in names]
    for pair in equivs:
        joined = [net for net in nets if net & set(pair)]
        nets = [net for net in nets if not net & set(pair)]
        nets.append(set(pair).union(*joined))
    return ports, nets


# COMPARISON
def picometres(value):
    return round(value * 1e6)


def within(value, wanted):
    return abs(picometres(value) - picometres(wanted)) <= TOLERANCE_PICOMETRES


def fet_misses(netlist, instance):
    misses = []
    model = model_name(instance["model"])
    nf = int(instance["nf"])
    if set(netlist.ports) != PINS["fet"]:
        misses.append(f"ports {' '.join(netlist.ports)}, not D G S B")
    if len(netlist.devices) != nf:
        misses.append(f"{len(netlist.devices)} devices, not nf = {nf}")
    for device in netlist.devices:
        at = f"{device.name} (line {device.line})"
        if device.model != model:
            misses.append(f"{at} is {device.model}, not {model}")
        if not within(device.w, instance["w"]):
            misses.append(f"{at} has w = {device.w}, not {instance['w']}")
        if not within(device.l, instance["l"]):
            misses.append(f"{at} has l = {device.l}, not {instance['l']}")
    gates = sorted({device.gate for device in netlist.devices})
    if gates != ["G"]:
        misses.append(f"gate nets {' '.join(gates)}, not G alone")
    bulks = sorted({device.bulk for device in netlist.devices})
    if bulks != ["B"]:
        misses.append(f"bulk nets {' '.join(bulks)}, not B alone")
    between = sum(1 for device in netlist.devices if {device.drain, device.source} == {"D", "S"})
    if between != nf:
        misses.append(f"{between} devices between D and S, not nf = {nf}")
    return misses


def bare_misses(netlist, instance):
    misses = []
    pins = PINS[instance["pcell"]]
    if set(netlist.ports) != pins:
        misses.append(f"ports {' '.join(netlist.ports) or 'none'}, not {' '.join(sorted(pins))}")
    if netlist.devices:
        misses.append(f"{len(netlist.devices)} devices, first {netlist.devices[0].name} {netlist.devices[0].model}")
    return misses


def net_misses(ports, nets, instance):
    misses = []
    pins = PINS[instance["pcell"]]
    if set(ports) != pins:
        misses.append(f".ext ports {' '.join(ports) or 'none'}, not {' '.join(sorted(pins))}")
    for pin, layer in sorted(PIN_LAYERS[instance["pcell"]].items()):
        if pin in ports and ports[pin] != layer:
            misses.append(f"pin {pin} on {ports[pin]}, not {layer}")
    for pin in sorted(pins):
        holding = [net for net in nets if pin in net]
        if len(holding) != 1:
            misses.append(f"pin {pin} is on {len(holding)} nets")
        elif holding[0] != {pin}:
            misses.append(f"pin {pin} shares its net with {' '.join(sorted(holding[0] - {pin}))}")
    unnamed = [net for net in nets if not net & pins]
    if unnamed:
        misses.append(f"nets without a pin: {len(unnamed)}, first {sorted(unnamed[0])[0]}")
    return misses


# EXTRACTION
def magic_command():
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise ExtractionError("PDK_ROOT and PDK must name the kit for Magic")
    rcfile = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise ExtractionError(f"no Magic set-up for kit '{pdk}' at {rcfile}")
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractionError("magic is not on PATH")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT)]


def run_magic(environment, log):
    env = {key: value for key, value in os.environ.items() if key not in ("CELL", "GDS", "OUT_DIR")}
    env.update(environment)
    try:
        # Magic waits at its prompt after a Tcl error, so it is given an empty input
        result = subprocess.run(magic_command(), env=env, cwd=ROOT, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"magic {environment.get('CELL', '')}: no exit within {TIMEOUT} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    return result


def new_run():
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=RUNS))


def draw_sweep(instances_path, run):
    if not JV_PCELL.is_file():
        raise ExtractionError(f"{JV_PCELL} is not built; run make first")
    gds = run / "gds"
    command = [str(JV_PCELL), "--rules", str(RULES), "--out", str(gds), "--instances", str(instances_path)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"jv-pcell: no exit within {TIMEOUT} s") from None
    if result.returncode != 0:
        raise ExtractionError(f"jv-pcell exited with {result.returncode}: {result.stderr.strip()}")
    return gds


def extract(name, gds, run):
    out = run / name
    out.mkdir()
    result = run_magic({"CELL": name, "GDS": str(gds / f"{name}.gds"), "OUT_DIR": str(out)}, out / "magic.log")
    if result.returncode != 0:
        raise ExtractionError(f"magic on {name} exited with {result.returncode}; see {out / 'magic.log'}")
    return out / f"{name}.spice", out / f"{name}.ext"


def extract_sweep(instances, gds, run):
    """Extract every instance, PROCESSES at a time; a failed run keeps its error."""
    def one(instance):
        try:
            return extract(instance["name"], gds, run)
        except ExtractionError as error:
            return error

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(one, instances))
    return {instance["name"]: result for instance, result in zip(instances, results)}


# DAMAGED LAYOUTS
def drawn_cell(path):
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    if cell is None:
        raise ExtractionError(f"{path}: no cell {path.stem}")
    return layout, cell


def with_met1_over_straps(source, target):
    """Copy of a FET's GDS with one met1 box over its D, S and G straps."""
    layout, cell = drawn_cell(source)
    met1 = layout.find_layer(*MET1)
    box = db.Box() if met1 is None else cell.bbox_per_layer(met1)
    if box.empty():
        raise ExtractionError(f"{source}: no met1")
    labels = layout.find_layer(*MET1_LABEL)
    covered = set()
    if labels is not None:
        covered = {shape.text_string for shape in cell.shapes(labels).each()
                   if shape.is_text() and shape.bbox().inside(box)}
    if not {"D", "S", "G"} <= covered:
        raise ExtractionError(f"{source}: met1 box {box} covers the labels {sorted(covered)}, not D, S and G")
    cell.shapes(met1).insert(box)
    layout.write(str(target))
    return target


def without_vias(source, target):
    """Copy of a GDS with every via cut removed."""
    layout, cell = drawn_cell(source)
    via = layout.find_layer(*VIA)
    if via is None or cell.shapes(via).is_empty():
        raise ExtractionError(f"{source}: no via cut to remove")
    cell.shapes(via).clear()
    layout.write(str(target))
    return target
