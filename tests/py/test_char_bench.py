import datetime
import re
from argparse import Namespace

import pytest

from char_support import CASES
from char.bench import report
from char.characterise import Corner
from char.errors import CharacterisationError
from char.reference import compare, merge
from test_char_reference import BOUNDS, SS, put, result_of

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def bench(old_cpu, new_cpu, candidate=None):
    old = [result_of(TT), result_of(SS)]
    new = [result_of(TT), candidate or result_of(SS)]
    for result, cpu in zip(old + new, old_cpu + new_cpu):
        result.cpu, result.transients = cpu, 8
    merged = merge([compare(before, after, BOUNDS) for before, after in zip(old, new)])
    args = Namespace(jobs=2, bounds=BOUNDS)
    cell = old[0].cell
    cell.netlist = CASES / "char_wave_good.txt"
    return report(args, cell, [TT, SS], old, new, merged, datetime.datetime(2026, 12, 20), 1.0)


def speed_up_line(text):
    lines = [line for line in text.splitlines() if line.startswith("speed-up (ngspice CPU time): ")]
    assert len(lines) == 1, text
    return lines[0]


# SPEED-UP
def test_speed_up_is_old_over_new_cpu_time():
    text, speed_up = bench([30.0, 40.0], [10.0, 10.0])
    assert speed_up == pytest.approx(3.5)
    assert speed_up_line(text) == "speed-up (ngspice CPU time): 3.50 x"
    assert "under the 3.5 x" not in text


def test_speed_up_just_under_the_target_is_said():
    text, speed_up = bench([30.0, 39.99], [10.0, 10.0])
    assert speed_up_line(text) == "speed-up (ngspice CPU time): 3.50 x"
    assert speed_up < 3.5 and "under the 3.5 x" in text


def test_speed_up_counts_every_corner():
    # A swapped sum (new over old, or one corner) would read 0.29 x or 3.0 x
    text, speed_up = bench([30.0, 40.0], [10.0, 10.0])
    assert "| tt_025C_1v80 | 8 | 30.0 | 10.0 | 3.00 |" in text
    assert "| ss_100C_1v60 | 8 | 40.0 | 10.0 | 4.00 |" in text
    assert "| all | 16 | 70.0 | 20.0 | 3.50 |" in text


# DEVIATIONS
def test_clean_comparison_has_no_misses():
    text, _ = bench([30.0, 40.0], [10.0, 10.0])
    assert "Entries past their bound: 0." in text
    assert "| delay | 0.5 % or 0.5 ps | 0 % (0 ps) |" in text


def test_largest_deviation_and_miss_are_reported():
    candidate = result_of(SS)
    put(candidate, "delay", "last", result_of(SS).arcs[1].delay["fall"][1][1] + 0.002)
    text, _ = bench([30.0, 40.0], [10.0, 10.0], candidate)
    row = next(line for line in text.splitlines() if line.startswith("| delay |"))
    assert "ss_100C_1v60: B positive fall [1][1]" in row and "2 ps (0.83 %)" in row
    assert "Entries past their bound: 1." in text
    assert re.search(r"delay ss_100C_1v60: B positive fall \[1\]\[1\]: .* 2 ps", text)


def test_a_kind_not_compared_fails():
    old, new = [result_of(SS)], [result_of(SS)]
    for result in old + new:
        result.cpu, result.transients = 1.0, 8
    merged = merge([compare(old[0], new[0], BOUNDS)])
    del merged.largest["leakage"]
    cell = old[0].cell
    cell.netlist = CASES / "char_wave_good.txt"
    with pytest.raises(CharacterisationError, match="no leakage was compared"):
        report(Namespace(jobs=1, bounds=BOUNDS), cell, [SS], old, new, merged,
               datetime.datetime(2026, 12, 20), 1.0)


def test_entry_nearest_its_bound_is_reported():
    # 0.4 ps on a 0.1 ns delay is 0.4 % (0.8 of 0.5 %) and 0.4 ps (0.8 of 0.5 ps): 0.8 of the bound
    candidate = result_of(SS)
    put(candidate, "delay", "first", result_of(SS).arcs[0].delay["rise"][0][0] + 0.0004)
    text, _ = bench([30.0, 40.0], [10.0, 10.0], candidate)
    row = next(line for line in text.splitlines() if line.startswith("| delay |"))
    assert row.endswith("| 0.80 (ss_100C_1v60: A positive rise [0][0]) |"), row
