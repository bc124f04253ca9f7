import math
from dataclasses import dataclass, fields, replace

from .errors import CharacterisationError

KINDS = ("delay", "transition", "energy", "leakage", "capacitance")
# Scale from the Result's unit (ns, pJ, nW, pF) to the reported one
UNITS = {"delay": (1000.0, "ps"), "transition": (1000.0, "ps"), "energy": (1000.0, "fJ"),
         "leakage": (1.0, "nW"), "capacitance": (1000.0, "fF")}
EDGES = ("rise", "fall")


@dataclass
class Bounds:
    delay_pct: float
    delay_ps: float
    energy_pct: float
    energy_fj: float
    leakage_pct: float
    capacitance_pct: float

    def of(self, kind):
        """Percent bound and absolute bound (None where only the relative one applies) of a kind."""
        if kind in ("delay", "transition"):
            return self.delay_pct, self.delay_ps
        if kind == "energy":
            return self.energy_pct, self.energy_fj
        return getattr(self, f"{kind}_pct"), None


@dataclass
class Deviation:
    kind: str
    where: str
    reference: float
    candidate: float
    relative: float     # fraction
    absolute: float     # ps, fJ, nW or fF
    passed: bool
    excess: float       # multiple of the bound; past it above 1


@dataclass
class Largest:
    relative: Deviation
    absolute: Deviation
    nearest: Deviation = None   # the largest multiple of its bound


@dataclass
class Comparison:
    cell: str
    corner: str
    count: int
    largest: dict       # kind: Largest
    misses: list        # Deviation, worst first


def _label(kind, where):
    return where if kind in ("leakage", "capacitance") else f"{kind} {where}"


# BOUNDS
def bounds_of(table, where):
    if not isinstance(table, dict):
        raise CharacterisationError(f"{where}: not a table of bounds")
    names = [item.name for item in fields(Bounds)]
    extra = [name for name in table if name not in names]
    if extra:
        raise CharacterisationError(f"{where}: '{extra[0]}' is not a bound; the bounds are {', '.join(names)}")
    values = []
    for name in names:
        if name not in table:
            raise CharacterisationError(f"{where}: no '{name}'")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise CharacterisationError(f"{where}: '{name}' must be a positive number, not {value!r}")
        values.append(float(value))
    return Bounds(*values)


# COMPARE
def deviation(kind, where, reference, candidate, bounds):
    scale, _ = UNITS[kind]
    percent, limit = bounds.of(kind)
    difference = abs(candidate - reference)
    if reference != 0:
        relative = difference / abs(reference)
    else:
        relative = 0.0 if difference == 0 else math.inf
    absolute = difference * scale
    passed = relative <= percent / 100 or (limit is not None and absolute <= limit)
    excess = relative / (percent / 100)
    if limit is not None:
        excess = min(excess, absolute / limit)
    return Deviation(kind, where, reference, candidate, relative, absolute, passed, excess)


def _number(value, name, side, what):
    if value is None:
        raise CharacterisationError(f"{name}: {side} {what} is None")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{name}: {side} {what} is not a finite number: {value!r}")
    return float(value)


def _is_list(value):
    return isinstance(value, (list, tuple))


def _grid(reference, candidate, name):
    transitions, loads = list(reference.transitions), list(reference.loads)
    if not transitions or not loads:
        raise CharacterisationError(f"{name}: the reference grid is empty")
    if list(candidate.transitions) != transitions:
        raise CharacterisationError(f"{name}: the grids differ: transitions {transitions} ns in the reference, "
                                    f"{list(candidate.transitions)} ns in the candidate")
    if list(candidate.loads) != loads:
        raise CharacterisationError(f"{name}: the grids differ: loads {loads} pF in the reference, "
                                    f"{list(candidate.loads)} pF in the candidate")
    return len(transitions), len(loads)


def _points(entries, rows, columns, name):
    if entries is None:
        return [(i, j) for i in range(rows) for j in range(columns)]
    points = []
    for entry in entries:
        if not _is_list(entry) or len(entry) != 2 \
                or any(isinstance(index, bool) or not isinstance(index, int) for index in entry) \
                or not (0 <= entry[0] < rows and 0 <= entry[1] < columns):
            raise CharacterisationError(f"{name}: entry {entry!r} is not a point of the {rows} x {columns} grid")
        points.append((entry[0], entry[1]))
    if not points:
        raise CharacterisationError(f"{name}: the list of entries is empty")
    return list(dict.fromkeys(points))


def _matched(reference, candidate, name, what):
    missing = [key for key in reference if key not in candidate]
    extra = [key for key in candidate if key not in reference]
    if missing:
        raise CharacterisationError(f"{name}: {what} {missing[0]} is in the reference and not in the candidate")
    if extra:
        raise CharacterisationError(f"{name}: {what} {extra[0]} is in the candidate and not in the reference")


def _arcs(result, name, side):
    arcs = {}
    for arc in result.arcs:
        label = f"{arc.pin} {arc.sense}"
        if label in arcs:
            raise CharacterisationError(f"{name}: {side} has arc {label} twice")
        arcs[label] = arc
    return arcs


def _check_table(table, rows, columns, name, side, what):
    if not isinstance(table, dict) or sorted(table) != sorted(EDGES):
        raise CharacterisationError(f"{name}: {side} {what} does not hold rise and fall")
    for edge in EDGES:
        lines = table[edge]
        if not _is_list(lines) or len(lines) != rows \
                or any(not _is_list(line) or len(line) != columns for line in lines):
            raise CharacterisationError(f"{name}: {side} {what} {edge} is not the {rows} x {columns} table "
                                        f"of the grid")


def _check_list(values, rows, name, side, what):
    if not isinstance(values, dict) or sorted(values) != sorted(EDGES):
        raise CharacterisationError(f"{name}: {side} {what} does not hold rise and fall")
    for edge in EDGES:
        if not _is_list(values[edge]) or len(values[edge]) != rows:
            size = len(values[edge]) if _is_list(values[edge]) else "not a list"
            raise CharacterisationError(f"{name}: {side} {what} {edge} has {size} values, "
                                        f"not the {rows} transitions of the grid")


def _leakage(result, name, side):
    states = {}
    for item in result.leakage:
        if not _is_list(item) or len(item) != 2 or not isinstance(item[0], dict):
            raise CharacterisationError(f"{name}: {side} leakage entry {item!r} is not (state, nW)")
        state, power = item
        label = " ".join(f"{pin}={state[pin]}" for pin in sorted(state))
        if label in states:
            raise CharacterisationError(f"{name}: {side} has leakage state {label} twice")
        states[label] = power
    return states


def compare(reference, candidate, bounds, entries=None):
    name = f"{reference.cell.name} at {reference.corner.name}"
    for part, first, second in (("cells", reference.cell.name, candidate.cell.name),
                                ("corners", reference.corner.name, candidate.corner.name)):
        if first != second:
            raise CharacterisationError(f"reference {name} against candidate {candidate.cell.name} at "
                                        f"{candidate.corner.name}: the {part} differ")
    rows, columns = _grid(reference, candidate, name)
    points = _points(entries, rows, columns, name)
    listed = list(dict.fromkeys(i for i, _ in points))

    # MATCH
    arcs = _arcs(reference, name, "reference")
    other_arcs = _arcs(candidate, name, "candidate")
    _matched(arcs, other_arcs, name, "arc")
    _matched(reference.hidden, candidate.hidden, name, "hidden energy of pin")
    _matched(reference.capacitance, candidate.capacitance, name, "capacitance of pin")
    states = _leakage(reference, name, "reference")
    other_states = _leakage(candidate, name, "candidate")
    _matched(states, other_states, name, "leakage state")
    for part, present in (("arc", arcs), ("pin capacitance", reference.capacitance), ("leakage state", states)):
        if not present:
            raise CharacterisationError(f"{name}: the reference has no {part} to compare")

    # SHAPES
    for label, arc in arcs.items():
        for side, holder in (("reference", arc), ("candidate", other_arcs[label])):
            for kind in ("delay", "transition", "energy"):
                _check_table(getattr(holder, kind), rows, columns, name, side, f"{kind} of arc {label}")
    for pin in reference.hidden:
        for side, result in (("reference", reference), ("candidate", candidate)):
            _check_list(result.hidden[pin], rows, name, side, f"hidden energy of pin {pin}")
    for pin in reference.capacitance:
        for side, result in (("reference", reference), ("candidate", candidate)):
            if not _is_list(result.capacitance[pin]) or len(result.capacitance[pin]) != 2:
                raise CharacterisationError(f"{name}: {side} capacitance of pin {pin} is not (rise, fall)")

    # ENTRIES
    found = []

    def add(kind, where, first, second):
        what = _label(kind, where)
        found.append(deviation(kind, where, _number(first, name, "reference", what),
                               _number(second, name, "candidate", what), bounds))

    for label, arc in arcs.items():
        other = other_arcs[label]
        for kind in ("delay", "transition", "energy"):
            for edge in EDGES:
                for i, j in points:
                    add(kind, f"{label} {edge} [{i}][{j}]",
                        getattr(arc, kind)[edge][i][j], getattr(other, kind)[edge][i][j])
    for pin, values in reference.hidden.items():
        for edge in EDGES:
            for i in listed:
                add("energy", f"{pin} hidden {edge} [{i}]", values[edge][i], candidate.hidden[pin][edge][i])
    for label, power in states.items():
        add("leakage", f"leakage {label}", power, other_states[label])
    for pin, pair in reference.capacitance.items():
        for index, edge in enumerate(EDGES):
            add("capacitance", f"capacitance {pin} {edge}", pair[index], candidate.capacitance[pin][index])

    return Comparison(reference.cell.name, reference.corner.name, len(found), _largest(found), _worst(found))


def _fold(largest, kind, relative, absolute, nearest):
    if kind not in largest:
        largest[kind] = Largest(relative, absolute, nearest)
        return
    if relative.relative > largest[kind].relative.relative:
        largest[kind].relative = relative
    if absolute.absolute > largest[kind].absolute.absolute:
        largest[kind].absolute = absolute
    if nearest.excess > largest[kind].nearest.excess:
        largest[kind].nearest = nearest


def _largest(deviations):
    largest = {}
    for item in deviations:
        _fold(largest, item.kind, item, item, item)
    return {kind: largest[kind] for kind in KINDS if kind in largest}


def _worst(deviations):
    return sorted((item for item in deviations if not item.passed), key=lambda item: item.excess, reverse=True)


# MERGE
def _named(item, prefix):
    return replace(item, where=f"{prefix}: {item.where}")


def merge(comparisons):
    comparisons = list(comparisons)
    if not comparisons:
        raise CharacterisationError("no comparison to merge")
    cells = list(dict.fromkeys(comparison.cell for comparison in comparisons))
    corners = list(dict.fromkeys(comparison.corner for comparison in comparisons))
    largest, misses = {}, []
    for comparison in comparisons:
        # Name the cell too where the cells differ
        prefix = comparison.corner if len(cells) == 1 else f"{comparison.cell} at {comparison.corner}"
        for kind, item in comparison.largest.items():
            _fold(largest, kind, _named(item.relative, prefix), _named(item.absolute, prefix),
                  _named(item.nearest, prefix))
        misses += [_named(item, prefix) for item in comparison.misses]
    return Comparison(", ".join(cells), ", ".join(corners), sum(comparison.count for comparison in comparisons),
                      {kind: largest[kind] for kind in KINDS if kind in largest}, _worst(misses))


# REPORT
def _figure(value):
    return f"{value:.3g}"


def summary_lines(comparison):
    lines = []
    for kind in KINDS:
        if kind not in comparison.largest:
            lines.append(f"{kind}: none compared")
            continue
        largest = comparison.largest[kind]
        line = f"{kind}: largest {_figure(largest.relative.relative * 100)} % ({largest.relative.where})"
        if kind not in ("leakage", "capacitance"):
            line += f", largest {_figure(largest.absolute.absolute)} {UNITS[kind][1]} ({largest.absolute.where})"
        lines.append(line)
    lines.append(f"misses: {len(comparison.misses)}")
    for miss in comparison.misses:
        scale, unit = UNITS[miss.kind]
        lines.append(f"  {_label(miss.kind, miss.where)}: {miss.candidate * scale:.6g} against "
                     f"{miss.reference * scale:.6g} {unit}, {_figure(miss.relative * 100)} %, "
                     f"{_figure(miss.absolute)} {unit}, {miss.excess:.3g} times its bound")
    return lines
