import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import CharacterisationError

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
EDGES = ("rise", "fall")
TIME_TOLERANCE = 1e-15


@dataclass
class Waveform:
    path: Path
    time: list
    vectors: dict


# READ
def read_waveform(path, names):
    path, names = Path(path), list(names)
    expected = ["time"] + names
    folded = [name.lower() for name in expected]
    if len(set(folded)) != len(folded):
        raise CharacterisationError(f"{path}: a vector is asked for twice in {' '.join(expected)}")
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if not "".join(lines).strip():
        raise CharacterisationError(f"{path}: the file is empty")
    header = lines[0].split()
    if [word.lower() for word in header] != folded:
        raise CharacterisationError(f"{path}:1: the header is '{' '.join(header)}', "
                                    f"'{' '.join(expected)}' expected")
    # Rows
    columns = [[] for _ in expected]
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(expected):
            raise CharacterisationError(f"{path}:{line_number}: {len(words)} values, {len(expected)} expected")
        for column, name, word in zip(columns, expected, words):
            column.append(number(word, f"{path}:{line_number}: {name}"))
        time = columns[0]
        if len(time) == 1 and time[0] != 0.0:
            raise CharacterisationError(f"{path}:{line_number}: the first time is {words[0]} s, 0 expected")
        if len(time) > 1 and time[-1] <= time[-2]:
            raise CharacterisationError(f"{path}:{line_number}: time {words[0]} s does not follow "
                                        f"{time[-2]:.12e} s on the line before")
    if len(columns[0]) < 2:
        raise CharacterisationError(f"{path}: {len(columns[0])} rows of values, 2 or more expected")
    return Waveform(path, columns[0], dict(zip(names, columns[1:])))


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise CharacterisationError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{where} is {word}, not a finite number")
    # Check the form too: Python's float also takes '1_0' and non-ASCII digits, which ngspice never writes
    if not NUMBER.fullmatch(word):
        raise CharacterisationError(f"{where}: '{word}' is not a number")
    return value


# CHECKS
def check_points(time, values, where):
    prefix = f"{where}: " if where else ""
    if len(time) != len(values):
        raise CharacterisationError(f"{prefix}{len(time)} times but {len(values)} values")
    if len(time) < 2:
        raise CharacterisationError(f"{prefix}{len(time)} points, 2 or more expected")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise CharacterisationError(f"{prefix}time {time[index]:.12g} s at point {index} does not follow "
                                        f"{time[index - 1]:.12g} s")
    return prefix


def check_window(time, at, prefix):
    if not time[0] - TIME_TOLERANCE <= at <= time[-1] + TIME_TOLERANCE:
        raise CharacterisationError(f"{prefix}{at:.12g} s is outside the data, {time[0]:.12g} s to {time[-1]:.12g} s")
    return min(max(at, time[0]), time[-1])


# CROSSINGS
def linear_crossing(time, values, level, edge, after, *, where=""):
    return crossing(time, values, level, edge, after, where, linear_root)


def cubic_crossing(time, values, level, edge, after, *, where=""):
    return crossing(time, values, level, edge, after, where, cubic_root)


def crossing(time, values, level, edge, after, where, root):
    prefix = check_points(time, values, where)
    if edge not in EDGES:
        raise CharacterisationError(f"{prefix}edge '{edge}' is neither 'rise' nor 'fall'")
    for index in range(len(time) - 1):
        if time[index + 1] < after:
            continue
        low, high = values[index], values[index + 1]
        if edge == "rise" and not low < level <= high:
            continue
        if edge == "fall" and not low > level >= high:
            continue
        found = root(time, values, level, index)
        if found >= after:
            return found
    raise CharacterisationError(f"{prefix}no {edge} crossing of {level:.12g} at or after {after:.12g} s")


def linear_root(time, values, level, index):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    if fraction >= 1.0:
        return time[index + 1]
    return time[index] + fraction * (time[index + 1] - time[index])


def cubic_root(time, values, level, index):
    first, last = max(index - 1, 0), min(index + 2, len(time) - 1)
    step = time[index + 1] - time[index]
    # Work in x = (t - t[index]) / step so that the nodes of the interval are exactly 0 and 1
    nodes = [(time[point] - time[index]) / step for point in range(first, last + 1)]
    offsets = [values[point] - level for point in range(first, last + 1)]

    def polynomial(x):
        total = 0.0
        for node, offset in zip(nodes, offsets):
            weight = 1.0
            for other in nodes:
                if other != node:
                    weight *= (x - other) / (node - other)
            total += offset * weight
        return total

    # Roots between turning points
    ends = [0.0] + turning_points(nodes, offsets) + [1.0]
    roots = []
    for start, stop in zip(ends, ends[1:]):
        low, high = polynomial(start), polynomial(stop)
        if low == 0.0:
            roots.append(start)
        if high == 0.0:
            roots.append(stop)
        if low != 0.0 and high != 0.0 and (low < 0.0) != (high < 0.0):
            roots.append(bisection(polynomial, start, stop, low))
    linear = (level - values[index]) / (values[index + 1] - values[index])
    nearest = min(roots, key=lambda x: abs(x - linear))
    if nearest >= 1.0:
        return time[index + 1]
    return time[index] + nearest * step


def turning_points(nodes, offsets):
    coefficients = [0.0] * len(nodes)
    for node, offset in zip(nodes, offsets):
        term = [offset]
        for other in nodes:
            if other != node:
                term = [(a - other * b) / (node - other) for a, b in zip([0.0] + term, term + [0.0])]
        coefficients = [total + part for total, part in zip(coefficients, term)]
    slope = [power * coefficient for power, coefficient in enumerate(coefficients)][1:]
    if len(slope) < 2:
        return []
    if len(slope) == 2 or slope[2] == 0.0:
        return [-slope[0] / slope[1]] if slope[1] != 0.0 and 0.0 < -slope[0] / slope[1] < 1.0 else []
    constant, linear, square = slope[0], slope[1], slope[2]
    discriminant = linear * linear - 4.0 * square * constant
    if discriminant <= 0.0:
        return []
    root = math.sqrt(discriminant)
    points = sorted(((-linear - root) / (2.0 * square), (-linear + root) / (2.0 * square)))
    return [x for x in points if 0.0 < x < 1.0]


def bisection(function, start, stop, start_value):
    while True:
        middle = 0.5 * (start + stop)
        if middle <= start or middle >= stop:
            return middle
        value = function(middle)
        if value == 0.0:
            return middle
        if (value < 0.0) == (start_value < 0.0):
            start, start_value = middle, value
        else:
            stop = middle


# INTEGRALS AND VALUES
def integral(time, values, start, stop, *, where=""):
    prefix = check_points(time, values, where)
    if not start < stop:
        raise CharacterisationError(f"{prefix}the window {start:.12g} s to {stop:.12g} s does not end after it starts")
    start = check_window(time, start, prefix)
    stop = check_window(time, stop, prefix)
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, interpolate(time, values, start))]
    points += list(zip(time[first:last], values[first:last]))
    points.append((stop, interpolate(time, values, stop)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def value_at(time, values, at, *, where=""):
    prefix = check_points(time, values, where)
    return interpolate(time, values, check_window(time, at, prefix))


def interpolate(time, values, at):
    index = bisect.bisect_left(time, at)
    if time[index] == at:
        return values[index]
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])
