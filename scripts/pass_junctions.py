#!/usr/bin/env python3
"""Copy of the pass device's extracted netlist with the kit's full well junction capacitance added.

Magic extracts the isolated p-well over the deep n-well, and the deep n-well
over the substrate, at its own 120 aF/um2, about a third of the kit's
zero-bias junction capacitance. This copy adds the kit's whole zero-bias
value of both junctions on top of Magic's, so it errs towards more
capacitance between OUT, VDD and VSS.
"""

import argparse
import sys
from pathlib import Path

# zero-bias junction capacitance, fF/um2 by process corner and fF/um of edge
# (the kit's pw2dn and ps2dn diode models and their corner parameters)
PWELL_AREA = {"tt": 0.3824, "ss": 0.4631, "ff": 0.3015}
PWELL_EDGE = 0.3743
DNWELL_AREA = {"tt": 0.07743, "ss": 0.09221, "ff": 0.06252}
DNWELL_EDGE = 0.8166

# sky130 GDS layers
DNWELL = (64, 18)
NWELL = (64, 20)


class JunctionError(Exception):
    pass


def well_geometry(gds):
    """Area (um2) and edge (um) of the isolated p-well and of the deep n-well."""
    from gds_regions import read_regions

    (deep, ring), scale = read_regions(gds, (DNWELL, NWELL))
    pwell = deep - ring
    return {
        "pwell": (pwell.area() * scale * scale, pwell.perimeter() * scale),
        "dnwell": (deep.area() * scale * scale, deep.perimeter() * scale),
    }


def junction_caps(geometry, process):
    """Capacitance in F from OUT to VDD (p-well) and from VDD to VSS (deep n-well)."""
    if process not in PWELL_AREA:
        raise JunctionError(f"no junction figures for process {process}")
    for name in ("pwell", "dnwell"):
        area, edge = geometry.get(name, (0.0, 0.0))
        if area <= 0 or edge <= 0:
            raise JunctionError(f"the layout has no {name}")
    pwell_area, pwell_edge = geometry["pwell"]
    deep_area, deep_edge = geometry["dnwell"]
    out_vdd = (pwell_area * PWELL_AREA[process] + pwell_edge * PWELL_EDGE) * 1e-15
    vdd_vss = (deep_area * DNWELL_AREA[process] + deep_edge * DNWELL_EDGE) * 1e-15
    return out_vdd, vdd_vss


def add_caps(text, out_vdd, vdd_vss):
    """The netlist with both junctions added as capacitors before its .ends."""
    lines = text.rstrip("\n").splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise JunctionError("the netlist must hold exactly one subcircuit")
    added = [f"Cjunction_pwell OUT VDD {out_vdd:.6g}", f"Cjunction_dnwell VDD VSS {vdd_vss:.6g}"]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--process", required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        out_vdd, vdd_vss = junction_caps(well_geometry(arguments.gds), arguments.process)
        arguments.output.write_text(add_caps(arguments.netlist.read_text(), out_vdd, vdd_vss))
    except (OSError, JunctionError) as error:
        sys.exit(f"pass_junctions: {error}")
    print(f"pass_junctions: {arguments.process}: OUT-VDD plus {out_vdd * 1e15:.1f} fF, "
          f"VDD-VSS plus {vdd_vss * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
