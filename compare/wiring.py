import argparse
import json
import math
import re
import sys
from pathlib import Path

from char.errors import CharacterisationError

from .files import json_of, text_of


class WiringError(CharacterisationError):
    pass


SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


# ESTIMATE
def estimates(placement_path):
    """Each objective net's estimated wiring capacitance in aF, from the placer's record."""
    placement = json_of(placement_path, WiringError)
    solver = placement.get("solver") if isinstance(placement, dict) else None
    objective = solver.get("objective") if isinstance(solver, dict) else None
    nets = objective.get("nets_aF") if isinstance(objective, dict) else None
    if not isinstance(nets, dict) or not nets:
        raise WiringError(f"{placement_path}: no solver.objective.nets_aF; the set was placed without an objective")
    out = {}
    for net, value in nets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WiringError(f"{placement_path}: the estimate of {net} is {json.dumps(value)}, not a capacitance")
        out[net] = float(value)
    return out


# EXTRACTION
def extracted(netlist_path):
    """Each net's capacitance in aF, the sum of every capacitor of the netlist that touches it."""
    nets = {}
    count = 0
    for number, line in enumerate(text_of(netlist_path, WiringError).splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"{netlist_path}: line {number}: a capacitor is NAME NODE NODE VALUE, not '{line.strip()}'")
        found = NUMBER.match(words[3])
        if not found:
            raise WiringError(f"{netlist_path}: line {number}: '{words[3]}' is not a capacitance")
        value = float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0) * 1e18
        if not (math.isfinite(value) and value >= 0):
            raise WiringError(f"{netlist_path}: line {number}: '{words[3]}' is not a capacitance")
        for node in words[1:3]:
            nets[node] = nets.get(node, 0.0) + value
        count += 1
    if not count:
        raise WiringError(f"{netlist_path}: no capacitor; the netlist was extracted without capacitance")
    return nets


# COMPARISON
def compared(estimate, extraction, factor, netlist_path="the netlist"):
    """Rows of (net, estimate, extracted, ratio, within) in the estimate's order."""
    rows = []
    for net, value in estimate.items():
        if net not in extraction:
            raise WiringError(f"{netlist_path}: no capacitor touches net {net}")
        got = extraction[net]
        if got <= 0:
            raise WiringError(f"{netlist_path}: net {net} has no capacitance")
        ratio = value / got
        rows.append((net, value, got, ratio, 1 / factor <= ratio <= factor))
    return rows


def worst(rows):
    """The row whose ratio lies farthest from 1, either way."""
    return max(rows, key=lambda row: max(row[3], 1 / row[3]))


def factor_of(text):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not (math.isfinite(number) and number > 1):
        raise argparse.ArgumentTypeError(f"'{text}' is not a factor over 1")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m compare.wiring",
                                     description="Hold the placer's estimate of each objective net's wiring "
                                                 "capacitance to Magic's extraction without resistance.")
    parser.add_argument("placement", type=Path, help="the placement, build/place/<set>.json")
    parser.add_argument("netlist", type=Path, help="the member's netlist extracted with capacitance only")
    parser.add_argument("--within", type=factor_of, required=True, help="the factor that each net must keep within")
    args = parser.parse_args(argv)
    try:
        rows = compared(estimates(args.placement), extracted(args.netlist), args.within, args.netlist)
    except CharacterisationError as error:
        print(f"compare.wiring: {error}", file=sys.stderr)
        return 1
    print("| net | estimate (fF) | extracted (fF) | ratio |")
    print("|-----|---------------|----------------|-------|")
    for net, value, got, ratio, _ in rows:
        print(f"| {net} | {value / 1000:.3f} | {got / 1000:.3f} | {ratio:.2f} |")
    net, value, got, ratio, within = worst(rows)
    print(f"farthest from the extraction: {net}, {ratio:.2f} times, {'within' if within else 'past'} "
          f"a factor of {args.within:g}")
    missed = [row for row in rows if not row[4]]
    for net, value, got, ratio, _ in missed:
        print(f"compare.wiring: {net}: the estimate of {value / 1000:.3f} fF is {ratio:.2f} times the extracted "
              f"{got / 1000:.3f} fF, past a factor of {args.within:g}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
