import argparse
import datetime
import hashlib
import os
import subprocess
import sys
import time
from pathlib import Path

from .characterise import characterise_all, library_of
from .errors import CharacterisationError
from .reference import KINDS, UNITS, compare, merge, summary_lines

TARGET = 3.5


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on PATH") from None
    for line in (result.stdout + result.stderr).splitlines():
        for word in line.split():
            if word.startswith("ngspice-"):
                return word
    raise CharacterisationError("ngspice -v names no version")


def report(args, cell, corners, old, new, merged, started, seconds):
    old_cpu, new_cpu = sum(result.cpu for result in old), sum(result.cpu for result in new)
    speed_up = old_cpu / new_cpu
    digest = hashlib.sha256(cell.netlist.read_bytes()).hexdigest()
    lines = ["# Characterisation bench: the new method beside the old", "",
             "Written by `make char-bench` (`python -m char.bench`), which writes it again. Both methods",
             f"characterise {cell.name} at every corner on the same extracted netlist, and every entry of the",
             "new method's tables is compared with the old method's.", "",
             f"- command: `{' '.join(['python -m char.bench'] + sys.argv[1:])}`",
             f"- date: {started:%Y-%m-%d %H:%M} UTC, {seconds:.0f} s in all",
             f"- machine: {os.cpu_count()} cores, {args.jobs} workers",
             f"- ngspice: {ngspice_version()}, one thread a process",
             f"- netlist: `{cell.netlist}` (sha256 {digest[:16]})",
             "- old method: the kit's combined models, a 5 ps ceiling on the step, ngspice's default "
             "tolerances and its `meas`",
             "- new method: the kit's models cut to the subcircuits the cell uses, truncation-error step "
             "control with the tolerances of `[grid]`, crossings read from the written waveform by a cubic; "
             "pin capacitance from the nominal entry run again by the old method in the same process", "",
             "CPU time is each ngspice process's own user and system time, as `wait4` gives it: the "
             "model load and every transient.", "",
             "| corner | transients | old method (s) | new method (s) | ratio |",
             "|--------|------------|----------------|----------------|-------|"]
    for corner, before, after in zip(corners, old, new):
        lines.append(f"| {corner.name} | {after.transients} | {before.cpu:.1f} | {after.cpu:.1f} | "
                     f"{before.cpu / after.cpu:.2f} |")
    lines += [f"| all | {sum(result.transients for result in new)} | {old_cpu:.1f} | {new_cpu:.1f} | "
              f"{speed_up:.2f} |", "",
              f"speed-up (ngspice CPU time): {speed_up:.2f} x", ""]
    if speed_up < TARGET:
        lines += [f"This is under the {TARGET} x that the Jevra architecture (CI and budgets) asks.", ""]
    bounds = args.bounds
    lines += [f"The largest deviation of each kind over {merged.count} entries at {len(corners)} corners. An entry "
              "keeps its bound (`[reference]` in `char/cells.toml`) if either its % or its absolute figure is "
              "within it, so each row gives the entry of the largest % with its absolute figure, and the entry "
              "of the largest absolute figure with its %; the last column gives the entry nearest its bound, "
              "as the part of the bound it takes (the lesser of its two parts).", "",
              "| kind | bound | largest % | at | largest absolute | at | nearest its bound |",
              "|------|-------|-----------|----|------------------|----|-------------------|"]
    for kind in KINDS:
        if kind not in merged.largest:
            raise CharacterisationError(f"no {kind} was compared")
        percent, limit = bounds.of(kind)
        unit = UNITS[kind][1]
        largest = merged.largest[kind]
        relative, absolute, nearest = largest.relative, largest.absolute, largest.nearest
        near = f"{nearest.excess:.2f} ({nearest.where})"
        if limit is None:
            lines.append(f"| {kind} | {percent:g} % | {relative.relative * 100:.3g} % | {relative.where} | | "
                         f"| {near} |")
        else:
            lines.append(f"| {kind} | {percent:g} % or {limit:g} {unit} | {relative.relative * 100:.3g} % "
                         f"({relative.absolute:.3g} {unit}) | {relative.where} | {absolute.absolute:.3g} {unit} "
                         f"({absolute.relative * 100:.3g} %) | {absolute.where} | {near} |")
    lines += ["", f"Entries past their bound: {len(merged.misses)}.", ""]
    if merged.misses:
        lines += ["```"] + summary_lines(merged)[len(KINDS):] + ["```", ""]
    return "\n".join(lines), speed_up


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.bench",
                                     description="Characterise one cell by the old and the new method and compare.")
    parser.add_argument("--library", default="char/cells.toml")
    parser.add_argument("--cell", default="jv_xor2_1")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/char-bench")
    parser.add_argument("--report", default="doc/char_bench.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    start = time.time()
    try:
        library = library_of(args.library)
        cell = library.cell(args.cell, Path(args.netlists) / f"{args.cell}.spice")
        corners = library.corners
        out = Path(args.out)
        old = characterise_all([(cell, corner, out / "old" / corner.name / cell.name) for corner in corners],
                               library, args.jobs, "reference")
        new = characterise_all([(cell, corner, out / "new" / corner.name / cell.name) for corner in corners],
                               library, args.jobs, "adaptive", compare_old=False)
        merged = merge([compare(before, after, library.reference.bounds) for before, after in zip(old, new)])
        args.bounds = library.reference.bounds
        text, speed_up = report(args, cell, corners, old, new, merged, started, time.time() - start)
    except CharacterisationError as error:
        print(f"char.bench: {error}", file=sys.stderr)
        return 1
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    if merged.misses:
        print(f"char.bench: {len(merged.misses)} entries miss their bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
