#!/usr/bin/env python3
"""Plot OUT, GATE and READY of the newest wake run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def newest_run(root):
    runs = sorted(Path(root).glob("**/wake/**/wake.csv"), key=lambda path: path.stat().st_mtime)
    if not runs:
        sys.exit(f"no wake.csv under {root}: run the wake bench first")
    return runs[-1]


def read_columns(path):
    # wrdata writes a time column before every vector
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 6:
        sys.exit(f"{path}: expected time and value columns for OUT, GATE and READY")
    time = [row[0] * 1e6 for row in rows]
    return time, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows]


def main(root, target):
    source = newest_run(root)
    time, out, gate, ready = read_columns(source)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    upper.plot(time, gate, label="GATE")
    upper.plot(time, out, label="OUT")
    upper.set_ylabel("V")
    upper.legend(loc="center right")
    upper.grid(alpha=0.3)
    lower.plot(time, ready, color="tab:green", label="READY")
    lower.set_ylabel("READY (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title("Wake from power-down at 8 mA, then 8 to 0.5 to 8 mA cycling (tt)")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    print(f"wrote {target} from {source}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py RUN_FOLDER PNG")
    main(*sys.argv[1:])
