"""ldo_ls device table."""

from schematic import main, mim, mos, resistor

TITLE = "Power-down level shifter, VDDL to VDD, power-down when VDDL is absent"
PORTS = [("io", "VDDL"), ("io", "VDD"), ("io", "VSS"), ("in", "PD"), ("out", "PD_HV"), ("out", "PDB_HV")]

DEVICES = [
    mos("pfet_01v8", "M1", {"W": 1, "L": 0.35}, "PDN", "PD", "VDDL", "VDDL",
        "input inverter, drives M4 only, long to cut leakage from VDDL"),
    mos("nfet_01v8", "M2", {"W": 0.5, "L": 0.35}, "PDN", "PD", "VSS", "VSS",
        "input inverter, long to cut leakage from VDDL"),
    mos("nfet_g5v0d10v5", "M3", {"W": 4, "L": 0.5}, "A", "PD", "VSS", "VSS",
        "pull-down, beats M5 at VDDL 1.62 V ss cold"),
    mos("nfet_g5v0d10v5", "M4", {"W": 4, "L": 0.5}, "B", "PDN", "VSS", "VSS",
        "pull-down, beats M6 at VDDL 1.62 V ss cold"),
    mos("pfet_g5v0d10v5", "M5", {"W": 0.42, "L": 1}, "A", "B", "VDD", "VDD",
        "cross-coupled pair, weak"),
    mos("pfet_g5v0d10v5", "M6", {"W": 0.42, "L": 1}, "B", "A", "VDD", "VDD",
        "cross-coupled pair, weak"),
    mos("pfet_g5v0d10v5", "M7", {"W": 0.42, "L": 20}, "X", "X", "VDD", "VDD",
        "diode, drops VSG of M8 below threshold while VDDL is up"),
    mos("pfet_g5v0d10v5", "M8", {"W": 0.42, "L": 20}, "B", "VDDL", "X", "VDD",
        "weak pull-up of B, on only when VDDL is absent"),
    mos("nfet_g5v0d10v5", "M13", {"W": 0.42, "L": 1}, "A", "B", "VSS", "VSS",
        "keeper, pulls A low once B is high so M6 restores B to VDD"),
    mos("pfet_g5v0d10v5", "M9", {"W": 1, "L": 0.5}, "PDB_HV", "B", "VDD", "VDD",
        "buffer, 50 fF plus M11/M12"),
    mos("nfet_g5v0d10v5", "M10", {"W": 0.5, "L": 0.5}, "PDB_HV", "B", "VSS", "VSS",
        "buffer"),
    mos("pfet_g5v0d10v5", "M11", {"W": 3, "L": 0.5}, "PD_HV", "PDB_HV", "VDD", "VDD",
        "output driver, 150 fF"),
    mos("nfet_g5v0d10v5", "M12", {"W": 1.5, "L": 0.5}, "PD_HV", "PDB_HV", "VSS", "VSS",
        "output driver"),
]

if __name__ == "__main__":
    main(TITLE, PORTS, DEVICES, columns=4)
