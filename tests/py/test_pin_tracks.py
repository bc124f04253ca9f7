import re
import tomllib

import pytest

from generator import ROOT, RULES


def track_points(table, width, height):
    t = table["template"]
    xs, ys = [], []
    x = t["li1_track_x_offset"]
    while x < width:
        xs.append(round(x, 3))
        x += t["li1_track_x_pitch"]
    y = t["li1_track_y_offset"]
    while y < height:
        ys.append(round(y, 3))
        y += t["li1_track_y_pitch"]
    return [(x, y) for x in xs for y in ys]


def signal_pins(lef_text):
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text)
    assert size, "no SIZE in the LEF"
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", lef_text, re.S):
        if "USE SIGNAL" not in body:
            continue
        li1 = body.split("LAYER li1 ;", 1)
        assert len(li1) == 2, f"pin {name} has no li1"
        rects = re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", li1[1].split("LAYER", 1)[0])
        pins[name] = [tuple(float(v) for v in r) for r in rects]
    return float(size.group(1)), float(size.group(2)), pins


def pins_off_track(lef_text, table):
    width, height, pins = signal_pins(lef_text)
    points = track_points(table, width, height)
    off = []
    for name, rects in pins.items():
        if not any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in rects for x, y in points):
            off.append(name)
    return off


@pytest.fixture(scope="module")
def table():
    with open(RULES, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("cell", ["jv_xor2_1"])
def test_signal_pins_on_li1_tracks(cell, table):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    _, _, pins = signal_pins(text)
    assert pins, f"{cell} has no signal pin"
    assert pins_off_track(text, table) == []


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


def test_a_pin_between_tracks_is_found(table):
    assert pins_off_track(OFF_TRACK, table) == ["A"]


def test_a_pin_just_on_a_track_passes(table):
    on_track = OFF_TRACK.replace("RECT 0.400 1.000 0.600 1.200", "RECT 0.240 1.000 0.600 1.295")
    assert pins_off_track(on_track, table) == []


def test_a_lef_without_size_fails(table):
    with pytest.raises(AssertionError):
        pins_off_track(OFF_TRACK.replace("SIZE 0.960 BY 3.330 ;", ""), table)
