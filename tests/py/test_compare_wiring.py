import json

import pytest

from char_support import CASES, fails
from compare.wiring import compared, estimates, extracted, main, worst

PLACEMENT = CASES / "wiring_placement.json"
NETLIST = CASES / "wiring_netlist.spice"


def placement_with(tmp_path, nets):
    record = json.loads(PLACEMENT.read_text())
    record["solver"]["objective"]["nets_aF"] = nets
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(record))
    return path


def netlist_with(tmp_path, lines):
    path = tmp_path / "netlist.spice"
    path.write_text("* case\n.subckt case a b\n" + "\n".join(lines) + "\n.ends case\n")
    return path


# HAND SUMS
def test_each_net_sums_every_capacitor_that_touches_it():
    # a: 0.5 fF to VNB and 0.3 fF to b; b: 0.3 + 1.2 + 0.5 fF
    nets = extracted(NETLIST)
    assert nets["a"] == pytest.approx(800)
    assert nets["b"] == pytest.approx(2000)


def test_estimates_read_in_aF():
    assert estimates(PLACEMENT) == {"a": 1000.0, "b": 2000.0}


def test_the_case_passes_at_1_25_and_1_00(capsys):
    assert main([str(PLACEMENT), str(NETLIST), "--within", "1.5"]) == 0
    out = capsys.readouterr().out
    assert "| a | 1.000 | 0.800 | 1.25 |" in out
    assert "| b | 2.000 | 2.000 | 1.00 |" in out
    assert "farthest from the extraction: a, 1.25 times, within a factor of 1.5" in out


# JUST PAST THE FACTOR, BOTH WAYS
@pytest.mark.parametrize("estimate, within", [(1200.0, True), (1200.5, False), (1600 / 3 + 0.5, True),
                                              (1600 / 3 - 0.5, False)])
def test_limit_of_a_factor_of_1_5(tmp_path, estimate, within):
    rows = compared({"a": estimate}, {"a": 800.0}, 1.5)
    assert rows[0][4] is within
    path = placement_with(tmp_path, {"a": estimate, "b": 2000})
    assert main([str(path), str(NETLIST), "--within", "1.5"]) == (0 if within else 1)


# THE WORST, IN EITHER ORDER AND EITHER WAY
@pytest.mark.parametrize("nets, farthest", [({"a": 1, "b": 2}, "b"), ({"b": 2, "a": 1}, "b"),
                                            ({"a": 0.25, "b": 2}, "a"), ({"b": 2, "a": 0.25}, "a")])
def test_worst_is_farthest_from_one_either_way(nets, farthest):
    rows = compared(nets, {"a": 1.0, "b": 1.0}, 10)
    assert worst(rows)[0] == farthest


def test_a_low_estimate_fails_as_a_high_one_does(tmp_path, capsys):
    path = placement_with(tmp_path, {"a": 400, "b": 2000})
    assert main([str(path), str(NETLIST), "--within", "1.5"]) == 1
    assert "compare.wiring: a: the estimate of 0.400 fF is 0.50 times the extracted 0.800 fF" in capsys.readouterr().err


# MISSING AND GARBLED INPUT
def test_missing_files_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.json"), str(NETLIST), "--within", "1.5"]) == 1
    assert "none.json: no such file" in capsys.readouterr().err
    assert main([str(PLACEMENT), str(tmp_path / "none.spice"), "--within", "1.5"]) == 1
    assert "none.spice: no such file" in capsys.readouterr().err


def test_a_placement_without_an_objective_fails(tmp_path):
    path = tmp_path / "placement.json"
    path.write_text(json.dumps({"set": "jv_case", "solver": {"answers": []}}))
    fails(lambda: estimates(path), "no solver.objective.nets_aF")


@pytest.mark.parametrize("value", [0, -5, "1000", None, True])
def test_an_estimate_that_is_no_capacitance_fails(tmp_path, value):
    fails(lambda: estimates(placement_with(tmp_path, {"a": value})), "the estimate of a is", "not a capacitance")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "placement.json"
    path.write_text('{"solver": ')
    fails(lambda: estimates(path), "not JSON")


@pytest.mark.parametrize("line, words", [("Cw0 a VNB", "a capacitor is NAME NODE NODE VALUE"),
                                         ("Cw0 a VNB 0.5ff", "'0.5ff' is not a capacitance"),
                                         ("Cw0 a VNB nan", "'nan' is not a capacitance"),
                                         ("Cw0 a VNB -1f", "'-1f' is not a capacitance")])
def test_a_garbled_capacitor_fails_with_its_line(tmp_path, line, words):
    fails(lambda: extracted(netlist_with(tmp_path, [line])), "line 3", words)


def test_a_netlist_without_capacitors_fails(tmp_path):
    fails(lambda: extracted(netlist_with(tmp_path, ["X0 a b c d nfet w=1 l=1"])), "no capacitor")


def test_a_net_that_no_capacitor_touches_fails():
    fails(lambda: compared({"c": 5.0}, {"a": 1.0}, 1.5, "n.spice"), "n.spice: no capacitor touches net c")


@pytest.mark.parametrize("factor", ["1", "0.5", "x", "nan"])
def test_a_factor_not_over_1_is_refused(factor):
    with pytest.raises(SystemExit):
        main([str(PLACEMENT), str(NETLIST), "--within", factor])
