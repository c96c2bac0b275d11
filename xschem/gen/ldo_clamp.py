"""ldo_clamp device table."""

from schematic import main, mim, mos, resistor

TITLE = "Power-down clamps of GATE and EA_OUT and output discharge"
PORTS = [("in", "PD_HV"), ("io", "GATE"), ("io", "EA_OUT"), ("io", "OUT"), ("io", "VSS")]

DEVICES = [
    mos("nfet_g5v0d10v5", "M1", {"W": 0.42, "L": 0.5}, "GATE", "PD_HV", "VSS", "VSS",
        "minimum width, least junction and overlap on GATE"),
    mos("nfet_g5v0d10v5", "M2", {"W": 1, "L": 0.5}, "EA_OUT", "PD_HV", "VSS", "VSS",
        "EA_OUT clamp"),
    resistor("R1", {"W": 4, "L": 8}, "OUT", "DIS", "VSS",
        "about 900 ohm, 1.5 mA from 1.5 V; 4 um wide for the current"),
    mos("nfet_g5v0d10v5", "M3", {"W": 10, "L": 0.5, "nf": 2}, "DIS", "PD_HV", "VSS", "VSS",
        "discharge switch, about 60 ohm on"),
]

if __name__ == "__main__":
    main(TITLE, PORTS, DEVICES, columns=4)
