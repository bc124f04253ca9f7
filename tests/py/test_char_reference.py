import math

import pytest

from char_support import cell_of_function, corner
from char.characterise import Arc, Corner, Result
from char.errors import CharacterisationError
from char.reference import Bounds, bounds_of, compare, merge, summary_lines

TRANSITIONS = [0.01, 0.1]
LOADS = [0.001, 0.01]
BOUNDS = Bounds(0.5, 0.5, 1.0, 0.05, 0.1, 0.1)
SS = Corner("ss_100C_1v60", "ss", 1.6, 100.0)
# A boundary this close to the bound shows a unit read wrong (ps for ns, fJ for pJ, % for fraction)
MARGIN = 3e-6


def table(base, step):
    return [[base + step * (10 * i + j) for j in range(len(LOADS))] for i in range(len(TRANSITIONS))]


def arc_of(pin, sense, offset):
    return Arc(pin, sense, [{}],
               {"rise": table(0.1 + offset, 0.001), "fall": table(0.2 + offset, 0.001)},
               {"rise": table(0.05 + offset, 0.002), "fall": table(0.08 + offset, 0.002)},
               {"rise": table(0.004 + offset / 10, 0.0001), "fall": table(0.006 + offset / 10, 0.0001)})


def result_of(at=None, name="jv_test_1"):
    return Result(cell_of_function("A & B", name=name), at or corner(), list(LOADS),
                  [arc_of("A", "positive", 0.0), arc_of("B", "positive", 0.03)],
                  {"A": {"rise": [0.002, 0.003], "fall": [0.0025, 0.0035]}},
                  {"A": (0.0021, 0.0020), "B": (0.0040, 0.0039)},
                  [({"A": 0, "B": 0}, 0.825), ({"A": 1, "B": 1}, 0.780)],
                  0, list(TRANSITIONS))


# The first and the last entry of each kind in the order compare reads them
ENDS = {"delay": ("A positive rise [0][0]", "B positive fall [1][1]"),
        "transition": ("A positive rise [0][0]", "B positive fall [1][1]"),
        "energy": ("A positive rise [0][0]", "A hidden fall [1]"),
        "leakage": ("leakage A=0 B=0", "leakage A=1 B=1"),
        "capacitance": ("capacitance A rise", "capacitance B fall")}


def put(result, kind, end, value):
    first = end == "first"
    if kind in ("delay", "transition") or (kind == "energy" and first):
        arc, edge, i, j = (result.arcs[0], "rise", 0, 0) if first else (result.arcs[1], "fall", 1, 1)
        getattr(arc, kind)[edge][i][j] = value
    elif kind == "energy":
        result.hidden["A"]["fall"][1] = value
    elif kind == "leakage":
        index = 0 if first else 1
        result.leakage[index] = (result.leakage[index][0], value)
    else:
        pin, index = ("A", 0) if first else ("B", 1)
        pair = list(result.capacitance[pin])
        pair[index] = value
        result.capacitance[pin] = tuple(pair)


def pair_of(kind, end, reference_value, candidate_value):
    reference, candidate = result_of(), result_of()
    put(reference, kind, end, reference_value)
    put(candidate, kind, end, candidate_value)
    return reference, candidate


def fails(reference, candidate, *words, entries=None):
    with pytest.raises(CharacterisationError) as caught:
        compare(reference, candidate, BOUNDS, entries)
    message = str(caught.value)
    for word in words:
        assert word in message, f"'{word}' not in: {message}"
    return message


# BOUNDARIES
# Reference and difference of each case; delay and transition bounds meet at 0.1 ns, energy at 5 fJ
CASES = {
    "delay": {"past": (0.1, 0.0005 * (1 + MARGIN)), "relative inside": (1.0, 0.005 * (1 - MARGIN)),
              "absolute inside": (0.01, 0.0005 * (1 - MARGIN))},
    "energy": {"past": (0.005, 0.00005 * (1 + MARGIN)), "relative inside": (1.0, 0.01 * (1 - MARGIN)),
               "absolute inside": (0.001, 0.00005 * (1 - MARGIN))},
    "leakage": {"past": (0.78, 0.00078 * (1 + MARGIN)), "relative inside": (0.78, 0.00078 * (1 - MARGIN))},
    "capacitance": {"past": (0.0021, 0.0000021 * (1 + MARGIN)),
                    "relative inside": (0.0021, 0.0000021 * (1 - MARGIN))},
}
CASES["transition"] = CASES["delay"]
BOUNDARY = [(kind, case) for kind in ENDS for case in CASES[kind]]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("kind, case", BOUNDARY)
def test_entry_at_its_bound(kind, case, end, sign):
    value, difference = CASES[kind][case]
    comparison = compare(*pair_of(kind, end, value, value + sign * difference), BOUNDS)
    where = ENDS[kind][0 if end == "first" else 1]
    largest = comparison.largest[kind].relative
    assert largest.where == where
    assert largest.relative == pytest.approx(difference / value, rel=1e-9)
    scale = 1.0 if kind == "leakage" else 1000.0
    assert largest.absolute == pytest.approx(difference * scale, rel=1e-9)
    if case == "past":
        assert [miss.where for miss in comparison.misses] == [where]
        assert not comparison.misses[0].passed
        assert comparison.misses[0].excess == pytest.approx(1 + MARGIN, rel=1e-9)
    else:
        assert comparison.misses == [] and largest.passed


def test_leakage_has_no_absolute_bound():
    comparison = compare(*pair_of("leakage", "last", 0.001, 0.0011), BOUNDS)
    assert [miss.where for miss in comparison.misses] == ["leakage A=1 B=1"]
    assert comparison.misses[0].absolute == pytest.approx(0.0001)


# ZERO REFERENCE
@pytest.mark.parametrize("kind, candidate, passed", [
    ("delay", 0.0, True), ("delay", 0.0004, True), ("delay", 0.0006, False),
    ("energy", 0.00004, True), ("energy", -0.00006, False),
    ("leakage", 0.0, True), ("leakage", 1e-6, False), ("capacitance", 1e-9, False)])
def test_zero_reference(kind, candidate, passed):
    comparison = compare(*pair_of(kind, "first", 0.0, candidate), BOUNDS)
    largest = comparison.largest[kind].relative
    assert largest.relative == (0.0 if candidate == 0 else math.inf)
    assert largest.passed is passed
    assert [miss.where for miss in comparison.misses] == ([] if passed else [ENDS[kind][0]])
    assert summary_lines(comparison)


# LARGEST
@pytest.mark.parametrize("larger", ["first", "last"])
@pytest.mark.parametrize("kind", list(ENDS))
def test_largest_is_found_in_either_order(kind, larger):
    reference, candidate = result_of(), result_of()
    for end in ("first", "last"):
        put(reference, kind, end, 0.2)
        put(candidate, kind, end, 0.2 * (1.0003 if end == larger else 1.0002))
    largest = compare(reference, candidate, BOUNDS).largest[kind]
    where = ENDS[kind][0 if larger == "first" else 1]
    assert largest.relative.where == where and largest.absolute.where == where
    assert largest.relative.relative == pytest.approx(0.0003)


@pytest.mark.parametrize("small", ["first", "last"])
@pytest.mark.parametrize("kind", list(ENDS))
def test_largest_absolute_at_another_entry(kind, small):
    # The small entry deviates by 1 % of 0.01, the large one by 0.2 % of 1.0
    reference, candidate = result_of(), result_of()
    for end in ("first", "last"):
        value = 0.01 if end == small else 1.0
        put(reference, kind, end, value)
        put(candidate, kind, end, value * (1.01 if end == small else 1.002))
    largest = compare(reference, candidate, BOUNDS).largest[kind]
    ends = dict(zip(("first", "last"), ENDS[kind]))
    large = "last" if small == "first" else "first"
    assert largest.relative.where == ends[small]
    assert largest.absolute.where == ends[large]
    scale = 1.0 if kind == "leakage" else 1000.0
    assert largest.absolute.absolute == pytest.approx(0.002 * scale)


def test_misses_worst_first():
    reference, candidate = result_of(), result_of()
    # Twice, four times and three times the bound, read in that order
    for arc, kind, value, difference in ((0, "delay", 0.1, 0.001), (1, "delay", 1.0, 0.02),
                                         (1, "energy", 0.001, 0.00015)):
        getattr(reference.arcs[arc], kind)["rise"][0][1] = value
        getattr(candidate.arcs[arc], kind)["rise"][0][1] = value + difference
    misses = compare(reference, candidate, BOUNDS).misses
    assert [(miss.kind, miss.where) for miss in misses] == [
        ("delay", "B positive rise [0][1]"), ("energy", "B positive rise [0][1]"),
        ("delay", "A positive rise [0][1]")]
    assert [miss.excess for miss in misses] == pytest.approx([4.0, 3.0, 2.0])


def test_equal_results_pass_and_count_every_entry():
    comparison = compare(result_of(), result_of(), BOUNDS)
    # 2 arcs x 3 tables x 2 edges x 4 points, 1 hidden pin x 2 edges x 2 transitions, 2 states, 2 pins x 2 edges
    assert comparison.count == 48 + 4 + 2 + 4
    assert comparison.misses == []
    assert sorted(comparison.largest) == sorted(ENDS)
    assert all(largest.relative.relative == 0 for largest in comparison.largest.values())


# SWAPPED EDGES
def swap_arc_table(result, kind):
    table_ = getattr(result.arcs[0], kind)
    table_["rise"], table_["fall"] = table_["fall"], table_["rise"]


def swap_hidden(result):
    result.hidden["A"] = {"rise": result.hidden["A"]["fall"], "fall": result.hidden["A"]["rise"]}


def swap_capacitance(result):
    result.capacitance["B"] = result.capacitance["B"][::-1]


@pytest.mark.parametrize("swap, kind", [
    (lambda result: swap_arc_table(result, "delay"), "delay"),
    (lambda result: swap_arc_table(result, "transition"), "transition"),
    (lambda result: swap_arc_table(result, "energy"), "energy"),
    (swap_hidden, "energy"), (swap_capacitance, "capacitance")],
    ids=["delay", "transition", "energy", "hidden", "capacitance"])
def test_swapped_rise_and_fall_is_caught(swap, kind):
    candidate = result_of()
    swap(candidate)
    misses = compare(result_of(), candidate, BOUNDS).misses
    assert misses and {miss.kind for miss in misses} == {kind}


# ENTRIES
SLICE = [(0, 0), (0, 1)]


def sliced(result, entries=SLICE):
    for arc in result.arcs:
        for kind in ("delay", "transition", "energy"):
            for edge in ("rise", "fall"):
                for i, row in enumerate(getattr(arc, kind)[edge]):
                    for j in range(len(row)):
                        if (i, j) not in entries:
                            row[j] = None
    rows = {i for i, _ in entries}
    for values in result.hidden.values():
        for edge in ("rise", "fall"):
            values[edge] = [value if i in rows else None for i, value in enumerate(values[edge])]
    return result


def test_only_listed_entries_are_compared():
    candidate = result_of()
    candidate.arcs[0].delay["rise"][1][0] *= 1.5
    candidate.hidden["A"]["fall"][1] *= 1.5
    comparison = compare(result_of(), candidate, BOUNDS, SLICE)
    assert comparison.misses == []
    assert comparison.count == 24 + 2 + 2 + 4
    candidate.arcs[0].delay["rise"][0][1] *= 1.5
    comparison = compare(result_of(), candidate, BOUNDS, SLICE)
    assert [miss.where for miss in comparison.misses] == ["A positive rise [0][1]"]


@pytest.mark.parametrize("side", ["reference", "candidate", "both"])
def test_none_outside_the_listed_entries_is_accepted(side):
    reference = sliced(result_of()) if side != "candidate" else result_of()
    candidate = sliced(result_of()) if side != "reference" else result_of()
    comparison = compare(reference, candidate, BOUNDS, SLICE)
    assert comparison.misses == [] and comparison.count == 24 + 2 + 2 + 4


def test_none_in_a_listed_entry_fails():
    candidate = sliced(result_of())
    candidate.arcs[1].transition["fall"][0][1] = None
    fails(result_of(), candidate, "jv_test_1 at tt_025C_1v80", "candidate transition B positive fall [0][1] is None",
          entries=SLICE)


def test_none_in_a_full_comparison_fails():
    fails(result_of(), sliced(result_of()), "candidate delay A positive rise [1][0] is None")


def test_none_in_a_listed_hidden_row_fails():
    candidate = sliced(result_of(), [(0, 0), (1, 1)])
    candidate.hidden["A"]["rise"][1] = None
    fails(result_of(), candidate, "candidate energy A hidden rise [1] is None", entries=[(0, 0), (1, 1)])


@pytest.mark.parametrize("entries", [[], [(2, 0)], [(0, -1)], [(0,)], [(0.0, 1)], [(True, 1)]])
def test_entries_off_the_grid_fail(entries):
    fails(result_of(), result_of(), "jv_test_1 at tt_025C_1v80", "entr", entries=entries)


# GARBLED INPUT
def drop_arc(result):
    result.arcs.pop()


def add_arc(result):
    result.arcs.append(arc_of("B", "negative", 0.05))


def set_value(kind, value):
    def change(result):
        put(result, kind, "last", value)
    return change


GARBLED = {
    "missing arc": ("candidate", drop_arc, ["arc B positive", "not in the candidate"]),
    "extra arc": ("candidate", add_arc, ["arc B negative", "not in the reference"]),
    "missing capacitance pin": ("candidate", lambda result: result.capacitance.pop("B"),
                                ["capacitance of pin B", "not in the candidate"]),
    "extra capacitance pin": ("reference", lambda result: result.capacitance.pop("B"),
                              ["capacitance of pin B", "not in the reference"]),
    "missing hidden pin": ("candidate", lambda result: result.hidden.pop("A"),
                           ["hidden energy of pin A", "not in the candidate"]),
    "missing leakage state": ("candidate", lambda result: result.leakage.pop(),
                              ["leakage state A=1 B=1", "not in the candidate"]),
    "extra row": ("candidate", lambda result: result.arcs[0].delay["rise"].append([0.1, 0.1]),
                  ["candidate delay of arc A positive rise", "2 x 2"]),
    "short row": ("reference", lambda result: result.arcs[1].energy["fall"][0].pop(),
                  ["reference energy of arc B positive fall", "2 x 2"]),
    "short hidden": ("candidate", lambda result: result.hidden["A"]["rise"].pop(),
                     ["candidate hidden energy of pin A rise", "1 values"]),
    "one-edge capacitance": ("candidate", lambda result: result.capacitance.update(A=(0.0021,)),
                             ["candidate capacitance of pin A"]),
    "transition grid": ("candidate", lambda result: setattr(result, "transitions", [0.01, 0.2]),
                        ["grids differ", "transitions"]),
    "load grid": ("candidate", lambda result: setattr(result, "loads", [0.001, 0.02]),
                  ["grids differ", "loads"]),
    "NaN delay": ("candidate", set_value("delay", math.nan), ["candidate delay B positive fall [1][1]",
                                                              "not a finite number: nan"]),
    "infinite transition": ("reference", set_value("transition", math.inf),
                            ["reference transition B positive fall [1][1]", "not a finite number"]),
    "string energy": ("candidate", set_value("energy", "0.0035"), ["candidate energy A hidden fall [1]",
                                                                   "not a finite number: '0.0035'"]),
    "string leakage": ("candidate", set_value("leakage", "0.78"), ["candidate leakage A=1 B=1 is not a finite number"]),
    "bool capacitance": ("candidate", set_value("capacitance", True),
                         ["candidate capacitance B fall is not a finite number"]),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_input_fails(name):
    side, change, words = GARBLED[name]
    reference, candidate = result_of(), result_of()
    change(reference if side == "reference" else candidate)
    fails(reference, candidate, "jv_test_1 at tt_025C_1v80", *words)


@pytest.mark.parametrize("other, part", [({"name": "jv_other_1"}, "cells"), ({"at": SS}, "corners")])
def test_cell_or_corner_mismatch_fails(other, part):
    fails(result_of(), result_of(**other), "jv_test_1 at tt_025C_1v80", f"the {part} differ",
          other.get("name", "jv_test_1"), other["at"].name if "at" in other else "tt_025C_1v80")


def test_nothing_to_compare_fails():
    reference, candidate = result_of(), result_of()
    reference.arcs, candidate.arcs = [], []
    fails(reference, candidate, "jv_test_1 at tt_025C_1v80", "no arc")


# BOUNDS OF A TABLE
GOOD_BOUNDS = {"delay_pct": 0.5, "delay_ps": 0.5, "energy_pct": 1, "energy_fj": 0.05,
               "leakage_pct": 0.1, "capacitance_pct": 0.1}


def test_bounds_of_a_good_table():
    bounds = bounds_of(GOOD_BOUNDS, "char/cells.toml: [reference]")
    assert bounds == BOUNDS
    assert isinstance(bounds.energy_pct, float)


@pytest.mark.parametrize("name", list(GOOD_BOUNDS))
def test_bounds_missing_key_fails(name):
    table_ = {key: value for key, value in GOOD_BOUNDS.items() if key != name}
    with pytest.raises(CharacterisationError, match=rf"^char/cells.toml: \[reference\]: no '{name}'$"):
        bounds_of(table_, "char/cells.toml: [reference]")


def test_bounds_extra_key_fails():
    with pytest.raises(CharacterisationError, match=r"^char/cells.toml: \[reference\]: 'slew_pct' is not a bound"):
        bounds_of({**GOOD_BOUNDS, "slew_pct": 0.5}, "char/cells.toml: [reference]")


@pytest.mark.parametrize("value", [True, "0.5", 0, 0.0, -0.5, math.inf, math.nan, None, [0.5]])
@pytest.mark.parametrize("name", ["delay_ps", "leakage_pct"])
def test_bounds_bad_value_fails(name, value):
    with pytest.raises(CharacterisationError) as caught:
        bounds_of({**GOOD_BOUNDS, name: value}, "char/cells.toml: [reference]")
    message = str(caught.value)
    assert message.startswith("char/cells.toml: [reference]: ") and f"'{name}'" in message, message


# MERGE
def corner_pair(at, value, difference):
    reference, candidate = result_of(at), result_of(at)
    put(reference, "delay", "last", value)
    put(candidate, "delay", "last", value + difference)
    return compare(reference, candidate, BOUNDS)


@pytest.mark.parametrize("order", [1, -1])
def test_merge_keeps_the_corner(order):
    # tt misses by 1.2 times its bound and ss by 2 times
    comparisons = [corner_pair(corner(), 0.1, 0.0006), corner_pair(SS, 0.1, 0.001)][::order]
    merged = merge(comparisons)
    assert merged.count == 2 * 58
    assert merged.largest["delay"].relative.where == "ss_100C_1v60: B positive fall [1][1]"
    assert merged.largest["delay"].absolute.where == "ss_100C_1v60: B positive fall [1][1]"
    assert [miss.where for miss in merged.misses] == ["ss_100C_1v60: B positive fall [1][1]",
                                                      "tt_025C_1v80: B positive fall [1][1]"]
    assert merged.largest["leakage"].relative.where.startswith(comparisons[0].corner + ": ")
    assert comparisons[0].misses[0].where == "B positive fall [1][1]"


def test_merge_of_nothing_fails():
    with pytest.raises(CharacterisationError, match="no comparison"):
        merge([])


# SUMMARY
def test_summary_of_a_clean_comparison():
    lines = summary_lines(merge([compare(result_of(), result_of(), BOUNDS),
                                 compare(result_of(SS), result_of(SS), BOUNDS)]))
    kinds = {line.split(":")[0]: line for line in lines}
    assert lines[-1] == "misses: 0" and len(lines) == 6
    assert " % (tt_025C_1v80: " in kinds["delay"] and " ps (" in kinds["delay"]
    assert " ps (" in kinds["transition"] and " fJ (" in kinds["energy"]
    assert " % (" in kinds["leakage"] and "nW" not in kinds["leakage"]
    assert " % (" in kinds["capacitance"] and "fF" not in kinds["capacitance"]


def test_summary_lists_each_miss_with_units():
    lines = summary_lines(corner_pair(SS, 0.1, 0.001))
    assert "misses: 1" in lines
    assert lines[-1] == ("  delay B positive fall [1][1]: 101 against 100 ps, 1 %, 1 ps, 2 times its bound")


@pytest.mark.parametrize("larger", ["first", "last"])
def test_nearest_its_bound_is_found_in_either_order(larger):
    # 0.4 ps takes 0.8 of the bound on the 0.1 ns delay and 0.33 on the 0.241 ns one; 0.1 ps at most 0.2
    reference, candidate = result_of(), result_of()
    first, last = (0.0004, 0.0001) if larger == "first" else (0.0001, 0.0004)
    put(candidate, "delay", "first", reference.arcs[0].delay["rise"][0][0] + first)
    put(candidate, "delay", "last", reference.arcs[1].delay["fall"][1][1] + last)
    nearest = compare(reference, candidate, BOUNDS).largest["delay"].nearest
    want = "A positive rise [0][0]" if larger == "first" else "B positive fall [1][1]"
    assert nearest.where == want, nearest
    merged = merge([compare(reference, candidate, BOUNDS)])
    assert merged.largest["delay"].nearest.where.endswith(want)
