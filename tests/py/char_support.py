import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# Import char from this checkout whatever folder pytest was started in
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char.characterise import Cell, Corner, Grid  # noqa: E402
from char.errors import CharacterisationError  # noqa: E402
from char.function import Function  # noqa: E402

SUPPLY_PORTS = ["VGND", "VNB", "VPB", "VPWR"]


def grid_of_lists(transitions, load_count=2, first_load=0.001, max_transition=1.0):
    return Grid(list(transitions), first_load, load_count, 0.8, 1.0, 70.0, 0.1, 0.01, max_transition,
                2e-4, 1e-16, 1.0, 1000.0)


def cell_of_function(text, inputs=None, name="jv_test_1"):
    function = Function(text)
    inputs = list(inputs or function.inputs)
    ports = inputs + SUPPLY_PORTS + ["Y"]
    return Cell(name, Path(f"{name}.spice"), ports, function, "Y", 0.06, "", inputs)


def corner(vdd=1.8):
    return Corner("tt_025C_1v80", "tt", vdd, 25.0)


def netlist_text(name, ports):
    return f"* {name}\n.subckt {name} {' '.join(ports)}\n.ends {name}\n"


def fails(call, *words, error=CharacterisationError):
    with pytest.raises(error) as caught:
        call()
    message = str(caught.value)
    for word in words:
        assert word in message, f"'{word}' not in: {message}"
    return message
