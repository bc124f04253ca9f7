import json
import tomllib

import klayout.db as db
import pytest

from generator import FROZEN, RULES, TAP, lef_of, run_jv_cell, um

BUILDS = {
    "jv_tap_1": ("jv_tap_1", {"tap": TAP}),
    "jv_xor2_1": ("jv_xor2_1", {"placement": FROZEN}),
}
PINS = {"jv_tap_1": set(), "jv_xor2_1": {"A", "B", "Y"}}

PR_BOUNDARY = (235, 4)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LICON1 = (66, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)

with open(RULES, "rb") as handle:
    TABLE = tomllib.load(handle)
TEMPLATE = TABLE["template"]
KIT = TABLE["rules"]



# BUILD
@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    done = {}

    def build(key):
        if key not in done:
            cell, source = BUILDS[key]
            [path] = source.values()
            out = tmp_path_factory.mktemp(key)
            result = run_jv_cell(cell, out, **source)
            assert result.returncode == 0, f"jv-cell {cell} from {path} failed: {result.stderr}"
            layout = db.Layout()
            layout.read(str(out / f"{cell}.gds"))
            if "tap" in source:
                with open(path, "rb") as handle:
                    placement = tomllib.load(handle)
            else:
                placement = json.loads(path.read_text())
            done[key] = {"cell": cell, "source": source, "out": out, "layout": layout, "placement": placement}
        return done[key]

    return build


@pytest.fixture(params=list(BUILDS))
def built(request, builds):
    return builds(request.param)


def top(built):
    tops = built["layout"].top_cells()
    assert len(tops) == 1, f"{len(tops)} top cells"
    return tops[0]


def region(built, layer):
    layout = built["layout"]
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top(built).begin_shapes_rec(index)).merged()


def texts(built, layer):
    layout = built["layout"]
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    for shape in top(built).shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_trans.disp
    return found


def boundary(built):
    frame = region(built, PR_BOUNDARY)
    assert frame.count() == 1, "one prBoundary"
    return frame.bbox()


# GDS
def test_top_cell_name(built):
    assert top(built).name == built["cell"]
    assert built["layout"].dbu == pytest.approx(0.001)


def test_boundary_size(built):
    box = boundary(built)
    sites = built["placement"]["sites"]
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == sites * um(TEMPLATE["site_width"])
    assert box.height() == um(TEMPLATE["height"]) == 3330


@pytest.mark.parametrize("rail, y", [("VGND", 0), ("VPWR", 3330)])
def test_met1_rails(built, rail, y):
    box = boundary(built)
    half = um(TEMPLATE["rail_width"]) // 2
    assert half == 240
    wanted = db.Box(0, y - half, box.width(), y + half)
    metal = region(built, MET1)
    assert (db.Region(wanted) - metal).is_empty(), f"{rail} rail not fully drawn"
    # nothing of met1 past the rail's outer edge or the cell sides
    outer = db.Box(-1000, y - 1000, box.width() + 1000, y - half) if y == 0 else \
        db.Box(-1000, y + half, box.width() + 1000, y + 1000)
    assert (metal & db.Region(outer)).is_empty(), f"{rail} rail wider than 0.48 um"
    band = db.Region(db.Box(-1000, y - half, box.width() + 1000, y + half))
    assert (metal & band).bbox() == wanted, f"{rail} rail does not span the cell"
    pins = region(built, MET1_PIN) & db.Region(wanted.enlarged(1, 1))
    assert pins.bbox() == wanted, f"{rail} met1.pin differs from the rail"


def test_every_shape_on_grid(built):
    layout = built["layout"]
    off = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top(built).shapes(index).each():
            if shape.is_text():
                points = [shape.text_trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                if point.x % 5 or point.y % 5:
                    off.append(f"{info.layer}/{info.datatype} ({point.x}, {point.y})")
    assert not off, "off the 5 nm grid: " + ", ".join(off[:10])


def test_labels(built):
    signal = texts(built, LI1_LABEL)
    power = texts(built, MET1_LABEL)
    assert set(signal) == PINS[built["cell"]]
    assert set(power) == {"VPWR", "VGND"}


def test_labels_sit_on_their_layer(built):
    li1 = region(built, LI1)
    met1 = region(built, MET1)
    for layer, metal in ((LI1_LABEL, li1), (MET1_LABEL, met1)):
        for name, point in texts(built, layer).items():
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & metal).is_empty(), f"label {name} at {point} is not on {layer}"


def test_rail_labels_on_their_rails(built):
    power = texts(built, MET1_LABEL)
    assert power["VGND"].y == 0
    assert power["VPWR"].y == um(TEMPLATE["height"])


def licons_of_tap(height):
    size, space, enclosure = (um(KIT[k]) for k in ("licon.1", "licon.2", "licon.7"))
    return (um(height) - 2 * enclosure + space) // (size + space)


def test_tap_licon_count(builds):
    built = builds("jv_tap_1")
    tap = built["placement"]["tap"]
    wanted = licons_of_tap(tap["ptap_height"]) + licons_of_tap(tap["ntap_height"])
    assert wanted == 4
    licons = region(built, LICON1)
    assert licons.count() == wanted


def test_deterministic(built, tmp_path):
    cell = built["cell"]
    result = run_jv_cell(cell, tmp_path, **built["source"])
    assert result.returncode == 0, result.stderr
    first = (built["out"] / f"{cell}.gds").read_bytes()
    second = (tmp_path / f"{cell}.gds").read_bytes()
    assert first == second
    assert (built["out"] / f"{cell}.lef").read_text() == (tmp_path / f"{cell}.lef").read_text()


# LEF
def test_lef_size(built):
    cell = built["cell"]
    size, _ = lef_of(built["out"] / f"{cell}.lef")
    box = boundary(built)
    assert size is not None, "no SIZE"
    assert (um(size[0]), um(size[1])) == (box.width(), box.height())


def test_lef_pins_on_drawn_metal(built):
    cell = built["cell"]
    _, rects = lef_of(built["out"] / f"{cell}.lef")
    drawn = {"li1": region(built, LI1), "met1": region(built, MET1)}
    pins = {r["pin"] for r in rects if r["section"] == "PIN"}
    assert pins == PINS[built["cell"]] | {"VPWR", "VGND"}
    for r in rects:
        assert r["layer"] in drawn, f"LEF layer {r['layer']}"
        outside = db.Region(r["box"]) - drawn[r["layer"]]
        assert outside.is_empty(), f"{r['section']} {r['pin']} {r['layer']} {r['box']} is not all drawn"
    li1_pins = [r for r in rects if r["section"] == "PIN" and r["layer"] == "li1"]
    for name in PINS[built["cell"]]:
        assert any(r["pin"] == name for r in li1_pins), f"pin {name} has no li1 RECT"
