import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = 0.025852


def ekv_current(vgs, n, k, vt):
    root = 2.0 * n * UT * math.log(1.0 + math.exp((vgs - vt) / (2.0 * n * UT)))
    return k * root * root


def test_read_figures_takes_numbers():
    text = "Circuit: x\nvg_weak1            =  1.25e+00\nother = 3\ngm_re = -2e-5\n"
    assert fit.read_figures(text, ["vg_weak1", "gm_re"]) == {"vg_weak1": 1.25, "gm_re": -2e-5}


@pytest.mark.parametrize("text", ["gm_re = 1.2e-0x6\n", "gm_re = nan\n", "gm_re = 1\ngm_re = 2\n", "gm = 1\n", ""])
def test_read_figures_refuses_garbled_or_missing(text):
    with pytest.raises(fit.SimulationError):
        fit.read_figures(text, ["gm_re"])


def test_pass_fit_recovers_the_device():
    n, k, vt = 1.8, 0.2, 0.7
    voltages = [0.45, 0.52, 1.05, 1.2]
    points = [(v, ekv_current(v, n, k, vt)) for v in voltages]
    params = fit.fit_pass(points[:2], points[2:], UT)
    assert params["n_p"] == pytest.approx(n, rel=0.05)
    assert params["k_p"] == pytest.approx(k, rel=0.05)
    assert params["vt_p"] == pytest.approx(vt, abs=0.02)


def test_square_law_through_a_point():
    k, overdrive = 2e-4, 0.375
    params = fit.fit_square_law(current=k * overdrive ** 2, voltage=1.2, conductance=2 * k * overdrive)
    assert params["vt"] == pytest.approx(0.825, rel=1e-6)
    assert params["k"] == pytest.approx(k, rel=1e-6)


def amplifier_gain(frequency, gm=70e-6, go=0.2e-6, c=3e-12, tau_2=15e-9):
    s = 2j * math.pi * frequency
    return -gm / (go + s * c) / (1.0 + s * tau_2)


def test_amplifier_fit_recovers_two_poles():
    gains = [amplifier_gain(frequency) for frequency in (100.0, fit.F_MID, fit.F_POLE)]
    params = fit.fit_amplifier(70e-6, *gains)
    assert params["go"] == pytest.approx(0.2e-6, rel=0.01)
    assert params["c"] == pytest.approx(3e-12, rel=0.01)
    assert params["tau_2"] == pytest.approx(15e-9, rel=0.02)


def test_amplifier_fit_takes_c_from_the_mid_band():
    # a third pole at 30 MHz moves the high point but not the mid band
    def gain(frequency):
        return amplifier_gain(frequency) / (1.0 + 1j * frequency / 30e6)
    params = fit.fit_amplifier(70e-6, gain(100.0), gain(fit.F_MID), gain(fit.F_POLE))
    assert params["c"] == pytest.approx(3e-12, rel=0.01)
    assert params["tau_2"] > 15e-9


def test_amplifier_fit_refuses_a_gain_with_no_poles():
    with pytest.raises(ValueError):
        fit.fit_amplifier(70e-6, -350.0 + 0j, -400.0 + 0j, -400.0 + 0j)


def test_amplifier_fit_refuses_a_leading_phase():
    lead = amplifier_gain(fit.F_POLE, tau_2=0.0) * (1.0 + 0.3j)
    with pytest.raises(ValueError):
        fit.fit_amplifier(70e-6, amplifier_gain(100.0), amplifier_gain(fit.F_MID), lead)


def test_divider_fit_recovers_its_parts():
    r_top, r_bot, c_ff, c_fb = 4.75e3, 19.0e3, 10e-12, 0.2e-12
    omega = 2 * math.pi * fit.F_HIGH
    lower = 1.0 / (1.0 / r_bot + 1j * omega * c_fb)
    upper = 1.0 / (1.0 / r_top + 1j * omega * c_ff)
    response = lower / (lower + upper)
    params = fit.fit_divider(r_bot / (r_top + r_bot), response, r_top + r_bot)
    assert params["r_top"] == pytest.approx(r_top, rel=1e-6)
    assert params["c_ff"] == pytest.approx(c_ff, rel=0.01)
    assert params["c_fb"] == pytest.approx(c_fb, rel=0.05)


def test_softstart_fit_recovers_source_and_capacitor():
    current, knee, capacitance = 2e-6, 0.16, 3.2e-12
    admittance = complex(1e-9, -2 * math.pi * fit.F_RAMP * capacitance)
    params = fit.fit_softstart(current, current * math.tanh(0.2 / knee), 0.2, admittance, fit.F_RAMP,
                               reset_current=2e-3, ramp_voltage=0.6)
    assert params["i_ss"] == pytest.approx(current)
    assert params["v_knee"] == pytest.approx(knee, rel=1e-6)
    assert params["c_ss"] == pytest.approx(capacitance, rel=1e-6)
    assert params["g_reset"] == pytest.approx(2e-3 / 0.6)


@pytest.mark.parametrize("knee_current", [2e-6, 2.5e-6, 0.0])
def test_softstart_fit_refuses_a_source_with_no_knee(knee_current):
    with pytest.raises(ValueError):
        fit.fit_softstart(2e-6, knee_current, 0.2, complex(0, -2e-6), fit.F_RAMP, 2e-3, 0.6)


def test_ramp_lead_recovers_offset_and_width():
    vref, lead, width, offset = 1.2, 0.088, 0.12, -0.8e-3
    ramp_low = 0.6
    fb_low = fit.smooth_minimum(vref, ramp_low + lead, width) + offset
    fb_equal = fit.smooth_minimum(vref, vref + lead, width) + offset
    params = fit.fit_ramp_lead(vref, vref + offset, ramp_low, fb_low, fb_equal)
    assert params["v_lead"] == pytest.approx(lead, abs=1e-5)
    assert params["w_lead"] == pytest.approx(width, rel=1e-3)


def test_ramp_lead_refuses_fb_above_both_inputs():
    with pytest.raises(ValueError):
        fit.fit_ramp_lead(1.2, 1.2, 0.6, 0.69, 1.25)


def test_smooth_minimum_takes_the_lower_input_in_both_orders():
    assert fit.smooth_minimum(1.2, 3.3, 0.05) == pytest.approx(1.2, abs=1e-3)
    assert fit.smooth_minimum(3.3, 1.2, 0.05) == pytest.approx(1.2, abs=1e-3)
    assert fit.smooth_minimum(1.2, 1.2, 0.05) == pytest.approx(1.175)


def test_holder_within_a_percent_passes():
    fit.check_holder(0.2e-6, 29e-6)


@pytest.mark.parametrize("holder, pullup", [(0.4e-6, 29e-6), (400e-6, 29e-6), (float("nan"), 29e-6)])
def test_holder_above_a_percent_fails(holder, pullup):
    with pytest.raises(fit.SimulationError):
        fit.check_holder(holder, pullup)


def test_admittance_sign_is_kept():
    conductance, capacitance = fit.fit_admittance(complex(8e-6, -2 * math.pi * 1e6 * 0.3e-12))
    assert conductance == pytest.approx(8e-6)
    assert capacitance == pytest.approx(-0.3e-12)


def test_wire_loads_are_read_by_net():
    assert fit.wire_loads(CASES / "top_loads.spice") == pytest.approx({"GATE": 150e-15, "OUT": 1.5e-12})


def test_pass_capacitors_move_to_the_well_pin():
    text, moved = bench.pass_with_well_pin(CASES / "pass_netlist.spice")
    assert moved == 2
    assert "CPW VDD_WELL OUT 1.21p m=1" in text
    assert "CDN VDD_WELL VSS 0.48p m=1" in text
    assert "XMP VDD GATE OUT OUT" in text


def test_pass_without_well_capacitors_moves_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_pass VDD GATE OUT VSS\nXMP VDD GATE OUT OUT nfet\n.ends\n")
    assert bench.pass_with_well_pin(netlist)[1] == 0


def test_pass_without_its_subcircuit_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text(".subckt ldo_div OUT PGTAP FB VSS\n.ends\n")
    with pytest.raises(fit.SimulationError):
        bench.pass_with_well_pin(empty)


def test_pm_difference_at_the_transistors_worst_load():
    assert bench.pm_difference([58.2, 75.2, 78.1], [54.8, 71.5, 74.0]) == (pytest.approx(3.4), 0)
    assert bench.pm_difference([75.2, 58.2, 78.1], [71.5, 54.8, 74.0]) == (pytest.approx(3.4), 1)


def test_pm_difference_follows_the_transistors_not_the_model():
    # the model's worst load is the second, the transistors' the first
    assert bench.pm_difference([60.0, 50.0], [52.0, 55.0]) == (pytest.approx(8.0), 0)
    assert bench.pm_difference([50.0, 60.0], [55.0, 52.0]) == (pytest.approx(8.0), 1)


@pytest.mark.parametrize("model, transistors", [([58.0], [55.0, 60.0]), ([], [])])
def test_pm_difference_refuses_unequal_runs(model, transistors):
    with pytest.raises(ValueError):
        bench.pm_difference(model, transistors)


@pytest.mark.parametrize("phase, margin", [(-121.77, 58.23), (-481.77, 58.23), (-200.0, -20.0)])
def test_margin_from_the_phase_at_crossover(phase, margin):
    assert bench.wrap_margin(phase) == pytest.approx(margin)
