"""ldo_bias device table."""

from schematic import main, mim, mos, resistor

TITLE = "Beta-multiplier bias reference with start-up and power-down"
PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "PD_HV"), ("in", "PDB_HV"), ("out", "VBP")]

DEVICES = [
    mos("pfet_g5v0d10v5", "M1", {"W": 4, "L": 2}, "VBP", "VBP", "VDD", "VDD",
        "bias unit finger, diode for VBP"),
    mos("pfet_g5v0d10v5", "M2", {"W": 4, "L": 2}, "NB", "VBP", "VDD", "VDD",
        "bias unit finger, mirror into M3"),
    mos("nfet_g5v0d10v5", "M3", {"W": 4, "L": 4}, "NB", "NB", "VSS", "VSS",
        "W/L 1 keeps it near strong inversion, large for matching"),
    mos("nfet_g5v0d10v5", "M4", {"W": 32, "L": 4, "nf": 8}, "VBP", "NB", "NR", "VSS",
        "8 copies of M3, K=8 lowers mirror error gain"),
    resistor("R1", {"W": 1, "L": 184}, "NR", "VSS", "VSS",
        "sets 2 uA, current goes as 1/R^2"),
    mos("pfet_g5v0d10v5", "M5", {"W": 1, "L": 0.5}, "VBP", "PDB_HV", "VDD", "VDD",
        "VBP to VDD in power-down"),
    mos("nfet_g5v0d10v5", "M6", {"W": 1, "L": 0.5}, "NB", "PD_HV", "VSS", "VSS",
        "NB to VSS in power-down"),
    mos("nfet_g5v0d10v5", "M7", {"W": 1, "L": 0.5}, "SW", "PDB_HV", "NB", "VSS",
        "start-up series switch, open in power-down"),
    mos("nfet_g5v0d10v5", "M8", {"W": 1, "L": 1}, "VBP", "DET", "SW", "VSS",
        "start-up injector, pulls VBP down and NB up"),
    mos("nfet_g5v0d10v5", "M9", {"W": 8, "L": 1, "nf": 2}, "DET", "NB", "VSS", "VSS",
        "detect, wide so it beats M10 below the NB operating point"),
    mos("pfet_g5v0d10v5", "M10", {"W": 0.42, "L": 20}, "DET", "DETB", "VDD", "VDD",
        "keeper, weak, off once started"),
    mos("pfet_g5v0d10v5", "M11", {"W": 1, "L": 0.5}, "DET", "PDB_HV", "VDD", "VDD",
        "holds DET high in power-down"),
    mos("pfet_g5v0d10v5", "M12", {"W": 1, "L": 1}, "DETB", "DET", "VDD", "VDD",
        "keeper inverter"),
    mos("nfet_g5v0d10v5", "M13", {"W": 1, "L": 1}, "DETB", "DET", "VSS", "VSS",
        "keeper inverter"),
    mim("C1", {"W": 8, "L": 8}, "DET", "VDD",
        "couples DET up with a supply ramp"),
    mim("C2", {"W": 5, "L": 5}, "DETB", "VSS",
        "holds DETB low during the ramp"),
]

if __name__ == "__main__":
    main(TITLE, PORTS, DEVICES, columns=4)
