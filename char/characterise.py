import hashlib
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharacterisationError
from .function import Function, FunctionError, condition
from .reference import bounds_of, compare, summary_lines
from .waveform import cubic_crossing, integral, linear_crossing, read_waveform, value_at

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
RECORD = re.compile(r"^R (\S+)((?: \S*)*)\s*$")


@dataclass(eq=False)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(eq=False)
class Cell:
    name: str
    netlist: Path
    ports: list
    function: Function
    output: str
    max_capacitance: float
    footprint: str = ""
    inputs: list = field(default_factory=list)

    @property
    def digest(self):
        return hashlib.sha256(self.netlist.read_bytes()).hexdigest()


@dataclass
class Grid:
    transitions: list
    first_load: float
    load_count: int
    settle_ns: float
    settle_per_ramp: float
    settle_ns_per_pf: float
    nominal_transition: float
    nominal_load: float
    max_transition: float
    reltol: float
    chgtol: float
    trtol: float
    max_step_ps: float


@dataclass
class Reference:
    step_ps: float
    corner: str
    bounds: object


# INPUTS
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: {error}") from None


def key(table, name, where, kind):
    if name not in table:
        raise CharacterisationError(f"{where}: no '{name}'")
    value = table[name]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind):
        raise CharacterisationError(f"{where}: '{name}' is not a {kind.__name__}")
    if kind is float and not (math.isfinite(value) and value > 0):
        raise CharacterisationError(f"{where}: '{name}' must be a positive number, not {value}")
    return value


def corners_of(limits_path):
    limits = read_toml(limits_path)
    corners = []
    for index, entry in enumerate(limits.get("corner", [])):
        where = f"{limits_path}: corner {index + 1}"
        name, process, vdd = (key(entry, "name", where, str), key(entry, "process", where, str),
                              key(entry, "vdd", where, float))
        temp = entry.get("temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise CharacterisationError(f"{where}: 'temp' must be a number of degrees C, not {temp!r}")
        corners.append(Corner(name, process, vdd, float(temp)))
    if not corners:
        raise CharacterisationError(f"{limits_path}: no [[corner]]")
    return corners


def grid_of(library_path, table):
    where = f"{library_path}: [grid]"
    transitions = table.get("transitions")
    if not isinstance(transitions, list) or len(transitions) < 2:
        raise CharacterisationError(f"{where}: 'transitions' needs two or more values")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           or value <= 0 for value in transitions) \
            or sorted(transitions) != transitions or len(set(transitions)) != len(transitions):
        raise CharacterisationError(f"{where}: 'transitions' must rise strictly from a positive value")
    loads = table.get("loads")
    if not isinstance(loads, int) or isinstance(loads, bool) or loads < 2:
        raise CharacterisationError(f"{where}: 'loads' must be a count of two or more")
    return Grid([float(value) for value in transitions], key(table, "first_load", where, float), loads,
                *(key(table, name, where, float) for name in
                  ("settle_ns", "settle_per_ramp", "settle_ns_per_pf",
                   "nominal_transition", "nominal_load", "max_transition",
                   "reltol", "chgtol", "trtol", "max_step_ps")))


def reference_of(library_path, table, corners):
    where = f"{library_path}: [reference]"
    if not isinstance(table, dict):
        raise CharacterisationError(f"{library_path}: no [reference]")
    settings = dict(table)
    step_ps = key(settings, "step_ps", where, float)
    corner = key(settings, "corner", where, str)
    if corner not in [entry.name for entry in corners]:
        raise CharacterisationError(f"{where}: corner '{corner}' is not a corner of the locked limits")
    del settings["step_ps"], settings["corner"]
    return Reference(step_ps, corner, bounds_of(settings, where))


def loads_for(grid, max_capacitance, where):
    if max_capacitance <= grid.first_load:
        raise CharacterisationError(f"{where}: max_capacitance {max_capacitance} pF is not above "
                                    f"the first load {grid.first_load} pF")
    ratio = (max_capacitance / grid.first_load) ** (1 / (grid.load_count - 1))
    loads = [grid.first_load * ratio ** index for index in range(grid.load_count)]
    loads[-1] = max_capacitance
    loads = [float(f"{load:.6g}") for load in loads]
    if any(low >= high for low, high in zip(loads, loads[1:])):
        raise CharacterisationError(f"{where}: max_capacitance {max_capacitance} pF is too close to the "
                                    f"first load {grid.first_load} pF for {grid.load_count} rising loads")
    return loads


def ports_of(netlist, name):
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: no such file")
    try:
        text = netlist.read_text()
    except UnicodeDecodeError as error:
        raise CharacterisationError(f"{netlist}: {error}") from None
    # Join continuation lines first; a port list may run on over several
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CharacterisationError(f"{netlist}: no .subckt {name}")


def areas_of(lef_paths, names):
    areas = {}
    for path in lef_paths:
        if not path.is_file():
            continue
        macro = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) > 1:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro in names and len(words) >= 4:
                areas[macro] = float(words[1]) * float(words[3])
    missing = [name for name in names if name not in areas]
    if missing:
        raise CharacterisationError(f"no LEF SIZE for {', '.join(missing)} in "
                                    + ", ".join(str(path) for path in lef_paths))
    return areas


def cell_of(name, entry, netlist, library_path):
    where = f"{library_path}: cell {name}"
    try:
        function = Function(key(entry, "function", where, str))
    except FunctionError as error:
        raise CharacterisationError(f"{where}: {error}") from None
    output = key(entry, "output", where, str)
    ports = ports_of(netlist, name)
    missing = [port for port in SUPPLY_PORTS + (output,) if port not in ports]
    if missing:
        raise CharacterisationError(f"{netlist}: {name} has no port {', '.join(missing)}")
    inputs = [port for port in ports if port not in SUPPLY_PORTS and port != output]
    if sorted(inputs) != function.inputs:
        raise CharacterisationError(f"{where}: the function reads {', '.join(function.inputs)} "
                                    f"but the cell's inputs are {', '.join(inputs)}")
    return Cell(name, netlist, ports, function, output,
                key(entry, "max_capacitance", where, float), entry.get("footprint", ""), inputs)


@dataclass(eq=False)
class Library:
    path: Path
    settings: dict
    entries: dict
    grid: Grid
    models: Path
    options: str
    corners: list
    reference: Reference

    def cell(self, name, netlist):
        if name not in self.entries:
            raise CharacterisationError(f"{self.path}: no [cell.{name}] (its function and load)")
        return cell_of(name, self.entries[name], netlist, self.path)


def library_of(path):
    path = Path(path)
    table = read_toml(path)
    for part in ("library", "grid", "cell"):
        if part not in table:
            raise CharacterisationError(f"{path}: no [{part}]")
    settings = table["library"]
    corners = corners_of(settings.get("limits", ""))
    return Library(path, settings, table["cell"], grid_of(path, table["grid"]),
                   models_path(settings.get("models", "")), settings.get("options", ""),
                   corners, reference_of(path, table.get("reference"), corners))


# MODELS
def _statements(lines):
    """Statements with their '+' continuations joined, comment lines dropped, as (line number, text)."""
    joined = []
    for number_, line in enumerate(lines, 1):
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line))
    return joined


def _subcircuits(path):
    """The .subckt blocks of a model file by name, as written, or None if the file holds anything else."""
    blocks, current, lines = {}, None, []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if current:
            lines.append(line)
            if keyword == ".ends":
                blocks[current] = "\n".join(lines)
                current = None
            elif keyword == ".subckt":
                return None
        elif keyword == ".subckt" and len(words) > 1:
            current, lines = words[1].lower(), [line]
        elif keyword and not keyword.startswith("*"):
            return None
    return None if current else blocks


def _instanced(text):
    names = set()
    for _, line in _statements(text.splitlines()):
        # Parameters may be written 'w = 0.42' or 'area = {area*1.54}'
        line = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "{}", line))
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][:1].lower() == "x":
            names.add(words[-1].lower())
    return names


def _defined(path, seen=None):
    """Subcircuit names of a model file and of the files it includes, each relative to its includer."""
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    names = set()
    for _, line in _statements(path.read_text(errors="replace").splitlines()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif len(words) > 1 and words[0].lower() == ".include":
            names |= _defined((path.parent / words[1].strip("\"'")).resolve(), seen)
    return names


def model_subset(models, process, netlists):
    """The kit's section for a process with each subcircuit-only file cut to the subcircuits used."""
    if not models.is_file():
        raise CharacterisationError(f"no model library at {models}")
    lines, inside, found = [], False, False
    for _, text in _statements(models.read_text().splitlines()):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == process.lower():
            inside = found = True
        elif keyword == ".endl" and inside:
            inside = False
        elif inside:
            lines.append(text)
    if not found:
        raise CharacterisationError(f"{models}: no section .lib {process}")
    used = set()
    for netlist in netlists:
        used |= _instanced(netlist.read_text())
    out = [f"* Written by char from {models}, section {process}: the section's files, with only the",
           "* subcircuits that the cells use from each file that holds nothing but subcircuits"]
    defined, files = set(), []
    for text in lines:
        words = text.split()
        if words and words[0].lower() == ".lib":
            raise CharacterisationError(f"{models}: section {process} calls another section ({text.strip()})")
        if not words or words[0].lower() != ".include":
            out.append(text)
            continue
        path = (models.parent / words[1].strip("\"'")).resolve()
        if not path.is_file():
            raise CharacterisationError(f"{models}: section {process} includes {path}, which does not exist")
        files.append((len(out), path, _subcircuits(path)))
        out.append(None)
    for position, path, blocks in files:
        if blocks is None:
            out[position] = f".include \"{path}\""
            defined |= _defined(path)
            continue
        keep, queue = [], [name for name in sorted(used) if name in blocks]
        while queue:
            name = queue.pop(0)
            if name in keep:
                continue
            keep.append(name)
            queue += [inner for inner in sorted(_instanced(blocks[name])) if inner in blocks and inner not in keep]
        defined |= set(keep)
        out[position] = "\n".join([f"* {len(keep)} of the {len(blocks)} subcircuits of {path}"]
                                  + [blocks[name] for name in keep])
    missing = sorted(name for name in used if name not in defined and name.startswith("sky130_fd_pr__"))
    if missing:
        raise CharacterisationError(f"{models}: section {process} defines no subcircuit {', '.join(missing)}")
    return "\n".join(out) + "\n"


# DECKS
@dataclass
class Transient:
    key: str
    pin: str
    side: dict
    sense: str          # positive, negative or hidden
    transition: float   # ns
    load: float         # pF
    t0: float = 0.0
    t1: float = 0.0
    stop: float = 0.0
    index: tuple = (0, 0)


def transients(cell, grid, loads):
    runs = []
    for pin in cell.inputs:
        positive, negative, hidden = cell.function.sensitive_states(pin, cell.inputs)
        for sense, sides in (("positive", positive), ("negative", negative), ("hidden", hidden)):
            for side in sides:
                # An output that does not move needs no load sweep
                for i, transition in enumerate(grid.transitions):
                    for j, load in enumerate(loads if sense != "hidden" else loads[:1]):
                        label = condition(side).replace("!", "n").replace("&", "_")
                        run = Transient(f"{pin}.{label}.{i}.{j}", pin, side, sense, transition, load, index=(i, j))
                        ramp = transition / 0.6
                        settle = grid.settle_ns + grid.settle_per_ramp * ramp + grid.settle_ns_per_pf * load
                        run.t0 = 0.1
                        run.t1 = run.t0 + ramp + settle
                        run.stop = run.t1 + ramp + settle
                        runs.append(run)
    return runs


def nominal(run, grid):
    return run.index == (len(grid.transitions) // 2, grid.load_count // 2 if run.sense != "hidden" else 0)


def grid_corners(grid):
    rows, columns = len(grid.transitions), grid.load_count
    return [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]


def number(value):
    return f"{value:.6g}"


def pwl(name, low, high, run, vdd):
    ramp = run.transition / 0.6
    points = [(0, low), (run.t0, low), (run.t0 + ramp, high), (run.t1, high),
              (run.t1 + ramp, low), (run.stop, low)]
    return f"alter @{name}[pwl] = [ " + " ".join(f"{number(t)}n {number(v * vdd)}" for t, v in points) + " ]"


def _sources(cell, run, vdd):
    lines = []
    for pin in cell.inputs:
        if pin == run.pin:
            lines.append(pwl(f"v{pin.lower()}", 0, 1, run, vdd))
        else:
            level = run.side[pin]
            lines.append(pwl(f"v{pin.lower()}", level, level, run, vdd))
    return lines + [f"alter cload c = {number(run.load)}p"]


def _measured(cell, run, vdd, step_ps, prefix):
    """The old method: a fixed step ceiling, ngspice's own measurements."""
    half = vdd / 2
    source, node = f"v{run.pin.lower()}", f"v(in_{run.pin.lower()})"
    t0, t1, stop = (f"{number(t)}n" for t in (run.t0, run.t1, run.stop))
    lines = _sources(cell, run, vdd) + [f"tran {number(step_ps)}p {stop} 0 {number(step_ps)}p"]
    names = []
    if run.sense != "hidden":
        first, second = ("rise", "fall") if run.sense == "positive" else ("fall", "rise")
        for edge, (into, out), start in (("1", ("rise", first), t0), ("2", ("fall", second), t1)):
            low, high = number(0.2 * vdd), number(0.8 * vdd)
            slew = (f"trig v(out) val={low} rise=1 td={start} targ v(out) val={high} rise=1 td={start}"
                    if out == "rise" else
                    f"trig v(out) val={high} fall=1 td={start} targ v(out) val={low} fall=1 td={start}")
            lines += [f"meas tran delay{edge} trig {node} val={number(half)} {into}=1 td={start} "
                      f"targ v(out) val={number(half)} {out}=1 td={start}",
                      f"meas tran slew{edge} {slew}"]
            names += [f"delay{edge}", f"slew{edge}"]
    lines += [f"meas tran supply1 integ i(vsupply) from={t0} to={t1}",
              f"meas tran supply2 integ i(vsupply) from={t1} to={stop}",
              f"meas tran charge1 integ i({source}) from={t0} to={t1}",
              f"meas tran charge2 integ i({source}) from={t1} to={stop}",
              f"meas tran settled1 find v(out) at={t1}",
              f"meas tran settled2 find v(out) at={number(run.stop - 0.001)}n"]
    names += ["supply1", "supply2", "charge1", "charge2", "settled1", "settled2"]
    return lines + [f"echo \"R {prefix}{run.key} " + " ".join(f"$&{name}" for name in names) + "\"", "destroy all"]


def waveform_names(run):
    pin = run.pin.lower()
    return ["v(out)", f"v(in_{pin})", "i(vsupply)", f"i(v{pin})"]


def _written(cell, run, vdd, grid):
    """The new method: truncation-error step control, the waveform written for char to measure."""
    # TSTEP only sets the first step, a tenth of it
    step = grid.max_step_ps / 100
    return _sources(cell, run, vdd) + [
        f"tran {number(step)}p {number(run.stop)}n 0 {number(grid.max_step_ps)}p",
        f"wrdata waves/{run.key}.txt " + " ".join(waveform_names(run)),
        "destroy all"]


# ngspice's defaults, which the old method ran with
DEFAULT_TOLERANCES = "reltol=0.001 chgtol=1e-14 trtol=7"


def deck(cell, corner, grid, runs, models, options, method, step_ps, twins=()):
    """One deck for one cell at one corner: leakage, the transients, and the old method's twins."""
    vdd = corner.vdd
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", cell.output: "out"}
    model_line = (f".lib \"{models}\" {corner.process}" if method == "reference" else f".include \"{models}\"")
    lines = [
        f"{cell.name} characterisation at {corner.name}",
        model_line,
        f".include \"{cell.netlist.resolve()}\"",
        f".options {options}",
        f".temp {number(corner.temp)}",
        f"vsupply vdd 0 {number(vdd)}",
    ]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1n 0)")
    lines.append("xdut " + " ".join(nodes.get(port, f"in_{port.lower()}") for port in cell.ports)
                 + f" {cell.name}")
    lines.append("cload out 0 1f")
    lines += [".control", "set num_threads=1", "save v(out) i(vsupply) "
              + " ".join(f"v(in_{pin.lower()}) i(v{pin.lower()})" for pin in cell.inputs)]

    lines.append("* LEAKAGE")
    for index, state in enumerate(cell.function.states(cell.inputs)):
        for pin in cell.inputs:
            level = number(state[pin] * vdd)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {level} 1n {level} ]")
        lines += ["op", "let current = -vsupply#branch", f"echo \"R leak.{index} $&current\"", "destroy all"]

    lines.append("* TRANSIENTS")
    if method == "reference":
        for run in runs:
            lines += _measured(cell, run, vdd, step_ps, "")
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"option reltol={number(grid.reltol)} chgtol={number(grid.chgtol)} trtol={number(grid.trtol)}"]
        for run in runs:
            lines += _written(cell, run, vdd, grid)
    if twins:
        lines += ["* THE OLD METHOD", f"option {DEFAULT_TOLERANCES}"]
        for run in twins:
            lines += _measured(cell, run, vdd, step_ps, "old.")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN AND PARSE
def parse(text, deck_path, expected):
    """Records by key; any ngspice error, missing record or unread value fails, naming the deck."""
    records = {}
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(("error", "fatal")) or "no such variable" in stripped \
                or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise CharacterisationError(f"{deck_path}: ngspice: {stripped}")
        match = RECORD.match(stripped)
        if not match:
            continue
        name, words = match.group(1), match.group(2).split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacterisationError(f"{deck_path}: line {number_} of the log cannot be read: {stripped}") from None
        if len(values) != expected.get(name, -1):
            want = expected.get(name)
            raise CharacterisationError(f"{deck_path}: record {name} has {len(values)} values"
                                        + (f", {want} expected" if want is not None else ", and none was asked for"))
        if name in records:
            raise CharacterisationError(f"{deck_path}: record {name} appears twice")
        if not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{deck_path}: record {name} is not finite: {stripped}")
        records[name] = values
    missing = [name for name in expected if name not in records]
    if missing:
        raise CharacterisationError(f"{deck_path}: {len(missing)} records missing, first {missing[0]}")
    return records


def expected_records(cell, runs, prefix=""):
    expected = {f"leak.{index}": 1 for index in range(2 ** len(cell.inputs))} if not prefix else {}
    for run in runs:
        expected[prefix + run.key] = 6 if run.sense == "hidden" else 10
    return expected


def run_deck(folder, text, expected):
    """Records of the deck's log and the ngspice process's CPU time in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    log_path = folder / "deck.log"
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CharacterisationError(f"{deck_path}: ngspice is not on PATH") from None
    # wait4 gives this child's own CPU time, whatever else runs beside it
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        tail = log.strip().splitlines()[-1:] or ["(no output)"]
        raise CharacterisationError(f"{deck_path}: ngspice exited with {process.returncode}: {tail[0]}")
    return parse(log, deck_path, expected), usage.ru_utime + usage.ru_stime


# MEASURE
def measure(run, path, vdd):
    """The record of a written transient, in the order of the old method's measurements."""
    wave = read_waveform(path, waveform_names(run))
    time = wave.time
    out, into, supply, charge = (wave.vectors[name] for name in waveform_names(run))
    # The deck's times, rounded as it writes them
    t0, t1, stop, last = (float(number(value)) * 1e-9 for value in (run.t0, run.t1, run.stop, run.stop - 0.001))
    if abs(time[-1] - stop) > 1e-15:
        raise CharacterisationError(f"{path}: ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    values = []
    if run.sense != "hidden":
        first, second = ("rise", "fall") if run.sense == "positive" else ("fall", "rise")
        for start, into_edge, out_edge in ((t0, "rise", first), (t1, "fall", second)):
            low, high = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            try:
                delay = cubic_crossing(time, out, vdd / 2, out_edge, start) \
                    - linear_crossing(time, into, vdd / 2, into_edge, start)
                slew = (cubic_crossing(time, out, high, out_edge, start)
                        - cubic_crossing(time, out, low, out_edge, start))
            except CharacterisationError as error:
                raise CharacterisationError(f"{path}: {run.key}: {error}") from None
            values += [delay, slew]
    where = f"{path}: {run.key}"
    values += [integral(time, supply, t0, t1, where=where), integral(time, supply, t1, stop, where=where),
               integral(time, charge, t0, t1, where=where), integral(time, charge, t1, stop, where=where),
               value_at(time, out, t1, where=where), value_at(time, out, last, where=where)]
    return values


# TABLES
@dataclass
class Arc:
    pin: str
    sense: str
    sides: list
    delay: dict         # rise and fall: 2-D lists in ns
    transition: dict
    energy: dict        # pJ


@dataclass
class Result:
    cell: Cell
    corner: Corner
    loads: list
    arcs: list
    hidden: dict        # pin: rise and fall energy lists over the transitions
    capacitance: dict   # pin: (rise, fall) in pF
    leakage: list       # (state, nW)
    transients: int
    transitions: list   # ns, the grid's
    cpu: float = 0.0    # s, of the ngspice process
    old: object = None  # the comparison with the old method's twins, where run


def assemble(cell, corner, grid, loads, runs, records, charges=None, settled=True):
    """Tables of the runs given; the charges of the nominal entries by run key, where not in records."""
    vdd = corner.vdd
    rows, columns = len(grid.transitions), len(loads)
    leakage = [(state, records[f"leak.{index}"][0] * vdd * 1e9)
               for index, state in enumerate(cell.function.states(cell.inputs))]
    leak_of = {tuple(sorted(state.items())): power for state, power in leakage}

    def state_leakage(pin, level, side):
        return leak_of[tuple(sorted({**side, pin: level}.items()))]

    arcs, hidden, capacitance = [], {}, {}
    by_pin_sense = {}
    for run in runs:
        by_pin_sense.setdefault((run.pin, run.sense), []).append(run)
    for pin in cell.inputs:
        rise_charge, fall_charge = [], []
        for sense in ("positive", "negative", "hidden"):
            group = by_pin_sense.get((pin, sense), [])
            if not group:
                continue
            sides = []
            for run in group:
                if run.side not in sides:
                    sides.append(run.side)
            delay = {"rise": _table(rows, columns), "fall": _table(rows, columns)}
            transition = {"rise": _table(rows, columns), "fall": _table(rows, columns)}
            energy = {"rise": _table(rows, columns), "fall": _table(rows, columns)}
            for run in group:
                i, j = run.index
                values = records[run.key]
                if sense == "hidden":
                    supply1, supply2, charge1, charge2, settled1, settled2 = values
                else:
                    delay1, slew1, delay2, slew2, supply1, supply2, charge1, charge2, settled1, settled2 = values
                expected_first = cell.function({**run.side, pin: 1}) * vdd
                expected_second = cell.function({**run.side, pin: 0}) * vdd
                for level, want, where in ((settled1, expected_first, "first"), (settled2, expected_second, "second")):
                    if settled and abs(level - want) > 0.02 * vdd:
                        raise CharacterisationError(
                            f"{cell.name} at {corner.name}: output not settled after the {where} edge of "
                            f"{run.key} ({level:.3f} V against {want:.3f} V); lengthen settle_ns in [grid]")
                if charges is None and nominal(run, grid):
                    rise_charge.append(abs(charge1) / vdd * 1e12)
                    fall_charge.append(abs(charge2) / vdd * 1e12)
                window1, window2 = run.t1 - run.t0, run.stop - run.t1
                leak_high = state_leakage(pin, 1, run.side) * 1e-9 / vdd
                leak_low = state_leakage(pin, 0, run.side) * 1e-9 / vdd
                # Supply energy of each edge, less the leakage of the state it ends in
                energy1 = (-supply1 - leak_high * window1 * 1e-9) * vdd * 1e12
                energy2 = (-supply2 - leak_low * window2 * 1e-9) * vdd * 1e12
                if sense == "hidden":
                    _worst(energy, "rise", i, 0, energy1)
                    _worst(energy, "fall", i, 0, energy2)
                    continue
                out1, out2 = ("rise", "fall") if sense == "positive" else ("fall", "rise")
                cv2 = run.load * vdd * vdd
                _worst(delay, out1, i, j, delay1 * 1e9)
                _worst(delay, out2, i, j, delay2 * 1e9)
                _worst(transition, out1, i, j, slew1 * 1e9)
                _worst(transition, out2, i, j, slew2 * 1e9)
                _worst(energy, out1, i, j, energy1 - (cv2 if out1 == "rise" else 0))
                _worst(energy, out2, i, j, energy2 - (cv2 if out2 == "rise" else 0))
            if sense == "hidden":
                hidden[pin] = {edge: [row[0] for row in energy[edge]] for edge in ("rise", "fall")}
            else:
                arcs.append(Arc(pin, sense, sides, delay, transition, energy))
        if charges is not None:
            for name, (charge1, charge2) in charges.items():
                if name.split(".")[0] == pin:
                    rise_charge.append(abs(charge1) / vdd * 1e12)
                    fall_charge.append(abs(charge2) / vdd * 1e12)
        if not rise_charge:
            raise CharacterisationError(f"{cell.name} at {corner.name}: no nominal entry of pin {pin} "
                                        f"to read its capacitance")
        capacitance[pin] = (max(rise_charge), max(fall_charge))
    return Result(cell, corner, loads, arcs, hidden, capacitance, leakage, len(runs), list(grid.transitions))


def _table(rows, columns):
    return [[None] * columns for _ in range(rows)]


def _worst(tables, edge, i, j, value):
    current = tables[edge][i][j]
    tables[edge][i][j] = value if current is None else max(current, value)


def check_max_capacitance(result, max_transition):
    """The slowest output transition at max_capacitance must stay within max_transition."""
    transitions = result.transitions
    # Rows up to the first input transition at or past the limit bracket every legal input
    last = next((i for i, value in enumerate(transitions) if value >= max_transition), len(transitions) - 1)
    worst, where = None, None
    for arc in result.arcs:
        for edge in ("rise", "fall"):
            for i in range(last + 1):
                value = arc.transition[edge][i][-1]
                if worst is None or value > worst:
                    worst, where = value, f"{arc.pin} {edge}, input transition {transitions[i]} ns"
    if worst is None:
        raise CharacterisationError(f"{result.cell.name} at {result.corner.name}: no transition table to check")
    if worst > max_transition:
        raise CharacterisationError(
            f"{result.cell.name} at {result.corner.name}: the output transition at max_capacitance "
            f"{result.loads[-1]} pF is {worst:.4f} ns ({where}), past the max_transition of {max_transition} ns; "
            f"lower max_capacitance in char/cells.toml")
    return worst


# CHARACTERISE
def old_method_check(cell, corner, grid, loads, twins, records, charges, bounds, folder):
    """The grid corners of every arc against their twins by the old method; a miss fails."""
    corners = grid_corners(grid)
    sliced = [run for run in twins if run.index in corners]
    old = {name: values for name, values in records.items() if name.startswith("leak.")}
    for run in sliced:
        if f"old.{run.key}" not in records:
            raise CharacterisationError(f"{cell.name} at {corner.name}: no record of {run.key} by the old method")
        old[run.key] = records[f"old.{run.key}"]
    comparison = compare(assemble(cell, corner, grid, loads, sliced, old, charges),
                         assemble(cell, corner, grid, loads, sliced, records, charges, settled=False),
                         bounds, corners)
    lines = summary_lines(comparison)
    (folder / "old_method.txt").write_text("\n".join(lines) + "\n")
    if comparison.misses:
        raise CharacterisationError(
            f"{cell.name} at {corner.name}: the new method misses the bounds of the old method at "
            f"{len(comparison.misses)} of {comparison.count} entries of the grid corners; see "
            f"{folder / 'old_method.txt'}:\n  " + "\n  ".join(lines))
    return comparison


def characterise(cell, corner, library, folder, method="adaptive", compare_old=True):
    """One cell at one corner in one ngspice process, by the new method or the old."""
    grid, reference = library.grid, library.reference
    loads = loads_for(grid, cell.max_capacitance, f"cell {cell.name}")
    runs = transients(cell, grid, loads)
    if method == "reference":
        text = deck(cell, corner, grid, runs, library.models, library.options, "reference", reference.step_ps)
        records, cpu = run_deck(folder, text, expected_records(cell, runs))
        result = assemble(cell, corner, grid, loads, runs, records)
    elif method == "adaptive":
        corners = grid_corners(grid)
        sliced = compare_old and corner.name == reference.corner
        twins = [run for run in runs if nominal(run, grid) or (sliced and run.index in corners)]
        waves = folder / "waves"
        if waves.is_dir():
            for stale in waves.glob("*.txt"):
                stale.unlink()
        waves.mkdir(parents=True, exist_ok=True)
        models = folder / "models.spice"
        models.write_text(model_subset(library.models, corner.process, [cell.netlist]))
        text = deck(cell, corner, grid, runs, models.resolve(), library.options, "adaptive", reference.step_ps, twins)
        # Leakage and the twins: the new method's transients are measured from their waveforms
        expected = {**expected_records(cell, []), **expected_records(cell, twins, "old.")}
        records, cpu = run_deck(folder, text, expected)
        for run in runs:
            records[run.key] = measure(run, waves / f"{run.key}.txt", corner.vdd)
        # Pin capacitance comes from the nominal entry run again by the old method: it must hold to 0.1 %
        charges = {run.key: tuple(records[f"old.{run.key}"][-4:-2]) for run in twins if nominal(run, grid)}
        # The slice first: a step control that rings must be named as such, not as a short wait
        comparison = (old_method_check(cell, corner, grid, loads, twins, records, charges, reference.bounds, folder)
                      if sliced else None)
        result = assemble(cell, corner, grid, loads, runs, records, charges)
        result.old = comparison
    else:
        raise CharacterisationError(f"no method '{method}': adaptive or reference")
    result.cpu = cpu
    check_max_capacitance(result, grid.max_transition)
    return result


def characterise_all(jobs, library, workers, method="adaptive", compare_old=True):
    """Results of (cell, corner, run folder) jobs, in their order, one ngspice process each."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(characterise, cell, corner, library, folder, method, compare_old)
                   for cell, corner, folder in jobs]
        return [future.result() for future in futures]


def models_path(template):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set: it names the folder of the kit")
    path = Path(template.replace("$PDK_ROOT", pdk_root).replace("$PDK", os.environ.get("PDK", "sky130A")))
    if not path.is_file():
        raise CharacterisationError(f"no model library at {path}")
    return path
