#!/usr/bin/env python3
"""Divider share of the integrated output noise, read from the noise run's log."""

import math
import os
import re
import sys
from pathlib import Path

# one line of ngspice's noise summary, such as
# onoise_total_r.xdut.xcore.xdiv.xr1.rbody = 1.86e-06
SUMMARY = re.compile(r"onoise_total_r\.(\S+)\s*=\s*(\S+)")
DIVIDER = "xdut.xcore.xdiv."


def divider_share(text, instance=DIVIDER):
    """Root of the sum of squares of the divider resistors' integrated output noise, in V."""
    squares = []
    for line in text.splitlines():
        match = SUMMARY.fullmatch(line.strip())
        if not match or not match[1].startswith(instance) or match[1].endswith(("_1overf", "_thermal")):
            continue
        value = float(match[2])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{match[1]} has no usable noise value: {match[2]}")
        squares.append(value * value)
    if not squares:
        raise ValueError(f"the noise summary names no resistor under {instance}")
    return math.sqrt(sum(squares))


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        share = divider_share(log.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"noise_share: {error}")
    print(f"vn_divider = {share * 1e6:.6g}")


if __name__ == "__main__":
    main()
