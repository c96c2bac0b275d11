#!/usr/bin/env python3
"""Model bench: fit the model at this corner, then compare it with the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = fit.ROOT
LOADS_MA = (0.0, 0.5, 8.0)
PATHS = ("ls", "bias", "ea", "buf", "drain", "cgd", "wells")


def run_model_deck(name, body, names, folder, osdi, card):
    return fit.run_deck(name, body, names, folder, f".control\npre_osdi {osdi}\n.endc\n.include {card}")


PSRR_RUN = """.control
op
let vout = v(out)
echo "vout = $&vout"
ac dec 20 1k 100meg
let rejection = -db(v(out)/v(vdd))
meas ac psrr_10khz find rejection at=10k
meas ac psrr_1mhz find rejection at=1meg
meas ac psrr_10mhz find rejection at=10meg
.endc"""
PSRR_FIGURES = ["vout", "psrr_10khz", "psrr_1mhz", "psrr_10mhz"]

# the step bench's load and undershoot
STEP_LOAD = "ILNA OUT 0 PWL(0 0.5m 4u 0.5m 4.1u 8m 7u 8m 7.1u 0.5m 10u 0.5m)\n"
STEP_MEASURE = """meas tran vout_before avg v(out) from=3.5u to=4u
meas tran vout_low min v(out) from=4u to=7u
let undershoot = (vout_before - vout_low)*1000
echo "undershoot = $&undershoot"
.endc"""


def model_source(vdd):
    return f"""
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup VDD 1
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPD PD 0 0
CLNA OUT 0 20p
"""


def model_psrr(folder, osdi, card, vdd):
    body = model_source(vdd) + "NLDO VDD 0 VREF OUT OUT PD PGOOD ldo_fit\nILNA OUT 0 8m\n" + PSRR_RUN
    return run_model_deck("model_psrr", body, PSRR_FIGURES, folder, osdi, card)


def model_step(folder, osdi, card, vdd):
    body = model_source(vdd) + "NLDO VDD 0 VREF OUT OUT PD PGOOD ldo_fit\n" + STEP_LOAD + """.control
tran 1n 10u
""" + STEP_MEASURE
    return run_model_deck("model_step", body, ["undershoot"], folder, osdi, card)


def model_loop(folder, osdi, card, vdd, load_ma):
    """Loop gain by voltage injection between OUT and SENSE, where the divider's input is high impedance."""
    tag = f"{load_ma:g}".replace(".", "p")
    body = model_source(vdd) + f"""NLDO VDD 0 VREF OUT SENSE PD PGOOD ldo_fit
VINJ SENSE OUT dc 0 ac 1
ILNA OUT 0 {load_ma}m
.control
alter @vsup[acmag] = 0
ac dec 50 10k 100meg
let loop = -v(out)/v(sense)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac fc when magnitude=0
meas ac phase_at_fc find phase when magnitude=0
let pm = 180 + phase_at_fc
echo "pm = $&pm"
.endc"""
    figures = run_model_deck(f"model_loop_{tag}", body, ["pm", "fc"], folder, osdi, card)
    # cph unwraps from the low-frequency phase, which sits at 0 or -360
    pm = figures["pm"] % 360.0
    return pm if pm <= 180.0 else pm - 360.0, figures["fc"]


def transistor_source(vdd, vddl):
    return f"""
.include {ROOT / "spice" / "ldo_top.spice"}
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
CLNA OUT 0 20p
"""


def transistor_psrr(folder, vdd, vddl):
    body = transistor_source(vdd, vddl) + """XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB ldo_core
ILNA OUT 0 8m
.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1
""" + PSRR_RUN
    return fit.run_deck("transistor_psrr", body, PSRR_FIGURES, folder)


def transistor_step(folder, vdd, vddl):
    body = transistor_source(vdd, vddl) + "XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB ldo_core\n" + STEP_LOAD + """.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1
.control
save v(out)
tran 1n 7u
""" + STEP_MEASURE
    return fit.run_deck("transistor_step", body, ["undershoot"], folder)


def pass_with_well_pin(netlist):
    """ldo_pass from the corner's netlist with its capacitors moved to a pin of their own."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ldo_pass (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise fit.SimulationError("no ldo_pass in the netlist")
    ports = match.group(1).split()
    if ports[:4] != ["VDD", "GATE", "OUT", "VSS"]:
        raise fit.SimulationError(f"ldo_pass has ports {ports}")
    lines = []
    moved = 0
    for line in match.group(2).strip().splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and "VDD" in words[1:3]:
            words = [("VDD_WELL" if word == "VDD" else word) for word in words]
            moved += 1
        lines.append(" ".join(words))
    if moved == 0:
        raise fit.SimulationError("ldo_pass has no capacitor on VDD")
    return ".subckt ldo_pass_paths VDD GATE OUT VSS VDD_WELL\n" + "\n".join(lines) + "\n.ends\n"


def transistor_paths(folder, vdd, vddl, c_gd):
    """The supply's paths at 1 MHz by superposition: each block's VDD pin gets its own AC source.

    The pass device's Cgd is moved to a source of its own with a negative
    capacitor in parallel with the device and a positive one to that source.
    """
    netlist = os.environ["SIGNOFF_NETLIST"]
    sources = {"ls": "VDD_LS", "bias": "VDD_BIAS", "ea": "VDD_EA", "buf": "VDD_BUF",
               "drain": "VDD_DRAIN", "cgd": "VDD_CGD", "wells": "VDD_WELL"}
    core = f"""
{pass_with_well_pin(netlist)}
.subckt ldo_core_paths VDD VSS VDDL VREF OUT PD CLK PGOOD {" ".join(sources.values())}
xls VDDL VDD_LS VSS PD PD_HV PDB_HV ldo_ls
xbias VDD_BIAS VSS PD_HV PDB_HV VBP ldo_bias
xss VSS VREF PD_HV PDB_HV VREF_SS ldo_softstart
xea VDD_EA VSS VBP VREF_SS FB EA_OUT ldo_ea
xbuf VDD_BUF VSS VBP EA_OUT GATE ldo_buf
xpass VDD_DRAIN GATE OUT VSS VDD_WELL ldo_pass_paths
cgd_off GATE VDD_DRAIN {-c_gd}
cgd_on GATE VDD_CGD {c_gd}
xdiv OUT PGTAP FB VSS ldo_div
xcout OUT VSS ldo_cout
xclamp PD_HV GATE EA_OUT OUT VSS ldo_clamp
xpg VDDL VSS CLK PGTAP VREF PGOOD ldo_pgcomp
"""
    for index, (net, value) in enumerate(fit.wire_loads().items()):
        net = "FB" if net == "FB_EA" else net
        core += f"cw{index} {net} VSS {value}\n"
    core += ".ends\n"
    body = core + transistor_source(vdd, vddl).replace(f"VSUP vsup 0 dc {vdd} ac 1", f"VSUP vsup 0 dc {vdd}")
    for path, node in sources.items():
        body += f"V{path} {node} VDD dc 0 ac 0\n"
    body += f"XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD {' '.join(sources.values())} ldo_core_paths\n"
    body += "ILNA OUT 0 8m\n.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1\n.control\n"
    for path in PATHS:
        body += f"alter @v{path}[acmag] = 1\nac lin 1 1meg 1meg\n"
        body += fit.echo_complex(f"path_{path}", "v(out)")
        body += f"alter @v{path}[acmag] = 0\n"
    body += ".endc"
    names = [f"path_{path}_{part}" for path in PATHS for part in ("re", "im")]
    figures = fit.run_deck("transistor_paths", body, names, folder)
    return {path: fit.complex_figure(figures, f"path_{path}") for path in PATHS}


def db(value):
    return 20.0 * math.log10(abs(value)) if value else -math.inf


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    folder, params, card, osdi = fit.fit_here()

    model = model_psrr(folder, osdi, card, vdd)
    model.update(model_step(folder, osdi, card, vdd))
    margins = [model_loop(folder, osdi, card, vdd, load) for load in LOADS_MA]
    transistors = transistor_psrr(folder, vdd, vddl)
    transistors.update(transistor_step(folder, vdd, vddl))
    paths = transistor_paths(folder, vdd, vddl, params["c_gd"])

    print(f"psrr_error = {abs(model['psrr_1mhz'] - transistors['psrr_1mhz']):.4g}")
    for name in ("psrr_1mhz", "psrr_10khz", "psrr_10mhz", "vout", "undershoot"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistors[name]:.6g}")
    for load, (pm, fc) in zip(LOADS_MA, margins):
        tag = f"{load:g}".replace(".", "p")
        print(f"model_pm_{tag}ma = {pm:.4g}")
        print(f"model_fc_{tag}ma_mhz = {fc / 1e6:.4g}")
    print(f"model_pm = {min(pm for pm, _ in margins):.4g}")

    # each path's share of OUT per volt on the supply pins, against the sum
    total = sum(paths.values())
    print(f"path_sum_db = {db(total):.4g}")
    for path in PATHS:
        print(f"path_{path}_db = {db(paths[path]):.4g}")
    print(f"path_core_db = {db(paths['ea'] + paths['buf'] + paths['bias']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.SimulationError, KeyError, ValueError, ZeroDivisionError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
