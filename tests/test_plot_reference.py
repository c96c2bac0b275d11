import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_reference", ROOT / "scripts" / "plot_reference.py")
plot_reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_reference)

CASES = ROOT / "tests" / "cases"


def test_known_values_are_read_by_corner_temperature_and_sample():
    values = plot_reference.read_values(CASES / "reference_values.csv", ["ref_trimmed", "trim_code", "ref_untrimmed"])
    assert values["ref_trimmed"][("tt", 85.0, 1)] == pytest.approx(1.1990)
    assert values["ref_untrimmed"][("tt", -40.0, 0)] == pytest.approx(1.1955)
    assert plot_reference.curves(values["ref_trimmed"], "tt")[2] == [(-40.0, 1.2012), (85.0, 1.1962)]


def test_garbled_value_fails():
    with pytest.raises(plot_reference.ValuesError, match="not a number"):
        plot_reference.read_values(CASES / "reference_garbled.csv", ["ref_trimmed"])


def test_missing_figure_fails():
    with pytest.raises(plot_reference.ValuesError, match="holds no"):
        plot_reference.read_values(CASES / "reference_values.csv", ["vout_trimmed"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_reference.ValuesError, match="no values file"):
        plot_reference.read_values(tmp_path / "values.csv", ["ref_trimmed"])
