import re
import time

import pytest

from pcell_support import (INSTANCES, MOST_INSTANCES, PROCESSES, ExtractionError, bare_misses, draw_sweep,
                           extract_sweep, fet_misses, net_misses, new_run, read_netlist, read_nets, run_magic,
                           sweep_of, with_met1_over_straps, without_vias)

SWEEP = sweep_of(INSTANCES)
# Instances whose extraction misses the request, each with the miss as measured
MISSES = {}


def named(name):
    found = [instance for instance in SWEEP if instance["name"] == name]
    assert found, f"{INSTANCES} has no instance {name}"
    return found[0]


# The readers are tested on the sweep's own output for these, and on two damaged copies: met1 over
# the whole nf2 nfet, and the via stack without its via cuts
NFET_REQUEST = named("jv_pc_nfet_01v8_w200_nf4")
SHORTED_REQUEST = named("jv_pc_nfet_01v8_w042_nf2")
VIA_STACK_REQUEST = named("jv_pc_via_stack_2x2")


def sweep_params():
    params = []
    for instance in SWEEP:
        marks = []
        if instance["name"] in MISSES:
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[instance["name"]])]
        params.append(pytest.param(instance, id=instance["name"], marks=marks))
    return params


# EDITS OF FRESH OUTPUT
def places(path):
    """Indices of the lines of a one-subcircuit Magic netlist, in the order Magic writes them."""
    lines = path.read_text().splitlines() + ["", "", ""]
    devices = [k for k, line in enumerate(lines) if line.startswith("X")]
    ends = devices[-1] + 1 if devices else 0
    order = (lines[0].startswith("*"), lines[1] == "", lines[2].startswith(".subckt "),
             devices == list(range(3, ends)), lines[ends] == ".ends")
    assert devices and all(order), f"{path}: not a title, a blank line, .subckt, the devices and .ends"
    return {"title": 0, "blank": 1, "subckt": 2, "first": devices[0], "last": devices[-1], "ends": ends}


def edited(tmp_path, source, place, edit=None):
    """source with the line at place dropped, or replaced by edit(line)."""
    lines = source.read_text().splitlines()
    index = places(source)[place]
    if edit is None:
        del lines[index]
    else:
        lines[index] = edit(lines[index])
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def renamed(old, new):
    def edit(line):
        words = line.split()
        assert words.count(old) == 1, f"no single '{old}' in '{line}'"
        at = words.index(old)
        words[at:at + 1] = [] if new is None else [new]
        return " ".join(words)
    return edit


def parameter(key, template):
    """Edit that writes the word key=value by template, or drops it for None."""
    def edit(line):
        words = line.split()
        at = [k for k, word in enumerate(words) if word.startswith(key + "=")]
        assert len(at) == 1, f"no single {key}= in '{line}'"
        words[at[0]:at[0] + 1] = [] if template is None else [template.format(words[at[0]])]
        return " ".join(words)
    return edit


def continued(line):
    words = line.split()
    moved = [word for word in words if word.startswith(("w=", "l="))]
    return " ".join(word for word in words if word not in moved) + "".join(f"\n+ {word}" for word in moved)


def numbers(path, start):
    return [k for k, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(start)]


def holding(path, word):
    """Number and device name of the one line of path with word."""
    found = [(k, line.split()[0]) for k, line in enumerate(path.read_text().splitlines(), 1) if word in line.split()]
    assert len(found) == 1, f"{path}: {len(found)} lines with '{word}'"
    return found[0]


def nfet_misses(path, **request):
    return fet_misses(read_netlist(path), dict(NFET_REQUEST, **request))


# SWEEP EXTRACTION
@pytest.fixture(scope="module")
def sweep():
    run = new_run()
    start = time.monotonic()
    gds = draw_sweep(INSTANCES, run)
    results = extract_sweep(SWEEP, gds, run)
    seconds = time.monotonic() - start
    (run / "time").write_text(f"{len(SWEEP)} instances, {PROCESSES} processes, {seconds:.1f} s\n")
    print(f"\npcell extraction: {len(SWEEP)} instances in {seconds:.1f} s, {PROCESSES} at a time, in {run}")
    return {"run": run, "gds": gds, "results": results}


def extracted(sweep, instance):
    result = sweep["results"][instance["name"]]
    if isinstance(result, ExtractionError):
        pytest.fail(str(result))
    return result


@pytest.fixture(scope="module")
def nfet(sweep):
    spice, ext = extracted(sweep, NFET_REQUEST)
    return {"spice": spice, "ext": ext}


@pytest.fixture(scope="module")
def via_stack(sweep):
    return extracted(sweep, VIA_STACK_REQUEST)[1]


@pytest.fixture(scope="module")
def damaged(sweep):
    run = sweep["run"] / "damaged"
    gds = run / "gds"
    gds.mkdir(parents=True)
    for request, damage in ((SHORTED_REQUEST, with_met1_over_straps), (VIA_STACK_REQUEST, without_vias)):
        name = request["name"]
        damage(sweep["gds"] / f"{name}.gds", gds / f"{name}.gds")
    results = extract_sweep([SHORTED_REQUEST, VIA_STACK_REQUEST], gds, run)
    for result in results.values():
        if isinstance(result, ExtractionError):
            pytest.fail(str(result))
    return {"shorted": results[SHORTED_REQUEST["name"]], "cut": results[VIA_STACK_REQUEST["name"]][1]}


@pytest.mark.parametrize("instance", sweep_params())
def test_extracted_devices_match_request(sweep, instance):
    spice, _ = extracted(sweep, instance)
    netlist = read_netlist(spice)
    assert netlist.name == instance["name"], f"{spice}: .subckt {netlist.name}"
    misses = fet_misses(netlist, instance) if instance["pcell"] == "fet" else bare_misses(netlist, instance)
    assert not misses, f"{spice}: " + "; ".join(misses)


@pytest.mark.parametrize("instance", sweep_params())
def test_each_pin_is_one_net_on_its_layer(sweep, instance):
    _, ext = extracted(sweep, instance)
    ports, nets = read_nets(ext)
    misses = net_misses(ports, nets, instance)
    assert not misses, f"{ext}: " + "; ".join(misses)


def test_sweep_covers_every_pcell_and_model():
    pcells = {instance["pcell"] for instance in SWEEP}
    models = {instance["model"] for instance in SWEEP if instance["pcell"] == "fet"}
    assert pcells == {"fet", "tap", "guard_ring", "via_stack"}
    assert models == {f"sky130_fd_pr__{m}" for m in
                      ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8_lvt")}
    assert any(instance.get("nf", 1) > 2 for instance in SWEEP), "no FET of more than two fingers"


# EXTRACT SCRIPT
@pytest.mark.parametrize("missing", ["CELL", "GDS", "OUT_DIR"])
def test_script_without_variable_fails(sweep, missing):
    run = sweep["run"]
    name = SWEEP[0]["name"]
    environment = {"CELL": name, "GDS": str(sweep["gds"] / f"{name}.gds"), "OUT_DIR": str(run / "unset")}
    del environment[missing]
    result = run_magic(environment, run / f"unset_{missing}.log")
    assert result.returncode == 1
    assert f"extract: {missing} is not set" in result.stderr


def test_script_without_gds_fails(sweep):
    run = sweep["run"]
    environment = {"CELL": SWEEP[0]["name"], "GDS": str(run / "none.gds"), "OUT_DIR": str(run / "no_gds")}
    result = run_magic(environment, run / "no_gds.log")
    assert result.returncode == 1
    assert "extract: no GDS" in result.stderr
    assert not (run / "no_gds" / f"{SWEEP[0]['name']}.spice").exists()


def test_script_without_cell_fails(sweep):
    run = sweep["run"]
    environment = {"CELL": "jv_pc_none", "GDS": str(sweep["gds"] / f"{SWEEP[0]['name']}.gds"),
                   "OUT_DIR": str(run / "no_cell")}
    result = run_magic(environment, run / "no_cell.log")
    assert result.returncode == 1
    assert "has no cell jv_pc_none" in result.stderr


# NETLIST READER
def test_reader_reads_magic_netlist(nfet):
    path = nfet["spice"]
    lines = path.read_text().splitlines()
    at = places(path)
    netlist = read_netlist(path)
    assert netlist.name == "jv_pc_nfet_01v8_w200_nf4"
    assert sorted(netlist.ports) == ["B", "D", "G", "S"]
    assert netlist.ports == lines[at["subckt"]].split()[2:]
    assert [device.name for device in netlist.devices] == ["X0", "X1", "X2", "X3"]
    first = netlist.devices[0]
    assert first.terminals == tuple(lines[at["first"]].split()[1:5])
    assert (first.gate, first.bulk, {first.drain, first.source}) == ("G", "B", {"D", "S"})
    assert (first.model, first.w, first.l, first.line) == ("sky130_fd_pr__nfet_01v8", 2.0, 0.15, at["first"] + 1)
    assert nfet_misses(path) == []


def test_reader_joins_continuation(tmp_path, nfet):
    path = edited(tmp_path, nfet["spice"], "first", continued)
    assert numbers(path, "+ w=") and numbers(path, "+ l=")
    assert nfet_misses(path) == []


def test_reader_truncated_netlist_fails(tmp_path, nfet):
    source = nfet["spice"]
    lines = source.read_text().splitlines(keepends=True)
    index = places(source)["last"]
    path = tmp_path / source.name
    path.write_text("".join(lines[:index]) + lines[index][:lines[index].index(" w=")])
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:{index + 1}: no w"):
        read_netlist(path)


def test_reader_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="none.spice: no such file"):
        read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("place, edit, says", [
    ("blank", lambda line: "R0 D S 12.5", "cannot read: R0 D S 12.5"),
    ("blank", lambda line: ".option scale=5m", "cannot read: .option scale=5m"),
    ("blank", lambda line: "C0 D S 1.2f", "cannot read: C0"),
    ("blank", lambda line: "+ w=2", "continuation with nothing to continue"),
    ("subckt", lambda line: "+ w=2", "continuation with nothing to continue"),
    ("first", parameter("w", "{}u"), "u' is not a plain number"),
    ("first", parameter("w", "{} m=2"), "unknown parameter 'm'"),
    ("first", parameter("w", "{0} {0}"), "'w' given twice"),
    ("first", parameter("w", "{} extra"), "'extra' after the parameters"),
    ("first", renamed("B", None), "3 terminals, a FET has 4"),
    ("first", parameter("w", None), "no w"),
    ("first", parameter("l", None), "no l"),
    ("ends", lambda line: line + "\nX4 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15", "after .ends"),
    ("subckt", lambda line: ".subckt jv_other A\n" + line, "a second .subckt"),
], ids=["resistor", "scale", "capacitor", "plus_after_comment", "plus_after_blank", "suffix", "multiplier",
        "twice", "stray_word", "three_terminals", "no_w", "no_l", "after_ends", "second_subckt"])
def test_reader_unread_line_fails(tmp_path, nfet, place, edit, says):
    path = edited(tmp_path, nfet["spice"], place, edit)
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:\d+: .*{re.escape(says)}"):
        read_netlist(path)


def test_reader_same_device_name_fails(tmp_path, nfet):
    first = read_netlist(nfet["spice"]).devices[0].name
    path = edited(tmp_path, nfet["spice"], "last", lambda line: " ".join([first] + line.split()[1:]))
    number = numbers(path, first + " ")[1]
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:{number}: device {first} is given twice"):
        read_netlist(path)


def test_reader_without_subckt_fails(tmp_path, nfet):
    path = edited(tmp_path, nfet["spice"], "subckt")
    number = numbers(path, "X")[0]
    with pytest.raises(ExtractionError, match=rf"spice:{number}: device outside \.subckt"):
        read_netlist(path)


def test_reader_without_ends_fails(tmp_path, nfet):
    path = edited(tmp_path, nfet["spice"], "ends")
    with pytest.raises(ExtractionError, match=r"spice: \.subckt jv_pc_nfet_01v8_w200_nf4 has no \.ends"):
        read_netlist(path)


def test_reader_comments_alone_fail(tmp_path):
    path = tmp_path / "comments.spice"
    path.write_text("* NGSPICE file created from nothing\n\n")
    with pytest.raises(ExtractionError, match=r"comments\.spice: no \.subckt"):
        read_netlist(path)


# COMPARISON
FINGERS = pytest.mark.parametrize("place", ["first", "last"])


@FINGERS
def test_one_finger_of_other_width_fails(tmp_path, nfet, place):
    path = edited(tmp_path, nfet["spice"], place, parameter("w", "w=2.1"))
    number, name = holding(path, "w=2.1")
    assert nfet_misses(path) == [f"{name} (line {number}) has w = 2.1, not {NFET_REQUEST['w']}"]


@FINGERS
def test_one_finger_of_other_length_fails(tmp_path, nfet, place):
    path = edited(tmp_path, nfet["spice"], place, parameter("l", "l=0.18"))
    number, name = holding(path, "l=0.18")
    assert nfet_misses(path) == [f"{name} (line {number}) has l = 0.18, not {NFET_REQUEST['l']}"]


@FINGERS
def test_one_finger_of_other_model_fails(tmp_path, nfet, place):
    path = edited(tmp_path, nfet["spice"], place, renamed("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"))
    number, name = holding(path, "sky130_fd_pr__nfet_01v8_lvt")
    assert nfet_misses(path) == [f"{name} (line {number}) is sky130_fd_pr__nfet_01v8_lvt, "
                                 "not sky130_fd_pr__nfet_01v8"]


@FINGERS
def test_finger_fewer_fails(tmp_path, nfet, place):
    misses = nfet_misses(edited(tmp_path, nfet["spice"], place))
    assert misses == ["3 devices, not nf = 4", "3 devices between D and S, not nf = 4"]


@pytest.mark.parametrize("nf", [3, 5])
def test_request_of_other_nf_fails(nfet, nf):
    misses = nfet_misses(nfet["spice"], nf=nf)
    assert misses == [f"4 devices, not nf = {nf}", f"4 devices between D and S, not nf = {nf}"]


@FINGERS
def test_finger_with_other_gate_fails(tmp_path, nfet, place):
    misses = nfet_misses(edited(tmp_path, nfet["spice"], place, renamed("G", "a_1_2#")))
    assert misses == ["gate nets G a_1_2#, not G alone"]


@FINGERS
def test_finger_with_other_bulk_fails(tmp_path, nfet, place):
    misses = nfet_misses(edited(tmp_path, nfet["spice"], place, renamed("B", "VSUBS")))
    assert misses == ["bulk nets B VSUBS, not B alone"]


@pytest.mark.parametrize("place, old, new", [
    ("first", "D", "S"), ("last", "S", "D"), ("first", "D", "a_1_2#"),
], ids=["first_on_S", "last_on_D", "first_off_D"])
def test_finger_not_between_drain_and_source_fails(tmp_path, nfet, place, old, new):
    misses = nfet_misses(edited(tmp_path, nfet["spice"], place, renamed(old, new)))
    assert misses == ["3 devices between D and S, not nf = 4"]


def test_other_ports_fail(tmp_path, nfet):
    path = edited(tmp_path, nfet["spice"], "subckt", renamed("B", None))
    ports = read_netlist(nfet["spice"]).ports
    assert nfet_misses(path) == [f"ports {' '.join(port for port in ports if port != 'B')}, not D G S B"]


# Magic writes w to 1 nm or finer, and 1 nm either way is the limit
TOLERANCE = pytest.mark.parametrize("change, passes", [(0.001, True), (-0.001, True), (0.0012, False),
                                                       (-0.0012, False)])


@TOLERANCE
def test_width_tolerance(tmp_path, nfet, change, passes):
    w = round(NFET_REQUEST["w"] + change, 6)
    misses = nfet_misses(edited(tmp_path, nfet["spice"], "last", parameter("w", f"w={w}")))
    assert (misses == []) == passes, misses


@TOLERANCE
def test_length_tolerance(tmp_path, nfet, change, passes):
    l = round(NFET_REQUEST["l"] + change, 6)
    misses = nfet_misses(edited(tmp_path, nfet["spice"], "first", parameter("l", f"l={l}")))
    assert (misses == []) == passes, misses


def test_shorted_nfet_fails(damaged):
    misses = fet_misses(read_netlist(damaged["shorted"][0]), SHORTED_REQUEST)
    assert "ports S B, not D G S B" in misses
    assert "gate nets S, not G alone" in misses
    assert "0 devices between D and S, not nf = 2" in misses


@pytest.mark.parametrize("pcell, pins", [("tap", "B"), ("guard_ring", "B"), ("via_stack", "A")])
def test_device_in_bare_pcell_fails(nfet, pcell, pins):
    netlist = read_netlist(nfet["spice"])
    misses = bare_misses(netlist, {"name": "jv_pc_bare", "pcell": pcell})
    assert misses == [f"ports {' '.join(netlist.ports)}, not {pins}", "4 devices, first X0 sky130_fd_pr__nfet_01v8"]


# EXT READER
def test_nets_of_nfet(nfet):
    ports, nets = read_nets(nfet["ext"])
    assert ports == {"D": "m1", "S": "m1", "G": "m1", "B": "li"}
    assert sorted(sorted(net) for net in nets) == [["B"], ["D"], ["G"], ["S"]]
    assert net_misses(ports, nets, NFET_REQUEST) == []


def test_nets_of_via_stack(via_stack):
    ports, nets = read_nets(via_stack)
    assert (ports, nets) == ({"A": "m2"}, [{"A"}])
    assert net_misses(ports, nets, VIA_STACK_REQUEST) == []


def test_via_stack_without_cuts_fails(damaged):
    ports, nets = read_nets(damaged["cut"])
    unnamed = [net for net in nets if "A" not in net]
    assert len(unnamed) == 1
    assert net_misses(ports, nets, VIA_STACK_REQUEST) == [f"nets without a pin: 1, first {min(unnamed[0])}"]


def test_shorted_nets_fail(damaged):
    ports, nets = read_nets(damaged["shorted"][1])
    assert sorted(sorted(net) for net in nets) == [["B"], ["D", "G", "S"]]
    misses = net_misses(ports, nets, SHORTED_REQUEST)
    assert misses == ["pin D shares its net with G S", "pin G shares its net with D S",
                      "pin S shares its net with D G"]


def test_pin_on_two_nets_fails(tmp_path, via_stack):
    lines = via_stack.read_text().splitlines()
    index = numbers(via_stack, 'node "A" ')[0] - 1
    lines.insert(index + 1, lines[index].replace('node "A"', 'node "A_uq0"', 1))
    path = tmp_path / via_stack.name
    path.write_text("\n".join(lines) + "\n")
    ports, nets = read_nets(path)
    assert net_misses(ports, nets, VIA_STACK_REQUEST) == ["nets without a pin: 1, first A_uq0"]


@pytest.mark.parametrize("pin, layer", [("D", "li"), ("B", "m1")])
def test_pin_on_other_layer_fails(nfet, pin, layer):
    ports, nets = read_nets(nfet["ext"])
    wanted = ports[pin]
    ports[pin] = layer
    assert net_misses(ports, nets, NFET_REQUEST) == [f"pin {pin} on {layer}, not {wanted}"]


def test_ext_port_twice_fails(tmp_path, via_stack):
    path = tmp_path / via_stack.name
    path.write_text(via_stack.read_text().replace('port "A"', 'port "A" 0 0 0 1 1 m2\nport "A"', 1))
    number = numbers(path, 'port "A"')[1]
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:{number}: port A is given twice"):
        read_nets(path)


def test_ext_truncated_record_fails(tmp_path, via_stack):
    lines = via_stack.read_text().splitlines(keepends=True)
    index = numbers(via_stack, 'node "A" ')[0] - 1
    path = tmp_path / via_stack.name
    path.write_text("".join(lines[:index]) + " ".join(lines[index].split()[:4]))
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:{index + 1}: node record of 4 fields"):
        read_nets(path)


def test_ext_unknown_record_fails(tmp_path, via_stack):
    path = tmp_path / via_stack.name
    path.write_text(via_stack.read_text().rstrip("\n") + '\ncap "A" "VSUBS" 12\n')
    number = numbers(path, "cap ")[0]
    with pytest.raises(ExtractionError, match=rf"{re.escape(path.name)}:{number}: cannot read: cap"):
        read_nets(path)


def test_ext_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="none.ext: no such file"):
        read_nets(tmp_path / "none.ext")


# SWEEP READER
def sweep_text(count):
    return "".join(f'[[instance]]\nname = "jv_pc_tap_{k}"\npcell = "tap"\nkind = "ntap"\nw = 0.29\nh = 0.85\n\n'
                   for k in range(count))


@pytest.mark.parametrize("count, passes", [(MOST_INSTANCES, True), (MOST_INSTANCES + 1, False)])
def test_sweep_cap(tmp_path, count, passes):
    path = tmp_path / "instances.toml"
    path.write_text(sweep_text(count))
    if passes:
        assert len(sweep_of(path)) == count
    else:
        with pytest.raises(ExtractionError, match=f"{count} instances, more than the budget's {MOST_INSTANCES}"):
            sweep_of(path)


@pytest.mark.parametrize("text, says", [
    ("", "no \\[\\[instance\\]\\]"),
    ('[[instance]]\nname = "jv_pc_x"\npcell = "fet"\nmodel = "nfet_01v8"\nw = 1\nl = 0.15\n', "no 'nf'"),
    ('[[instance]]\nname = "jv_pc_x"\npcell = "resistor"\n', "is not fet, tap"),
    ('[[instance]]\nname = "jv_pc_x"\npcell = "tap"\n[[instance]]\nname = "jv_pc_x"\npcell = "tap"\n',
     "name 'jv_pc_x' is given twice"),
    ('[[instance]\nname = "jv_pc_x"\n', "instances.toml: "),
], ids=["empty", "no_nf", "unknown_pcell", "same_name", "garbled"])
def test_sweep_unread_fails(tmp_path, text, says):
    path = tmp_path / "instances.toml"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=says):
        sweep_of(path)


def test_sweep_missing_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        sweep_of(tmp_path / "instances.toml")
