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
PATHS = ("ls", "bias", "ss", "ea", "buf", "drain", "cgd", "wells")


def run_model_deck(name, body, names, folder, osdi, card):
    preamble = f".control\npre_osdi {osdi}\n.endc\n.include {card}\n.temp {fit.corner_temperature()}"
    return fit.run_deck(name, body, names, folder, preamble)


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


def model_source(vdd, out="OUT"):
    return f"""
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup VDD 1
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPD PD 0 0
CLNA {out} 0 20p
"""


def model_psrr(folder, osdi, card, vdd):
    body = model_source(vdd) + "NLDO VDD 0 VREF OUT OUT PD PGOOD ldo_fit\nILNA OUT 0 8m\n" + PSRR_RUN
    return run_model_deck("model_psrr", body, PSRR_FIGURES, folder, osdi, card)


def model_step(folder, osdi, card, vdd):
    body = model_source(vdd) + "NLDO VDD 0 VREF OUT OUT PD PGOOD ldo_fit\n" + STEP_LOAD + """.control
tran 1n 10u
""" + STEP_MEASURE
    return run_model_deck("model_step", body, ["undershoot"], folder, osdi, card)


def loop_margin(tag):
    """Middlebrook's loop gain from a voltage and a current injection at one break, and its phase margin.

    VINJ sits between the driving node and the loading node; IINJ feeds the
    driving node. The deck names the two nodes driver and load.
    """
    return f"""alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 1g
set first = $curplot
let tv = -v(driver)/v(load)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let ix = -i(vinj)
let ti = (1 - ix)/ix
let tv = {{$first}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_{tag} when tdb=0 fall=1
meas ac phase_{tag} find tph at=$&fc_{tag}
"""


def wrap_margin(phase):
    """Phase margin from the phase at crossover; cph unwraps from 0 or from -360 at low frequency."""
    pm = (180.0 + phase) % 360.0
    return pm if pm <= 180.0 else pm - 360.0


def model_loop(folder, osdi, card, vdd):
    """The model's loop broken between OUT and SENSE, at each load."""
    body = model_source(vdd, out="driver") + """NLDO VDD 0 VREF driver load PD PGOOD ldo_fit
VINJ load driver dc 0 ac 1
IINJ 0 driver dc 0 ac 0
ILNA driver 0 0
.control
alter @vsup[acmag] = 0
"""
    return margins_at_loads(lambda deck, names: run_model_deck("model_loop", deck, names, folder, osdi, card), body)


def load_tag(load_ma):
    return f"{load_ma:g}".replace(".", "p")


def margins_at_loads(run, body):
    """Phase margin and crossover at each load, from one deck that steps ILNA."""
    names = []
    for load in LOADS_MA:
        tag = load_tag(load)
        body += f"alter @ilna[dc] = {load}m\n" + loop_margin(tag)
        names += [f"fc_{tag}", f"phase_{tag}"]
    figures = run(body + ".endc", names)
    return [(wrap_margin(figures[f"phase_{load_tag(load)}"]), figures[f"fc_{load_tag(load)}"]) for load in LOADS_MA]


def transistor_loop(folder, vdd, vddl):
    """The transistors' loop broken between the divider's FB and the amplifier's FB_EA, as in benches/loop.sp."""
    body = transistor_source(vdd, vddl) + """XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD driver load 0 0 0 0 0 0 0 ldo_core
VINJ load driver dc 0 ac 1
IINJ 0 driver dc 0 ac 0
ILNA OUT 0 0
CPG PGOOD 0 20f
.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1
.control
alter @vsup[acmag] = 0
"""
    return margins_at_loads(lambda deck, names: fit.run_deck("transistor_loop", deck, names, folder), body)


def pm_difference(model_margins, transistor_margins):
    """The model's margin against the transistors' at the load where the transistors' is lowest."""
    if len(model_margins) != len(transistor_margins) or not model_margins:
        raise ValueError("the model and the transistors were not run at the same loads")
    worst = min(range(len(transistor_margins)), key=lambda index: transistor_margins[index])
    return abs(model_margins[worst] - transistor_margins[worst]), worst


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
    body = transistor_source(vdd, vddl) + """XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB 0 0 0 0 0 0 0 ldo_core
ILNA OUT 0 8m
.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1
""" + PSRR_RUN
    return fit.run_deck("transistor_psrr", body, PSRR_FIGURES, folder)


def transistor_step(folder, vdd, vddl):
    body = transistor_source(vdd, vddl) + "XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB 0 0 0 0 0 0 0 ldo_core\n" + STEP_LOAD + """.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1
.control
save v(out)
tran 1n 7u
""" + STEP_MEASURE
    return fit.run_deck("transistor_step", body, ["undershoot"], folder)


def pass_with_well_pin(netlist):
    """ldo_pass from the corner's netlist with its well capacitors moved to a pin of their own, and their count."""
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
    return ".subckt ldo_pass_paths VDD GATE OUT VSS VDD_WELL\n" + "\n".join(lines) + "\n.ends\n", moved


def transistor_paths(folder, vdd, vddl, c_gd):
    """The supply's paths at 1 MHz by superposition: each block's VDD pin gets its own AC source.

    The pass device's Cgd is moved to a source of its own with a negative
    capacitor in parallel with the device and a positive one to that source.
    """
    netlist = os.environ["SIGNOFF_NETLIST"]
    pass_paths, wells = pass_with_well_pin(netlist)
    # a pass netlist with no well capacitor on VDD leaves that path out
    paths = [path for path in PATHS if wells or path != "wells"]
    sources = {"ls": "VDD_LS", "bias": "VDD_BIAS", "ss": "VDD_SS", "ea": "VDD_EA", "buf": "VDD_BUF",
               "drain": "VDD_DRAIN", "cgd": "VDD_CGD", "wells": "VDD_WELL"}
    core = f"""
{pass_paths}
.subckt ldo_core_paths VDD VSS VDDL VREF OUT PD CLK PGOOD {" ".join(sources.values())}
xls VDDL VDD_LS VSS PD PD_HV PDB_HV ldo_ls
xbias VDD_BIAS VSS PD_HV PDB_HV VBP ldo_bias
xss VDD_SS VSS VBP PD_HV RAMP ldo_softstart
xea VDD_EA VSS VBP VREF RAMP FB EA_OUT ldo_ea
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
        net = {"FB_EA": "FB", "VREF_SEL": "VREF"}.get(net, net)
        core += f"cw{index} {net} VSS {value}\n"
    core += ".ends\n"
    body = core + transistor_source(vdd, vddl).replace(f"VSUP vsup 0 dc {vdd} ac 1", f"VSUP vsup 0 dc {vdd}")
    for path, node in sources.items():
        body += f"V{path} {node} VDD dc 0 ac 0\n"
    body += f"XCORE VDD 0 VDDL VREF OUT PD CLK PGOOD {' '.join(sources.values())} ldo_core_paths\n"
    body += "ILNA OUT 0 8m\n.nodeset v(xcore.xbias.nb)=1.0 v(xcore.vbp)=2.1\n.control\n"
    for path in paths:
        body += f"alter @v{path}[acmag] = 1\nac lin 1 1meg 1meg\n"
        body += fit.echo_complex(f"path_{path}", "v(out)")
        body += f"alter @v{path}[acmag] = 0\n"
    body += ".endc"
    names = [f"path_{path}_{part}" for path in paths for part in ("re", "im")]
    figures = fit.run_deck("transistor_paths", body, names, folder)
    return {path: fit.complex_figure(figures, f"path_{path}") for path in paths}


def db(value):
    return 20.0 * math.log10(abs(value)) if value else -math.inf


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    folder, params, report, card, osdi = fit.fit_here()

    model = model_psrr(folder, osdi, card, vdd)
    model.update(model_step(folder, osdi, card, vdd))
    margins = model_loop(folder, osdi, card, vdd)
    transistors = transistor_psrr(folder, vdd, vddl)
    transistors.update(transistor_step(folder, vdd, vddl))
    transistor_margins = transistor_loop(folder, vdd, vddl)
    paths = transistor_paths(folder, vdd, vddl, params["c_gd"])

    print(f"psrr_error = {abs(model['psrr_1mhz'] - transistors['psrr_1mhz']):.4g}")
    for name in ("psrr_1mhz", "psrr_10khz", "psrr_10mhz", "vout", "undershoot"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistors[name]:.6g}")

    # phase margins, each loop broken by double injection
    for load, (pm, fc), (transistor_pm, transistor_fc) in zip(LOADS_MA, margins, transistor_margins):
        tag = load_tag(load)
        print(f"model_pm_{tag}ma = {pm:.4g}")
        print(f"transistor_pm_{tag}ma = {transistor_pm:.4g}")
        print(f"model_fc_{tag}ma_mhz = {fc / 1e6:.4g}")
        print(f"transistor_fc_{tag}ma_mhz = {transistor_fc / 1e6:.4g}")
    difference, worst = pm_difference([pm for pm, _ in margins], [pm for pm, _ in transistor_margins])
    print(f"model_pm = {min(pm for pm, _ in margins):.4g}")
    print(f"transistor_pm = {min(pm for pm, _ in transistor_margins):.4g}")
    print(f"pm_difference = {difference:.4g}")
    print(f"pm_worst_load_ma = {LOADS_MA[worst]:g}")

    # follower at its working point
    print(f"follower_current_ua = {report['i_follower'] * 1e6:.4g}")
    print(f"pullup_current_ua = {report['i_pullup'] * 1e6:.4g}")
    print(f"holder_current_ua = {report['i_holder'] * 1e6:.4g}")
    print(f"follower_gm_us = {report['g_follower'] * 1e6:.4g}")
    print(f"follower_go_us = {params['g_gate'] * 1e6:.4g}")

    # each path's share of OUT per volt on the supply pins, against the sum
    total = sum(paths.values())
    print(f"path_sum_db = {db(total):.4g}")
    for path in paths:
        print(f"path_{path}_db = {db(paths[path]):.4g}")
    print(f"path_core_db = {db(paths['ea'] + paths['buf'] + paths['bias'] + paths['ss']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.SimulationError, KeyError, ValueError, ZeroDivisionError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
