#!/usr/bin/env python3
"""Copy of a Magic-extracted netlist with the metal4-over-metal3 overlap inside each MIM taken out.

In the kit's Magic technology the MIM layer sits on a plane out of order, so
the top plate's metal4 is extracted as overlapping the bottom plate's metal3
across the whole capacitor, on top of the MIM device itself. The capacitor
model already holds the plate capacitance, so that overlap is counted twice.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# metal4 over metal3 area capacitance of the nominal extraction style, aF/um2
M4_OVER_M3 = 84.03

# sky130 GDS layers: met3, met4 and the MIM layer
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
WIRING = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class PlateError(Exception):
    pass


def mim_devices(text):
    """(top net, bottom net, w, l) of every MIM device in the netlist."""
    devices = []
    for line in text.splitlines():
        match = MIM.match(line.strip())
        if not match:
            continue
        sizes = {key.lower(): float(value) for key, value in PARAMETER.findall(match[3])}
        if "w" not in sizes or "l" not in sizes:
            raise PlateError(f"MIM device without w and l: {line.strip()}")
        devices.append((match[1], match[2], sizes["w"], sizes["l"]))
    return devices


def in_plate_areas(gds):
    """Overlap area of metal4 over metal3 inside each MIM, keyed by the MIM's sorted sides in um."""
    import klayout.db as db

    from gds_regions import read_regions

    (metal3, metal4, capm), scale = read_regions(gds, (MET3, MET4, CAPM))
    areas = defaultdict(list)
    for polygon in capm.each():
        box = polygon.bbox()
        sides = tuple(sorted((round(box.width() * scale, 3), round(box.height() * scale, 3))))
        plate = db.Region(polygon) & metal4 & metal3
        areas[sides].append(plate.area() * scale * scale)
    return {sides: values for sides, values in areas.items()}


def overlap_by_nets(devices, areas):
    """Double-counted capacitance in F for each unordered pair of plate nets."""
    removed = defaultdict(float)
    for top, bottom, width, length in devices:
        sides = tuple(sorted((round(width, 3), round(length, 3))))
        found = areas.get(sides)
        if not found:
            raise PlateError(f"no {sides[0]} x {sides[1]} um MIM in the layout for {top}-{bottom}")
        if max(found) - min(found) > 0.01 * max(found):
            raise PlateError(f"the {sides[0]} x {sides[1]} um MIMs differ in their plate overlap: {found}")
        removed[frozenset((top, bottom))] += found[0] * M4_OVER_M3 * 1e-18
    return removed


def strip(text, removed):
    """The netlist with each net pair's wiring capacitance lowered by its double count."""
    left = dict(removed)
    lines = []
    for line in text.splitlines():
        match = WIRING.match(line.strip())
        pair = frozenset((match[2], match[3])) if match else None
        if pair in left:
            value = float(match[4])
            if value < left[pair]:
                raise PlateError(f"{match[1]} holds {value * 1e15:.2f} fF between {match[2]} and {match[3]}, "
                                 f"less than the {left[pair] * 1e15:.2f} fF plate overlap")
            line = f"{match[1]} {match[2]} {match[3]} {value - left.pop(pair):.6g}"
        lines.append(line)
    if left:
        names = ", ".join("-".join(sorted(pair)) for pair in left)
        raise PlateError(f"no wiring capacitance between the MIM plates {names}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        text = arguments.netlist.read_text()
        devices = mim_devices(text)
        if not devices:
            raise PlateError(f"{arguments.netlist} holds no MIM device")
        removed = overlap_by_nets(devices, in_plate_areas(arguments.gds))
        arguments.output.write_text(strip(text, removed))
    except (OSError, PlateError) as error:
        sys.exit(f"mim_plates: {error}")
    for pair, value in sorted(removed.items(), key=lambda item: sorted(item[0])):
        print(f"mim_plates: {'-'.join(sorted(pair))} less {value * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
