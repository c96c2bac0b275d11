#!/usr/bin/env python3
"""Block runs of the regulator at one corner, and the model parameters fitted from them."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TWO_PI = 2.0 * math.pi
F_HIGH = 1e6
F_POLE = 3e6


class SimulationError(RuntimeError):
    pass


def read_figures(text, names):
    """Figures printed as 'name = number'; every name asked for must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SimulationError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing from the simulation output: " + ", ".join(missing))
    return found


def run_deck(name, body, names, folder, preamble=None):
    """Write a deck, by default on the corner's header and netlist, run ngspice, return its figures."""
    if preamble is None:
        preamble = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{preamble}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=1200)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return read_figures(log, names)


def complex_figure(figures, stem):
    return complex(figures[stem + "_re"], figures[stem + "_im"])


def echo_complex(stem, expression):
    return (f"let {stem}_c = {expression}\nlet {stem}_re = real({stem}_c)\nlet {stem}_im = imag({stem}_c)\n"
            f"echo \"{stem}_re = $&{stem}_re\"\necho \"{stem}_im = $&{stem}_im\"\n")


def wire_loads(top=ROOT / "spice" / "ldo_top.spice"):
    """The estimated wire loads of ldo_core, by net."""
    loads = {}
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[2] == "VSS":
            loads[words[1]] = parse_value(words[3])
    return loads


def parse_value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", word)
    if not match:
        raise ValueError(f"not a value: {word}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Closed-form fits

def fit_pass(weak, strong, ut):
    """EKV-style pass device from two weak-inversion and two strong-inversion (Vgs, Id) points."""
    (v1, i1), (v2, i2) = weak
    (v3, i3), (v4, i4) = strong
    n = (v2 - v1) / (ut * math.log(i2 / i1))
    root_k = (math.sqrt(i4) - math.sqrt(i3)) / (v4 - v3)
    vt = v4 - math.sqrt(i4) / root_k
    return {"n_p": n, "k_p": root_k * root_k, "vt_p": vt}


def fit_square_law(current, voltage, conductance):
    """Square-law device through one point with its slope: I = k (V - vt)^2."""
    overdrive = 2.0 * current / conductance
    return {"k": current / overdrive ** 2, "vt": voltage - overdrive}


def fit_amplifier(gm, gain_low, gain_high, frequency=F_POLE):
    """Two poles from the gain at one frequency: gain_low / gain = (1 + s tau_1)(1 + s tau_2).

    The low-frequency gain gives go, and tau_1 = c / go.
    """
    omega = TWO_PI * frequency
    ratio = gain_low / gain_high
    product = (1.0 - ratio.real) / omega ** 2
    total = ratio.imag / omega
    if total <= 0.0 or product <= 0.0 or total * total < 4.0 * product:
        raise ValueError(f"amplifier response {gain_high} at {frequency:g} Hz has no two real poles")
    spread = math.sqrt(total * total - 4.0 * product)
    tau_1 = (total + spread) / 2.0
    go = gm / abs(gain_low)
    return {"go": go, "c": go * tau_1, "tau_2": (total - spread) / 2.0}


def fit_admittance(admittance, frequency=F_HIGH):
    """A measured admittance as a conductance and a capacitance in parallel."""
    return admittance.real, admittance.imag / (TWO_PI * frequency)


def fit_divider(beta, response, resistance, frequency=F_HIGH):
    """Divider with its feed-forward capacitor from beta, FB/OUT at one frequency and the total resistance."""
    ratio = response / beta
    omega = TWO_PI * frequency
    tau_pole = (ratio.real - 1.0) / (ratio.imag * omega)
    tau_zero = (ratio.imag + ratio.real * omega * tau_pole) / omega
    r_top = (1.0 - beta) * resistance
    r_bot = beta * resistance
    c_ff = tau_zero / r_top
    c_total = tau_pole / (r_top * r_bot / (r_top + r_bot))
    return {"r_top": r_top, "r_bot": r_bot, "c_ff": c_ff, "c_fb": c_total - c_ff}


def fit_first_order(magnitude, frequency):
    """Time constant of a single pole from its magnitude at one frequency."""
    return math.sqrt(1.0 / magnitude ** 2 - 1.0) / (TWO_PI * frequency)


# Block runs

def pass_block(folder, vdd):
    body = f"""
VD d 0 {vdd}
VG g 0 2.4
VS s 0 1.5
XP d g s 0 ldo_pass
.control
dc VG 0.3 3.3 0.002
let id = abs(i(vs))
meas dc vg_weak1 when id=0.2u
meas dc vg_weak2 when id=2u
meas dc vg_strong1 when id=4m
meas dc vg_strong2 when id=8m
meas dc vg_noload when id=62u
alter vg dc = $&vg_strong2
alter vd dc = {vdd + 0.2}
op
let id_high = abs(i(vs))
echo "id_high = $&id_high"
alter vd dc = {vdd}
alter @vd[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("gate_from_drain", "i(vg)")}
{echo_complex("out_from_drain", "i(vs)")}
alter @vd[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("gate_self", "i(vg)")}
.endc"""
    names = ["vg_weak1", "vg_weak2", "vg_strong1", "vg_strong2", "vg_noload", "id_high",
             "gate_from_drain_re", "gate_from_drain_im", "out_from_drain_re", "out_from_drain_im",
             "gate_self_re", "gate_self_im"]
    return run_deck("pass_block", body, names, folder)


def core_block(folder, vdd, gate_voltage, loads):
    """Bias, error amplifier and follower with GATE held at its working point.

    EA_OUT is fed back to FB through a large inductor, so the amplifier sits at
    its working point at DC and is open at every frequency that is measured.
    """
    body = f"""
VSUP VDD 0 dc {vdd} ac 0
VPDHV pd_hv 0 0
VPDBHV pdb_hv 0 {vdd}
VREFSRC vref 0 1.2
VBIAS VDD vdd_bias 0
VEAS VDD vdd_ea 0
VBUF VDD vdd_buf 0
XBIAS vdd_bias 0 pd_hv pdb_hv vbp ldo_bias
XEA vdd_ea 0 vbp vref fb ea_out ldo_ea
XBUF vdd_buf 0 vbp ea_out gate ldo_buf
VGATE gate 0 dc {gate_voltage} ac 0
CVBP vbp 0 {loads.get("VBP", 0.0)}
CEA ea_out 0 {loads.get("EA_OUT", 0.0)}
LDC ea_out fb 1g
CAC fb drive 1
VDRIVE drive 0 dc 0 ac 0
VEAG ea_out eag 0
CEAG eag 0 1e-30
.nodeset v(xbias.nb)=1.0 v(vbp)=2.1
.control
op
let i_tail = abs(i(veas))
let i_pullup = abs(i(vbuf))
let i_follower = abs(i(vbuf) - i(vgate))
let v_ea = v(ea_out)
let v_vbp = v(vbp)
echo "i_tail = $&i_tail"
echo "i_pullup = $&i_pullup"
echo "i_follower = $&i_follower"
echo "v_ea = $&v_ea"
echo "v_vbp = $&v_vbp"
alter @vdrive[acmag] = 1
ac lin 1 100 100
{echo_complex("gain_low", "v(ea_out)/v(fb)")}
ac lin 1 {F_POLE} {F_POLE}
{echo_complex("gain_high", "v(ea_out)/v(fb)")}
alter ceag capacitance = 1
ac lin 1 100 100
{echo_complex("gm", "i(veag)/v(fb)")}
alter @vdrive[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("ea_from_supply", "i(veag)")}
{echo_complex("gate_from_supply", "i(vgate)")}
alter @vsup[acmag] = 0
alter @veag[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("follower", "i(vgate)")}
alter @veag[acmag] = 0
alter @vgate[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("gate_self", "i(vgate)")}
.endc"""
    names = ["i_tail", "i_pullup", "i_follower", "v_ea", "v_vbp"]
    for stem in ("gain_low", "gain_high", "gm", "ea_from_supply", "gate_from_supply", "follower", "gate_self"):
        names += [stem + "_re", stem + "_im"]
    return run_deck("core_block", body, names, folder)


def divider_block(folder, loads):
    body = f"""
VOUT out 0 dc 1.5 ac 1
XDIV out pgtap fb 0 ldo_div
CFB fb 0 {loads.get("FB", 0.0) + loads.get("FB_EA", 0.0)}
CPG pgtap 0 {loads.get("PGTAP", 0.0)}
.control
op
let r_total = 1.5 / abs(i(vout))
let pg_ratio = v(pgtap) / 1.5
let beta = v(fb) / 1.5
echo "r_total = $&r_total"
echo "pg_ratio = $&pg_ratio"
echo "beta = $&beta"
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("divider", "v(fb)")}
.endc"""
    return run_deck("divider_block", body, ["r_total", "pg_ratio", "beta", "divider_re", "divider_im"], folder)


def output_block(folder):
    body = f"""
VOUT out 0 dc 1.5 ac 1
XCOUT out 0 ldo_cout
.control
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("cout", "i(vout)")}
.endc"""
    return run_deck("output_block", body, ["cout_re", "cout_im"], folder)


def softstart_block(folder, vdd):
    frequency = 100e3
    body = f"""
VREFSRC vref_src 0 dc 1.2 ac 1
RREF vref_src vref 10k
VPDHV pd_hv 0 0
VPDBHV pdb_hv 0 {vdd}
XSS 0 vref pd_hv pdb_hv vref_ss ldo_softstart
.control
ac lin 1 {frequency} {frequency}
let ramp = abs(v(vref_ss))
echo "ramp = $&ramp"
.endc"""
    return run_deck("softstart_block", body, ["ramp"], folder), frequency


def clamp_block(folder, vdd):
    body = f"""
VPDHV pd_hv 0 {vdd}
VGATE gate 0 1.0
VEA ea_out 0 1.0
VOUT out 0 1.5
XCLAMP pd_hv gate ea_out out 0 ldo_clamp
.control
op
let g_clamp = abs(i(vgate)) / 1.0
let g_discharge = abs(i(vout)) / 1.5
echo "g_clamp = $&g_clamp"
echo "g_discharge = $&g_discharge"
.endc"""
    return run_deck("clamp_block", body, ["g_clamp", "g_discharge"], folder)


def fit_all(folder, vdd, vddl, temp):
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    omega = TWO_PI * F_HIGH
    loads = wire_loads()
    drain_vdd = vdd - 8e-3 * 1.0

    device = pass_block(folder, drain_vdd)
    params = fit_pass([(device["vg_weak1"] - 1.5, 0.2e-6), (device["vg_weak2"] - 1.5, 2e-6)],
                      [(device["vg_strong1"] - 1.5, 4e-3), (device["vg_strong2"] - 1.5, 8e-3)], ut)
    params["lambda_p"] = (device["id_high"] / 8e-3 - 1.0) / 0.2
    params["vds0_p"] = drain_vdd - 1.5
    c_gd = -complex_figure(device, "gate_from_drain").imag / omega
    c_gg = abs(complex_figure(device, "gate_self").imag) / omega
    params["c_gd"] = abs(c_gd)
    params["c_gs"] = c_gg - abs(c_gd)
    _, c_do = fit_admittance(-complex_figure(device, "out_from_drain"))
    params["c_do"] = abs(c_do)

    gate_voltage = device["vg_strong2"]
    core = core_block(folder, drain_vdd, gate_voltage, loads)
    gm = abs(complex_figure(core, "gm"))
    amplifier = fit_amplifier(gm, complex_figure(core, "gain_low"), complex_figure(core, "gain_high"))
    params.update(gm_ea=gm, go_ea=amplifier["go"], c_ea=amplifier["c"], tau_2=amplifier["tau_2"],
                  i_tail=core["i_tail"])

    # supply currents into EA_OUT and GATE, both held at AC ground
    params["g_ea_vdd"], params["c_ea_vdd"] = fit_admittance(complex_figure(core, "ea_from_supply"))
    params["g_pu_vdd"], params["c_pu_vdd"] = fit_admittance(complex_figure(core, "gate_from_supply"))

    follower_gm = abs(complex_figure(core, "follower"))
    follower = fit_square_law(core["i_follower"], gate_voltage - core["v_ea"], follower_gm)
    params.update(k_f=follower["k"], vt_f=follower["vt"], i_pu=core["i_pullup"])
    gate_self = complex_figure(core, "gate_self")
    params["g_gate"] = max(abs(gate_self.real) - follower_gm, 0.0)
    params["v_gate0"] = gate_voltage
    params["c_gate"] = abs(gate_self.imag) / omega + loads.get("GATE", 0.0)

    divider = divider_block(folder, loads)
    params.update(fit_divider(divider["beta"], complex_figure(divider, "divider"), divider["r_total"]))
    params["pg_ratio"] = divider["pg_ratio"]

    output = output_block(folder)
    params["c_out"] = abs(complex_figure(output, "cout").imag) / omega + loads.get("OUT", 0.0)

    ramp, frequency = softstart_block(folder, vdd)
    params["tau_ss"] = fit_first_order(ramp["ramp"], frequency)

    params.update(clamp_block(folder, vdd))
    params["vdd0"] = drain_vdd
    params["vddl"] = vddl
    return params


def compile_model(folder):
    osdi = Path(folder) / "ldo_model.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "ldo_model.va"), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not osdi.exists():
        raise SimulationError("openvaf failed: " + result.stdout + result.stderr)
    return osdi


def fit_here():
    """Fit at the corner that signoff gives, and write the card and the compiled model beside the runs."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = fit_all(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDL", "1.8")),
                     float(os.environ["SIGNOFF_TEMP"]))
    card = folder / "ldo_model.lib"
    card.write_text(model_card(params))
    return folder, params, card, compile_model(folder)


def model_card(params, name="ldo_fit"):
    words = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} ldo_model ({words})\n"


def main():
    _, params, _, _ = fit_here()
    for key, value in sorted(params.items()):
        print(f"fit_{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError, ZeroDivisionError) as error:
        sys.exit(f"fit: {error}")
