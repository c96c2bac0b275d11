import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "trim_known.log"
GARBLED = CASES / "trim_garbled.log"

# the recorded run: tt, mismatch sample 9, 85 C
KNOWN_VDDL = 1.8
KNOWN_TEMPERATURE = 85.0


def linear_reference(offset, step=0.003):
    return lambda code: trim.TARGET + offset + step * (code - trim.MIDDLE)


def nearest(reference):
    return min(range(trim.CODES), key=lambda code: (abs(reference(code) - trim.TARGET), code))


def recorder(reference):
    seen = []

    def measure(code):
        seen.append(code)
        return reference(code)
    return measure, seen


# Search

@pytest.mark.parametrize("offset", [-0.05, -0.0301, -0.0116, -0.0015, 0.0, 0.0007, 0.0044, 0.029, 0.05])
def test_search_finds_the_nearest_code(offset):
    reference = linear_reference(offset)
    assert trim.search(reference) == nearest(reference)


@pytest.mark.parametrize("offset", [-0.2, -0.0116, 0.0, 0.0107, 0.2])
def test_search_measures_the_middle_code_first_and_no_code_twice(offset):
    measure, seen = recorder(linear_reference(offset))
    code = trim.search(measure)
    assert seen[0] == trim.MIDDLE
    assert len(seen) == len(set(seen)) == (trim.BITS + 1 if code == 0 else trim.BITS)


def test_search_takes_the_code_above_when_nearer():
    # the successive approximation stops at 13 (2 mV under the target), and 14
    # (1 mV over it) is nearer
    measure, seen = recorder(linear_reference(0.007))
    assert trim.search(measure) == 14
    assert seen == [16, 8, 12, 14, 13]


def test_search_takes_the_lower_code_on_a_tie():
    # a target and step that binary floating point holds exactly
    step = 2.0 ** -9
    reference = {code: 1.25 + step * (code - 19.5) for code in range(trim.CODES)}.get
    assert abs(reference(20) - 1.25) == abs(reference(19) - 1.25)
    assert trim.search(reference, target=1.25) == 19


@pytest.mark.parametrize("offset, code", [(-0.2, trim.CODES - 1), (0.2, 0)])
def test_search_stops_at_either_end(offset, code):
    assert trim.search(linear_reference(offset)) == code


def test_replay_refuses_a_run_that_probed_other_codes():
    # 16 at 1.2 V is accepted, so the search's next code is 24
    probes = [{"code": code, "vref": 1.2} for code in (16, 8, 12, 14, 15)]
    with pytest.raises(trim.TrimError):
        trim.replay(probes)


def test_replay_refuses_a_short_or_long_run():
    measure, seen = recorder(linear_reference(0.004))
    trim.search(measure)
    probes = [{"code": code, "vref": linear_reference(0.004)(code)} for code in seen]
    assert trim.replay(probes) == nearest(linear_reference(0.004))
    with pytest.raises(trim.TrimError):
        trim.replay(probes[:-1])
    with pytest.raises(trim.TrimError):
        trim.replay(probes + probes[-1:])


# Recorded run

def test_known_run_gives_its_code_and_figures():
    # the successive approximation ends at 11 (0.9 mV under the target), and
    # 12 (its third trial, 1.5 mV over it) is farther
    result = trim.figures(trim.read_log(KNOWN), KNOWN_VDDL, KNOWN_TEMPERATURE)
    assert result["trim_code"] == 11
    assert result["ref_untrimmed"] == pytest.approx(1.213391, abs=1e-6)
    assert result["ref_trimmed"] == pytest.approx(1.196343, abs=1e-6)
    assert result["vout_trimmed"] == pytest.approx([1.496225, 1.495006], abs=1e-6)
    assert result["operating_points"] == 7


def test_known_run_at_another_temperature_fails():
    with pytest.raises(trim.TrimError):
        trim.figures(trim.read_log(KNOWN), KNOWN_VDDL, -40.0)


def test_garbled_run_fails():
    with pytest.raises(trim.TrimError):
        trim.figures(trim.read_log(GARBLED), KNOWN_VDDL, KNOWN_TEMPERATURE)


def test_missing_output_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_log(tmp_path / "trim.log")


def set_value(text, name, word):
    return re.sub(rf"^{name} = \S+$", f"{name} = {word}", text, count=1, flags=re.MULTILINE)


@pytest.mark.parametrize("edit", [
    lambda text: set_value(text, "choice_code", "1.400000000000e+01"),
    lambda text: set_value(text, "corner_code", "1.400000000000e+01"),
    lambda text: set_value(text, "corner_trim2", "0.9"),
    lambda text: set_value(text, "probe_trim4", "0"),
    lambda text: set_value(text, "loaded_current", "0"),
    lambda text: set_value(text, "corner_out", "nan"),
    lambda text: set_value(text, "probe_vref", ""),
    lambda text: text.replace("loaded_out", "loaded_vout"),
    lambda text: text.replace("corner_vref", "probe_vref"),
    lambda text: re.sub(r"^probe_out = .*\n", "", text, count=1, flags=re.MULTILINE),
    lambda text: text.replace("choice_code", "Error: no such vector choice_code\nchoice_code", 1),
    lambda text: text.replace("Doing analysis at TEMP = 27.000000", "Note: Transient op started\n"
                              "Doing analysis at TEMP = 27.000000", 1),
    lambda text: text.replace("TEMP = 85.000000", "TEMP = 27.000000", 1),
    lambda text: text[:text.index("loaded_current")],
    lambda text: "",
])
def test_damaged_run_fails(edit):
    text = trim.read_log(KNOWN)
    damaged = edit(text)
    assert damaged != text
    with pytest.raises(trim.TrimError):
        trim.figures(damaged, KNOWN_VDDL, KNOWN_TEMPERATURE)


def bench(*arguments):
    environment = dict(os.environ, SIGNOFF_VDDL=str(KNOWN_VDDL), SIGNOFF_TEMP=str(KNOWN_TEMPERATURE))
    return subprocess.run([sys.executable, str(BENCHES / "trim.py"), *arguments], capture_output=True, text=True,
                          env=environment)


def test_bench_prints_the_known_figures():
    result = bench("--log", str(KNOWN))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["trim_code = 11", "ref_trimmed = 1.196343", "ref_untrimmed = 1.213391",
                                          "vout_trimmed = 1.496225", "vout_trimmed = 1.495006"]


@pytest.mark.parametrize("log", [GARBLED, CASES / "trim_absent.log"])
def test_bench_exits_with_a_reason_and_no_figures(log):
    result = bench("--log", str(log))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ") and len(result.stderr.strip().splitlines()) == 1


# Control script against the Python search

def behavioural_deck(offset, vddl=1.8):
    """The search's control lines on a B-source reference of 3 mV a code, in the analog core's hierarchy."""
    code = " + ".join(f"(v(trim{bit}) > {vddl / 2} ? {1 << bit} : 0)" for bit in range(trim.BITS))
    return f"""* trim search on a behavioural reference
{trim.trim_sources()}
XDUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT core
.subckt core TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT
BREF VREF_INT 0 V = {trim.TARGET + offset:.6f} + 0.003 * ({code} - {trim.MIDDLE})
BOUT OUT 0 V = 1.25 * v(VREF_INT)
.ends
ILNA OUT 0 0
.control
{trim.control(vddl, 85.0)}
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("offset", [-0.2, -0.0301, -0.0116, 0.0, 0.0044, 0.007, 0.2])
def test_control_script_chooses_as_the_search(tmp_path, offset):
    (tmp_path / "search.sp").write_text(behavioural_deck(offset))
    subprocess.run(["ngspice", "-b", "-o", "search.log", "search.sp"], cwd=tmp_path, capture_output=True,
                   timeout=60)
    result = trim.figures(trim.read_log(tmp_path / "search.log"), 1.8, 85.0)
    assert result["trim_code"] == nearest(linear_reference(offset))
