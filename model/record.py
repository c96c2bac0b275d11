#!/usr/bin/env python3
"""Record bench: 200 us of bursty logic current on the model fitted at this corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = fit.ROOT
SEED = 1
FIGURES = re.compile(r"^(ripple_mv|vout_min|ready_\d+) = (\S+)$")


def run(command, folder):
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=1200)
    if result.returncode != 0:
        raise fit.SimulationError(f"{command[0]} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout + result.stderr


def corner_deck(deck, vdd, vddl, temperature):
    """The record deck with the corner's supplies and temperature in place of its defaults."""
    for default, corner in ((".param vdd=3.3 vddl=1.8", f".param vdd={vdd} vddl={vddl}"),
                            (".temp 27", f".temp {temperature}")):
        if deck.count(default) != 1:
            raise fit.SimulationError(f"the record deck has no single line '{default}'")
        deck = deck.replace(default, corner)
    return deck


def main():
    folder, _, _, _, _ = fit.fit_here()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.8"))

    run([sys.executable, str(ROOT / "scripts" / "make_bursts.py"), "--seed", str(SEED), "-o", "bursts.inc"], folder)
    run(["iverilog", "-g2012", "-o", "ldo_seq_cosim.vvp", str(ROOT / "model" / "ldo_seq_cosim.sv"),
         str(ROOT / "rtl" / "ldo_seq.sv")], folder)
    temperature = fit.corner_temperature()
    deck = corner_deck((ROOT / "model" / "record.sp").read_text(), vdd, vddl, temperature)
    (folder / "record.sp").write_text(deck)
    log = run(["ngspice", "-b", "record.sp"], folder)
    (folder / "record.log").write_text(log)
    fit.check_temperature(log, temperature, "record")

    readies = []
    printed = 0
    for line in log.splitlines():
        match = FIGURES.match(line.strip())
        if match:
            print(line.strip())
            printed += 1
            if match.group(1).startswith("ready_"):
                readies.append(float(match.group(2)))
    if printed < 3 or not readies:
        raise fit.SimulationError("the record printed no ripple, lowest OUT or wake time")
    print(f"ready_max = {max(readies):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.SimulationError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"record: {error}")
