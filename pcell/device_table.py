import argparse
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SECTION = "tt"
SUPPLY = 1.8
STEP = 0.001
TEMPERATURES = (25, 100)
TABLE_WIDTH = 1.0
# Vt is read where |Id| reaches this current times W/L, the lesson's definition
SQUARE_CURRENT = 100e-9
TIMEOUT = 300
WORKERS = 2

CELL_SCHEMATICS = "cells/*/*.spice"
SWEEPS_CSV = Path("doc/device_sweeps.csv")
NOTE = Path("doc/device_table.md")
LESSON_TABLE = Path("benches/reference/device_table.csv")
LESSON_RUN = Path("benches/reference/printed_run.csv")
LESSON = "Leakage: Threshold, Temperature and Multi-Vt"
COMMAND = "$PYTHON_EXE pcell/device_table.py"
COLUMNS = ["device", "l", "w", "temp", "vt", "ioff", "ion", "stack_ioff", "body_ioff"]
FIGURES = ["vt", "ioff", "ion", "stack_ioff", "body_ioff"]
KINDS = ("single", "stack", "body")
# Two runs on one machine agree to every digit; this leaves room for another build of ngspice
CHECK_TOLERANCE = 1e-4


class DeviceTableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    length: float
    lesson_row: str
    printed_tag: str

    @property
    def polarity(self):
        return "n" if "__nfet" in self.model else "p"

    @property
    def short(self):
        return self.model.removeprefix("sky130_fd_pr__")


DEVICES = (
    Device("sky130_fd_pr__pfet_01v8", 0.15, "PMOS standard", "std"),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.15, "PMOS HVT", "hvt"),
    Device("sky130_fd_pr__pfet_01v8_lvt", 0.35, "PMOS LVT (L = 0.35 µm)", "lvt"),
    Device("sky130_fd_pr__nfet_01v8", 0.15, "NMOS standard", ""),
    Device("sky130_fd_pr__nfet_01v8_lvt", 0.15, "NMOS LVT", ""),
)
DEVICE_OF = {device.model: device for device in DEVICES}


@dataclass(frozen=True)
class Row:
    device: str
    length: float
    width: float
    temp: int
    vt: float
    ioff: float
    ion: float
    stack_ioff: float
    body_ioff: float

    @property
    def key(self):
        return (self.device, self.length, self.width, self.temp)


def number(value):
    return f"{value:.6g}"


# CELL WIDTHS
def finger_widths(paths):
    """Finger widths by polarity, from the fet lines of the cells' schematics."""
    widths = {"n": set(), "p": set()}
    for path in paths:
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            where = f"{path}:{line_number}"
            if not words or words[0].startswith("*") or not any("sky130_fd_pr__" in word for word in words):
                continue
            model = words[5].lower() if len(words) > 5 else ""
            if not words[0].lower().startswith(("x", "m")) or not model.startswith("sky130_fd_pr__"):
                raise DeviceTableError(f"{where}: not read as 'X d g s b sky130_fd_pr__<model> w= l=': {line.strip()}")
            match = re.match(r"sky130_fd_pr__(?:special_)?([np])fet_", model)
            if not match:
                continue
            parameters = {}
            for word in words[6:]:
                name, equals, value = word.partition("=")
                if not equals:
                    raise DeviceTableError(f"{where}: '{word}' is not name=value")
                parameters[name.lower()] = value
            if "w" not in parameters:
                raise DeviceTableError(f"{where}: {words[0]} has no w")
            try:
                width = float(parameters["w"])
            except ValueError:
                raise DeviceTableError(f"{where}: w = {parameters['w']} is not a number in um") from None
            if not math.isfinite(width) or width <= 0:
                raise DeviceTableError(f"{where}: w = {parameters['w']} is not a width")
            widths[match.group(1)].add(round(width, 4))
    return {polarity: sorted(values) for polarity, values in widths.items()}


def sweep_plan(widths):
    """(device, width) pairs: each device at W = 1 um and at every cell width of its polarity."""
    plan = [(device, width) for device in DEVICES
            for width in sorted(set(widths[device.polarity]) | {TABLE_WIDTH})]
    names = [tag(device, width) for device, width in plan]
    for name in names:
        if names.count(name) > 1:
            raise DeviceTableError(f"two cell widths of {name.rsplit('_', 1)[0]} round to {name.rsplit('_', 1)[1]} nm")
    return plan


# DECK
def tag(device, width):
    return f"{device.short}_{round(width * 1000)}"


def deck(temperature, plan, models):
    lines = [
        f"Jevra device sweeps, tt {temperature} C, |Vds| = {number(SUPPLY)} V",
        f".lib \"{models}\" {SECTION}",
        ".options gmin=1e-18",
        f".temp {temperature}",
        "",
        f"vsupply vdd 0 {number(SUPPLY)}",
        "vdrive drive 0 0",
        "* The pfet gates sit at vdd - drive, so one sweep sets |Vgs| of both polarities",
        "egate pgate 0 vdd drive 1",
    ]
    for device, width in plan:
        name = tag(device, width)
        size = f"{device.model} w={number(width)} l={number(device.length)}"
        lines.append(f"* {device.short} W = {number(width)} um")
        if device.polarity == "n":
            lines += [f"vsingle_{name} vdd single_{name} 0",
                      f"vbody_{name} body_{name} 0 0",
                      f"xsingle_{name} single_{name} drive 0 body_{name} {size}",
                      f"vstack_{name} vdd stack_{name} 0",
                      f"xupper_{name} stack_{name} 0 middle_{name} 0 {size}",
                      f"xlower_{name} middle_{name} 0 0 0 {size}"]
        else:
            lines += [f"vsingle_{name} single_{name} 0 0",
                      f"vbody_{name} vdd body_{name} 0",
                      f"xsingle_{name} single_{name} pgate vdd body_{name} {size}",
                      f"vstack_{name} stack_{name} 0 0",
                      f"xupper_{name} middle_{name} vdd vdd vdd {size}",
                      f"xlower_{name} stack_{name} vdd middle_{name} vdd {size}"]
    vectors = " ".join(f"i(v{kind}_{tag(device, width)})" for device, width in plan for kind in KINDS)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vdrive 0 {number(SUPPLY)} {number(STEP)}",
              f"wrdata sweep.txt {vectors}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def points():
    return round(SUPPLY / STEP) + 1


# RUN
def models_path(template):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeviceTableError("PDK_ROOT is not set: it names the folder of the kit")
    path = Path(template.replace("$PDK_ROOT", pdk_root))
    if not path.is_file():
        raise DeviceTableError(f"no model library at {path}")
    return path


def check_log(log, deck_path):
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "could not find" in lowered \
                or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            raise DeviceTableError(f"{deck_path}: ngspice: {line.strip()}")
    match = re.search(r"ngspice-(\S+) done", log)
    if not match:
        raise DeviceTableError(f"{deck_path}: the log has no 'ngspice-<version> done' line; see deck.log")
    return match.group(1)


def run_deck(folder, text, timeout=TIMEOUT):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    (folder / "sweep.txt").unlink(missing_ok=True)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise DeviceTableError("ngspice is not on PATH")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeviceTableError(f"{deck_path}: ngspice did not end within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        tail = log.strip().splitlines()[-1:] or ["(no output)"]
        raise DeviceTableError(f"{deck_path}: ngspice exited with {result.returncode}: {tail[0]}")
    return check_log(log, deck_path)


# SWEEP FILES
def read_sweep(path, names, count, step=STEP):
    """Columns of a wrdata table by vector name; every line must be whole and every value finite."""
    if not path.is_file():
        raise DeviceTableError(f"{path}: the sweep file is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise DeviceTableError(f"{path}: the sweep file is empty")
    header = lines[0].split()
    missing = [name for name in ["v-sweep"] + names if name not in header]
    if missing:
        raise DeviceTableError(f"{path}:1: no column {missing[0]} in the header")
    columns = {name: [] for name in header}
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise DeviceTableError(f"{path}:{line_number}: {len(words)} values, {len(header)} expected")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise DeviceTableError(f"{path}:{line_number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise DeviceTableError(f"{path}:{line_number}: {name} is {word}")
            columns[name].append(value)
    if len(lines) - 1 != count:
        raise DeviceTableError(f"{path}: {len(lines) - 1} sweep points, {count} expected")
    for index, value in enumerate(columns["v-sweep"]):
        if abs(value - index * step) > 1e-9:
            raise DeviceTableError(f"{path}:{index + 2}: the sweep is at {value} V, {index * step:.6g} V expected")
    return columns


def threshold(gate, current, level, where):
    """|Vgs| where |Id| first reaches level, interpolated in log |Id| between the points around it."""
    pairs = [(abs(volts), abs(amps)) for volts, amps in zip(gate, current)]
    if len(pairs) < 2 or len(gate) != len(current):
        raise DeviceTableError(f"{where}: a sweep needs two or more points of Vgs and Id alike")
    if pairs[0][0] > pairs[-1][0]:
        pairs.reverse()
    for (low, _), (high, _) in zip(pairs, pairs[1:]):
        if high <= low:
            raise DeviceTableError(f"{where}: |Vgs| is not monotonic at {high:.6g} V")
    for index, (volts, amps) in enumerate(pairs):
        if amps < level:
            continue
        if index == 0:
            if amps == level:
                return volts
            raise DeviceTableError(f"{where}: |Id| = {amps:.4g} A is above {level:.4g} A already at "
                                   f"|Vgs| = {volts:.6g} V")
        low_volts, low_amps = pairs[index - 1]
        if low_amps <= 0:
            raise DeviceTableError(f"{where}: |Id| is zero at |Vgs| = {low_volts:.6g} V, below the crossing")
        return low_volts + (volts - low_volts) * math.log(level / low_amps) / math.log(amps / low_amps)
    volts, amps = pairs[-1]
    raise DeviceTableError(f"{where}: |Id| never reaches {level:.4g} A; it ends at {amps:.4g} A at "
                           f"|Vgs| = {volts:.6g} V")


def rows_of_sweep(path, temperature, plan):
    columns = read_sweep(path, [f"i(v{kind}_{tag(device, width)})" for device, width in plan
                                for kind in KINDS], points())
    drive = columns["v-sweep"]
    rows = []
    for device, width in plan:
        name = tag(device, width)
        single, stack, body = (columns[f"i(v{kind}_{name})"] for kind in KINDS)
        gate = drive if device.polarity == "n" else [-volts for volts in drive]
        level = SQUARE_CURRENT * width / device.length
        vt = threshold(gate, single, level, f"{path}: {device.model} W = {number(width)} um")
        rows.append(Row(device.model, device.length, width, temperature, vt, abs(single[0]), abs(single[-1]),
                        abs(stack[0]), abs(body[0])))
    return rows


def simulate(out_dir, plan, models=MODELS, temperatures=TEMPERATURES, timeout=TIMEOUT, workers=WORKERS):
    """Rows and the ngspice version; one ngspice process a temperature, at most workers at a time."""
    library = models_path(models)
    if not shutil.which("ngspice"):
        raise DeviceTableError("ngspice is not on PATH")

    def one(temperature):
        folder = out_dir / f"tt_{temperature:03d}C"
        version = run_deck(folder, deck(temperature, plan, library), timeout)
        return version, rows_of_sweep(folder / "sweep.txt", temperature, plan)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(temperatures)))) as pool:
        results = list(pool.map(one, temperatures))
    versions = {version for version, _ in results}
    if len(versions) != 1:
        raise DeviceTableError(f"the runs name ngspice versions {sorted(versions)}")
    return [row for _, rows in results for row in rows], versions.pop()


def ordered(rows):
    position = {device.model: index for index, device in enumerate(DEVICES)}
    return sorted(rows, key=lambda row: (position[row.device], row.width, row.temp))


# CSV
def header_line(models):
    return (f"# generated by pcell/device_table.py from the fet widths of {CELL_SCHEMATICS} and "
            f"{models} {SECTION}; units um, C, V and A")


def csv_text(rows, models=MODELS):
    lines = [header_line(models), ",".join(COLUMNS)]
    for row in ordered(rows):
        lines.append(",".join([row.device, number(row.length), number(row.width), str(row.temp)]
                              + [number(getattr(row, figure)) for figure in FIGURES]))
    return "\n".join(lines) + "\n"


def read_csv(path):
    if not path.is_file():
        raise DeviceTableError(f"{path}: the sweep table is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# generated by"):
        raise DeviceTableError(f"{path}:1: the first line does not name its generator")
    if lines[1].split(",") != COLUMNS:
        raise DeviceTableError(f"{path}:2: the header is not {','.join(COLUMNS)}")
    rows = []
    for line_number, words in enumerate(csv.reader(lines[2:]), 3):
        if len(words) != len(COLUMNS):
            raise DeviceTableError(f"{path}:{line_number}: {len(words)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DeviceTableError(f"{path}:{line_number}: a field is not a number: {','.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise DeviceTableError(f"{path}:{line_number}: a field is not finite: {','.join(words)}")
        if words[0] not in DEVICE_OF:
            raise DeviceTableError(f"{path}:{line_number}: {words[0]} is not a device of the table")
        length, width, temp = values[:3]
        if temp != int(temp):
            raise DeviceTableError(f"{path}:{line_number}: temp {words[3]} is not a whole number of C")
        row = Row(words[0], length, width, int(temp), *values[3:])
        if any(row.key == other.key for other in rows):
            raise DeviceTableError(f"{path}:{line_number}: a second row for {words[0]} W = {words[2]} um "
                                   f"at {words[3]} C")
        rows.append(row)
    if not rows:
        raise DeviceTableError(f"{path}: the sweep table has no rows")
    return rows, lines[0]


# LESSON
def read_lesson(path):
    """Rows of a lesson table by their first field; the first line is the lesson's note, the second the header."""
    if not path.is_file():
        raise DeviceTableError(f"{path}: the lesson's figures are missing")
    with path.open(newline="", encoding="utf-8") as handle:
        records = list(csv.reader(handle))
    if len(records) < 3:
        raise DeviceTableError(f"{path}: {len(records)} lines, a note, a header and rows expected")
    header = records[1]
    table = {}
    for line_number, record in enumerate(records[2:], 3):
        if len(record) != len(header):
            raise DeviceTableError(f"{path}:{line_number}: {len(record)} fields, {len(header)} expected")
        values = {}
        for name, word in zip(header[1:], record[1:]):
            if word == "—":
                values[name] = None
                continue
            try:
                values[name] = float(word)
            except ValueError:
                raise DeviceTableError(f"{path}:{line_number}: {name} = '{word}' is not a number") from None
        table[record[0]] = values
    return table


def lesson_figures(root=ROOT):
    table = read_lesson(root / LESSON_TABLE)
    printed = {name: values["value"] for name, values in read_lesson(root / LESSON_RUN).items()}
    figures = {}
    for device in DEVICES:
        if device.lesson_row not in table:
            raise DeviceTableError(f"{root / LESSON_TABLE}: no row '{device.lesson_row}'")
        row = table[device.lesson_row]
        try:
            figures[device.model] = {"vt": row["Vt"], "ioff": row["Ioff"], "ion": row["Ion"],
                                     "ioff_hot": row["Ioff at 100 °C"]}
        except KeyError as error:
            raise DeviceTableError(f"{root / LESSON_TABLE}: no column {error}") from None
        if device.printed_tag:
            for figure in ("vt", "ioff", "ion"):
                name = f"{figure}_{device.printed_tag}"
                if name not in printed:
                    raise DeviceTableError(f"{root / LESSON_RUN}: no figure {name}")
                figures[device.model][f"printed_{figure}"] = printed[name]
    return figures


# NOTE
def amps(value):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-18:.4g} aA"


def ratio(ours, lesson):
    return "—" if lesson is None else f"{ours / lesson:.3f}"


def lesson_amps(value):
    return "—" if value is None else amps(value)


def table_rows(rows):
    return {(row.device, row.temp): row for row in rows if row.width == TABLE_WIDTH}


def table_lines(rows, lesson):
    at = table_rows(rows)
    lines = ["| device | L (um) | Vt (V) | lesson | ratio | Ioff | lesson | ratio | Ion | lesson | ratio |",
             "|--------|--------|--------|--------|-------|------|--------|-------|-----|--------|-------|"]
    for device in DEVICES:
        row, ref = at[(device.model, 25)], lesson[device.model]
        lines.append(f"| `{device.short}` | {number(device.length)} | {row.vt:.3f} | {ref['vt']:.3f} | "
                     f"{ratio(row.vt, ref['vt'])} | {amps(row.ioff)} | {amps(ref['ioff'])} | "
                     f"{ratio(row.ioff, ref['ioff'])} | {amps(row.ion)} | {amps(ref['ion'])} | "
                     f"{ratio(row.ion, ref['ion'])} |")
    return lines


def hot_lines(rows, lesson):
    at = table_rows(rows)
    lines = ["| device | Vt (V) | Ioff | lesson | ratio | Ion | Ioff 100 C / 25 C |",
             "|--------|--------|------|--------|-------|-----|-------------------|"]
    for device in DEVICES:
        row, cold, ref = at[(device.model, 100)], at[(device.model, 25)], lesson[device.model]
        lines.append(f"| `{device.short}` | {row.vt:.3f} | {amps(row.ioff)} | {lesson_amps(ref['ioff_hot'])} | "
                     f"{ratio(row.ioff, ref['ioff_hot'])} | {amps(row.ion)} | {row.ioff / cold.ioff:.1f} |")
    return lines


def printed_pairs(rows, lesson):
    at = table_rows(rows)
    return [(figure, getattr(at[(device.model, 25)], figure), lesson[device.model][f"printed_{figure}"])
            for device in DEVICES if device.printed_tag for figure in ("ioff", "ion", "vt")]


def printed_spread(rows, lesson):
    return max(abs(ours / theirs - 1) for figure, ours, theirs in printed_pairs(rows, lesson) if figure != "vt")


def printed_offset(rows, lesson):
    return max(abs(ours - theirs) for figure, ours, theirs in printed_pairs(rows, lesson) if figure == "vt")


def printed_lines(rows, lesson):
    at = table_rows(rows)
    lines = ["| figure | device | this run | printed run | ratio |",
             "|--------|--------|----------|-------------|-------|"]
    for device in DEVICES:
        if not device.printed_tag:
            continue
        row = at[(device.model, 25)]
        for figure in ("ioff", "ion", "vt"):
            ours, theirs = getattr(row, figure), lesson[device.model][f"printed_{figure}"]
            lines.append(f"| {figure}_{device.printed_tag} | `{device.short}` | {number(ours)} | {theirs:.7g} | "
                         f"{ours / theirs:.5f} |")
    return lines


WIDTH_FIGURES = {
    "scaling": lambda row, wide: row.ioff / (row.width * wide.ioff),
    "stack": lambda row, wide: row.ioff / row.stack_ioff,
    "body": lambda row, wide: row.body_ioff / row.ioff,
}


def width_lines(rows, figure):
    """One row a device and temperature, one column a cell width."""
    widths = sorted({row.width for row in rows if row.width != TABLE_WIDTH})
    at = {(row.device, row.temp, row.width): row for row in rows}
    lines = ["| device | temp (C) | " + " | ".join(f"{number(width)} um" for width in widths) + " |",
             "|--------|----------|" + "|".join("-" * (len(number(width)) + 5) for width in widths) + "|"]
    for device in DEVICES:
        for temp in TEMPERATURES:
            wide = at[(device.model, temp, TABLE_WIDTH)]
            cells = ["—" if (device.model, temp, width) not in at
                     else f"{WIDTH_FIGURES[figure](at[(device.model, temp, width)], wide):.2f}" for width in widths]
            lines.append(f"| `{device.short}` | {temp} | " + " | ".join(cells) + " |")
    return lines


def note_text(rows, lesson, version, date, models=MODELS):
    widths = sorted({row.width for row in rows if row.width != TABLE_WIDTH})
    at = table_rows(rows)
    hvt = at[("sky130_fd_pr__pfet_01v8_hvt", 25)]
    lines = [
        "# Device table",
        "",
        "W = 1 um, tt, 25 C, |Vds| = 1.8 V, gmin 1e-18. The lesson columns are the lesson's table, rounded "
        "as it prints them, and the ratio is ours over the lesson's.",
        "",
        *table_lines(rows, lesson),
        "",
        "The same devices at 100 C. The lesson gives Ioff at 100 C for the pfets only.",
        "",
        *hot_lines(rows, lesson),
        "",
        "This is the device table of the Jevra architecture, S1, printed beside the figures of the lesson "
        f"\"{LESSON}\" (ngspice 42, SKY130 tt). It is compared, not gated.",
        "",
        f"- Vt is read where |Id| reaches 100 nA x W/L, interpolated in log |Id| between the points of a "
        f"{number(STEP * 1000)} mV sweep of the gate.",
        "- Ioff is |Id| at |Vgs| = 0 and Ion at |Vgs| = 1.8 V, both at |Vds| = 1.8 V, with the body on the "
        "source. Id is read in a 0 V source in the drain.",
        "- The devices carry no drain or source area (ad, as, pd and ps are 0), as in the cells' schematics, "
        "so Ioff holds no drain diode current. A netlist extracted with areas adds it.",
        "",
        "## Run",
        "",
        f"`{COMMAND} --out-dir build/device_table/run`, run from the repository root on {date} with "
        f"ngspice-{version}, one ngspice process a temperature and one thread each. The models are "
        f"`{models}`, section {SECTION}. The sweeps behind both tables are in `doc/device_sweeps.csv`, "
        "which the same run writes.",
        "",
        "`benches/device_table.sp` is the W = 1 um table as a plain bench, read by ngspice's own measure "
        "with a linear crossing. pytest runs it and holds it to this table within 0.5 mV and 0.1 %.",
        "",
        "We use the combined models because they reproduce the lesson's printed run, the figures that its "
        "netlist printed for the three pfets at 25 C: Ioff and Ion within "
        f"{1e6 * printed_spread(rows, lesson):.0f} ppm of the printed figures and Vt within "
        f"{1000 * printed_offset(rows, lesson):.2f} mV.",
        "",
        *printed_lines(rows, lesson),
        "",
        "The same command with `--models '$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice' --out-dir "
        "build/device_table/ngspice_models`, run on 2026-12-20 with ngspice-45, reproduces Ioff of the std "
        "and lvt devices but gives Ion 5 to 11 % above the lesson for all five devices, and Ioff of "
        "`pfet_01v8_hvt` 0.55 times the lesson's at 25 C and 2.8 times at 100 C. It took 35 s on 2 cores, "
        "against about 12 s with the combined models, because the binned models take longer to load.",
        "",
        "## Finger widths",
        "",
        f"`doc/device_sweeps.csv` holds the same sweeps at every finger width of `{CELL_SCHEMATICS}` "
        f"({', '.join(number(width) for width in widths)} um), each device at the widths that the cells "
        "use for its polarity, and at W = 1 um. S4 reads it.",
        "",
        "- `stack_ioff` is the current of two equal devices in series, both gates at the off level and "
        "both bodies on the rail.",
        "- `body_ioff` is the part of a single device's Ioff that leaves through the body rather than the "
        "source. With no junction area this is the model's GIDL.",
        "",
        "Ioff does not scale with W. Each entry below is Ioff at the width over W times Ioff at 1 um.",
        "",
        *width_lines(rows, "scaling"),
        "",
        "The stack effect: Ioff of one device over that of the two-device stack at the same width.",
        "",
        *width_lines(rows, "stack"),
        "",
        "A stack cuts only the channel current. At 25 C the hvt pfet's Ioff is mostly body current "
        f"({100 * hvt.body_ioff / hvt.ioff:.1f} % at W = 1 um), so its stack leaks as much as one device. "
        "The share of Ioff that leaves through the body:",
        "",
        *width_lines(rows, "body"),
        "",
    ]
    return "\n".join(lines)


RUN_LINE = re.compile(r"run from the repository root on (\d{4}-\d{2}-\d{2}) with ngspice-(\S+),")


def run_facts(path):
    if not path.is_file():
        raise DeviceTableError(f"{path}: the note is missing")
    text = path.read_text()
    if "\n## Run\n" not in text:
        raise DeviceTableError(f"{path}: the note has no Run section")
    match = RUN_LINE.search(text.split("\n## Run\n", 1)[1])
    if not match:
        raise DeviceTableError(f"{path}: the Run section names no date and ngspice version")
    return match.group(1), match.group(2), text


# CHECK
def compare(committed, fresh, where):
    """Differences between committed and fresh rows, as lines naming the row and figure."""
    old = {row.key: row for row in committed}
    new = {row.key: row for row in fresh}
    problems = [f"{where}: no row for {key[0]} W = {number(key[2])} um at {key[3]} C" for key in new if key not in old]
    problems += [f"{where}: row {key[0]} W = {number(key[2])} um at {key[3]} C is no longer swept"
                 for key in old if key not in new]
    for key in new.keys() & old.keys():
        for figure in FIGURES:
            before, after = getattr(old[key], figure), getattr(new[key], figure)
            if abs(after - before) > CHECK_TOLERANCE * abs(after):
                problems.append(f"{where}: {key[0]} W = {number(key[2])} um at {key[3]} C: {figure} is "
                                f"{number(before)}, this run gives {number(after)}")
    return sorted(problems)


def check(root, rows, version, models=MODELS):
    """Problems that keep the committed sweep table and note from being those of this run."""
    csv_path, note_path = root / SWEEPS_CSV, root / NOTE
    committed, first_line = read_csv(csv_path)
    problems = []
    if first_line != header_line(models):
        problems.append(f"{csv_path}:1: the first line is not '{header_line(models)}'")
    problems += compare(committed, rows, csv_path)
    date, noted_version, text = run_facts(note_path)
    if noted_version != version:
        problems.append(f"{note_path}: the note names ngspice-{noted_version}, this run ngspice-{version}")
    if text != note_text(committed, lesson_figures(root), noted_version, date, models):
        problems.append(f"{note_path}: the note is not the one that {csv_path} gives; run make device-table-commit")
    return problems


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="device_table.py")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "build" / "device_table" / "run")
    parser.add_argument("--models", default=MODELS)
    parser.add_argument("--timeout", type=float, default=TIMEOUT)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="also write doc/device_sweeps.csv and doc/device_table.md")
    mode.add_argument("--check", action="store_true", help="fail unless the committed files are those of this run")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        schematics = sorted(ROOT.glob(CELL_SCHEMATICS))
        if not schematics:
            raise DeviceTableError(f"no cell schematics at {ROOT / CELL_SCHEMATICS}")
        plan = sweep_plan(finger_widths(schematics))
        lesson = lesson_figures()
        rows, version = simulate(args.out_dir, plan, args.models, timeout=args.timeout)
        # Read the rows back from the table so that the note shows the figures that the table holds
        (args.out_dir / "device_sweeps.csv").write_text(csv_text(rows, args.models))
        rows = read_csv(args.out_dir / "device_sweeps.csv")[0]
        note = note_text(rows, lesson, version, datetime.date.today().isoformat(), args.models)
        (args.out_dir / "device_table.md").write_text(note)
        print("\n".join(table_lines(rows, lesson) + [""] + hot_lines(rows, lesson)))
        if args.write:
            (ROOT / SWEEPS_CSV).write_text(csv_text(rows, args.models))
            (ROOT / NOTE).write_text(note)
            print(f"wrote {SWEEPS_CSV} and {NOTE}")
        if args.check:
            problems = check(ROOT, rows, version, args.models)
            if problems:
                print("\n".join(problems), file=sys.stderr)
                print(f"device table: the committed files differ from this run in {len(problems)} places",
                      file=sys.stderr)
                return 1
            print(f"{SWEEPS_CSV} and {NOTE} are those of this run")
    except DeviceTableError as error:
        print(f"device table: {error}", file=sys.stderr)
        return 1
    print(f"device table: {len(rows)} rows, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
