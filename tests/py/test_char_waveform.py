import math

import pytest

from char_support import CASES
from char.errors import CharacterisationError
from char.waveform import Waveform, cubic_crossing, integral, linear_crossing, read_waveform, value_at

GOOD = CASES / "char_wave_good.txt"
NAMES = ["v(out)", "v(in_a)", "i(vsupply)", "i(va)"]
CROSSINGS = [linear_crossing, cubic_crossing]
PS = 1e-12


def fails(function, *args, words=(), **keywords):
    with pytest.raises(CharacterisationError) as caught:
        function(*args, **keywords)
    message = str(caught.value)
    for word in words:
        assert word in message, f"'{word}' not in: {message}"
    return message


# CROSSINGS
def times_of(steps_ps):
    time = [0.0]
    for step in steps_ps:
        time.append(time[-1] + step * PS)
    return time


UNEVEN = times_of([13, 18, 24, 25, 17, 21, 13, 29, 40, 60, 40])


def polynomial_wave(centre, scale, coefficients, time=UNEVEN):
    return [sum(c * ((t - centre) / scale) ** power for power, c in enumerate(coefficients)) for t in time]


@pytest.mark.parametrize("edge, sign", [("rise", 1.0), ("fall", -1.0)])
def test_cubic_crossing_is_exact_on_a_cubic(edge, sign):
    centre = 123.456 * PS
    # Monotonic: the slope 1 + 0.4 u + 0.45 u^2 has no real root
    values = polynomial_wave(centre, 40 * PS, [sign * 0.9, sign * 1.0, sign * 0.2, sign * 0.15])
    found = cubic_crossing(UNEVEN, values, sign * 0.9, edge, 0.0)
    assert abs(found - centre) < 1e-15
    assert abs(linear_crossing(UNEVEN, values, sign * 0.9, edge, 0.0) - centre) > 1e-14


def test_cubic_crossing_beats_linear_on_an_rc_rise():
    tau = 60 * PS
    time = times_of([1, 2, 4, 8, 16, 32, 40, 40, 40, 40])
    values = [1.8 * (1 - math.exp(-t / tau)) for t in time]
    exact = tau * math.log(5)
    linear = linear_crossing(time, values, 0.8 * 1.8, "rise", 0.0) - exact
    cubic = cubic_crossing(time, values, 0.8 * 1.8, "rise", 0.0) - exact
    # 80 % in a 40 ps step: linear is 1.66 ps late, cubic 0.156 ps early
    assert 1.6 * PS < linear < 1.7 * PS, linear
    assert -0.16 * PS < cubic < -0.15 * PS, cubic


@pytest.mark.parametrize("find", CROSSINGS)
@pytest.mark.parametrize("edge, slope", [("rise", 7.3e9), ("fall", -7.3e9)])
def test_straight_line_gives_the_linear_answer(find, edge, slope):
    values = [0.2 + slope * t for t in UNEVEN]
    level = 0.2 + slope * 97.1 * PS
    assert find(UNEVEN, values, level, edge, 0.0) == pytest.approx(97.1 * PS, rel=0, abs=1e-24)


def test_linear_crossing_interpolates_between_two_points():
    assert linear_crossing([0.0, 10 * PS, 20 * PS], [0.0, 0.5, 1.5], 1.0, "rise", 0.0) == \
        pytest.approx(15 * PS, rel=0, abs=1e-24)


def test_crossing_on_a_point_is_that_point():
    time, values = [0.0, 10 * PS, 20 * PS, 30 * PS], [0.0, 0.5, 0.9, 1.8]
    assert linear_crossing(time, values, 0.9, "rise", 0.0) == time[2]
    assert cubic_crossing(time, values, 0.9, "rise", 0.0) == time[2]


# Rises through 0.9 at 30 ps and 130 ps, falls at 80 ps and 180 ps, in ramps of four straight steps
SAW_TIME = [step * 10 * PS for step in range(21)]
SAW = [0.0, 0.0, 0.45, 0.9, 1.35, 1.8, 1.8, 1.35, 0.9, 0.45] * 2 + [0.0]
SAW_RISE = 20 * PS + 10 * PS * 0.25 / 0.45


@pytest.mark.parametrize("find", CROSSINGS)
def test_crossing_just_before_after_is_skipped(find):
    assert find(SAW_TIME, SAW, 0.9, "rise", 30.1 * PS) == SAW_TIME[13]
    assert find(SAW_TIME, SAW, 0.7, "rise", SAW_RISE + 0.01 * PS) == pytest.approx(SAW_RISE + 100 * PS, abs=1e-22)


@pytest.mark.parametrize("find", CROSSINGS)
def test_crossing_just_after_after_is_taken(find):
    assert find(SAW_TIME, SAW, 0.9, "rise", 29.9 * PS) == SAW_TIME[3]
    assert find(SAW_TIME, SAW, 0.9, "rise", SAW_TIME[3]) == SAW_TIME[3]
    assert find(SAW_TIME, SAW, 0.7, "rise", SAW_RISE - 0.01 * PS) == pytest.approx(SAW_RISE, abs=1e-22)


@pytest.mark.parametrize("find", CROSSINGS)
def test_crossing_that_ends_before_after_is_ignored(find):
    fails(find, SAW_TIME, SAW, 0.9, "rise", 131 * PS, words=["no rise crossing of 0.9 at or after 1.31"])


@pytest.mark.parametrize("find", CROSSINGS)
def test_rise_then_fall(find):
    values = [0.1 if i < 4 or i > 13 else 1.7 for i in range(len(SAW_TIME))]
    values[4], values[14] = 0.9, 0.9
    assert find(SAW_TIME, values, 0.9, "rise", 0.0) == SAW_TIME[4]
    assert find(SAW_TIME, values, 0.9, "fall", 0.0) == SAW_TIME[14]


@pytest.mark.parametrize("find", CROSSINGS)
def test_fall_then_rise(find):
    values = [1.7 if i < 4 or i > 13 else 0.1 for i in range(len(SAW_TIME))]
    values[4], values[14] = 0.9, 0.9
    assert find(SAW_TIME, values, 0.9, "fall", 0.0) == SAW_TIME[4]
    assert find(SAW_TIME, values, 0.9, "rise", 0.0) == SAW_TIME[14]


@pytest.mark.parametrize("find", CROSSINGS)
def test_rise_and_fall_between_points(find):
    values = [0.1, 0.2, 1.4, 1.7, 1.6, 0.3, 0.2]
    time = SAW_TIME[:7]
    rise, fall = find(time, values, 0.9, "rise", 0.0), find(time, values, 0.9, "fall", 0.0)
    assert time[1] < rise < time[2] and time[4] < fall < time[5]
    falling = [1.8 - value for value in values]
    assert find(time, falling, 0.9, "fall", 0.0) == pytest.approx(rise, abs=1e-22)
    assert find(time, falling, 0.9, "rise", 0.0) == pytest.approx(fall, abs=1e-22)


QUADRATIC = [0.1, 0.8, -0.3]


@pytest.mark.parametrize("count", [3, 4, 6])
def test_cubic_crossing_in_the_first_interval(count):
    time = times_of([10, 17, 9, 30, 21][:count - 1])
    values = polynomial_wave(3 * PS, 10 * PS, QUADRATIC, time)
    # 0.1 + 0.8 u - 0.3 u^2 = 0.5 at u = (0.8 - sqrt(0.16)) / 0.6
    exact = 3 * PS + 10 * PS * (0.8 - 0.4) / 0.6
    assert exact < time[1]
    assert abs(cubic_crossing(time, values, 0.5, "rise", 0.0) - exact) < 1e-15


@pytest.mark.parametrize("count", [3, 4, 6])
def test_cubic_crossing_in_the_last_interval(count):
    time = times_of([10, 17, 9, 30, 21][5 - count + 1:])
    end = time[-1]
    values = polynomial_wave(end - 3 * PS, -10 * PS, QUADRATIC, time)
    exact = end - 3 * PS - 10 * PS * (0.8 - 0.4) / 0.6
    assert exact > time[-2]
    assert abs(cubic_crossing(time, values, 0.5, "fall", 0.0) - exact) < 1e-15


def test_cubic_crossing_of_two_points_is_linear():
    assert cubic_crossing([0.0, 20 * PS], [1.8, 0.0], 0.45, "fall", 0.0) == pytest.approx(15 * PS, abs=1e-24)


def test_cubic_crossing_takes_the_root_nearest_the_linear_estimate():
    # The cubic 0.5 + 10 (u - 0.2) (u - 0.5) (u - 0.8) crosses 0.5 three times between 10 ps and 20 ps
    time = [0.0, 10 * PS, 20 * PS, 30 * PS]
    values = polynomial_wave(10 * PS, 10 * PS, [0.5 - 0.8, 10 * 0.66, -10 * 1.5, 10.0], time)
    assert linear_crossing(time, values, 0.5, "rise", 0.0) == pytest.approx(15 * PS, abs=1e-22)
    assert cubic_crossing(time, values, 0.5, "rise", 0.0) == pytest.approx(15 * PS, abs=1e-22)


@pytest.mark.parametrize("find", CROSSINGS)
def test_no_crossing_fails_naming_the_level(find):
    fails(find, SAW_TIME, SAW, 2.5, "rise", 0.0, words=["no rise crossing of 2.5 at or after 0 s"])
    fails(find, SAW_TIME, SAW, -0.1, "fall", 0.0, where="run A.B.0.0",
          words=["run A.B.0.0: no fall crossing of -0.1"])


@pytest.mark.parametrize("find", CROSSINGS)
@pytest.mark.parametrize("edge", ["up", "Rise", "", "falling"])
def test_unknown_edge_fails(find, edge):
    fails(find, SAW_TIME, SAW, 0.9, edge, 0.0, words=[f"edge '{edge}'"])


@pytest.mark.parametrize("find", CROSSINGS)
def test_crossing_needs_matching_points(find):
    fails(find, SAW_TIME, SAW[:-1], 0.9, "rise", 0.0, words=["21 times but 20 values"])
    fails(find, [0.0], [0.0], 0.9, "rise", 0.0, words=["1 points, 2 or more expected"])
    fails(find, [0.0, PS, PS], [0.0, 1.0, 2.0], 0.9, "rise", 0.0, words=["at point 2 does not follow"])


# INTEGRALS
RAMP_TIME = times_of([10, 15, 5, 20, 30])
WINDOWS = [(3 * PS, 47 * PS), (RAMP_TIME[1], RAMP_TIME[4]), (RAMP_TIME[0], RAMP_TIME[-1]), (12 * PS, 13 * PS),
           (RAMP_TIME[2], 47 * PS)]


@pytest.mark.parametrize("start, stop", WINDOWS)
def test_integral_of_a_constant(start, stop):
    values = [2.5e-4] * len(RAMP_TIME)
    assert integral(RAMP_TIME, values, start, stop) == pytest.approx(2.5e-4 * (stop - start), rel=1e-12)


@pytest.mark.parametrize("start, stop", WINDOWS)
def test_integral_of_a_ramp(start, stop):
    slope = 3e6
    values = [slope * t for t in RAMP_TIME]
    assert integral(RAMP_TIME, values, start, stop) == pytest.approx(slope * (stop ** 2 - start ** 2) / 2, rel=1e-12)


def test_integral_of_a_triangle_between_points():
    time, values = [0.0, 10 * PS, 20 * PS], [0.0, 1.0, 0.0]
    assert integral(time, values, 5 * PS, 15 * PS) == pytest.approx(7.5 * PS, rel=1e-12)


def test_integral_allows_the_time_tolerance_at_either_end():
    values = [1.0] * len(RAMP_TIME)
    assert integral(RAMP_TIME, values, -0.9e-15, 80 * PS + 0.9e-15) == pytest.approx(80 * PS, rel=1e-12)


def test_integral_past_the_data_fails():
    values = [1.0] * len(RAMP_TIME)
    fails(integral, RAMP_TIME, values, 50 * PS, 110 * PS, where="wave.txt", words=["wave.txt:", "outside the data"])
    fails(integral, RAMP_TIME, values, -30 * PS, 50 * PS, words=["outside the data"])
    fails(integral, RAMP_TIME, values, 0.0, 80 * PS + 2e-15, words=["outside the data"])


@pytest.mark.parametrize("start, stop", [(20 * PS, 20 * PS), (30 * PS, 20 * PS)])
def test_integral_window_must_end_after_it_starts(start, stop):
    fails(integral, RAMP_TIME, [1.0] * len(RAMP_TIME), start, stop, words=["does not end after it starts"])


# VALUES
def test_value_at_interpolates():
    values = [0.0, 1.0, 4.0, 3.0, 1.0, 0.0]
    assert value_at(RAMP_TIME, values, 17 * PS) == pytest.approx(1.0 + 3.0 * 7 / 15, rel=1e-12)
    assert value_at(RAMP_TIME, values, 40 * PS) == pytest.approx(2.0, rel=1e-12)
    assert value_at(RAMP_TIME, values, RAMP_TIME[2]) == 4.0
    assert value_at(RAMP_TIME, values, RAMP_TIME[3]) == 3.0
    assert value_at(RAMP_TIME, values, 0.0) == 0.0
    assert value_at(RAMP_TIME, values, RAMP_TIME[-1]) == 0.0
    assert value_at(RAMP_TIME, values, -0.9e-15) == 0.0
    assert value_at(RAMP_TIME, values, RAMP_TIME[-1] + 0.9e-15) == 0.0


@pytest.mark.parametrize("at", [-2e-15, 80 * PS + 2e-15, 90 * PS])
def test_value_outside_the_data_fails(at):
    fails(value_at, RAMP_TIME, [0.0] * len(RAMP_TIME), at, where="wave.txt", words=["wave.txt:", "outside the data"])


# READ
def test_read_waveform_reads_every_vector():
    waveform = read_waveform(GOOD, NAMES)
    assert isinstance(waveform, Waveform)
    assert waveform.path == GOOD
    assert len(waveform.time) == 8
    assert waveform.time[:3] == [0.0, 1e-10, 1.1e-10]
    assert waveform.time[-1] == 3.2e-10
    assert list(waveform.vectors) == NAMES
    assert waveform.vectors["v(out)"][4] == 1.05
    assert waveform.vectors["v(in_a)"][4] == 1.20816
    assert waveform.vectors["i(vsupply)"][0] == -1.5e-9
    assert waveform.vectors["i(va)"][-1] == 2e-9
    assert all(len(column) == 8 for column in waveform.vectors.values())


def test_read_waveform_matches_names_whatever_the_case():
    waveform = read_waveform(str(GOOD), ["V(OUT)", "v(IN_A)", "I(vsupply)", "i(va)"])
    assert list(waveform.vectors) == ["V(OUT)", "v(IN_A)", "I(vsupply)", "i(va)"]


def test_read_waveform_output_measures():
    waveform = read_waveform(GOOD, NAMES)
    half = linear_crossing(waveform.time, waveform.vectors["v(in_a)"], 0.9, "rise", 0.0)
    assert 1.35e-10 < half < 1.6784e-10
    out = cubic_crossing(waveform.time, waveform.vectors["v(out)"], 0.9, "fall", half)
    assert 1.6784e-10 < out < 2e-10


def good_lines():
    return GOOD.read_text().splitlines(keepends=True)


def fails_to_read(tmp_path, text, *words, names=NAMES):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return fails(read_waveform, path, names, words=[str(path)] + [word.replace("PATH", str(path)) for word in words])


def edited(line_number, old, new):
    lines = good_lines()
    assert old in lines[line_number - 1]
    lines[line_number - 1] = lines[line_number - 1].replace(old, new, 1)
    return "".join(lines)


def test_missing_file_fails(tmp_path):
    fails(read_waveform, tmp_path / "none.txt", NAMES, words=[f"{tmp_path / 'none.txt'}: no such file"])


@pytest.mark.parametrize("text", ["", "\n", "  \n\n"])
def test_empty_file_fails(tmp_path, text):
    fails_to_read(tmp_path, text, "PATH: the file is empty")


@pytest.mark.parametrize("old, new, found", [
    ("i(va)", "     ", "time v(out) v(in_a) i(vsupply)'"),
    ("i(va)", "i(va) v(extra)", "time v(out) v(in_a) i(vsupply) i(va) v(extra)'"),
    ("v(in_a)", "v(in_b)", "time v(out) v(in_b) i(vsupply) i(va)'"),
    ("time", "v-sweep", "v-sweep v(out) v(in_a) i(vsupply) i(va)'"),
])
def test_wrong_header_fails(tmp_path, old, new, found):
    fails_to_read(tmp_path, edited(1, old, new), f"PATH:1: the header is '{found}",
                  "'time v(out) v(in_a) i(vsupply) i(va)' expected")


def test_names_asked_for_twice_fail():
    fails(read_waveform, GOOD, ["v(out)", "V(out)", "i(vsupply)", "i(va)"], words=[str(GOOD), "asked for twice"])


def test_short_row_fails(tmp_path):
    fails_to_read(tmp_path, edited(6, " 2.900000000000e-06 ", ""), "PATH:6: 4 values, 5 expected")


def test_long_row_fails(tmp_path):
    fails_to_read(tmp_path, edited(6, "\n", " 1.0\n"), "PATH:6: 6 values, 5 expected")


def test_blank_line_inside_fails(tmp_path):
    lines = good_lines()
    fails_to_read(tmp_path, "".join(lines[:4] + ["\n"] + lines[4:]), "PATH:5: 0 values, 5 expected")


@pytest.mark.parametrize("word", ["1.0e-1x", "1,05", "--", "1_0", "0x1p0", "1.0e", "e5"])
def test_garbled_number_fails(tmp_path, word):
    fails_to_read(tmp_path, edited(5, "1.620000000000e+00", word), f"PATH:5: v(out): '{word}' is not a number")


@pytest.mark.parametrize("word", ["nan", "-nan", "NaN", "inf", "-inf", "1e999"])
def test_value_not_finite_fails(tmp_path, word):
    fails_to_read(tmp_path, edited(8, "-9.200000000000e-06", word), f"PATH:8: i(vsupply) is {word}, not a finite")


def test_time_that_repeats_fails(tmp_path):
    fails_to_read(tmp_path, edited(6, "1.678400000000e-10", "1.350000000000e-10"),
                  "PATH:6: time 1.350000000000e-10 s does not follow 1.350000000000e-10 s")


def test_time_that_goes_back_fails(tmp_path):
    fails_to_read(tmp_path, edited(9, "3.200000000000e-10", "2.300000000000e-10"),
                  "PATH:9: time 2.300000000000e-10 s does not follow 2.400000000000e-10 s")


def test_one_row_only_fails(tmp_path):
    fails_to_read(tmp_path, "".join(good_lines()[:2]), "PATH: 1 rows of values, 2 or more expected")


def test_header_only_fails(tmp_path):
    fails_to_read(tmp_path, good_lines()[0], "PATH: 0 rows of values, 2 or more expected")


def test_first_time_not_zero_fails(tmp_path):
    fails_to_read(tmp_path, edited(2, " 0.000000000000e+00", " 1.000000000000e-12"),
                  "PATH:2: the first time is 1.000000000000e-12 s, 0 expected")
