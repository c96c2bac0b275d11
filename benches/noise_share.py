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
# cannot reach OUT. The kit gives a fully-on nfet_g5v0d10v5 negative thermal
# noise, and ngspice leaves such a device out of its total. The drawn level
# shifter's extraction numbers its output NMOS (XM12, drain PD_HV, gate
# PDB_HV) as X5.
SILENT = {
    "m.xdut.xcore.xls.x5.": "the level shifter's output NMOS, fully on with PD low; it "
                              "drives PD_HV, which only holds the clamps and the soft-start "
                              "reset off",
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
        device = next((prefix for prefix in silent if name.startswith(prefix)), None)
        if device is None:
            raise ValueError(f"{name} has no usable noise value: {match[2]}")
        named[device.rstrip(".")] = silent[device]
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
