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


def test_amplifier_fit_recovers_two_poles():
    gm, go, c, tau_2 = 70e-6, 0.2e-6, 3e-12, 15e-9
    def gain(frequency):
        s = 2j * math.pi * frequency
        return -gm / (go + s * c) / (1.0 + s * tau_2)
    params = fit.fit_amplifier(gm, gain(100.0), gain(fit.F_POLE))
    assert params["go"] == pytest.approx(go, rel=0.01)
    assert params["c"] == pytest.approx(c, rel=0.01)
    assert params["tau_2"] == pytest.approx(tau_2, rel=0.05)


def test_amplifier_fit_refuses_a_gain_with_no_poles():
    with pytest.raises(ValueError):
        fit.fit_amplifier(70e-6, -350.0 + 0j, -400.0 + 0j)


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


def test_first_order_time_constant():
    tau = 1.2e-6
    magnitude = abs(1.0 / (1.0 + 2j * math.pi * 1e5 * tau))
    assert fit.fit_first_order(magnitude, 1e5) == pytest.approx(tau, rel=1e-6)


def test_admittance_sign_is_kept():
    conductance, capacitance = fit.fit_admittance(complex(8e-6, -2 * math.pi * 1e6 * 0.3e-12))
    assert conductance == pytest.approx(8e-6)
    assert capacitance == pytest.approx(-0.3e-12)


def test_wire_loads_are_read_by_net():
    assert fit.wire_loads(CASES / "top_loads.spice") == pytest.approx({"GATE": 150e-15, "OUT": 1.5e-12})


def test_pass_capacitors_move_to_the_well_pin():
    text = bench.pass_with_well_pin(CASES / "pass_netlist.spice")
    assert "CPW VDD_WELL OUT 1.21p m=1" in text
    assert "CDN VDD_WELL VSS 0.48p m=1" in text
    assert "XMP VDD GATE OUT OUT" in text


def test_pass_without_its_subcircuit_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text(".subckt ldo_div OUT PGTAP FB VSS\n.ends\n")
    with pytest.raises(fit.SimulationError):
        bench.pass_with_well_pin(empty)
