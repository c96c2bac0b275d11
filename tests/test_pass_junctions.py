import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pass_junctions", ROOT / "scripts" / "pass_junctions.py")
pass_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_junctions)

# 1000 um2 and 100 um of p-well, 2000 um2 and 200 um of deep n-well
GEOMETRY = {"pwell": (1000.0, 100.0), "dnwell": (2000.0, 200.0)}
NETLIST = ".subckt ldo_pass VDD GATE OUT VSS\nX0 VDD GATE OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5\n.ends\n"


def test_known_caps_at_tt():
    out_vdd, vdd_vss = pass_junctions.junction_caps(GEOMETRY, "tt")
    assert out_vdd == pytest.approx((382.4 + 37.43) * 1e-15)
    assert vdd_vss == pytest.approx((154.86 + 163.32) * 1e-15)


def test_slow_corner_has_more_than_fast():
    slow, _ = pass_junctions.junction_caps(GEOMETRY, "ss")
    fast, _ = pass_junctions.junction_caps(GEOMETRY, "ff")
    assert slow > fast


def test_caps_go_inside_the_subcircuit():
    text = pass_junctions.add_caps(NETLIST, 1e-12, 2e-13)
    lines = text.splitlines()
    assert lines[-1] == ".ends"
    assert lines[-3:-1] == ["Cjunction_pwell OUT VDD 1e-12", "Cjunction_dnwell VDD VSS 2e-13"]


def test_missing_well_fails():
    with pytest.raises(pass_junctions.JunctionError, match="dnwell"):
        pass_junctions.junction_caps({"pwell": (1000.0, 100.0)}, "tt")


def test_unknown_process_fails():
    with pytest.raises(pass_junctions.JunctionError, match="nokit"):
        pass_junctions.junction_caps(GEOMETRY, "nokit")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(pass_junctions.JunctionError):
        pass_junctions.add_caps("X0 VDD GATE OUT OUT nfet\n", 1e-12, 2e-13)
