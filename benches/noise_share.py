#!/usr/bin/env python3
"""Divider share of the integrated output noise, read from the noise run's log."""

import math
import os
import re
import sys
from pathlib import Path

# lines of ngspice's noise summary, such as
# onoise_total_r.xdut.xcore.xdiv.xr1.rbody = 1.86e-06
# onoise_total.m.xdut.xcore.xea.xm2.msky130_fd_pr__pfet_g5v0d10v5.id = 2.1e-07
CONTRIBUTOR = re.compile(r"onoise_total[._](\S+)\s*=\s*(\S+)")
RESISTOR = re.compile(r"r\.(\S+)")
DIVIDER = "xdut.xcore.xdiv."

# Contributors that ngspice reports as nan, each with the reason that it
# cannot reach OUT or reaches it only through far larger noise that is
# counted. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise,
# and ngspice leaves such a device out of its total. The drawn level
# shifter's extraction numbers its output NMOS as X5 (XM12, drain PD_HV) and
# X8 (drain PDB_HV) and a latch NMOS as X6; which is on follows its input.
# The drawn ldo_ref's extraction numbers the trim switch MT4 as X79, the
# window timer's gates ML3 and ML4 as X114 and X281, the window divider's
# foot switch MF0 as X11 and X213 (two units) and the bypass node's keeper
# MF3 as X252 (the noise bench runs code 16, which closes MT4 alone).
SILENT = {
    re.compile(r"m\.xdut\.xcore\.xls\.x5\."): "the power-down level shifter's output NMOS, fully on "
        "with PD low; it drives PD_HV, which only holds the clamps, the soft-start reset "
        "and the reference's enable off",
    re.compile(r"m\.xdut\.xcore\.xls(sel|fast|trim[0-4])\.x[568]\."): "an NMOS of a reference "
        "level shifter, fully on; the shifter only holds switch gates of the reference, "
        "static in the noise run",
    re.compile(r"m\.xdut\.xcore\.xref\.(xmt[0-4]|x79)\."): "a trim switch of the reference, "
        "fully on; it shorts its segment of the core's resistor, whose own noise is counted, "
        "with an on-resistance far under that resistor's",
    re.compile(r"m\.xdut\.xcore\.xref\.(xml[34]|x114|x281)\."): "a gate of the reference's "
        "window-divider timer, fully on and static; it only holds the window divider's foot "
        "switch off",
    re.compile(r"m\.xdut\.xcore\.xref\.(xmf0|x11|x213)\."): "the reference's window-divider "
        "foot switch, fully on with no current because VBG is off in the VREF pin's mode; "
        "its divider reaches VREF_INT only through the open bypass switches",
    re.compile(r"m\.xdut\.xcore\.xref\.(xmf3|x252)\."): "the keeper that holds the node between "
        "the reference's bypass switches at VTAP, fully on with no current; that node "
        "reaches VREF_INT only through the open bypass switch",
}


def value_of(name, word):
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"{name} has an unreadable noise value: {word}") from None


def unusable(value):
    return not math.isfinite(value) or value < 0


def left_out(text, silent=SILENT):
    """The nan or negative contributors, each with its reason; any other one fails."""
    named = {}
    for line in text.splitlines():
        match = CONTRIBUTOR.fullmatch(line.strip())
        if not match:
            continue
        name, value = match[1], value_of(match[1], match[2])
        if not unusable(value):
            continue
        pattern = next((pattern for pattern in silent if pattern.match(name)), None)
        if pattern is None:
            raise ValueError(f"{name} has no usable noise value: {match[2]}")
        named[pattern.match(name)[0].rstrip(".")] = silent[pattern]
    return named


def divider_share(text, instance=DIVIDER):
    """Root of the sum of squares of the divider resistors' integrated output noise, in V."""
    squares = []
    for line in text.splitlines():
        match = CONTRIBUTOR.fullmatch(line.strip())
        if not match:
            continue
        resistor = RESISTOR.fullmatch(match[1])
        if not resistor or not resistor[1].startswith(instance) or resistor[1].endswith(("_1overf", "_thermal")):
            continue
        value = value_of(match[1], match[2])
        if unusable(value):
            raise ValueError(f"{match[1]} has no usable noise value: {match[2]}")
        squares.append(value * value)
    if not squares:
        raise ValueError(f"the noise summary names no resistor under {instance}")
    return math.sqrt(sum(squares))


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        named = left_out(text)
        share = divider_share(text)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_share: {error}")
    for device, reason in named.items():
        print(f"noise_share: {device} reads nan and is left out of the total: {reason}")
    print(f"vn_divider = {share * 1e6:.6g}")


if __name__ == "__main__":
    main()
