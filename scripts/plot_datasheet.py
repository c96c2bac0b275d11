#!/usr/bin/env python3
"""Datasheet curves (PSRR, loop gain, load step, output noise) from a sign-off run's bench outputs."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOAD_STYLES = ("-", "--", ":", "-.")

# the step bench's edges are at 4 and 7 us
STEP_WINDOWS = ((3.9e-6, 4.7e-6), (6.9e-6, 7.7e-6))

# sweep of each bench, which every curve file must cover
SPANS = {
    "psrr": (1e3, 100e6),
    "loop": (1e3, 1e9),
    "step": (0.0, 10e-6),
    "noise": (100.0, 1e6),
}

EXTRACTED = re.compile(r"\* (\S+), extracted by Magic")
LOOP_FILE = re.compile(r"loop_(.+)\.csv")


class CurveError(Exception):
    pass


def read_curve(path, vectors, span=None):
    """Scale and one list per vector from a wrdata file, which repeats the scale before every vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 2 * vectors:
            raise CurveError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: value is not finite")
        if any(values[column] != values[0] for column in range(2, 2 * vectors, 2)):
            raise CurveError(f"{path}:{number}: scale columns disagree")
        rows.append(values)

    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two points")
    scale = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: scale is not in rising order")
    # a file cut at a line boundary still parses, so its span gives it away
    if span is not None:
        start, stop = span
        if scale[0] > start + 1e-9 * abs(start) or scale[-1] < stop * (1 - 1e-9):
            raise CurveError(f"{path}: covers {scale[0]:g} to {scale[-1]:g}, expected {start:g} to {stop:g}")
    return scale, [[row[2 * index + 1] for row in rows] for index in range(vectors)]


def spec_root(folder):
    folder = Path(folder)
    if (folder / "spec").is_dir():
        folder = folder / "spec"
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    return folder


def run_folder(root, bench, corner):
    folder = root / bench / corner
    if not folder.is_dir():
        raise CurveError(f"no {bench} run at {corner} under {root}")
    return folder


def netlist_label(folders):
    """'extracted core' when every run simulated the same drawn blocks from layout, else 'schematic'."""
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise CurveError(f"{path}: cannot read ({error.strerror})") from None
        kinds.add(frozenset(EXTRACTED.findall(text)))
    if len(kinds) != 1:
        raise CurveError("the runs do not simulate the same netlists: " + ", ".join(str(folder) for folder in folders))
    return "extracted core" if next(iter(kinds)) else "schematic"


def psrr_limit():
    with LIMITS.open("rb") as file:
        rows = tomllib.load(file)["spec"]
    for row in rows:
        if row.get("figure") == "psrr.psrr_1mhz":
            return row["min"]
    raise CurveError(f"{LIMITS}: no row on psrr.psrr_1mhz")


def loop_curves(folder):
    curves = {}
    for path in folder.glob("loop_*.csv"):
        match = LOOP_FILE.fullmatch(path.name)
        try:
            load = float(match[1])
        except ValueError:
            raise CurveError(f"{path}: no load current in the file name") from None
        curves[load] = read_curve(path, 2, SPANS["loop"])
    if not curves:
        raise CurveError(f"{folder}: no loop_LOAD.csv files")
    return curves


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


def plot_psrr(root, target):
    folders = {corner: run_folder(root, "psrr", corner) for corner in CORNERS}
    curves = {corner: read_curve(folder / "psrr.csv", 1, SPANS["psrr"]) for corner, folder in folders.items()}
    limit = psrr_limit()

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, (frequency, (rejection,)) in curves.items():
        axes.semilogx(frequency, rejection, color=COLORS[corner], label=corner)
    axes.plot([1e6], [limit], "kv", markersize=8, label=f"limit, {limit:g} dB at 1 MHz")
    axes.vlines(1e6, 0, limit, colors="k", linestyles=":", linewidth=1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"PSRR from VDD, 8 mA load ({netlist_label(folders.values())})")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(figure, target)


def plot_loop(root, target):
    folders = {corner: run_folder(root, "loop", corner) for corner in CORNERS}
    curves = {corner: loop_curves(folder) for corner, folder in folders.items()}
    loads = sorted(curves["tt"])
    for corner, by_load in curves.items():
        if sorted(by_load) != loads:
            raise CurveError(f"loop run at {corner} has loads {sorted(by_load)}, tt has {loads}")
    if len(loads) > len(LOAD_STYLES):
        raise CurveError(f"more loads than line styles: {loads}")

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    for corner, by_load in curves.items():
        for load, style in zip(loads, LOAD_STYLES):
            frequency, (magnitude, degrees) = by_load[load]
            gain.semilogx(frequency, magnitude, color=COLORS[corner], linestyle=style, linewidth=1)
            phase.semilogx(frequency, degrees, color=COLORS[corner], linestyle=style, linewidth=1)
    gain.axhline(0, color="k", linewidth=0.8)
    phase.axhline(-180, color="k", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="gray", linestyle=style, label=f"{load * 1e3:g} mA")
                for load, style in zip(loads, LOAD_STYLES)]
    gain.legend(handles=handles, fontsize="small", ncol=2)
    gain.set_title(f"Loop gain, double injection at FB ({netlist_label(folders.values())})")
    save(figure, target)


def plot_step(root, target):
    folders = {corner: run_folder(root, "step", corner) for corner in CORNERS}
    curves = {corner: read_curve(folder / "step.csv", 2, SPANS["step"]) for corner, folder in folders.items()}

    figure, panels = plt.subplots(2, 2, sharex="col", sharey="row", figsize=(6.4, 4.5), height_ratios=[3, 1])
    for column, (start, stop) in enumerate(STEP_WINDOWS):
        for corner, (time, (out, load)) in curves.items():
            inside = [index for index, value in enumerate(time) if start <= value <= stop]
            microseconds = [time[index] * 1e6 for index in inside]
            panels[0][column].plot(microseconds, [out[index] for index in inside],
                                   color=COLORS[corner], linewidth=1, label=corner)
            panels[1][column].plot(microseconds, [load[index] * 1e3 for index in inside],
                                   color=COLORS[corner], linewidth=1)
        panels[1][column].set_xlabel("time (us)")
    panels[0][0].set_title("0.5 to 8 mA", fontsize="medium")
    panels[0][1].set_title("8 to 0.5 mA", fontsize="medium")
    panels[0][0].set_ylabel("OUT (V)")
    panels[1][0].set_ylabel("load (mA)")
    panels[0][1].legend(loc="upper right", fontsize="small")
    for axes in panels.flat:
        axes.grid(alpha=0.3)
    figure.suptitle(f"Load step with 100 ns edges ({netlist_label(folders.values())})")
    save(figure, target)


def plot_noise(root, target):
    folders = {corner: run_folder(root, "noise", corner) for corner in CORNERS}
    curves = {corner: read_curve(folder / "noise.csv", 1, SPANS["noise"]) for corner, folder in folders.items()}

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, (frequency, (density,)) in curves.items():
        axes.semilogx(frequency, [value * 1e9 for value in density], color=COLORS[corner], label=corner)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise at 8 mA, reference excluded ({netlist_label(folders.values())})")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(figure, target)


PLOTS = {"psrr": plot_psrr, "loop": plot_loop, "step": plot_step, "noise": plot_noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder (its spec folder or the folder holding it)")
    parser.add_argument("-o", "--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="make only this plot")
    arguments = parser.parse_args()

    try:
        root = spec_root(arguments.run)
        for name in arguments.only or PLOTS:
            PLOTS[name](root, Path(arguments.out) / f"{name}.png")
    except (CurveError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
