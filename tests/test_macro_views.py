"""The macro's LEF, xschem symbol and Verilog stub against the README's ports table."""

import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "ldo_top.lef"

# table direction -> LEF DIRECTION, symbol dir, Verilog direction
DIRECTIONS = {
    "supply": ("INOUT", "inout", "inout"),
    "input": ("INPUT", "in", "input"),
    "output": ("OUTPUT", "out", "output"),
}
SUPPLY_USE = {"VDD": "POWER", "VDDL": "POWER", "VSS": "GROUND"}


def ports_table(text):
    """(port, direction) rows of the README's Ports table, in order."""
    lines = text.splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise AssertionError("README has no Ports section")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[0] in ("Port", "") or set(cells[0]) <= set("-: "):
            continue
        rows.append((cells[0], cells[1]))
    if not rows:
        raise AssertionError("the Ports table has no rows")
    return rows


def lef_pins(text):
    """(pin, direction, use, first rectangle) of every PIN in a LEF macro, in file order."""
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, flags=re.S | re.M):
        name, body = match.groups()
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        rect = re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if not direction or not use or not rect:
            raise AssertionError(f"LEF pin {name} lacks a direction, a use or a shape")
        pins.append((name, direction.group(1), use.group(1), tuple(float(v) for v in rect.groups())))
    return pins


def symbol_pins(text):
    """(name, dir) of the symbol's pin boxes, in the order xschem lists them."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            fields = dict(re.findall(r"(\w+)=(\S+?)(?=[\s}])", line))
            pins.append((fields.get("name"), fields.get("dir")))
    return pins


def stub_ports(path):
    """(port, direction) of the Verilog stub with its power pins, through Yosys."""
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -DUSE_POWER_PINS {path}; write_json -"],
        capture_output=True, text=True, check=True)
    module = json.loads(result.stdout[result.stdout.index("{"):])["modules"]["ldo_top"]
    return [(name, port["direction"]) for name, port in module["ports"].items()]


@pytest.fixture(scope="module")
def table():
    return ports_table((ROOT / "README.md").read_text())


def test_table_reads_known_rows():
    text = "## Ports\n\n| Port | Direction |\n| --- | --- |\n| VDD | supply |\n| OUT | output |\n\n## Next\n| X | input |\n"
    assert ports_table(text) == [("VDD", "supply"), ("OUT", "output")]


def test_table_missing_fails():
    with pytest.raises(AssertionError):
        ports_table("## Results\n| VDD | supply |\n")


def test_lef_pins(table):
    if not LEF.exists():
        pytest.fail(f"no {LEF.relative_to(ROOT)}: run make layout first")
    pins = lef_pins(LEF.read_text())
    expected = [(name, DIRECTIONS[direction][0], SUPPLY_USE.get(name, "SIGNAL"))
                for name, direction in table]
    assert sorted(pin[:3] for pin in pins) == sorted(expected)


def test_lef_pins_along_the_bottom_edge_in_table_order(table):
    if not LEF.exists():
        pytest.fail(f"no {LEF.relative_to(ROOT)}: run make layout first")
    pins = lef_pins(LEF.read_text())
    assert all(rect[1] == 0.0 for *_, rect in pins)
    by_x = [name for name, *_, rect in sorted(pins, key=lambda pin: pin[3][0])]
    assert by_x == [name for name, _ in table]


def test_lef_pin_reads_known_text():
    text = ("  PIN OUT\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met4 ;\n"
            "        RECT 70.5 0.0 78.5 1.0 ;\n    END\n  END OUT\n")
    assert lef_pins(text) == [("OUT", "OUTPUT", "SIGNAL", (70.5, 0.0, 78.5, 1.0))]


def test_lef_pin_without_shape_fails():
    text = "PIN VDD\n  DIRECTION INOUT ;\n  USE POWER ;\nEND VDD\n"
    with pytest.raises(AssertionError):
        lef_pins(text)


def test_symbol_pins_in_table_order(table):
    pins = symbol_pins((ROOT / "xschem" / "ldo_top.sym").read_text())
    assert pins == [(name, DIRECTIONS[direction][1]) for name, direction in table]


def test_stub_ports_in_table_order(table):
    ports = stub_ports(ROOT / "macro" / "ldo_top.v")
    assert ports == [(name, DIRECTIONS[direction][2]) for name, direction in table]
