#!/usr/bin/env python3
"""The on-chip reference against temperature (trimmed and untrimmed) and its trim codes, from signoff's values.csv files."""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+)(?: sample (\d+))?$")
LIMITS = (1.194, 1.206)


class ValuesError(Exception):
    pass


def read_values(path, names):
    """{row: {(corner, temperature, sample): value}} for the rows asked for."""
    found = defaultdict(dict)
    try:
        rows = list(csv.reader(Path(path).open()))
    except FileNotFoundError:
        raise ValuesError(f"no values file at {path}") from None
    for row in rows:
        if len(row) < 3 or row[0] not in names:
            continue
        match = WHERE.match(row[1])
        if not match:
            raise ValuesError(f"{path}: unreadable place {row[1]!r} of {row[0]}")
        try:
            value = float(row[2])
        except ValueError:
            raise ValuesError(f"{path}: {row[0]} at {row[1]} is not a number: {row[2]!r}") from None
        corner, temperature, sample = match.groups()
        found[row[0]][(corner, float(temperature), int(sample) if sample else 0)] = value
    for name in names:
        if not found[name]:
            raise ValuesError(f"{path} holds no {name}")
    return found


def curves(values, corner):
    """{sample: [(temperature, value), ...]} of one corner, in temperature order."""
    by_sample = defaultdict(list)
    for (where, temperature, sample), value in values.items():
        if where == corner:
            by_sample[sample].append((temperature, value))
    return {sample: sorted(points) for sample, points in by_sample.items()}


def plot(trim_files, untrimmed_files, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), gridspec_kw={"width_ratios": [2, 1]})
    codes = defaultdict(list)
    for corner in CORNERS:
        trimmed = read_values(trim_files[corner], ["ref_trimmed", "trim_code"])
        for sample, points in curves(trimmed["ref_trimmed"], corner).items():
            left.plot(*zip(*points), color=COLORS[corner], alpha=0.5, linewidth=0.8)
        first = min(temperature for (_, temperature, _) in trimmed["trim_code"])
        codes[corner] = [value for (where, temperature, _), value in trimmed["trim_code"].items()
                         if where == corner and temperature == first]
        # ldo_analog's row on ref_out's vref_mid
        untrimmed = read_values(untrimmed_files[corner], ["ref_untrimmed"])
        for sample, points in curves(untrimmed["ref_untrimmed"], corner).items():
            left.plot(*zip(*points), color=COLORS[corner], linestyle="--", linewidth=1.5,
                      label=f"{corner}, code 16" if sample == 0 else None)
        left.plot([], [], color=COLORS[corner], label=f"{corner}, trimmed")
    for limit in LIMITS:
        left.axhline(limit, color="black", linewidth=0.8, linestyle=":")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("VREF_INT (V)")
    left.set_title("On-chip reference: trimmed samples and the untrimmed cell")
    left.legend(fontsize=7, ncol=2)
    left.grid(alpha=0.3)

    bins = [code - 0.5 for code in range(33)]
    right.hist([codes[corner] for corner in CORNERS], bins=bins, color=[COLORS[c] for c in CORNERS],
               label=list(CORNERS))
    right.set_xlabel("trim code")
    right.set_ylabel("samples")
    right.set_xlim(-0.5, 31.5)
    right.set_title("Codes found at 27 C")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with trim_CORNER and out_CORNER run folders")
    parser.add_argument("-o", "--output", default="doc/reference.png")
    args = parser.parse_args()
    folder = Path(args.folder)
    trim_files = {corner: folder / f"trim_{corner}" / "spec" / "values.csv" for corner in CORNERS}
    untrimmed_files = {corner: folder / f"out_{corner}" / "spec" / "values.csv" for corner in CORNERS}
    try:
        plot(trim_files, untrimmed_files, args.output)
    except ValuesError as error:
        sys.exit(f"plot_reference: {error}")


if __name__ == "__main__":
    main()
