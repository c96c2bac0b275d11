#!/usr/bin/env python3
"""Trim search: the reference's code at 27 C, then the trimmed reference and OUT at the corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The trim aims 2.8 mV over 1.2 V at 27 C: a nominal sample trimmed to 1.2 V
# reads about 2.9 mV low at -40 C and 3.3 mV low at 85 C (the bandgap's
# curvature), so this target centres the temperature range on 1.2 V.
TARGET = 1.2028
BITS = 5
CODES = 1 << BITS
MIDDLE = CODES // 2
TRIM_TEMPERATURE = 27.0
LOAD = 8e-3
REFERENCE = "xdut.vref_int"

# a record per operating point, printed by ngspice as "kind_field = value"
FIELDS = ["code"] + [f"trim{bit}" for bit in range(BITS)] + ["vref", "out"]
KINDS = {"probe": FIELDS, "choice": ["code"], "corner": FIELDS, "loaded": ["current", "out"]}
LINE = re.compile(r"^(probe|choice|corner|loaded)_(\w+) = (\S*)\s*$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
ERROR = re.compile(r"^\s*Error\b", re.MULTILINE | re.IGNORECASE)


class TrimError(RuntimeError):
    pass


# Search

def search(measure, target=TARGET, bits=BITS):
    """The code whose reference is nearest the target, as the trim finds it.

    Successive approximation gives the largest code at or under the target,
    then the nearer of that code and the one above it wins (the lower on a
    tie). measure(code) returns the reference at code, and no code is
    measured twice.
    """
    values = {}

    def value(code):
        if code not in values:
            values[code] = measure(code)
        return values[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if value(trial) <= target:
            code = trial
    below = value(code)
    if code + 1 < 1 << bits and abs(value(code + 1) - target) < abs(below - target):
        return code + 1
    return code


def replay(probes, target=TARGET, bits=BITS):
    """Run the search on the run's printed probes, which must come in the search's own order."""
    queue = iter(probes)

    def measure(code):
        record = next(queue, None)
        if record is None:
            raise TrimError(f"the run stopped before the search measured code {code}")
        if record["code"] != code:
            raise TrimError(f"the run measured code {record['code']} where the search measures code {code}")
        return record["vref"]

    chosen = search(measure, target, bits)
    extra = sum(1 for _ in queue)
    if extra:
        raise TrimError(f"the run measured {extra} codes more than the search")
    return chosen


# Deck

def apply_code(expression, vddl):
    """Control lines that set the TRIM sources to a code and keep it in $trim_code."""
    lines = [f"let trim_code = {expression}"]
    for bit in range(BITS):
        lines.append(f"let trim_level = {vddl} * (floor(trim_code / {1 << bit}) - 2 * floor(trim_code / {2 << bit}))")
        lines.append(f"alter vtrim{bit} dc = $&trim_level")
    lines.append("set trim_code = \"$&trim_code\"")
    return lines


def operating_point(kind):
    """An operating point and its record, read from the pins that the circuit saw."""
    names = [f"{kind}_{field}" for field in FIELDS]
    return ["op",
            f"let {kind}_code = $trim_code",
            *(f"let {kind}_trim{bit} = v(trim{bit})" for bit in range(BITS)),
            f"let {kind}_vref = v({REFERENCE})",
            f"let {kind}_out = v(out)",
            "print " + " ".join(names)]


def control(vddl, temperature, target=TARGET):
    """The search at 27 C, then the chosen code at the corner's temperature, at no load and at 8 mA.

    Each operating point of the analog core costs a fraction of a second, so the
    neighbours of the successive approximation's result are read back from
    the plots that measured them.
    """
    lines = ["set numdgt = 12", f"option temp = {TRIM_TEMPERATURE:g}", "set sar_code = 0"]

    # successive approximation
    for bit in reversed(range(BITS)):
        lines += apply_code(f"$sar_code + {1 << bit}", vddl)
        lines += operating_point("probe")
        lines += [f"if probe_vref <= {target}", "set sar_code = $trim_code", "set below = $curplot",
                  "else", "set above = $curplot", "end"]

    # The result is the last trial accepted and the code above it the last
    # trial rejected, so only code 0, never a trial, needs a run of its own.
    lines += ["if $sar_code eq 0"]
    lines += apply_code("0", vddl)
    lines += operating_point("probe")
    lines += ["set below = $curplot", "end",
              "set trim_choice = $sar_code",
              f"if $sar_code < {CODES - 1}",
              "let below_vref = {$below}.probe_vref",
              "let above_vref = {$above}.probe_vref",
              f"if abs(above_vref - {target}) < abs(below_vref - {target})",
              "let trim_choice = $sar_code + 1",
              "set trim_choice = \"$&trim_choice\"",
              "end", "end",
              "let choice_code = $trim_choice", "print choice_code"]

    # chosen code at the corner
    lines += [f"option temp = {temperature:g}"]
    lines += apply_code("$trim_choice", vddl)
    lines += operating_point("corner")
    lines += [f"alter @ilna[dc] = {LOAD:g}", "op", "let loaded_current = @ilna[dc]", "let loaded_out = v(out)",
              "print loaded_current loaded_out", "rusage"]
    return "\n".join(lines)


def trim_sources():
    return "".join(f"VTRIM{bit} trim{bit}_src 0 0\nRTRIM{bit} trim{bit}_src TRIM{bit} 100\n" for bit in range(BITS))


def deck(header, netlist, vdd, vddl, temperature):
    return f"""* bedrock-rail trim search
.include {header}
.include {netlist}
.include {ROOT / "spice" / "ldo_top.spice"}

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* The sequencer's only part in a DC solution is its REFSEL latch and the
* bypass window, so the analog core runs alone with the internal reference
* selected and the window closed.
VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
VSEL REF_SEL 0 {vddl}
VFAST REF_FAST 0 0
{trim_sources()}
XDUT VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB REF_SEL REF_FAST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_core

* The bias reference also has a DC solution with no current.
.nodeset v(xdut.xbias.nb)=1.0 v(xdut.vbp)=2.1

CLNA OUT 0 20p
ILNA OUT 0 0

* The direct Newton solve hardly ever converges here and each point falls
* back to gmin stepping, so we skip it. With KLU as well, the run at tt takes
* 3.7 s instead of 5.3 s, and the figures move by about 1 nV.
.options klu noopiter

.control
{control(vddl, temperature)}
.endc
.end
"""


# Log

def read_log(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise TrimError(f"no ngspice output at {path}") from None


def number(kind, field, word):
    try:
        value = float(word)
    except ValueError:
        raise TrimError(f"{kind}_{field} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{kind}_{field} is {word}")
    return value


def records(text):
    """The run's records in order, each with the temperature of its analysis."""
    found = []
    temperature = None
    for line in text.splitlines():
        match = TEMPERATURE.match(line)
        if match:
            temperature = number("analysis", "temperature", match.group(1))
            continue
        match = LINE.match(line)
        if not match:
            continue
        kind, field, word = match.groups()
        if field not in KINDS[kind]:
            raise TrimError(f"unknown value {kind}_{field}")
        if field == KINDS[kind][0]:
            found.append({"kind": kind, "temperature": temperature})
        record = found[-1] if found else None
        if record is None or record["kind"] != kind or field in record:
            raise TrimError(f"{kind}_{field} out of place in the ngspice output")
        record[field] = number(kind, field, word)
    for record in found:
        missing = [field for field in KINDS[record["kind"]] if field not in record]
        if missing:
            raise TrimError(f"{record['kind']} record without " + ", ".join(missing))
    return found


def code_of(value, kind):
    if value != round(value) or not 0 <= value < CODES:
        raise TrimError(f"{kind} code {value:g} is not a trim code")
    return int(value)


def check_pins(record, vddl):
    """The TRIM pins must carry the record's code, LSB first."""
    for bit in range(BITS):
        level = vddl if record["code"] >> bit & 1 else 0.0
        seen = record[f"trim{bit}"]
        if abs(seen - level) > 0.05 * vddl:
            raise TrimError(f"TRIM{bit} at {seen:.4g} V for code {record['code']}")


def check_temperature(record, temperature):
    if record["temperature"] is None or abs(record["temperature"] - temperature) > 1e-3:
        raise TrimError(f"{record['kind']} code {record.get('code')} ran at {record['temperature']} C, "
                        f"not at {temperature:g} C")


def figures(text, vddl, temperature):
    """The trim code and the figures of one run, after every check of its output."""
    error = ERROR.search(text)
    if error:
        raise TrimError("ngspice reported: " + text[error.start():].splitlines()[0].strip())
    if "Transient op started" in text:
        raise TrimError("an operating point fell back to a transient, so the circuit's state is in doubt")
    found = records(text)
    for record in found:
        if "code" in record:
            record["code"] = code_of(record["code"], record["kind"])
    kinds = [record["kind"] for record in found]
    probes = kinds.count("probe")
    if kinds != ["probe"] * probes + ["choice", "corner", "loaded"]:
        raise TrimError("the ngspice output lacks records or holds them out of order: " + " ".join(kinds))
    *probed, choice, corner, loaded = found

    for record in probed:
        check_pins(record, vddl)
        check_temperature(record, TRIM_TEMPERATURE)
    chosen = replay(probed)
    if choice["code"] != chosen:
        raise TrimError(f"the run chose code {choice['code']}, the search code {chosen}")

    if corner["code"] != chosen:
        raise TrimError(f"the corner ran code {corner['code']}, not the chosen {chosen}")
    check_pins(corner, vddl)
    check_temperature(corner, temperature)
    check_temperature(loaded, temperature)
    if abs(loaded["current"] - LOAD) > 1e-9:
        raise TrimError(f"the load ran at {loaded['current']:g} A, not {LOAD:g} A")

    untrimmed = next(record["vref"] for record in probed if record["code"] == MIDDLE)
    return {"trim_code": chosen, "ref_trimmed": corner["vref"], "ref_untrimmed": untrimmed,
            "vout_trimmed": [corner["out"], loaded["out"]], "operating_points": probes + 2}


def report(result):
    lines = [f"trim_code = {result['trim_code']}",
             f"ref_trimmed = {result['ref_trimmed']:.6f}",
             f"ref_untrimmed = {result['ref_untrimmed']:.6f}"]
    lines += [f"vout_trimmed = {value:.6f}" for value in result["vout_trimmed"]]
    return "\n".join(lines)


# Run

def run(folder, vdd, vddl, temperature):
    folder = Path(folder)
    path = folder / "trim.sp"
    log = folder / "trim.log"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vddl, temperature))
    log.unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}, see {log}")
    text = read_log(log)
    found = figures(text, vddl, temperature)
    analysis = ANALYSIS_TIME.search(text)
    spent = f", {float(analysis.group(1)):.2f} s of it in analysis" if analysis else ""
    print(f"trim: {found['operating_points']} operating points in one ngspice run of {elapsed:.2f} s{spent}",
          file=sys.stderr)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="check an ngspice output already written, and run nothing")
    args = parser.parse_args(argv)
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMPERATURE))
    if args.log:
        found = figures(read_log(args.log), vddl, temperature)
    else:
        found = run(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), vddl, temperature)
    print(report(found))


if __name__ == "__main__":
    try:
        main()
    except (TrimError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"trim: {error}")
