import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
INSTANCES = ROOT / "pcell" / "instances.toml"
sys.path.insert(0, str(ROOT / "pcell"))

import contacts_study  # noqa: E402
import ion_bench  # noqa: E402
import schematic  # noqa: E402

FET = {"name": "jv_pc_test", "pcell": "fet", "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "nf": 2}


def write(tmp_path, text, name="instances.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fet_text(**change):
    literal = {key: f'"{value}"' if isinstance(value, str) else str(value) for key, value in FET.items()}
    literal.update(change)
    return "[[instance]]\n" + "".join(f"{key} = {value}\n" for key, value in literal.items() if value is not None)


# THE SWEEP AS COMMITTED
def test_sweep_holds_at_most_20_instances_and_every_device():
    instances = schematic.read_instances(INSTANCES)
    assert len(instances) <= 20
    fets = [i for i in instances if i["pcell"] == "fet"]
    assert {i["model"].removeprefix("sky130_fd_pr__") for i in fets} == set(schematic.MODELS)
    assert {int(i["nf"]) for i in fets} >= {1, 2, 4}
    assert {i["pcell"] for i in instances} == {"fet", "tap", "guard_ring", "via_stack"}


def test_sweep_holds_every_finger_width_of_the_cells():
    used = set()
    for spice in ROOT.glob("cells/*/*.spice"):
        for line in spice.read_text().splitlines():
            m = re.match(r"X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+w=(\S+)\s+l=(\S+)", line)
            if m:
                used.add((m.group(1)[0], float(m.group(2))))
    assert used, "no device line found in cells/*/*.spice"
    swept = {(i["model"].removeprefix("sky130_fd_pr__")[0], float(i["w"]))
             for i in schematic.read_instances(INSTANCES) if i["pcell"] == "fet"}
    assert used <= swept, f"finger widths not swept: {sorted(used - swept)}"


def test_configuration_lists_the_sweep():
    config = tomllib.loads((ROOT / "signoff" / "jv_pcells.toml").read_text())
    names = [i["name"] for i in schematic.read_instances(INSTANCES)]
    assert config["library"]["cells"] == names


def test_committed_bench_is_the_one_the_sweep_gives(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert ion_bench.main(["pcell/instances.toml", "--out", "benches/pcell_ion.sp", "--check"]) == 0


def test_bench_check_fails_on_a_stale_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    stale = write(tmp_path, (ROOT / "benches" / "pcell_ion.sp").read_text().replace("w=0.42", "w=0.43", 1), "b.sp")
    assert ion_bench.main(["pcell/instances.toml", "--out", str(stale), "--check"]) == 1
    assert ion_bench.main(["pcell/instances.toml", "--out", str(tmp_path / "none.sp"), "--check"]) == 1


# SCHEMATICS
def test_fingers_alternate_source_and_drain():
    text = schematic.schematic(dict(FET, nf=4), "x.toml")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [d[1:5] for d in devices] == [["D", "G", "S", "B"], ["S", "G", "D", "B"]] * 2
    assert all(d[5] == "sky130_fd_pr__nfet_01v8" and d[6] == "w=0.42" and d[7] == "l=0.15" for d in devices)
    assert ".subckt jv_pc_test D G S B" in text


def test_ring_tap_and_stack_have_their_pin_and_no_device():
    for pcell, port in (("guard_ring", "B"), ("tap", "B"), ("via_stack", "A")):
        text = schematic.schematic({"name": "x", "pcell": pcell}, "x.toml")
        assert f".subckt x {port}\n" in text
        assert not any(line.startswith("X") for line in text.splitlines())


@pytest.mark.parametrize("change, says", [
    ({"name": None}, "missing 'name'"),
    ({"pcell": '"resistor"'}, "pcell = 'resistor'"),
    ({"model": '"nokit_nfet"'}, "model = 'nokit_nfet'"),
    ({"w": '"0.42"'}, "w = '0.42' is not a number"),
    ({"w": "nan"}, "w = nan is not a number"),
    ({"nf": "1.5"}, "nf = 1.5 is not a whole number"),
    ({"nf": "0"}, "nf = 0 is not positive"),
    ({"l": None}, "missing 'l'"),
    ({"gate": "3"}, "unknown parameter 'gate'"),
    ({"name": '"jv pc"'}, "is not a cell name"),
])
def test_bad_instance_names_what_is_wrong(tmp_path, change, says):
    with pytest.raises(schematic.InstanceError, match=re.escape(says)):
        schematic.read_instances(write(tmp_path, fet_text(**change)))


def test_bad_files_fail(tmp_path):
    cases = [
        (write(tmp_path, fet_text() + fet_text(), "twice.toml"), "given twice"),
        (write(tmp_path, "[[instance]\n", "garbled.toml"), "cannot parse"),
        (write(tmp_path, "title = 1\n" + fet_text(), "extra.toml"), "unknown key 'title'"),
        (write(tmp_path, "", "empty.toml"), "no [[instance]]"),
        (tmp_path / "missing.toml", "cannot read"),
    ]
    for path, says in cases:
        with pytest.raises(schematic.InstanceError, match=re.escape(says)):
            schematic.read_instances(path)
    assert schematic.main([str(tmp_path / "missing.toml"), "--out", str(tmp_path)]) == 1


# ION BENCH
def test_bench_biases_each_polarity():
    pfet = dict(FET, name="jv_pc_p", model="sky130_fd_pr__pfet_01v8", nf=1)
    text = ion_bench.deck([dict(FET, nf=1), pfet], "x.toml")
    assert "vd1 supply d1 0" in text and "x1 d1 supply 0 0 jv_pc_test" in text
    assert "vd2 d2 0 0" in text and "x2 d2 0 supply supply jv_pc_p" in text
    assert "xb2_1 db2 0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in text
    assert text.count("xb1_") == 1


def test_bench_needs_a_fet():
    with pytest.raises(schematic.InstanceError, match="no fet instance"):
        ion_bench.deck([{"name": "x", "pcell": "tap"}], "x.toml")


def ngspice_ratios(tmp_path, first, second):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    fets = [dict(FET, name="jv_pc_a", nf=1), dict(FET, name="jv_pc_b", nf=1)]
    text = ion_bench.deck(fets, "x.toml")
    # Resistors stand in for the devices, so each ratio is set by hand
    body = [".param vdd=1.8"]
    for k, ratio in ((1, first), (2, second)):
        body += [f"r{k} d{k} 0 {1000 / ratio:.6g}", f"rb{k} db{k} 0 1000"]
    lines = [line for line in text.splitlines() if not re.match(r"^(x|xb)\d", line)]
    at = lines.index(".control")
    deck = "\n".join(lines[:at] + body + lines[at:]) + "\n"
    path = write(tmp_path, deck, "ratios.sp")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)", out.stdout, re.M))
    return float(found["a_ratio"]), float(found["b_ratio"]), float(found["worst_ratio"])


@pytest.mark.parametrize("first, second", [(0.9, 0.97), (0.97, 0.9)])
def test_worst_ratio_is_the_least_in_both_orders(tmp_path, first, second):
    a, b, worst = ngspice_ratios(tmp_path, first, second)
    assert a == pytest.approx(first, rel=1e-5) and b == pytest.approx(second, rel=1e-5)
    assert worst == pytest.approx(min(a, b), rel=1e-9)


# CONTACT STUDY
def test_study_variants_name_their_count():
    study = contacts_study.variants([FET, {"name": "r", "pcell": "tap"}], [1, 3])
    assert [v["name"] for v in study] == ["jv_pc_test_c1", "jv_pc_test_c3"]
    assert [v["contacts"] for v in study] == [1, 3]
    assert tomllib.loads(contacts_study.toml_text(study))["instance"][1]["contacts"] == 3


def test_study_reads_ratios_and_only_them(tmp_path):
    log = write(tmp_path, "nfet_a_ion_ua = 1.0e+02\nnfet_a_ratio = 9.5e-01\nworst_ratio = 9.5e-01\n", "run.log")
    assert contacts_study.ratios(log) == {"nfet_a": 0.95, "worst": 0.95}
