import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import InstanceError, model_of, read_instances, size  # noqa: E402

TITLE = "PCell sweep: Ion of each extracted FET instance over the bare model device of the same W, L and nf"


def figure(instance):
    return instance["name"].removeprefix("jv_pc_")


def deck(instances, source):
    fets = [i for i in instances if i["pcell"] == "fet"]
    if not fets:
        raise InstanceError(f"{source}: no fet instance to measure")
    lines = [
        TITLE,
        f"* written by pcell/ion_bench.py from {source}; run by signoff at each corner",
        "* Ion at |Vgs| = |Vds| = vdd. Each drain has a 0 V source; the bare device has its own.",
        "",
        "vsupply supply 0 {vdd}",
    ]
    for k, fet in enumerate(fets, 1):
        model = model_of(fet["model"], fet["name"])
        pmos = model.startswith("sky130_fd_pr__pfet")
        geometry = f"w={size(fet['w'])} l={size(fet['l'])}"
        lines += ["", f"* {fet['name']}"]
        if pmos:
            lines.append(f"vd{k} d{k} 0 0")
            lines.append(f"x{k} d{k} 0 supply supply {fet['name']}")
            lines.append(f"vdb{k} db{k} 0 0")
            for f in range(int(fet["nf"])):
                lines.append(f"xb{k}_{f + 1} db{k} 0 supply supply {model} {geometry}")
        else:
            lines.append(f"vd{k} supply d{k} 0")
            lines.append(f"x{k} d{k} supply 0 0 {fet['name']}")
            lines.append(f"vdb{k} supply db{k} 0")
            for f in range(int(fet["nf"])):
                lines.append(f"xb{k}_{f + 1} db{k} supply 0 0 {model} {geometry}")
    lines += ["", ".control", "set num_threads=1", "op", "", "* ION IN UA AND RATIOS"]
    for k, fet in enumerate(fets, 1):
        lines.append(f"let {figure(fet)}_ion_ua = i(vd{k})*1e6")
        lines.append(f"let {figure(fet)}_bare_ua = i(vdb{k})*1e6")
        lines.append(f"let {figure(fet)}_ratio = i(vd{k})/i(vdb{k})")
        lines.append(f"print {figure(fet)}_ion_ua {figure(fet)}_bare_ua {figure(fet)}_ratio")
    lines += ["", "* LEAST RATIO", "* let has no two-argument min, so it is written with abs."]
    lines.append(f"let worst_ratio = {figure(fets[0])}_ratio")
    for fet in fets[1:]:
        r = f"{figure(fet)}_ratio"
        lines.append(f"let worst_ratio = (worst_ratio+{r}-abs(worst_ratio-{r}))/2")
    lines += ["print worst_ratio", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pcell_ion bench from the PCell sweep")
    parser.add_argument("instances", help="pcell/instances.toml")
    parser.add_argument("--out", required=True, help="the bench to write, or with --check to compare")
    parser.add_argument("--check", action="store_true", help="fail if --out differs from what would be written")
    args = parser.parse_args(argv)
    try:
        text = deck(read_instances(args.instances), args.instances)
    except InstanceError as error:
        print(f"ion_bench.py: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    if args.check:
        if not out.is_file() or out.read_text() != text:
            print(f"ion_bench.py: {out} is not the bench that {args.instances} gives; run make pcell-bench",
                  file=sys.stderr)
            return 1
        return 0
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
