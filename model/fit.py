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
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)
TWO_PI = 2.0 * math.pi
F_HIGH = 1e6
F_POLE = 3e6
F_MID = 300e3
F_RAMP = 100e3
RAMP_LOW = 0.6
RAMP_HEADROOM = 0.2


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


def corner_temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def check_temperature(log, temperature, name="ngspice"):
    """Every analysis in the log must run at the corner's temperature."""
    try:
        found = [float(word) for word in TEMPERATURE.findall(log)]
    except ValueError:
        raise SimulationError(f"{name}: garbled temperature in the log") from None
    if not found:
        raise SimulationError(f"{name}: the log gives no analysis temperature")
    wrong = sorted({value for value in found if abs(value - temperature) > 1e-3})
    if wrong:
        shown = ", ".join(f"{value:g}" for value in wrong)
        raise SimulationError(f"{name}: ran at {shown} C, not at the corner's {temperature:g} C")


def run_deck(name, body, names, folder, preamble=None, temperature=None):
    """Write a deck, by default on the corner's header and netlist, run ngspice, return its figures."""
    if preamble is None:
        preamble = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
    if temperature is None:
        temperature = corner_temperature()
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{preamble}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=1200)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    check_temperature(log, temperature, name)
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


def fit_amplifier(gm, gain_low, gain_mid, gain_high, frequency_mid=F_MID, frequency_high=F_POLE):
    """One pole from go and c, and a second of time constant tau_2, as -gm / ((go + s c)(1 + s tau_2)).

    go comes from the low-frequency gain, c from the gain's magnitude in the
    mid band, where the amplifier is an integrator, and tau_2 from the phase at
    the high frequency. The amplifier is no exact two-pole circuit, so a fit
    through the high point alone puts c about 4 % high.
    """
    go = gm / abs(gain_low)
    omega_mid = TWO_PI * frequency_mid
    omega_high = TWO_PI * frequency_high
    tau_2 = 0.0
    for _ in range(4):
        admittance = gm / (abs(gain_mid) * abs(1.0 + 1j * omega_mid * tau_2))
        if admittance <= go:
            raise ValueError(f"amplifier gain {abs(gain_mid):g} at {frequency_mid:g} Hz is not below its DC gain")
        c = math.sqrt(admittance * admittance - go * go) / omega_mid
        ratio = -gm / ((go + 1j * omega_high * c) * gain_high)
        tau_2 = math.tan(cmath.phase(ratio)) / omega_high
        if not 0.0 < tau_2 < 1.0 / omega_high:
            raise ValueError(f"amplifier response {gain_high} at {frequency_high:g} Hz has no second pole")
    return {"go": go, "c": c, "tau_2": tau_2}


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


def fit_softstart(current, knee_current, headroom, admittance, frequency, reset_current, ramp_voltage):
    """Ramp current source, its knee near VDD, the ramp capacitance and the power-down reset.

    The source is modelled as i_ss tanh((VDD - RAMP) / v_knee), so the current at
    a headroom of one knee gives v_knee.
    """
    ratio = knee_current / current
    if not 0.0 < ratio < 1.0:
        raise ValueError(f"ramp current {knee_current:g} A near VDD against {current:g} A has no knee")
    return {"i_ss": current, "v_knee": headroom / math.atanh(ratio),
            "c_ss": abs(admittance.imag) / (TWO_PI * frequency), "g_reset": reset_current / ramp_voltage}


def smooth_minimum(first, second, width):
    return 0.5 * (first + second - math.sqrt((first - second) ** 2 + width * width))


def fit_ramp_lead(vref, fb_settled, ramp_low, fb_low, fb_equal):
    """Offset and width of the smooth minimum between VREF and RAMP + v_lead.

    FB is read with RAMP well above VREF (fb_settled), with RAMP low, where it
    leads (fb_low), and with RAMP at VREF (fb_equal). The amplifier's own offset
    (fb_settled - vref) is taken out of the last two. A smooth minimum m of a
    and b with width w obeys 4 (a - m)(b - m) = w^2, which gives each unknown
    from the other.
    """
    offset = fb_settled - vref
    low = fb_low - offset
    equal = fb_equal - offset
    if not low < vref or not equal < vref:
        raise ValueError(f"FB with RAMP low ({fb_low:g} V) or at VREF ({fb_equal:g} V) is not below VREF")
    width = 0.0
    for _ in range(20):
        lead = low + width * width / (4.0 * (vref - low)) - ramp_low
        if vref + lead <= equal:
            raise ValueError(f"FB at RAMP = VREF ({fb_equal:g} V) is not below RAMP + {lead:g} V")
        width = 2.0 * math.sqrt((vref - equal) * (vref + lead - equal))
    return {"v_lead": lead, "w_lead": width}


def check_holder(holder_current, pullup_current, share=0.01):
    """The element holding GATE at AC may carry no more than a small share of the pull-up current."""
    if not holder_current <= share * pullup_current:
        raise SimulationError(f"GATE holder carries {holder_current:.3g} A, more than "
                              f"{share:.0%} of the pull-up's {pullup_current:.3g} A")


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
    """Bias, error amplifier and follower at the working point that the pass device needs.

    At DC, GATE is fed back to FB through a level shift and a large inductor, so
    the amplifier sets GATE to gate_voltage and the follower carries the pull-up's
    current. At AC the inductor is open and GATE is held through a large
    capacitor, so the amplifier is open at every frequency that is measured.
    """
    body = f"""
VSUP VDD 0 dc {vdd} ac 0
VPDHV pd_hv 0 0
VPDBHV pdb_hv 0 {vdd}
VREFSRC vref 0 dc 1.2 ac 0
VRAMP ramp 0 dc {vdd}
VBIAS VDD vdd_bias 0
VEAS VDD vdd_ea 0
VBUF VDD vdd_buf 0
VFOLLOW follower_drain 0 0
XBIAS vdd_bias 0 pd_hv pdb_hv vbp ldo_bias
XEA vdd_ea 0 vbp vref ramp fb ea_out ldo_ea
XBUF vdd_buf follower_drain vbp ea_out gate ldo_buf
CHOLD gate hold 1
VGATE hold 0 dc 0 ac 0
VSHIFT gate shifted dc {gate_voltage - 1.2}
LDC shifted fb 1g
CVBP vbp 0 {loads.get("VBP", 0.0)}
CEA ea_out 0 {loads.get("EA_OUT", 0.0)}
CAC fb drive 1
VDRIVE drive 0 dc 0 ac 0
VEAG ea_out eag 0
CEAG eag 0 1e-30
.nodeset v(xbias.nb)=1.0 v(vbp)=2.1
.control
op
let i_tail = abs(i(veas))
let i_pullup = abs(i(vbuf))
let i_follower = abs(i(vfollow))
let i_holder = abs(i(vgate)) + abs(i(vshift))
let v_ea = v(ea_out)
let v_gate = v(gate)
let v_fb = v(fb)
let v_vbp = v(vbp)
echo "i_tail = $&i_tail"
echo "i_pullup = $&i_pullup"
echo "i_follower = $&i_follower"
echo "i_holder = $&i_holder"
echo "v_ea = $&v_ea"
echo "v_gate = $&v_gate"
echo "v_fb = $&v_fb"
echo "v_vbp = $&v_vbp"
alter @vdrive[acmag] = 1
ac lin 1 100 100
{echo_complex("gain_low", "v(ea_out)/v(fb)")}
ac lin 1 {F_MID} {F_MID}
{echo_complex("gain_mid", "v(ea_out)/v(fb)")}
ac lin 1 {F_POLE} {F_POLE}
{echo_complex("gain_high", "v(ea_out)/v(fb)")}
alter ceag capacitance = 1
ac lin 1 100 100
{echo_complex("gm", "i(veag)/v(fb)")}
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("fb_input", "i(vdrive)")}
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
alter @vgate[acmag] = 0
alter @vrefsrc[acmag] = 1
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("vref_ea", "i(vrefsrc)")}
alter @vrefsrc[acmag] = 0
alter vramp dc = {RAMP_LOW}
op
let fb_ramp_low = v(fb)
echo "fb_ramp_low = $&fb_ramp_low"
alter vramp dc = 1.2
op
let fb_ramp_equal = v(fb)
echo "fb_ramp_equal = $&fb_ramp_equal"
.endc"""
    names = ["i_tail", "i_pullup", "i_follower", "i_holder", "v_ea", "v_gate", "v_fb", "v_vbp",
             "fb_ramp_low", "fb_ramp_equal"]
    for stem in ("gain_low", "gain_mid", "gain_high", "gm", "fb_input", "ea_from_supply", "gate_from_supply",
                 "follower", "gate_self", "vref_ea"):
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
    """The ramp node held at RAMP_LOW, and once near VDD, while running and in power-down."""
    body = f"""
VSUP VDD 0 {vdd}
VPDHV pd_hv 0 0
VPDBHV pdb_hv 0 {vdd}
XBIAS VDD 0 pd_hv pdb_hv vbp ldo_bias
XSS VDD 0 vbp pd_hv ramp ldo_softstart
VRAMP ramp 0 dc {RAMP_LOW} ac 0
.nodeset v(xbias.nb)=1.0 v(vbp)=2.1
.control
op
let i_unit = abs(i(vramp))
echo "i_unit = $&i_unit"
alter @vramp[acmag] = 1
ac lin 1 {F_RAMP} {F_RAMP}
{echo_complex("ramp", "i(vramp)")}
alter @vramp[acmag] = 0
alter vramp dc = {vdd - RAMP_HEADROOM}
op
let i_knee = abs(i(vramp))
echo "i_knee = $&i_knee"
alter vramp dc = {RAMP_LOW}
alter vpdhv dc = {vdd}
alter vpdbhv dc = 0
op
let i_reset = abs(i(vramp))
echo "i_reset = $&i_reset"
.endc"""
    return run_deck("softstart_block", body, ["i_unit", "i_knee", "i_reset", "ramp_re", "ramp_im"], folder)


def reference_block(folder, vddl):
    """The power-good comparator's VREF pin, idle with CLK low."""
    body = f"""
VLOGIC VDDL 0 {vddl}
VCLK clk 0 0
VTAP pgtap 0 1.2
VREFSRC vref 0 dc 1.2 ac 1
XPG VDDL 0 clk pgtap vref pgood ldo_pgcomp
.control
op
let i_vref_dc = abs(i(vrefsrc))
echo "i_vref_dc = $&i_vref_dc"
ac lin 1 {F_HIGH} {F_HIGH}
{echo_complex("vref_pg", "i(vrefsrc)")}
.endc"""
    return run_deck("reference_block", body, ["i_vref_dc", "vref_pg_re", "vref_pg_im"], folder)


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
    """Model parameters at one corner, and the block figures that they come from."""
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
    check_holder(core["i_holder"], core["i_pullup"])
    gm = abs(complex_figure(core, "gm"))
    amplifier = fit_amplifier(gm, complex_figure(core, "gain_low"), complex_figure(core, "gain_mid"),
                              complex_figure(core, "gain_high"))
    params.update(gm_ea=gm, go_ea=amplifier["go"], c_ea=amplifier["c"], tau_2=amplifier["tau_2"],
                  i_tail=core["i_tail"])

    # supply currents into EA_OUT and GATE, both held at AC ground
    params["g_ea_vdd"], params["c_ea_vdd"] = fit_admittance(complex_figure(core, "ea_from_supply"))
    params["g_pu_vdd"], params["c_pu_vdd"] = fit_admittance(complex_figure(core, "gate_from_supply"))

    # follower at the pull-up's current, GATE free at DC
    follower_gm = abs(complex_figure(core, "follower"))
    follower = fit_square_law(core["i_follower"], core["v_gate"] - core["v_ea"], follower_gm)
    params.update(k_f=follower["k"], vt_f=follower["vt"], i_pu=core["i_pullup"])
    gate_self = complex_figure(core, "gate_self")
    params["g_gate"] = max(abs(gate_self.real) - follower_gm, 0.0)
    params["v_gate0"] = core["v_gate"]
    params["c_gate"] = abs(gate_self.imag) / omega + loads.get("GATE", 0.0)
    params.update(fit_ramp_lead(1.2, core["v_fb"], RAMP_LOW, core["fb_ramp_low"], core["fb_ramp_equal"]))

    # VREF sees the gates of the amplifier and the power-good comparator
    reference = reference_block(folder, vddl)
    c_vref_pg = abs(complex_figure(reference, "vref_pg").imag) / omega
    # the selector joins the VREF pin to VREF_SEL in the pin's mode; its on-resistance is left out
    params["c_vref"] = (abs(complex_figure(core, "vref_ea").imag) / omega + c_vref_pg + loads.get("VREF", 0.0)
                        + loads.get("VREF_SEL", 0.0))

    divider = divider_block(folder, loads)
    params.update(fit_divider(divider["beta"], complex_figure(divider, "divider"), divider["r_total"]))
    params["c_fb"] += abs(complex_figure(core, "fb_input").imag) / omega
    params["pg_ratio"] = divider["pg_ratio"]

    output = output_block(folder)
    params["c_out"] = abs(complex_figure(output, "cout").imag) / omega + loads.get("OUT", 0.0)

    ramp = softstart_block(folder, vdd)
    params.update(fit_softstart(ramp["i_unit"], ramp["i_knee"], RAMP_HEADROOM, complex_figure(ramp, "ramp"), F_RAMP,
                                ramp["i_reset"], RAMP_LOW))
    params["c_ss"] += loads.get("RAMP", 0.0)

    params.update(clamp_block(folder, vdd))
    params["vdd0"] = drain_vdd
    params["vddl"] = vddl
    report = {"i_follower": core["i_follower"], "i_pullup": core["i_pullup"], "i_holder": core["i_holder"],
              "g_follower": follower_gm, "v_gate": core["v_gate"], "i_vref_dc": reference["i_vref_dc"]}
    return params, report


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
    params, report = fit_all(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDL", "1.8")),
                             corner_temperature())
    card = folder / "ldo_model.lib"
    card.write_text(model_card(params))
    return folder, params, report, card, compile_model(folder)


def model_card(params, name="ldo_fit"):
    words = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} ldo_model ({words})\n"


def main():
    _, params, report, _, _ = fit_here()
    for key, value in sorted(params.items()) + sorted(report.items()):
        print(f"fit_{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError, ZeroDivisionError) as error:
        sys.exit(f"fit: {error}")
