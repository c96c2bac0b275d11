import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CARD = Path(__file__).resolve().parent / "cases" / "model_card_tt.lib"
FIGURES = ["i_vref", "ramp_released", "ramp_pd", "out_pd", "out_settled"]


def card_value(name):
    match = re.search(rf"\b{name}=(\S+?)[\s)]", CARD.read_text())
    return float(match.group(1))


@pytest.fixture(scope="module")
def wake(tmp_path_factory):
    """The model at tt released from a 0.5 us power-down at 1 us."""
    folder = tmp_path_factory.mktemp("wake")
    osdi = fit.compile_model(folder)
    body = f"""
VSUP VDD 0 3.3
VREFSRC VREF 0 1.2
VPD PD 0 PWL(0 0 0.5u 0 0.501u 1.8 1u 1.8 1.001u 0)
RLOAD OUT 0 1.5k
CLOAD OUT 0 20p
NLDO VDD 0 VREF OUT OUT PD PGOOD ldo_fit
.control
op
let i_vref = abs(i(vrefsrc))
echo "i_vref = $&i_vref"
tran 2n 6u
meas tran ramp_pd find v(nldo#ramp) at=0.99u
meas tran out_pd find v(out) at=0.99u
meas tran ramp_released find v(nldo#ramp) at=2.001u
meas tran out_settled find v(out) at=6u
.endc"""
    preamble = f".control\npre_osdi {osdi}\n.endc\n.include {CARD}\n.temp 27"
    return fit.run_deck("wake", body, FIGURES, folder, preamble, temperature=27.0)


def test_vref_carries_no_dc_current(wake):
    assert wake["i_vref"] < 1e-12


def test_ramp_rises_at_the_source_current_over_its_capacitor(wake):
    assert wake["ramp_released"] == pytest.approx(card_value("i_ss") / card_value("c_ss") * 1e-6, rel=0.02)


def test_power_down_empties_the_ramp_and_the_output(wake):
    assert abs(wake["ramp_pd"]) < 1e-3
    assert abs(wake["out_pd"]) < 0.05


def test_output_settles_on_vref_over_the_divider(wake):
    ratio = card_value("r_bot") / (card_value("r_top") + card_value("r_bot"))
    assert wake["out_settled"] == pytest.approx(1.2 / ratio, abs=0.01)


def test_deck_at_another_temperature_fails(tmp_path):
    with pytest.raises(fit.SimulationError, match="50"):
        fit.run_deck("warm", "R1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc", [], tmp_path, ".temp 50", temperature=27.0)
