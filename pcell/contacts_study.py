import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ion_bench import deck, figure  # noqa: E402
from schematic import read_instances, schematic  # noqa: E402

RATIO = re.compile(r"^(\S+)_ratio = (\S+)\s*$")
CORNERS = ["tt", "ss_hot", "ff_cold"]


def variants(instances, counts):
    out = []
    for instance in instances:
        if instance["pcell"] != "fet":
            continue
        for count in counts:
            v = dict(instance, contacts=count)
            v["name"] = f"{instance['name']}_c{count}"
            out.append(v)
    return out


def toml_text(instances):
    blocks = []
    for instance in instances:
        lines = ["[[instance]]"]
        for key, value in instance.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def ratios(run_log):
    found = {}
    for line in Path(run_log).read_text().splitlines():
        m = RATIO.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ion ratio of each FET instance against its licon columns")
    parser.add_argument("instances", help="pcell/instances.toml")
    parser.add_argument("--counts", default="1,2,3,4,6", help="licon columns a side to try")
    parser.add_argument("--dir", default="build/contacts_study")
    args = parser.parse_args(argv)
    counts = [int(c) for c in args.counts.split(",")]
    work = Path(args.dir)
    (work / "pcell").mkdir(parents=True, exist_ok=True)
    study = variants(read_instances(args.instances), counts)
    (work / "instances.toml").write_text(toml_text(study))
    tomllib.loads((work / "instances.toml").read_text())
    for instance in study:
        (work / "pcell" / f"{instance['name']}.spice").write_text(schematic(instance, str(work / "instances.toml")))
    (work / "pcell_ion.sp").write_text(deck(study, str(work / "instances.toml")))
    subprocess.run(["build/cmake/jv-pcell", "--rules", "rules/sky130hs.toml", "--out", str(work / "pcell"),
                    "--instances", str(work / "instances.toml")], check=True)
    cells = ", ".join(f'"{i["name"]}"' for i in study)
    (work / "study.toml").write_text(
        'include = "signoff/jv_pcells.limits.toml"\nname = "jv_pcells"\n\n[library]\n'
        f"cells = [{cells}]\n"
        f'layout = "{work}/pcell/{{cell}}.gds"\nschematic = "{work}/pcell/{{cell}}.spice"\nparasitics = "rc"\n\n'
        '[spice]\noptions = "gmin=1e-18"\n\n'
        f'[[bench]]\nname = "pcell_ion"\ndeck = "{work}/pcell_ion.sp"\n')
    # The verdict is FAIL wherever a ratio is under 0.95; the ratios are what the study reads
    subprocess.run(["signoff", "run", str(work / "study.toml"), "--only", "spec", "--out", str(work / "signoff")],
                   stdout=subprocess.DEVNULL)
    table = {}
    for corner in CORNERS:
        log = work / "signoff" / "spec" / "pcell_ion" / corner / "run.log"
        if not log.is_file():
            sys.exit(f"contacts_study.py: no run log {log}: the bench did not run at {corner}")
        found = ratios(log)
        for instance in study:
            key = figure(instance)
            if key not in found:
                sys.exit(f"contacts_study.py: {log} has no ratio of {instance['name']}")
            table.setdefault(key.rsplit("_c", 1)[0], {}).setdefault(instance["contacts"], {})[corner] = found[key]
    print("| instance | " + " | ".join(f"{c} a side" for c in counts) + " |")
    print("|---|" + "---|" * len(counts))
    for name, by_count in table.items():
        cells = [f"{min(by_count[c].values()):.4f}" for c in counts]
        print(f"| {name} | " + " | ".join(cells) + " |")
    worst = [min(min(table[n][c].values()) for n in table) for c in counts]
    print("| least | " + " | ".join(f"{w:.4f}" for w in worst) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
