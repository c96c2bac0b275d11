#!/usr/bin/env python3
"""Slack and routing violations of ldo_seq from the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.$")
DRC_ENTRY = re.compile(r"violation type:")


class FlowError(Exception):
    pass


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"{what} is not a count: {text!r}")
    return int(text)


def read_sta_report(text):
    """(setup, hold) worst slack in ns from one corner's corner_sta.tcl log."""
    lines = [line.strip() for line in text.splitlines()]
    if "check_setup begin" not in lines or "check_setup end" not in lines:
        raise ValueError("the check_setup section is missing")
    begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    complaints = [line for line in lines[begin + 1:end] if line]
    if end < begin or complaints:
        raise ValueError(f"check_setup reports: {'; '.join(complaints) or 'sections out of order'}")

    found = {}
    for line in lines:
        match = WORST_SLACK.fullmatch(line)
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise ValueError(f"worst slack {side} is reported twice")
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"worst slack {side} is not a number: {value!r}")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found or not math.isfinite(found[side]):
            raise ValueError(f"worst slack {side} is missing")
    return found["max"], found["min"]


def read_route_log(text):
    """(routing DRC count, antenna net count) after the last routing pass."""
    routing = antenna = None
    for line in text.splitlines():
        line = line.strip()
        match = ROUTE_COUNT.fullmatch(line)
        if match:
            routing = count(match[1], "the routing violation count")
        elif line.startswith("[INFO DRT-0199]"):
            raise ValueError(f"unread routing line: {line}")
        match = ANTENNA_NETS.fullmatch(line)
        if match:
            antenna = count(match[1], "the antenna violation count")
        elif line.startswith("[INFO ANT-0002]"):
            raise ValueError(f"unread antenna line: {line}")
    if routing is None:
        raise ValueError("the route log has no routing violation count")
    if antenna is None:
        raise ValueError("the route log has no antenna check")
    return routing, antenna


def read_drc_report(text):
    """Entries in the detailed router's DRC report; a clean route leaves it empty."""
    entries = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not line.startswith(("\t", " ")):
            raise ValueError(f"unread DRC report line: {line}")
    return entries


def flow_env(**extra):
    return dict(os.environ, FLOW_WORK=str(WORK.relative_to(ROOT)), **extra)


def run_flow(out):
    # Every run starts clean: the flow does not remake a step when only its
    # settings change, and a bench keeps no results from an earlier run.
    shutil.rmtree(WORK, ignore_errors=True)
    log = out / "flow.log"
    with open(log, "w") as handle:
        done = subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, env=flow_env(),
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def flow_variables(*names):
    done = subprocess.run(["bash", "flow/run.sh"] + [f"print-{name}" for name in names],
                          cwd=ROOT, env=flow_env(), capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if done.returncode != 0 or missing:
        raise FlowError(f"the flow did not give {' '.join(missing) or 'its settings'}: {done.stderr.strip()}")
    return values


def read_file(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what}: {error}") from error


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow")
    out.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(out)
        where = flow_variables("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE",
                               *CORNERS.values())

        slacks = {}
        for corner, libs in CORNERS.items():
            if len(where[libs].split()) != 1:
                raise FlowError(f"{libs} must name exactly one Liberty file: {where[libs]}")
            env = flow_env(SEQ_CORNER=corner, SEQ_LIB=where[libs], SEQ_RESULTS=where["RESULTS_DIR"],
                           SEQ_SDC_FILE=str(ROOT / "flow" / "ldo_seq.sdc"))
            log = out / f"sta_{corner}.log"
            with open(log, "w") as handle:
                done = subprocess.run([where["OPENROAD_EXE"], "-no_init", "-exit", "-threads", "1",
                                       str(ROOT / "flow" / "corner_sta.tcl")],
                                      cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise FlowError(f"timing at the {corner} corner failed, see {log}")
            slacks[corner] = read_sta_report(log.read_text())

        routing, antenna = read_route_log(read_file(Path(where["LOG_DIR"]) / "5_2_route.log", "the route log"))
        entries = read_drc_report(read_file(Path(where["REPORTS_DIR"]) / "5_route_drc.rpt", "the DRC report"))
        read_file(Path(where["REPORTS_DIR"]) / "drt_antennas.log", "the antenna report")
        if entries != routing:
            raise FlowError(f"the DRC report lists {entries} violations and the route log {routing}")
    except (FlowError, ValueError, OSError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner} = {setup:.4f}")
        print(f"hold_slack_{corner} = {hold:.4f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"violations = {routing + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
