import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

MODELS = ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8_lvt"]
NAME = re.compile(r"[A-Za-z0-9_]+\Z")

# Keys of each PCell: required, then optional. The layout takes the same keys,
# but this file reads them apart from jv-pcell, so that LVS compares two readings.
KEYS = {
    "fet": ({"model", "w", "l", "nf"}, {"pitch", "contacts"}),
    "tap": ({"kind", "w", "h"}, set()),
    "guard_ring": ({"kind", "inner_w", "inner_h"}, {"width"}),
    "via_stack": ({"bottom", "top", "columns", "rows"}, {"direction"}),
}
PORTS = {"fet": ["D", "G", "S", "B"], "tap": ["B"], "guard_ring": ["B"], "via_stack": ["A"]}


class InstanceError(ValueError):
    pass


def model_of(text, where):
    short = text.removeprefix("sky130_fd_pr__")
    if short not in MODELS:
        raise InstanceError(f"{where}: model = '{text}' is not one of the five devices of the PCell")
    return "sky130_fd_pr__" + short


def positive(instance, key, where, whole=False):
    value = instance[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InstanceError(f"{where}: {key} = {value!r} is not a number")
    if whole and value != int(value):
        raise InstanceError(f"{where}: {key} = {value!r} is not a whole number")
    if value <= 0:
        raise InstanceError(f"{where}: {key} = {value!r} is not positive")
    return int(value) if whole else float(value)


def check(instance, where):
    if not isinstance(instance, dict):
        raise InstanceError(f"{where} is not a table")
    for key in ("name", "pcell"):
        if key not in instance:
            raise InstanceError(f"{where}: missing '{key}'")
    name, pcell = instance["name"], instance["pcell"]
    if not isinstance(name, str) or not NAME.match(name):
        raise InstanceError(f"{where}: name = {name!r} is not a cell name (letters, digits and _)")
    where = f"{where} ({name})"
    if pcell not in KEYS:
        raise InstanceError(f"{where}: pcell = {pcell!r} is not fet, tap, guard_ring or via_stack")
    required, optional = KEYS[pcell]
    given = set(instance) - {"name", "pcell"}
    for key in sorted(required - given):
        raise InstanceError(f"{where}: missing '{key}'")
    for key in sorted(given - required - optional):
        raise InstanceError(f"{where}: unknown parameter '{key}'")
    if pcell == "fet":
        model_of(instance["model"], where)
        for key in ("w", "l"):
            positive(instance, key, where)
        positive(instance, "nf", where, whole=True)
    return name, pcell


def read_instances(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InstanceError(f"{path}: cannot read: {error.strerror}") from None
    try:
        root = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InstanceError(f"{path}: cannot parse: {error}") from None
    unknown = set(root) - {"instance"}
    if unknown:
        raise InstanceError(f"{path}: unknown key '{sorted(unknown)[0]}'")
    instances = root.get("instance")
    if not isinstance(instances, list) or not instances:
        raise InstanceError(f"{path}: no [[instance]]")
    seen = set()
    for k, instance in enumerate(instances, 1):
        name, _ = check(instance, f"{path}: [[instance]] {k}")
        if name in seen:
            raise InstanceError(f"{path}: [[instance]] {k}: name '{name}' is given twice")
        seen.add(name)
    return instances


def size(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def schematic(instance, source):
    name, pcell = instance["name"], instance["pcell"]
    lines = [f"* {name}: written by pcell/schematic.py from {source}", f".subckt {name} {' '.join(PORTS[pcell])}"]
    if pcell == "fet":
        model = model_of(instance["model"], name)
        # Finger k spans columns k and k + 1 of the layout, whose even columns are S
        for k in range(int(instance["nf"])):
            drain, source_node = ("D", "S") if k % 2 == 0 else ("S", "D")
            lines.append(f"X{k + 1} {drain} G {source_node} B {model} w={size(instance['w'])} l={size(instance['l'])}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write each PCell instance's schematic from its parameters")
    parser.add_argument("instances", help="pcell/instances.toml")
    parser.add_argument("--out", required=True, help="folder for NAME.spice")
    parser.add_argument("--names", action="store_true", help="print the instance names and write nothing")
    args = parser.parse_args(argv)
    try:
        instances = read_instances(args.instances)
    except InstanceError as error:
        print(f"schematic.py: {error}", file=sys.stderr)
        return 1
    if args.names:
        print(" ".join(i["name"] for i in instances))
        return 0
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for instance in instances:
        (out / f"{instance['name']}.spice").write_text(schematic(instance, args.instances))
    return 0


if __name__ == "__main__":
    sys.exit(main())
