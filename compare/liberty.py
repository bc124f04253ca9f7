import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from char.errors import CharacterisationError
from char.views import interpolate


class LibertyError(CharacterisationError):
    pass


# TOKENS
_TOKEN = re.compile(r'"([^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*)"'
                    r'|([{}():;,])'
                    r'|((?:[^\s{}():;,"\\/]|/(?!\*))+)'
                    r'|\s+|\\\r?\n|/\*.*?\*/'
                    r'|(.)', re.S)
_CONTINUATION = re.compile(r'\\\r?\n')
_VALUES = ('"', "word")


class _Source:
    def __init__(self, path, text):
        self.path, self.text = path, text
        self._starts = None

    def line(self, position):
        if self._starts is None:
            self._starts = [match.end() for match in re.finditer("\n", self.text)]
        return bisect.bisect_right(self._starts, position) + 1

    def error(self, position, message):
        return LibertyError(f"{self.path}:{self.line(position)}: {message}")


def _tokens(source):
    tokens = []
    for match in _TOKEN.finditer(source.text):
        kind = match.lastindex
        if kind is None:
            continue
        if kind == 1:
            tokens.append(('"', _CONTINUATION.sub("", match.group(1)), match.start()))
        elif kind == 2:
            tokens.append((match.group(2), None, match.start()))
        elif kind == 3:
            tokens.append(("word", match.group(3), match.start()))
        else:
            start = match.start()
            character = match.group(4)
            if character == '"':
                raise source.error(start, "a string is not closed on its line")
            if source.text.startswith("/*", start):
                raise source.error(start, "a comment is not closed")
            if character == "\\":
                raise source.error(start, "a backslash is not at the end of its line")
            raise source.error(start, f"unexpected character {character!r}")
    tokens.append(("end", None, len(source.text)))
    return tokens


def _shown(token):
    kind, text, _ = token
    if kind == "end":
        return "the end of the file"
    if kind == "word":
        return f"'{text}'"
    if kind == '"':
        return f'"{text[:40]}"' + ("..." if len(text) > 40 else "")
    return f"'{kind}'"


# GROUPS
class _Group:
    __slots__ = ("kind", "args", "position", "attributes", "groups")

    def __init__(self, kind, args, position):
        self.kind, self.args, self.position = kind, args, position
        self.attributes = {}    # name: [(value, position)]; a complex attribute's value is a list
        self.groups = []

    def named(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _parse(source):
    tokens = _tokens(source)
    root = _Group("", [], 0)
    stack = [root]
    i = 0
    while tokens[i][0] != "end":
        kind, name, position = tokens[i]
        if kind == "}":
            if len(stack) == 1:
                raise source.error(position, "a '}' closes no group")
            stack.pop()
            i += 1
            continue
        if kind != "word":
            raise source.error(position, f"expected a name, found {_shown(tokens[i])}")
        group, after = stack[-1], tokens[i + 1]
        if after[0] == ":":
            value = tokens[i + 2]
            if value[0] not in _VALUES:
                raise source.error(value[2], f"expected a value after '{name} :', found {_shown(value)}")
            if tokens[i + 3][0] != ";":
                raise source.error(tokens[i + 3][2],
                                   f"expected ';' after '{name} : {value[1]}', found {_shown(tokens[i + 3])}")
            group.attributes.setdefault(name, []).append((value[1], position))
            i += 4
        elif after[0] == "(":
            args, i = [], i + 2
            if tokens[i][0] != ")":
                while True:
                    if tokens[i][0] not in _VALUES:
                        raise source.error(tokens[i][2], f"expected a value in '{name} (...)', "
                                                         f"found {_shown(tokens[i])}")
                    args.append(tokens[i][1])
                    if tokens[i + 1][0] == ")":
                        i += 1
                        break
                    if tokens[i + 1][0] != ",":
                        raise source.error(tokens[i + 1][2], f"expected ',' or ')' in '{name} (...)', "
                                                             f"found {_shown(tokens[i + 1])}")
                    i += 2
            follow = tokens[i + 1]
            if follow[0] == ";":
                group.attributes.setdefault(name, []).append((args, position))
            elif follow[0] == "{":
                child = _Group(name, args, position)
                group.groups.append(child)
                stack.append(child)
            else:
                raise source.error(follow[2], f"expected ';' or '{{' after '{name} (...)', found {_shown(follow)}")
            i += 2
        else:
            raise source.error(after[2], f"expected ':' or '(' after '{name}', found {_shown(after)}")
    if len(stack) > 1:
        raise source.error(stack[-1].position, f"{stack[-1].kind} ({', '.join(stack[-1].args)}) is not closed; "
                                               "a '}' is missing before the end of the file")
    if root.attributes:
        name, [(_, position), *_] = next(iter(root.attributes.items()))
        raise source.error(position, f"'{name}' is outside the library group")
    if not root.groups:
        raise LibertyError(f"{source.path}: no library group")
    if root.groups[0].kind != "library":
        raise source.error(root.groups[0].position, f"{root.groups[0].kind} outside a library group")
    if len(root.groups) > 1:
        raise source.error(root.groups[1].position, f"{root.groups[1].kind} after the library group")
    return root.groups[0]


# ATTRIBUTES
def _attribute(source, group, name, where, complex=False, optional=False):
    entries = group.attributes.get(name)
    if not entries:
        if optional:
            return None, None
        raise source.error(group.position, f"{where}: no {name}")
    if len(entries) > 1:
        raise source.error(entries[1][1], f"{where}: a second {name}")
    value, position = entries[0]
    if isinstance(value, list) != complex:
        form = f"{name} (...) ;" if complex else f"{name} : value ;"
        raise source.error(position, f"{where}: {name} is not written as '{form}'")
    return value, position


def _number(source, text, position, what):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise source.error(position, f"{what} is '{text}', not a number")
    return number


def _numbers(source, args, position, what):
    items = [item.strip() for arg in args for item in arg.split(",")]
    return [_number(source, item, position, f"{what} item {k}") for k, item in enumerate(items, 1)]


def _when(when):
    return f"when {when}" if when is not None else "without when"


# UNITS
_TIME = {"ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
_CAPACITANCE = {"ff": 1e-3, "pf": 1.0}
_POWER = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}


@dataclass
class Units:
    time_ps: float          # one time_unit in ps
    capacitance_pf: float   # one capacitive_load_unit in pF
    leakage_pw: float       # one leakage_power_unit in pW


def _scale(source, number, unit, position, name, scales):
    factor = scales.get(unit.strip().lower())
    if factor is None:
        raise source.error(position, f"{name} '{number}{unit}' is not in {', '.join(scales)}")
    return _number(source, number, position, name) * factor


def _units(source, library):
    scales = []
    for name, table in (("time_unit", _TIME), ("leakage_power_unit", _POWER)):
        text, position = _attribute(source, library, name, "library")
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
        if not match:
            raise source.error(position, f"{name} '{text}' is not a number and a unit")
        scales.append(_scale(source, *match.groups(), position, name, table))
    args, position = _attribute(source, library, "capacitive_load_unit", "library", complex=True)
    if len(args) != 2:
        raise source.error(position, f"capacitive_load_unit has {len(args)} arguments, not a number and a unit")
    capacitance = _scale(source, *args, position, "capacitive_load_unit", _CAPACITANCE)
    return Units(scales[0], capacitance, scales[1])


# TABLES
_TRANSITIONS = ("input_net_transition", "input_transition_time")
_LOAD = "total_output_net_capacitance"


@dataclass
class Table:
    where: str          # file, line, cell, group and kind of the table
    transitions: list   # index_1
    loads: list         # index_2; empty for a table of one index
    values: list        # rows by transition; one flat list for a table of one index


def value(table, transition, load):
    """Bilinear in the table; a point outside it is an error."""
    if not table.loads:
        raise LibertyError(f"{table.where}: a table of one index has no load")
    for what, index, point in (("transition", table.transitions, transition), ("load", table.loads, load)):
        if len(index) < 2:
            raise LibertyError(f"{table.where}: one {what} point; nothing to interpolate between")
        if not index[0] <= point <= index[-1]:
            raise LibertyError(f"{table.where}: the point (transition {transition!r}, load {load!r}) is outside "
                               f"the table, whose {what} runs from {index[0]:g} to {index[-1]:g}")
    return interpolate(table.transitions, table.loads, table.values, transition, load)


# CELLS
@dataclass
class Timing:
    related_pin: str
    when: str           # as written; None where the group has no when
    timing_sense: str   # with related_pin and when, what tells the group apart
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table


@dataclass
class Power:
    pin: str            # the pin whose group holds it
    related_pin: str    # the pin itself for an input pin's hidden power
    when: str
    rise_power: Table
    fall_power: Table


class _Entries(dict):
    # A missing key raises LibertyError, naming the file, rather than KeyError
    def __init__(self, where, what):
        super().__init__()
        self.where, self.what = where, what

    def __missing__(self, key):
        known = ", ".join(f"'{name}'" for name in self) or "none"
        raise LibertyError(f"{self.where}: no {self.what} '{key}'; there are {known}")


@dataclass
class Cell:
    where: str          # file and cell, for messages
    name: str
    area: float
    cell_leakage_power: float
    leakage_power: dict     # when as written: value
    capacitance: dict       # input pin: value
    output: str
    arcs: list              # Timing of the output pin
    powers: list            # Power of the output pin
    hidden: list            # Power of the input pins, tables of one index

    def arc(self, related_pin, when=None, timing_sense=None):
        found = [arc for arc in self.arcs if arc.related_pin == related_pin and arc.when == when
                 and timing_sense in (None, arc.timing_sense)]
        if len(found) > 1:
            senses = " and ".join(arc.timing_sense for arc in found)
            raise LibertyError(f"{self.where}: timing from {related_pin} {_when(when)} is split by timing_sense "
                               f"into {senses}; give the timing_sense")
        if found:
            return found[0]
        sense = f" {timing_sense}" if timing_sense is not None else ""
        # Name a timing_sense only where it tells two groups of one pin and when apart
        keys = [(arc.related_pin, arc.when) for arc in self.arcs]
        known = "; ".join(f"{arc.related_pin} {_when(arc.when)}"
                          + (f" {arc.timing_sense}" if keys.count((arc.related_pin, arc.when)) > 1 else "")
                          for arc in self.arcs) or "none"
        raise LibertyError(f"{self.where}: no timing from {related_pin} {_when(when)}{sense}; there are {known}")

    def power(self, related_pin, when=None):
        for power in self.powers:
            if power.related_pin == related_pin and power.when == when:
                return power
        known = "; ".join(f"{power.related_pin} {_when(power.when)}" for power in self.powers) or "none"
        raise LibertyError(f"{self.where}: no internal_power from {related_pin} {_when(when)}; there are {known}")


class Library:
    def __init__(self, source, group):
        self.path = source.path
        self.name = group.args[0] if group.args else ""
        self.units = _units(source, group)
        self._source, self._templates, self._cells = source, {}, {}
        for child in group.groups:
            if child.kind in ("lu_table_template", "power_lut_template"):
                for name in child.args:
                    self._templates[name] = child
            elif child.kind == "cell":
                for name in child.args:
                    self._cells.setdefault(name, []).append(child)

    @property
    def cells(self):
        return list(self._cells)

    def cell(self, name):
        groups = self._cells.get(name)
        if not groups:
            raise LibertyError(f"{self.path}: no cell {name}")
        if len(groups) > 1:
            raise self._source.error(groups[1].position, f"a second cell {name}")
        return self._cell(groups[0], name)

    # READING
    def _cell(self, group, name):
        source, where = self._source, f"cell {name}"
        area = self._number(group, "area", where)
        total = self._number(group, "cell_leakage_power", where)
        leakage = _Entries(f"{self.path}: {where}", "leakage_power when")
        for power in group.named("leakage_power"):
            when, _ = _attribute(source, power, "when", f"{where}, leakage_power", optional=True)
            if when in leakage:
                raise source.error(power.position, f"{where}: a second leakage_power {_when(when)}")
            leakage[when] = self._number(power, "value", f"{where}, leakage_power {_when(when)}")
        inputs, outputs = [], []
        for pin in group.named("pin"):
            for pin_name in pin.args:
                direction, _ = _attribute(source, pin, "direction", f"{where}, pin {pin_name}")
                if direction == "input":
                    inputs.append((pin_name, pin))
                elif direction == "output":
                    outputs.append((pin_name, pin))
        if len(outputs) != 1:
            raise source.error(group.position, f"{where}: {len(outputs)} output pins; we read cells of one")
        capacitance = _Entries(f"{self.path}: {where}", "input pin")
        hidden = []
        for pin_name, pin in inputs:
            capacitance[pin_name] = self._number(pin, "capacitance", f"{where}, pin {pin_name}")
            hidden += self._powers(pin, pin_name, f"{where}, pin {pin_name}", hidden=True)
        output, pin = outputs[0]
        arcs, seen = [], {}
        for timing in pin.named("timing"):
            label = f"{where}, pin {output}, timing"
            related, _ = _attribute(source, timing, "related_pin", label)
            when, _ = _attribute(source, timing, "when", label, optional=True)
            label = f"{label} from {related} {_when(when)}"
            sense, _ = _attribute(source, timing, "timing_sense", label)
            # A library may tell a pin's arcs apart by timing_sense alone, as the kit's hd xor2_1 does
            self._once(seen, (related, when, sense), timing, label, f", and the same timing_sense {sense}")
            arcs.append(Timing(related, when, sense, *(self._table(timing, kind, label) for kind in
                                                       ("cell_rise", "cell_fall", "rise_transition",
                                                        "fall_transition"))))
        powers = self._powers(pin, output, f"{where}, pin {output}", hidden=False)
        return Cell(f"{self.path}: {where}", name, area, total, leakage, capacitance, output, arcs, powers, hidden)

    def _powers(self, pin, pin_name, where, hidden):
        powers, seen = [], {}
        for power in pin.named("internal_power"):
            label = f"{where}, internal_power"
            related, _ = _attribute(self._source, power, "related_pin", label, optional=hidden)
            when, _ = _attribute(self._source, power, "when", label, optional=True)
            label = f"{label} from {related} {_when(when)}" if related is not None else f"{label} {_when(when)}"
            # Hidden power has no related_pin; we give the input pin it sits on
            related = related if related is not None else pin_name
            self._once(seen, (related, when), power, label)
            powers.append(Power(pin_name, related, when, self._table(power, "rise_power", label),
                                self._table(power, "fall_power", label)))
        return powers

    def _once(self, seen, key, group, label, more=""):
        if key in seen:
            raise self._source.error(group.position, f"{label}: ambiguous, the same related_pin and when as the "
                                                     f"group at line {self._source.line(seen[key])}{more}")
        seen[key] = group.position

    def _number(self, group, name, where):
        text, position = _attribute(self._source, group, name, where)
        return _number(self._source, text, position, f"{where}: {name}")

    def _table(self, group, kind, where):
        source, label = self._source, f"{where}, {kind}"
        found = group.named(kind)
        if not found:
            raise source.error(group.position, f"{where}: no {kind} table")
        if len(found) > 1:
            raise source.error(found[1].position, f"{where}: a second {kind} table")
        table = found[0]
        index_1, position = _attribute(source, table, "index_1", label, complex=True)
        transitions = self._index(index_1, position, "index_1", label)
        index_2, position = _attribute(source, table, "index_2", label, complex=True, optional=True)
        loads = self._index(index_2, position, "index_2", label) if index_2 is not None else []
        self._template(table, label, bool(loads))
        rows, position = _attribute(source, table, "values", label, complex=True)
        if not loads:
            values = _numbers(source, rows, position, f"{label}: values")
            if len(values) != len(transitions):
                raise source.error(position, f"{label}: values has {len(values)} numbers; "
                                             f"index_1 has {len(transitions)}")
        else:
            if len(rows) != len(transitions):
                raise source.error(position, f"{label}: values has {len(rows)} rows; "
                                             f"index_1 has {len(transitions)} points")
            values = [_numbers(source, [row], position, f"{label}: values row {k}") for k, row in enumerate(rows, 1)]
            for k, row in enumerate(values, 1):
                if len(row) != len(loads):
                    raise source.error(position, f"{label}: values row {k} has {len(row)} numbers; "
                                                 f"index_2 has {len(loads)} points")
        return Table(f"{self.path}:{source.line(table.position)}: {label}", transitions, loads, values)

    def _index(self, args, position, name, label):
        index = _numbers(self._source, args, position, f"{label}: {name}")
        if not index:
            raise self._source.error(position, f"{label}: {name} is empty")
        for k in range(1, len(index)):
            if index[k] <= index[k - 1]:
                raise self._source.error(position, f"{label}: {name} does not increase at point {k + 1}, "
                                                   f"{index[k - 1]:g} then {index[k]:g}")
        return index

    def _template(self, table, label, two):
        # Check the template's variables: a library may put the load first, and we read index_1 as transitions
        source = self._source
        if not table.args:
            raise source.error(table.position, f"{label}: no template named")
        name = table.args[0]
        template = self._templates.get(name)
        if template is None:
            raise source.error(table.position, f"{label}: template '{name}' is not in the library")
        where = f"{label}: template {name}"
        first, position = _attribute(source, template, "variable_1", where)
        if first not in _TRANSITIONS:
            raise source.error(position, f"{where} has variable_1 {first}, not an input transition")
        second, position = _attribute(source, template, "variable_2", where, optional=not two)
        if two and second != _LOAD:
            raise source.error(position, f"{where} has variable_2 {second}, not {_LOAD}")
        if not two and second is not None:
            raise source.error(table.position, f"{label}: no index_2, though template {name} has variable_2 {second}")


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error.strerror}") from None
    source = _Source(path, text)
    return Library(source, _parse(source))
