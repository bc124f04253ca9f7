import pytest

from char_support import cell_of_function, corner, grid_of_lists
from char.characterise import Arc, Result, assemble, check_max_capacitance, transients
from char.errors import CharacterisationError

VDD = 1.8
TRANSITIONS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01]
FAST, SLOW = 1.0, 1.25


def point(run):
    i, j = (int(part) for part in run.key.rsplit(".", 2)[1:])
    return i, j


def base_delay(run):
    # Each table point gets its own figure so that a point read into the wrong cell shows
    i, j = point(run)
    return 0.1 + 0.01 * i + 0.001 * j


def records_of(cell, runs, scale=lambda run, edge: FAST, settled=None, charge=None, energy=None):
    """Made-up records; scale(run, edge) multiplies the delay and transition of edge 1 or 2."""
    records = {f"leak.{index}": [0.0] for index in range(2 ** len(cell.inputs))}
    for run in runs:
        first = cell.function({**run.side, run.pin: 1}) * VDD
        second = cell.function({**run.side, run.pin: 0}) * VDD
        settled1, settled2 = settled(run) if settled else (first, second)
        charge1, charge2 = charge(run) if charge else (-1e-15, 1e-15)
        energy1, energy2 = energy(run) if energy else (1e-3, 1e-3)
        tail = [-energy1 / VDD * 1e-12, -energy2 / VDD * 1e-12, charge1, charge2, settled1, settled2]
        if run.sense == "hidden":
            records[run.key] = tail
            continue
        delay = base_delay(run) * 1e-9
        records[run.key] = [delay * scale(run, 1), 0.5 * delay * scale(run, 1),
                            delay * scale(run, 2), 0.5 * delay * scale(run, 2)] + tail
    return records


@pytest.fixture
def xor3():
    cell = cell_of_function("A ^ B ^ C")
    grid = grid_of_lists(TRANSITIONS)
    return cell, grid, transients(cell, grid, LOADS)


def sides_by_arc(runs):
    sides = {}
    for run in runs:
        group = sides.setdefault((run.pin, run.sense), [])
        if run.side not in group:
            group.append(run.side)
    return sides


def arcs_by_pin_sense(result):
    return {(arc.pin, arc.sense): arc for arc in result.arcs}


# SIDE-STATE PICK
def test_three_input_xor_has_two_side_states_each_arc(xor3):
    cell, grid, runs = xor3
    result = assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs))
    arcs = arcs_by_pin_sense(result)
    assert sorted(arcs) == [(pin, sense) for pin in "ABC" for sense in ("negative", "positive")]
    assert all(len(arc.sides) == 2 for arc in result.arcs)
    assert arcs[("A", "positive")].sides == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]
    assert arcs[("A", "negative")].sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert result.hidden == {}


@pytest.mark.parametrize("slower", [0, 1])
def test_slower_side_state_is_kept(xor3, slower):
    cell, grid, runs = xor3
    sides = sides_by_arc(runs)

    def scale(run, edge):
        return SLOW if sides[(run.pin, run.sense)].index(run.side) == slower else FAST

    result = assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, scale))
    checked = 0
    for arc in result.arcs:
        for run in (run for run in runs if run.pin == arc.pin and run.sense == arc.sense):
            i, j = point(run)
            want = base_delay(run) * SLOW
            for edge in ("rise", "fall"):
                assert arc.delay[edge][i][j] == pytest.approx(want, rel=1e-12), (arc.pin, arc.sense, edge, i, j)
                assert arc.transition[edge][i][j] == pytest.approx(0.5 * want, rel=1e-12)
                checked += 1
    assert checked == 3 * 2 * 2 * len(TRANSITIONS) * len(LOADS) * 2


@pytest.mark.parametrize("slower_rise", [0, 1])
def test_slower_side_state_is_kept_for_each_edge(xor3, slower_rise):
    # One side state is slower on the rising output and the other on the falling output
    cell, grid, runs = xor3
    sides = sides_by_arc(runs)

    def scale(run, edge):
        rising = (edge == 1) == (run.sense == "positive")
        index = sides[(run.pin, run.sense)].index(run.side)
        return SLOW if (index == slower_rise) == rising else FAST

    result = assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, scale))
    for arc in result.arcs:
        for run in (run for run in runs if run.pin == arc.pin and run.sense == arc.sense):
            i, j = point(run)
            for edge in ("rise", "fall"):
                assert arc.delay[edge][i][j] == pytest.approx(base_delay(run) * SLOW, rel=1e-12)
                assert arc.transition[edge][i][j] == pytest.approx(0.5 * base_delay(run) * SLOW, rel=1e-12)


def test_positive_arc_takes_the_first_edge_as_rise(xor3):
    cell, grid, runs = xor3

    def scale(run, edge):
        return FAST if edge == 1 else SLOW

    arcs = arcs_by_pin_sense(assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, scale)))
    assert arcs[("B", "positive")].delay["rise"][0][0] == pytest.approx(0.1 * FAST)
    assert arcs[("B", "positive")].delay["fall"][0][0] == pytest.approx(0.1 * SLOW)
    assert arcs[("B", "negative")].delay["fall"][0][0] == pytest.approx(0.1 * FAST)
    assert arcs[("B", "negative")].delay["rise"][0][0] == pytest.approx(0.1 * SLOW)


@pytest.mark.parametrize("larger", [0, 1])
def test_pin_capacitance_takes_the_larger_charge(larger):
    cell = cell_of_function("A ^ B")
    grid = grid_of_lists(TRANSITIONS)
    runs = transients(cell, grid, LOADS)
    middle = (len(TRANSITIONS) // 2, len(LOADS) // 2)

    def charge(run):
        big = (run.sense == "positive") == (larger == 0)
        if point(run) != middle:
            return -9e-15, 9e-15
        return (-3.6e-15, 1.8e-15) if big else (-1.8e-15, 3.6e-15)

    result = assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, charge=charge))
    # 3.6 fC at 1.8 V is 2 fF
    assert result.capacitance["A"] == pytest.approx((0.002, 0.002))
    assert result.capacitance["B"] == pytest.approx((0.002, 0.002))


def hidden_energy(loads, larger):
    cell = cell_of_function("A & B & C")
    grid = grid_of_lists(TRANSITIONS, load_count=len(loads))
    runs = transients(cell, grid, loads)
    hidden_sides = {pin: group for (pin, sense), group in sides_by_arc(runs).items() if sense == "hidden"}
    assert sorted(hidden_sides) == ["A", "B", "C"]
    assert all(len(group) == 3 for group in hidden_sides.values())

    def energy(run):
        if run.sense != "hidden":
            return 1e-3, 1e-3
        big = hidden_sides[run.pin].index(run.side) == larger
        return (5e-3, 4e-3) if big else (2e-3, 1e-3)

    return assemble(cell, corner(VDD), grid, loads, runs, records_of(cell, runs, energy=energy))


@pytest.mark.parametrize("larger", [0, 1, 2])
def test_hidden_energy_takes_the_largest_side_state(larger):
    result = hidden_energy([0.001, 0.005, 0.01], larger)
    for pin in "ABC":
        assert result.hidden[pin]["rise"] == pytest.approx([5e-3] * len(TRANSITIONS))
        assert result.hidden[pin]["fall"] == pytest.approx([4e-3] * len(TRANSITIONS))


# SETTLING
@pytest.mark.parametrize("edge", [1, 2])
@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_output_not_settled_fails(xor3, edge, offset):
    cell, grid, runs = xor3
    target = runs[len(runs) // 2]

    def settled(run):
        first = cell.function({**run.side, run.pin: 1}) * VDD
        second = cell.function({**run.side, run.pin: 0}) * VDD
        if run is target:
            if edge == 1:
                first += offset * VDD
            else:
                second += offset * VDD
        return first, second

    with pytest.raises(CharacterisationError) as caught:
        assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, settled=settled))
    message = str(caught.value)
    where = "first" if edge == 1 else "second"
    assert target.key in message and f"{where} edge" in message and "not settled" in message, message


@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_output_within_the_settling_band_passes(xor3, offset):
    cell, grid, runs = xor3

    def settled(run):
        first = cell.function({**run.side, run.pin: 1}) * VDD
        second = cell.function({**run.side, run.pin: 0}) * VDD
        return first + offset * VDD, second - offset * VDD

    result = assemble(cell, corner(VDD), grid, LOADS, runs, records_of(cell, runs, settled=settled))
    assert len(result.arcs) == 6


def test_missing_record_fails(xor3):
    cell, grid, runs = xor3
    records = records_of(cell, runs)
    del records[runs[0].key]
    with pytest.raises(KeyError, match=runs[0].key.replace(".", r"\.")):
        assemble(cell, corner(VDD), grid, LOADS, runs, records)


# MAX CAPACITANCE
LIMIT_TRANSITIONS = [0.01, 0.5, 1.0, 1.5]


def result_of(arcs, transitions=LIMIT_TRANSITIONS):
    cell = cell_of_function("A ^ B")
    return Result(cell, corner(VDD), [0.001, 0.01, 0.06], arcs, {}, {}, [], 0, list(transitions))


def arc_of(rise, fall, pin="A", rows=len(LIMIT_TRANSITIONS)):
    """rise and fall give the last column of each row; other columns hold 0.01 ns."""
    def table(column):
        return [[0.01, 0.01, value] for value in column]
    rise = rise if isinstance(rise, list) else [rise] * rows
    fall = fall if isinstance(fall, list) else [fall] * rows
    return Arc(pin, "positive", [{}], {}, {"rise": table(rise), "fall": table(fall)}, {})


def test_transition_exactly_at_the_limit_passes():
    assert check_max_capacitance(result_of([arc_of(1.0, 0.5)]), 1.0) == 1.0


@pytest.mark.parametrize("rise, fall", [(1.0001, 0.5), (0.5, 1.0001)])
def test_transition_just_past_the_limit_fails(rise, fall):
    with pytest.raises(CharacterisationError) as caught:
        check_max_capacitance(result_of([arc_of(rise, fall)]), 1.0)
    message = str(caught.value)
    edge = "rise" if rise > fall else "fall"
    assert "1.0001 ns" in message and f"A {edge}" in message and "0.06 pF" in message, message
    assert "jv_test_1" in message and "tt_025C_1v80" in message, message


@pytest.mark.parametrize("rise, fall", [(0.9, 0.8), (0.8, 0.9)])
def test_worst_of_rise_and_fall(rise, fall):
    assert check_max_capacitance(result_of([arc_of(rise, fall)]), 1.0) == 0.9


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_of_two_arcs(worse):
    arcs = [arc_of(0.7, 0.6, "A"), arc_of(0.7, 0.6, "B")]
    arcs[worse] = arc_of(0.7, 1.05, arcs[worse].pin)
    with pytest.raises(CharacterisationError, match=f"{arcs[worse].pin} fall"):
        check_max_capacitance(result_of(arcs), 1.0)


@pytest.mark.parametrize("row, fails", [(0, True), (1, True), (2, True), (3, False)])
def test_rows_past_the_first_transition_at_the_limit_are_not_read(row, fails):
    # Rows 0 to 2 run up to the input transition of 1.0 ns, at the limit; row 3 (1.5 ns) is past it
    rise = [0.5] * len(LIMIT_TRANSITIONS)
    rise[row] = 5.0
    result = result_of([arc_of(rise, 0.5)])
    if fails:
        with pytest.raises(CharacterisationError, match=f"input transition {LIMIT_TRANSITIONS[row]} ns"):
            check_max_capacitance(result, 1.0)
    else:
        assert check_max_capacitance(result, 1.0) == 0.5


@pytest.mark.parametrize("row, fails", [(2, True), (3, False)])
def test_rows_past_the_first_transition_beyond_the_limit_are_not_read(row, fails):
    transitions = [0.01, 0.5, 1.2, 1.5]
    fall = [0.5] * len(transitions)
    fall[row] = 5.0
    result = result_of([arc_of(0.5, fall)], transitions)
    if fails:
        with pytest.raises(CharacterisationError, match="input transition 1.2 ns"):
            check_max_capacitance(result, 1.0)
    else:
        assert check_max_capacitance(result, 1.0) == 0.5


def test_every_row_is_read_when_no_transition_reaches_the_limit():
    transitions = [0.01, 0.1, 0.2, 0.5]
    rise = [0.5, 0.5, 0.5, 1.01]
    with pytest.raises(CharacterisationError, match="input transition 0.5 ns"):
        check_max_capacitance(result_of([arc_of(rise, 0.5)], transitions), 1.0)


def test_only_the_last_load_is_read():
    arc = arc_of(0.5, 0.5)
    for row in arc.transition["rise"]:
        row[1] = 5.0
    assert check_max_capacitance(result_of([arc]), 1.0) == 0.5


def test_result_without_arcs_fails():
    with pytest.raises(CharacterisationError, match="jv_test_1 at tt_025C_1v80: no transition table"):
        check_max_capacitance(result_of([]), 1.0)


# FOUND BUGS
@pytest.mark.parametrize("loads", [[0.001, 0.01], [0.001, 0.003, 0.006, 0.01]])
def test_hidden_energy_on_a_grid_that_is_not_square(loads):
    result = hidden_energy(loads, 1)
    for pin in "ABC":
        assert result.hidden[pin]["rise"] == pytest.approx([5e-3] * len(TRANSITIONS))
        assert result.hidden[pin]["fall"] == pytest.approx([4e-3] * len(TRANSITIONS))
