import argparse
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path


def lefdef_of(tree, path):
    found = tree.getroot().findall("./reader-options/lefdef")
    if len(found) != 1:
        raise SystemExit(f"hs_lyt: {path} has {len(found)} <reader-options><lefdef> sections, not 1")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the sky130hs KLayout technology with the LEF/DEF reader options of "
                    "sky130hd, which KLayout 0.30 reads.")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SystemExit("hs_lyt: FLOW_HOME is not set")
    hs = Path(home) / "platforms" / "sky130hs" / "sky130hs.lyt"
    hd = Path(home) / "platforms" / "sky130hd" / "sky130hd.lyt"
    trees = {}
    for path in (hs, hd):
        try:
            trees[path] = ET.parse(path)
        except (OSError, ET.ParseError) as error:
            raise SystemExit(f"hs_lyt: {path}: {error}")

    # The hs file names its routing layers with tags that KLayout 0.30 no longer reads
    # (routing-suffix, routing-datatype), so the merged GDS carried every routed shape on
    # layers 1/0 to 12/0, which no sky130 deck knows. Both platforms share the kit's layer map.
    reader = trees[hs].getroot().find("./reader-options")
    old = lefdef_of(trees[hs], hs)
    new = lefdef_of(trees[hd], hd)
    reader.insert(list(reader).index(old), new)
    reader.remove(old)
    trees[hs].write(args.out, encoding="utf-8", xml_declaration=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
