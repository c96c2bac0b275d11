import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ANALYSIS = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"


def test_log_at_the_corner_temperature_passes():
    log = "Circuit: * core_block\n" + ANALYSIS.format("-40.000000") + "i_tail = 1e-05\n" + ANALYSIS.format("-40.000000")
    fit.check_temperature(log, -40.0)


@pytest.mark.parametrize("temperatures", [("27.000000", "-40.000000"), ("-40.000000", "27.000000")])
def test_one_analysis_at_another_temperature_fails(temperatures):
    log = "".join(ANALYSIS.format(value) for value in temperatures)
    with pytest.raises(fit.SimulationError, match="27"):
        fit.check_temperature(log, -40.0)


def test_record_log_at_another_temperature_fails():
    log = (CASES / "model_record_hot.log").read_text()
    fit.check_temperature(log, 85.0)
    with pytest.raises(fit.SimulationError, match="85"):
        fit.check_temperature(log, 27.0)


@pytest.mark.parametrize("log", ["", "Circuit: * model_psrr\nvout = 1.49\n", ANALYSIS.format("hot")])
def test_missing_or_garbled_temperature_fails(log):
    with pytest.raises(fit.SimulationError):
        fit.check_temperature(log, 27.0)


def test_record_deck_takes_the_corner():
    deck = "* record\n.param vdd=3.3 vddl=1.8\n.temp 27\n.end\n"
    text = record.corner_deck(deck, 3.0, 1.62, 85.0)
    assert ".param vdd=3.0 vddl=1.62" in text
    assert ".temp 85.0" in text
    assert ".temp 27" not in text


@pytest.mark.parametrize("deck", ["* record\n.param vdd=3.3 vddl=1.8\n.end\n",
                                  "* record\n.temp 27\n.end\n",
                                  "* record\n.param vdd=3.3 vddl=1.8\n.temp 27\n.temp 27\n.end\n"])
def test_record_deck_without_its_defaults_fails(deck):
    with pytest.raises(fit.SimulationError):
        record.corner_deck(deck, 3.3, 1.8, 27.0)
