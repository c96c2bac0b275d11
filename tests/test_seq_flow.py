import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "benches" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

CASES = ROOT / "tests" / "cases"


def lines_without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))


# timing at one corner

def test_known_sta_report():
    text = (CASES / "seq_flow_sta.log").read_text()
    assert seq_flow.read_sta_report(text) == (pytest.approx(22.544), pytest.approx(0.176))


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="not a number"):
        seq_flow.read_sta_report((CASES / "seq_flow_sta_garbled.log").read_text())


def test_missing_hold_slack_fails():
    text = lines_without((CASES / "seq_flow_sta.log").read_text(), "worst slack min")
    with pytest.raises(ValueError, match="min is missing"):
        seq_flow.read_sta_report(text)


def test_infinite_slack_fails():
    text = (CASES / "seq_flow_sta.log").read_text().replace("worst slack max 22.5440", "worst slack max INF")
    with pytest.raises(ValueError):
        seq_flow.read_sta_report(text)


def test_missing_check_setup_fails():
    text = lines_without((CASES / "seq_flow_sta.log").read_text(), "check_setup")
    with pytest.raises(ValueError, match="check_setup"):
        seq_flow.read_sta_report(text)


def test_check_setup_warning_fails():
    text = (CASES / "seq_flow_sta.log").read_text().replace(
        "check_setup begin", "check_setup begin\nWarning: There is 1 unconstrained endpoint.")
    with pytest.raises(ValueError, match="unconstrained"):
        seq_flow.read_sta_report(text)


# routing and antenna counts

def test_known_route_log():
    # the last pass ends with 2 violations, after 3 in the first
    assert seq_flow.read_route_log((CASES / "seq_flow_route.log").read_text()) == (2, 0)


def test_garbled_route_count_fails():
    text = (CASES / "seq_flow_route.log").read_text().replace(
        "Number of violations = 2.", "Number of violations = 2x.")
    with pytest.raises(ValueError, match="not a count"):
        seq_flow.read_route_log(text)


def test_missing_antenna_check_fails():
    text = lines_without((CASES / "seq_flow_route.log").read_text(), "[INFO ANT-")
    with pytest.raises(ValueError, match="antenna"):
        seq_flow.read_route_log(text)


def test_missing_route_count_fails():
    text = lines_without((CASES / "seq_flow_route.log").read_text(), "[INFO DRT-0199]")
    with pytest.raises(ValueError, match="routing violation count"):
        seq_flow.read_route_log(text)


def test_known_drc_report():
    assert seq_flow.read_drc_report((CASES / "seq_flow_drc.rpt").read_text()) == 2


def test_clean_drc_report_is_empty():
    assert seq_flow.read_drc_report("") == 0


def test_garbled_drc_report_fails():
    text = (CASES / "seq_flow_drc.rpt").read_text().replace("violation type:", "violation typ")
    with pytest.raises(ValueError, match="unread"):
        seq_flow.read_drc_report(text)
