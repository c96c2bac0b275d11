import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "make_bursts.py")

spec = importlib.util.spec_from_file_location("make_bursts", SCRIPT)
make_bursts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_bursts)


def run(tmp_path, *arguments, name="bursts.inc"):
    output = tmp_path / name
    result = subprocess.run(
        [sys.executable, SCRIPT, *arguments, "-o", str(output)], capture_output=True, text=True)
    return result, output


def read_waveforms(path):
    """Points of every PWL subcircuit, keyed by subcircuit name, in seconds."""
    scale = {"n": 1e-9, "u": 1e-6}
    waveforms = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            name = words[1]
            waveforms[name] = []
        elif line.startswith("+ ") and len(words) == 3:
            time, value = words[1], words[2]
            waveforms[name].append((float(time[:-1]) * scale[time[-1]], float(value)))
    return waveforms


def test_same_seed_same_file(tmp_path):
    first, first_path = run(tmp_path, "--seed", "7", name="first.inc")
    second, second_path = run(tmp_path, "--seed", "7", name="second.inc")
    other, other_path = run(tmp_path, "--seed", "8", name="other.inc")
    assert first.returncode == second.returncode == other.returncode == 0
    assert first_path.read_bytes() == second_path.read_bytes()
    assert first_path.read_bytes() != other_path.read_bytes()


def test_current_within_stated_bounds(tmp_path):
    result, path = run(tmp_path)
    assert result.returncode == 0, result.stderr
    current = read_waveforms(path)["logic_current"]
    times = [time for time, _ in current]
    values = [value for _, value in current]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[0] == 0 and times[-1] == pytest.approx(200e-6)
    assert min(values) == pytest.approx(make_bursts.LEAKAGE)
    assert max(values) <= make_bursts.LEAKAGE + make_bursts.PEAK_MAX
    peaks = [value for value in values if value > make_bursts.LEAKAGE]
    assert min(peaks) >= make_bursts.LEAKAGE + make_bursts.PEAK_MIN


def high_spans(points):
    """(first, last) times of every stretch where a 0/1 waveform is above 0, edges included."""
    spans = []
    for (time, value), (next_time, next_value) in zip(points, points[1:]):
        if value == 0 and next_value == 1:
            spans.append([time, None])
        elif value == 1 and next_value == 0:
            spans[-1][1] = next_time
    return spans


def test_bursts_run_while_powered(tmp_path):
    result, path = run(tmp_path)
    assert result.returncode == 0, result.stderr
    waveforms = read_waveforms(path)
    windows = high_spans(waveforms["burst_window"])
    powered = high_spans([(time, 1 - value) for time, value in waveforms["power_down"]])
    assert len(windows) == len(powered) > 1
    assert all(end is not None for _, end in windows + powered)

    pulses = [time for time, value in waveforms["logic_current"] if value > make_bursts.LEAKAGE]
    assert len(pulses) > 1000
    for moment in pulses:
        assert any(start < moment < end for start, end in windows)
    for (window_start, window_end), (release, asserted) in zip(windows, powered):
        assert window_start - release == pytest.approx(make_bursts.LEAD * 1e-12)
        assert asserted - window_end == pytest.approx(make_bursts.TAIL * 1e-12)
    assert waveforms["power_down"][0][1] == 1 and waveforms["power_down"][-1][1] == 1


@pytest.mark.parametrize("arguments", [
    ["--seed", "abc"],
    ["--seed", "-1"],
    ["--stop", "0"],
    ["--stop", "5"],
    ["--period", "10"],
])
def test_wrong_argument_fails(tmp_path, arguments):
    result, path = run(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr
    assert not path.exists()


def test_missing_output_fails():
    result = subprocess.run([sys.executable, SCRIPT, "--seed", "1"], capture_output=True, text=True)
    assert result.returncode != 0
