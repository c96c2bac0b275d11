import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mim_plates", ROOT / "scripts" / "mim_plates.py")
mim_plates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mim_plates)

TEXT = (ROOT / "tests" / "cases" / "mim_netlist.spice").read_text()
# 1000 um2 of overlap in a 26 x 26 unit is 84.03 fF; 100 um2 in the 10 x 20 unit is 8.403 fF
AREAS = {(26.0, 26.0): [1000.0, 1000.0], (10.0, 20.0): [100.0]}


def wiring(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}


def test_devices_are_read_with_their_plates():
    assert mim_plates.mim_devices(TEXT) == [("EA_OUT", "VSS", 26.0, 26.0), ("EA_OUT", "VSS", 26.0, 26.0),
                                            ("VBP", "VDD", 20.0, 10.0)]


def test_known_overlap_is_taken_from_each_pair():
    removed = mim_plates.overlap_by_nets(mim_plates.mim_devices(TEXT), AREAS)
    assert removed[frozenset(("EA_OUT", "VSS"))] == pytest.approx(168.06e-15)
    assert removed[frozenset(("VBP", "VDD"))] == pytest.approx(8.403e-15)

    caps = wiring(mim_plates.strip(TEXT, removed))
    assert caps[("EA_OUT", "VSS")] == pytest.approx(31.94e-15)
    assert caps[("VDD", "VBP")] == pytest.approx(31.597e-15)
    assert caps[("EA_OUT", "VDD")] == pytest.approx(0.2e-15)


def test_unequal_units_fail():
    areas = {(26.0, 26.0): [1000.0, 900.0], (10.0, 20.0): [100.0]}
    with pytest.raises(mim_plates.PlateError, match="differ"):
        mim_plates.overlap_by_nets(mim_plates.mim_devices(TEXT), areas)


def test_unit_missing_from_layout_fails():
    with pytest.raises(mim_plates.PlateError, match="10.0 x 20.0"):
        mim_plates.overlap_by_nets(mim_plates.mim_devices(TEXT), {(26.0, 26.0): [1000.0, 1000.0]})


def test_overlap_larger_than_wiring_fails():
    removed = mim_plates.overlap_by_nets(mim_plates.mim_devices(TEXT), AREAS)
    text = TEXT.replace("Cw0 EA_OUT VSS 2.0e-13", "Cw0 EA_OUT VSS 1.0e-13")
    with pytest.raises(mim_plates.PlateError, match="less than"):
        mim_plates.strip(text, removed)


def test_plates_without_wiring_fail():
    removed = mim_plates.overlap_by_nets(mim_plates.mim_devices(TEXT), AREAS)
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("Cw2"))
    with pytest.raises(mim_plates.PlateError, match="VBP-VDD"):
        mim_plates.strip(text, removed)


def test_device_without_sizes_fails():
    with pytest.raises(mim_plates.PlateError, match="without w and l"):
        mim_plates.mim_devices("X0 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=26\n")
