import tomllib

import klayout.db as db
import pytest

from generator import FROZEN, ROOT, RULES, lef_of, run_jv_cell, um

SUPPLIES = {"VPWR", "VGND"}


def track_points(table, width, height):
    t = table["template"]
    xs = range(um(t["li1_track_x_offset"]), width, um(t["li1_track_x_pitch"]))
    ys = range(um(t["li1_track_y_offset"]), height, um(t["li1_track_y_pitch"]))
    return [(x, y) for x in xs for y in ys]


def pins_off_track(path, table):
    size, rects = lef_of(path)
    assert size is not None, f"no SIZE in {path}"
    points = track_points(table, um(size[0]), um(size[1]))
    pins = {}
    for r in rects:
        if r["section"] == "PIN" and r["pin"] not in SUPPLIES and r["layer"] == "li1":
            pins.setdefault(r["pin"], []).append(r["box"])
    off = [name for name, boxes in pins.items()
           if not any(box.contains(db.Point(x, y)) for box in boxes for x, y in points)]
    return sorted(pins), off


@pytest.fixture(scope="module")
def table():
    with open(RULES, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("cell", ["jv_xor2_1"])
def test_signal_pins_on_li1_tracks(cell, table):
    pins, off = pins_off_track(ROOT / "lef" / f"{cell}.lef", table)
    assert pins, f"{cell} has no signal pin on li1"
    assert off == []


def test_frozen_pins_on_li1_tracks(table, tmp_path):
    result = run_jv_cell("jv_xor2_1", tmp_path, placement=FROZEN)
    assert result.returncode == 0, result.stderr
    pins, off = pins_off_track(tmp_path / "jv_xor2_1.lef", table)
    assert pins == ["A", "B", "Y"]
    assert off == []


OFF_TRACK = """MACRO x
  SIZE 0.960 BY 3.330 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.600 1.200 ;
    END
  END A
END x
"""


def test_a_pin_between_tracks_is_found(table, tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text(OFF_TRACK)
    assert pins_off_track(lef, table) == (["A"], ["A"])


def test_a_pin_just_on_a_track_passes(table, tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text(OFF_TRACK.replace("RECT 0.400 1.000 0.600 1.200", "RECT 0.240 1.000 0.600 1.295"))
    assert pins_off_track(lef, table) == (["A"], [])


def test_a_lef_without_size_fails(table, tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text(OFF_TRACK.replace("SIZE 0.960 BY 3.330 ;", ""))
    with pytest.raises(AssertionError):
        pins_off_track(lef, table)
