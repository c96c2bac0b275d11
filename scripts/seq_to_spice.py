#!/usr/bin/env python3
"""Turn the ldo_seq gate netlist into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

SUBCKT_NAME = "ldo_seq"
SUBCKT_PORTS = ["VDDL", "VSS", "CLK", "RESET_N", "PD", "PGOOD", "REFSEL", "READY", "REF_SEL", "REF_FAST"]
RAIL_PINS = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b1": "VDDL", "1'h1": "VDDL", "1'b0": "VSS", "1'h0": "VSS"}

DEFAULT_PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
DEFAULT_CELLS = os.path.join(DEFAULT_PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "spice", "sky130_fd_sc_hd.spice")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENT}(?:\s*\[\s*\d+\s*\])?|\d+'[bh][01])"


class ConversionError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ConversionError(f"cannot read {what} {path}: {error}") from error


def read_cell_ports(path):
    """Port lists of every .subckt in a cell netlist, continuation lines joined."""
    text = read_text(path, "cell netlist")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports = [f for f in fields[2:] if "=" not in f]
            cells[fields[1]] = ports
    if not cells:
        raise ConversionError(f"no .subckt found in cell netlist {path}")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def normal_net(name):
    name = re.sub(r"\s+", "", name)
    if name.startswith("\\"):
        name = name[1:]
    return name


def parse_netlist(path):
    """Ports, aliases and cell instances of the single module of a gate netlist."""
    text = strip_comments(read_text(path, "gate netlist"))
    modules = re.findall(rf"\bmodule\s+({IDENT})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise ConversionError(f"{path}: expected exactly one module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [normal_net(p) for p in header.split(",") if p.strip()]

    aliases = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            continue
        if keyword == "assign":
            match = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", statement, flags=re.S)
            if not match:
                raise ConversionError(f"{path}: unsupported assign: {statement}")
            aliases.append((normal_net(match.group(1)), normal_net(match.group(2))))
            continue
        match = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise ConversionError(f"{path}: cannot parse statement: {statement[:80]}")
        cell, instance, pin_text = match.groups()
        pins = {}
        if pin_text.strip():
            for item in re.split(r",(?![^()]*\))", pin_text):
                pin = re.fullmatch(rf"\s*\.({IDENT})\s*\(\s*({NET})?\s*\)\s*", item, flags=re.S)
                if not pin:
                    raise ConversionError(f"{path}: instance {instance}: only named single-bit "
                                          f"connections are supported, got '{item.strip()}'")
                if pin.group(1) in pins:
                    raise ConversionError(f"{path}: instance {instance}: pin {pin.group(1)} connected twice")
                pins[pin.group(1)] = normal_net(pin.group(2)) if pin.group(2) else None
        instances.append((cell, normal_net(instance), pins))
    if not instances:
        raise ConversionError(f"{path}: module {name} has no cell instances")
    return name, ports, aliases, instances


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(netlist_path, cells_path, output_path):
    cells = read_cell_ports(cells_path)
    module, ports, aliases, instances = parse_netlist(netlist_path)

    port_map = {}
    wanted = {p.lower(): p for p in SUBCKT_PORTS}
    for port in ports:
        if port.lower() not in wanted:
            raise ConversionError(f"{netlist_path}: port {port} is not one of {' '.join(SUBCKT_PORTS)}")
        port_map[port] = wanted[port.lower()]
    missing = [p for p in SUBCKT_PORTS[2:] if p.lower() not in {q.lower() for q in ports}]
    if missing:
        raise ConversionError(f"{netlist_path}: module {module} lacks ports {' '.join(missing)}")

    # assign statements are pure renames, so merge both sides into one net
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        if net in CONSTANTS:
            return 0
        if net in port_map:
            return 1
        return 2

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if rank(a) == rank(b) and rank(a) < 2 and CONSTANTS.get(a, a) != CONSTANTS.get(b, b):
            raise ConversionError(f"{netlist_path}: assign shorts {a} and {b}")
        keep, drop = (a, b) if rank(a) <= rank(b) else (b, a)
        parent[drop] = keep

    used = {}

    def resolve(net):
        net = find(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in port_map:
            return port_map[net]
        name = spice_name(net)
        if name.upper() in SUBCKT_PORTS:
            name = "n_" + name
        if used.setdefault(name, net) != net:
            raise ConversionError(f"{netlist_path}: nets {used[name]} and {net} both map to {name}")
        return name

    lines = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise ConversionError(f"{netlist_path}: cell {cell} (instance {instance}) "
                                  f"is not in {cells_path}")
        order = cells[cell]
        unknown = [p for p in pins if p not in order]
        if unknown:
            raise ConversionError(f"{netlist_path}: instance {instance}: {cell} has no pin "
                                  f"{' '.join(unknown)}")
        nodes = []
        for pin in order:
            if pin in RAIL_PINS:
                nodes.append(RAIL_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(resolve(pins[pin]))
            else:
                nodes.append(f"nc_{spice_name(instance)}_{pin}")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    script = os.path.basename(sys.argv[0]) or "seq_to_spice.py"
    text = [f"* Generated by scripts/{script} from {os.path.basename(netlist_path)}, do not edit",
            f".subckt {SUBCKT_NAME} {' '.join(SUBCKT_PORTS)}"]
    text += lines
    text += [f".ends {SUBCKT_NAME}", ""]

    directory = os.path.dirname(output_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(output_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/seq/ldo_seq.v")
    parser.add_argument("-o", "--output", default="build/seq/ldo_seq.spice")
    parser.add_argument("--cells", default=DEFAULT_CELLS)
    args = parser.parse_args(argv)
    try:
        count = convert(args.netlist, args.cells, args.output)
    except ConversionError as error:
        print(f"seq_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"seq_to_spice: wrote {args.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
