import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from char_support import CASES, cell_of_function, corner, fails
from char.characterise import library_of
from char.errors import CharacterisationError
from compare.hs import (arc_label, balance, bench_body, figure, held_to_signoff, liberty_figures, run_bench,
                        same_function)

ROOT = Path(__file__).resolve().parents[2]
PS, NS = CASES / "beside_hs_ps.lib", CASES / "beside_hs_ns.lib"
BENCH, INVERTER = CASES / "balance_inverter.sp", CASES / "balance_inverter.spice"
GRID = SimpleNamespace(transitions=[0.05, 0.15], nominal_transition=0.1, nominal_load=0.01)
LOADS = [0.005, 0.015]


def arc(pin, sense, sides, rise=0.1, fall=0.1):
    return SimpleNamespace(pin=pin, sense=sense, sides=sides,
                           delay={"rise": [[rise] * 2] * 2, "fall": [[fall] * 2] * 2},
                           energy={"rise": [[0.0] * 2] * 2, "fall": [[0.0] * 2] * 2})


def xor_arcs():
    return [arc("A", "positive", [{"B": 0}]), arc("A", "negative", [{"B": 1}]),
            arc("B", "positive", [{"A": 0}]), arc("B", "negative", [{"A": 1}])]


def result(arcs, cell=None):
    return SimpleNamespace(arcs=arcs, loads=LOADS, leakage=[], cell=cell or cell_of_function("A ^ B"))


# BALANCE
def figures(delays):
    """delays: (pin, side level, output edge): ps, for an xor2's pins A and B."""
    built = {}
    for (pin, level, edge), value in delays.items():
        other = "B" if pin == "A" else "A"
        sides = [{other: level}]
        sense = "positive" if level == 0 else "negative"
        built[arc_label(pin, sense, sides, edge)] = (pin, sides, edge, value)
    return built


# Slowest per pin and edge: A rise 60 (at B = 1), A fall 45 (at B = 0), B rise 70 (at A = 0), B fall 55 (at A = 1).
# rise/fall: A 15 / 45 = 33.33 %, B 15 / 55 = 27.27 %; A/B: rise 10 / 60 = 16.67 %, fall 10 / 45 = 22.22 %.
BASE = {("A", 0, "rise"): 50.0, ("A", 1, "rise"): 60.0, ("A", 0, "fall"): 45.0, ("A", 1, "fall"): 40.0,
        ("B", 0, "rise"): 70.0, ("B", 1, "rise"): 66.0, ("B", 0, "fall"): 52.0, ("B", 1, "fall"): 55.0}
RISE_FALL, BETWEEN = 100 * 15 / 45, 100 * 10 / 45


def swapped(delays, pins=False, levels=False, edges=False):
    other = {"A": "B", "B": "A", 0: 1, 1: 0, "rise": "fall", "fall": "rise"}
    return {(other[pin] if pins else pin, other[level] if levels else level, other[edge] if edges else edge): value
            for (pin, level, edge), value in delays.items()}


def test_balance_of_a_hand_calculated_case():
    assert balance(figures(BASE)) == pytest.approx((RISE_FALL, BETWEEN))


@pytest.mark.parametrize("pins", [False, True])
@pytest.mark.parametrize("levels", [False, True])
@pytest.mark.parametrize("edges", [False, True])
def test_balance_holds_in_either_order_of_each_pick(pins, levels, edges):
    # Each swap turns one pick: the slower pin, the worse edge, the slower side state
    assert balance(figures(swapped(BASE, pins, levels, edges))) == pytest.approx((RISE_FALL, BETWEEN))


def test_balance_takes_the_larger_of_pins_and_edges():
    # B's rise/fall now outweighs A's, and the rise edge's A/B the fall edge's
    delays = {**BASE, ("B", 0, "rise"): 80.0}
    # rise/fall: B 25 / 55 = 45.45 %; A/B: rise 20 / 60 = 33.33 %
    assert balance(figures(delays)) == pytest.approx((100 * 25 / 55, 100 * 20 / 60))
    assert balance(figures(swapped(delays, pins=True, edges=True))) == pytest.approx((100 * 25 / 55, 100 * 20 / 60))


def test_balance_of_an_even_cell_is_nought():
    delays = {key: 50.0 for key in BASE}
    assert balance(figures(delays)) == (0.0, 0.0)


# LABELS
@pytest.mark.parametrize("sense, edge, moved", [
    ("positive", "rise", "rises"), ("positive", "fall", "falls"),
    ("negative", "rise", "falls"), ("negative", "fall", "rises")])
def test_arc_label_input_edge(sense, edge, moved):
    assert arc_label("A", sense, [{"B": 1}], edge) == f"A {moved} at B = 1, output {edge}s"


def test_arc_label_of_several_side_states():
    assert (arc_label("C", "negative", [{"A": 1, "B": 0}, {"A": 0, "B": 1}], "fall")
            == "C rises at A = 1, B = 0 or A = 0, B = 1, output falls")


# CHECK OF OUR SCRIPT
DEVICES = """.subckt jv_case_inv A VGND VNB VPB VPWR Y
XN {y} A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=0.15
XP {y} A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
{wire}.ends
"""


def netlist(path, width=0.65, wire=False):
    # Signoff's has a wire resistance on Y and a capacitor; the devices still reach the port
    path.write_text(DEVICES.format(y="Y_1" if wire else "Y", width=width,
                                   wire="R1 Y Y_1 12.5\nC1 Y VGND 0.1f\n" if wire else ""))
    return path


def pair(tmp_path, parasitics="rc", width=0.65):
    ours = netlist(tmp_path / f"ours_{parasitics}.spice")
    theirs = netlist(tmp_path / f"theirs_{parasitics}.spice", width, wire=True)
    return ours, theirs


@pytest.mark.parametrize("ratio, percent, verdict", [
    (1.0099, "0.99 %", "within 1 %"), (0.9901, "0.99 %", "within 1 %"),
    (1.0101, "1.01 %", "past 1 %"), (0.9899, "1.01 %", "past 1 %")])
def test_held_to_signoff_bound(tmp_path, ratio, percent, verdict):
    ours, theirs = pair(tmp_path)
    # The B arc differs by half as much, so that the A arc is the one named
    mine = [arc("A", "positive", [{"B": 0}], rise=0.1 * ratio), arc("B", "positive", [{"A": 0}],
                                                                      rise=0.2 * (1 + (ratio - 1) / 2))]
    other = [arc("A", "positive", [{"B": 0}], rise=0.1), arc("B", "positive", [{"A": 0}], rise=0.2)]
    lines, worst = held_to_signoff({"rc": ours}, {"rc": theirs}, {ours: result(mine), theirs: result(other)}, GRID)
    assert worst["rc"] == pytest.approx(abs(ratio - 1) * 100)
    assert lines == [f"| RC | 2 | same | A rises at B = 0, output rises: {100 * ratio:.1f} against 100.0 ps | "
                     f"{percent} | {verdict} |"]


def test_held_to_signoff_line_for_each_parasitics(tmp_path):
    ours, theirs, results = {}, {}, {}
    for parasitics, ratio in (("c", 1.002), ("rc", 0.98)):
        ours[parasitics], theirs[parasitics] = pair(tmp_path, parasitics)
        results[ours[parasitics]] = result([arc("A", "negative", [{"B": 1}], fall=0.05 * ratio)])
        results[theirs[parasitics]] = result([arc("A", "negative", [{"B": 1}], fall=0.05)])
    lines, worst = held_to_signoff(ours, theirs, results, GRID)
    assert worst == pytest.approx({"c": 0.2, "rc": 2.0})
    assert [line.split(" | ")[0] for line in lines] == ["| C", "| RC"]
    assert "A rises at B = 1, output falls: 50.1 against 50.0 ps | 0.20 % | within 1 %" in lines[0]
    assert "A rises at B = 1, output falls: 49.0 against 50.0 ps | 2.00 % | past 1 %" in lines[1]


def test_held_to_signoff_devices_differ(tmp_path):
    ours, theirs = pair(tmp_path, width=0.64)
    results = {ours: result(xor_arcs()), theirs: result(xor_arcs())}
    fails(lambda: held_to_signoff({"rc": ours}, {"rc": theirs}, results, GRID),
          "our extraction (rc) and signoff's differ in devices", f"only in {ours}", f"only in {theirs}",
          "w=0.65", "w=0.64")


@pytest.mark.parametrize("other", [
    xor_arcs()[:3],
    xor_arcs()[:3] + [arc("B", "negative", [{"A": 0}])],
])
def test_held_to_signoff_arcs_differ(tmp_path, other):
    ours, theirs = pair(tmp_path)
    results = {ours: result(xor_arcs()), theirs: result(other)}
    fails(lambda: held_to_signoff({"rc": ours}, {"rc": theirs}, results, GRID),
          "our extraction (rc) and signoff's have different arcs")


# PLATFORM LIBERTY
LABELS = {"A rises at B = 0, output rises": 90.0, "A falls at B = 0, output falls": 80.0,
          "A falls at B = 1, output rises": 95.0, "A rises at B = 1, output falls": 85.0,
          "B rises at A = 0, output rises": 70.0, "B falls at A = 0, output falls": 65.0,
          "B falls at A = 1, output rises": 70.0, "B rises at A = 1, output falls": 65.0}


@pytest.mark.parametrize("path", [PS, NS])
def test_liberty_figures_in_ps_fj_and_pw(path):
    figures = liberty_figures(path, "case_xor", result(xor_arcs()), GRID)
    assert figures["area"] == 5.0
    # Each table's middle is the mean of its corners
    assert {label: value for label, (*_, value) in figures["delays"].items()} == pytest.approx(LABELS)
    assert figures["delays"]["A falls at B = 1, output rises"][:3] == ("A", [{"B": 1}], "rise")
    # Rise and fall power of A at !B, A at B and B: (3 + 1 + 5 + 3 + 2 + 2) / 6
    assert figures["energy"] == pytest.approx(16 / 6)
    # The file writes B&!A and (A&!B); each is read as the state it holds
    assert figures["leakage"] == pytest.approx({"!A&!B": 10.0, "!A&B": 20.0, "A&!B": 30.0, "A&B": 40.0})


def test_liberty_figures_of_an_arc_over_two_side_states():
    # B's group has no when and covers both; A's groups each cover one
    sides = [{"A": 0}, {"A": 1}]
    figures = liberty_figures(NS, "case_xor", result([arc("B", "negative", sides)]), GRID)
    assert figures["delays"]["B rises at A = 0 or A = 1, output falls"][3] == pytest.approx(65.0)
    arcs = [arc("A", "positive", [{"B": 0}, {"B": 1}])]
    fails(lambda: liberty_figures(NS, "case_xor", result(arcs), GRID),
          f"{NS}: 0 timing groups of case_xor from A at !B or B")


def test_liberty_figures_when_matching_two_groups_fails():
    fails(lambda: liberty_figures(PS, "case_two_when", result(xor_arcs()), GRID),
          f"{PS}: 2 timing groups of case_two_when from A at B")


def test_liberty_figures_leakage_over_two_states_fails():
    fails(lambda: liberty_figures(PS, "case_leakage_two_states", result(xor_arcs()), GRID),
          f"{PS}: leakage of case_leakage_two_states when A covers 2 states")


def test_liberty_figures_pick_by_sense_where_no_when():
    figures = liberty_figures(NS, "case_sense", result(xor_arcs()), GRID)
    assert figures["delays"]["A falls at B = 1, output rises"][3] == pytest.approx(95.0)
    assert figures["delays"]["B rises at A = 1, output falls"][3] == pytest.approx(60.0)


def test_liberty_figures_of_the_platform_xor2_1():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; it names the OpenROAD-flow-scripts whose sky130hs Liberty we read")
    path = Path(home) / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"
    figures = liberty_figures(path, "sky130_fd_sc_hs__xor2_1", result(xor_arcs()), GRID)
    assert figures["leakage"]["!A&B"] == pytest.approx(142.67)
    # cell_fall from A when (B), at 0.1 ns between 0.08782 and 0.13172, 10 fF between 9.48 and 11.37 fF:
    #   0.08782 ns: 0.08762 at 9.48 fF, 0.09485 at 11.37 fF
    #   0.13172 ns: 0.09778 at 9.48 fF, 0.10542 at 11.37 fF
    across = (0.01 - 0.00948) / (0.01137 - 0.00948)
    down = (0.1 - 0.08782) / (0.13172 - 0.08782)
    first = 0.08762 + across * (0.09485 - 0.08762)
    second = 0.09778 + across * (0.10542 - 0.09778)
    fall = (first + down * (second - first)) * 1000
    assert fall == pytest.approx(92.459, abs=1e-3)
    assert figures["delays"]["A rises at B = 1, output falls"][3] == pytest.approx(fall)


# BALANCE BENCH
def test_bench_body_drops_the_title_and_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 one 0 1k\n.END\n")
    assert bench_body(deck) == ["r1 one 0 1k"]


@pytest.mark.parametrize("text, words", [
    ("", ["empty"]),
    ("title\nr1 one 0 1k\n", ["no .end"]),
    (".end\n", ["no .end"]),
])
def test_bench_body_fails(tmp_path, text, words):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    fails(lambda: bench_body(deck), str(deck), *words)


def models():
    return library_of(ROOT / "char" / "cells.toml")


def inverter(name="jv_case_inv", ports=("VGND", "VNB", "VPB", "VPWR", "A", "X"), output="X"):
    return SimpleNamespace(name=name, ports=list(ports), output=output)


STAND_IN = inverter("jv_inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "Y")


def bench(deck, cell, folder):
    library = models()
    return run_bench(deck, cell, INVERTER, STAND_IN, library.models, library.options, corner(), folder)


def test_run_bench_deck_without_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("".join(line for line in BENCH.read_text().splitlines(keepends=True)
                            if line.strip().lower() != ".end"))
    fails(lambda: bench(deck, inverter(), tmp_path / "run"), f"{deck}: no .end")


def test_run_bench_empty_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("")
    fails(lambda: bench(deck, inverter(), tmp_path / "run"), f"{deck}: empty")


def test_run_bench_cell_that_cannot_stand_in_fails(tmp_path):
    cell = inverter(ports=("VGND", "VNB", "VPB", "VPWR", "A", "C", "X"))
    fails(lambda: bench(BENCH, cell, tmp_path / "run"),
          "jv_case_inv (VGND VNB VPB VPWR A C X) cannot stand in for jv_inv_1 (A VGND VNB VPB VPWR Y)")


def test_run_bench_of_a_stand_in(tmp_path):
    figures = bench(BENCH, inverter(), tmp_path / "run")
    written = (tmp_path / "run" / "bench.sp").read_text().splitlines()
    assert written[0] == "jv_inv_1 balance, 0.1 ns input transition, 10 fF load, jv_case_inv standing in for jv_inv_1"
    # The ports map by name: the stand-in's output Y takes the place of the cell's X
    assert ".subckt jv_inv_1 A VGND VNB VPB VPWR Y" in written
    assert "xcell VGND VNB VPB VPWR A Y jv_case_inv" in written
    assert written[-1] == ".end" and sum(line.strip().lower() == ".end" for line in written) == 1
    # An inverter of kit devices into 10 fF at 0.1 ns: some tens of ps
    assert sorted(figures) == ["jv_inv_1_tphl_ps", "jv_inv_1_tplh_ps"]
    assert 20 < figures["jv_inv_1_tphl_ps"] < 200 and 20 < figures["jv_inv_1_tplh_ps"] < 200


# STAND-INS
@pytest.mark.parametrize("first, second, same", [
    ("A ^ B", "(A & !B) | (!A & B)", True),
    ("A ^ B", "!(A ^ B)", False),
    ("!(A ^ B)", "A ^ B", False),
    ("A ^ B", "A & B", False),
    ("A & B", "A ^ B", False),
])
def test_same_function(first, second, same):
    assert same_function(cell_of_function(first), cell_of_function(second)) is same


# PRINTED FIGURES
def test_figure_of_a_number():
    assert figure({"jv_case_worst_ps": 12.5}, "jv_case_worst_ps", "jv_case") == 12.5


@pytest.mark.parametrize("figures, said", [({}, "printed nothing"), ({"jv_case_worst_ps": None}, "printed no number")])
def test_figure_missing_or_not_a_number_fails(figures, said):
    fails(lambda: figure(figures, "jv_case_worst_ps", "jv_case"), "jv_case", said, "jv_case_worst_ps")
