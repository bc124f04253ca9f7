import re
import subprocess

import pytest

from char_support import ROOT
from compare.hs import arc_label, balance

BENCH = ROOT / "benches" / "balance.sp"
WORST = "jv_xor2_1_worst_ps"
PINS = ("a_tplh", "a_tphl", "b_tplh", "b_tphl")


def block(title):
    """The let lines of the bench's block under '* title', up to the next heading or .endc."""
    lines = BENCH.read_text().splitlines()
    if f"* {title}" not in lines:
        pytest.fail(f"{BENCH}: no block '* {title}'")
    found = []
    for line in lines[lines.index(f"* {title}") + 1:]:
        if re.match(r"\*\s+[A-Z0-9 ,./%-]+$", line) or line.strip().lower() == ".endc":
            break
        if line.split()[:1] == ["let"]:
            found.append(line.strip())
    if not found:
        pytest.fail(f"{BENCH}: no let in the block '* {title}'")
    return found


def printed(tmp_path, inputs, lets, names):
    """Each named vector as ngspice prints it after the lets, with the inputs set first."""
    lines = ["balance bench lets", ".control", "set num_threads=1"]
    lines += [f"let {name} = {value!r}" for name, value in inputs.items()]
    lines += lets + [f"print {name}" for name in names]
    # Without quit, ngspice in batch mode ends with an error for want of an analysis
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "lets.sp"
    deck.write_text("\n".join(lines) + "\n")
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.M | re.I), log
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M))
    missing = [name for name in names if name not in figures]
    assert not missing, f"{', '.join(missing)} not printed:\n{log}"
    return {name: float(figures[name]) for name in names}


# SLOWEST ARC
def test_slowest_arc_block_gives_the_figure():
    assert any(re.match(rf"let\s+{WORST}\s*=", line) for line in block("SLOWEST ARC")), \
        f"the block SLOWEST ARC of {BENCH} sets no {WORST}"


@pytest.mark.parametrize("greatest", PINS)
def test_slowest_arc_is_the_greatest_in_each_position(tmp_path, greatest):
    values = dict(zip(PINS, (41.25, 38.5, 40.125, 39.75)))
    values[greatest] = 47.625
    assert printed(tmp_path, values, block("SLOWEST ARC"), [WORST]) == {WORST: pytest.approx(47.625, rel=1e-6)}


@pytest.mark.parametrize("values", [
    (52.5, 52.5, 52.5, 52.5),
    (52.5, 40.0, 41.0, 52.5),
    (40.0, 52.5, 52.5, 41.0),
    (52.5, 52.5, 40.0, 41.0),
    (40.0, 41.0, 52.5, 52.5),
])
def test_slowest_arc_of_ties(tmp_path, values):
    assert printed(tmp_path, dict(zip(PINS, values)), block("SLOWEST ARC"), [WORST]) == {
        WORST: pytest.approx(52.5, rel=1e-6)}


# FIGURES AGAINST CHAR.BESIDE_HS
def test_bench_figures_agree_with_beside_hs(tmp_path):
    # Side states in ps, unequal in each pick, so that a swap in either shows
    sides = {("a", 0, "tplh"): 50.5, ("a", 1, "tplh"): 61.0, ("a", 0, "tphl"): 45.25, ("a", 1, "tphl"): 40.0,
             ("b", 0, "tplh"): 70.75, ("b", 1, "tplh"): 66.0, ("b", 0, "tphl"): 52.0, ("b", 1, "tphl"): 55.5}
    other = {"a": "b", "b": "a"}
    inputs = {f"jv_xor2_1_{pin}_at_{other[pin]}{level}_{edge}_ps": value
              for (pin, level, edge), value in sides.items()}
    lets = block("SLOWEST SIDE STATE") + block("FIGURES IN PERCENT") + block("SLOWEST ARC")
    bench = printed(tmp_path, inputs, lets, ["jv_xor2_1_rise_fall_pct", "jv_xor2_1_a_b_pct", WORST])
    figures = {}
    for (pin, level, edge), value in sides.items():
        state = [{other[pin].upper(): level}]
        edge = "rise" if edge == "tplh" else "fall"
        label = arc_label(pin.upper(), "positive" if level == 0 else "negative", state, edge)
        figures[label] = (pin.upper(), state, edge, value)
    rise_fall, between = balance(figures)
    assert bench == {"jv_xor2_1_rise_fall_pct": pytest.approx(rise_fall, rel=1e-6),
                     "jv_xor2_1_a_b_pct": pytest.approx(between, rel=1e-6),
                     WORST: pytest.approx(max(sides.values()), rel=1e-6)}
