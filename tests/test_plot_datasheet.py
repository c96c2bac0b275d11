import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

CASES = ROOT / "tests" / "cases"
LOOP_SPAN = (1e3, 1e9)


def test_known_curve_read_right():
    scale, (gain, phase) = plot_datasheet.read_curve(CASES / "curve_known.csv", 2, LOOP_SPAN)
    assert scale == pytest.approx([1e3, 1e6, 3.1622776602e7, 1e9])
    assert gain == pytest.approx([49.325852426, 8.25, -25.0, -80.0])
    assert phase == pytest.approx([-6.1004690566, -95.0, -160.0, -255.0])


def test_wrong_vector_count_fails():
    with pytest.raises(plot_datasheet.CurveError, match="columns"):
        plot_datasheet.read_curve(CASES / "curve_known.csv", 1)


def test_line_cut_short_fails():
    with pytest.raises(plot_datasheet.CurveError, match="columns"):
        plot_datasheet.read_curve(CASES / "curve_truncated.csv", 2, LOOP_SPAN)


def test_garbled_number_fails():
    with pytest.raises(plot_datasheet.CurveError, match="not a number"):
        plot_datasheet.read_curve(CASES / "curve_garbled.csv", 2, LOOP_SPAN)


def test_file_cut_between_lines_fails(tmp_path):
    # whole lines parse, so only the span shows the missing end of the sweep
    lines = (CASES / "curve_known.csv").read_text().splitlines(keepends=True)
    short = tmp_path / "short.csv"
    short.write_text("".join(lines[:-1]))
    with pytest.raises(plot_datasheet.CurveError, match="covers"):
        plot_datasheet.read_curve(short, 2, LOOP_SPAN)


def test_reversed_scale_fails(tmp_path):
    lines = (CASES / "curve_known.csv").read_text().splitlines(keepends=True)
    reversed_file = tmp_path / "reversed.csv"
    reversed_file.write_text("".join(reversed(lines)))
    with pytest.raises(plot_datasheet.CurveError, match="rising"):
        plot_datasheet.read_curve(reversed_file, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.CurveError, match="cannot read"):
        plot_datasheet.read_curve(tmp_path / "psrr.csv", 1)


def test_load_read_from_loop_file_name(tmp_path):
    shutil.copy(CASES / "curve_known.csv", tmp_path / "loop_0.0005.csv")
    curves = plot_datasheet.loop_curves(tmp_path)
    assert list(curves) == [pytest.approx(0.5e-3)]


def test_missing_corner_fails(tmp_path):
    # a loop run at tt alone; the script must name the first corner it lacks
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    shutil.copy(CASES / "curve_known.csv", run / "loop_0.csv")
    (run / "cells.spice").write_text("* ldo_ea, extracted by Magic\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "-o", str(tmp_path / "doc"), "--only", "loop"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no loop run at ss_cold" in result.stderr
    assert not (tmp_path / "doc" / "loop.png").exists()
