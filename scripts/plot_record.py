#!/usr/bin/env python3
"""Plot VDD, OUT, PD and READY of the 200 us record."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["time", "v(vdd)", "v(out)", "v(pd)", "v(ready)"]
BINS = 4000


def read_record(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            sys.exit(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(header)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        sys.exit(f"{path}: no waveform rows")
    return data


def envelope(time, value, edges):
    """Lowest and highest value in each time bin, so the 32 MHz ripple stays visible."""
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    low = np.full(len(edges) - 1, np.inf)
    high = np.full(len(edges) - 1, -np.inf)
    np.minimum.at(low, index, value)
    np.maximum.at(high, index, value)
    filled = np.isfinite(low)
    centres = 0.5 * (edges[:-1] + edges[1:])
    return centres[filled], low[filled], high[filled]


def main(source, target):
    data = read_record(source)
    time = data[:, 0] * 1e6
    edges = np.linspace(time[0], time[-1], BINS + 1)

    figure, (supply, output, logic) = plt.subplots(
        3, 1, sharex=True, figsize=(8, 6), height_ratios=[2, 2, 1])
    for axis, column, label, colour in ((supply, 1, "VDD", "tab:red"), (output, 2, "OUT", "tab:blue")):
        centres, low, high = envelope(time, data[:, column], edges)
        axis.fill_between(centres, low, high, color=colour, linewidth=0.6)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(alpha=0.3)
    logic.plot(time, data[:, 3], color="tab:gray", label="PD")
    logic.plot(time, data[:, 4], color="tab:green", label="READY")
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="center right")
    logic.grid(alpha=0.3)
    supply.set_title("Bursty logic current on the 3.3 V rail, regulator model at tt, 8 mA")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    print(f"wrote {target} from {source}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_record.py RECORD_CSV PNG")
    main(*sys.argv[1:])
