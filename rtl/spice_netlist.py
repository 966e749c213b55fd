#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SCRIPT = "rtl/spice_netlist.py"
SUPPLY_PINS = ("VDD", "VSS")
CONSTANT_NETS = {"0": "VSS", "1": "VDD"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# KIT SUBCIRCUITS

def read_subckt_pins(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines before looking for .subckt cards.
    text = re.sub(r"\n[ \t]*\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        ports = [field for field in fields[2:] if "=" not in field]
        if ports and ports[-1].lower() == "params:":
            ports.pop()
        pins[fields[1]] = ports
    if not pins:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return pins


# YOSYS JSON

def read_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")


def find_top(netlist, top):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("netlist has no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if int(module.get("attributes", {}).get("top", "0"), 2)]
        if len(tops) != 1:
            raise NetlistError("cannot tell the top module, give --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return top, module


def bit_indices(entry):
    width = len(entry["bits"])
    offset = entry.get("offset", 0)
    if entry.get("upto", 0):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


# NET NAMES

def port_nets(module):
    names = {}
    order = []
    for port, entry in module["ports"].items():
        bits = entry.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        pairs = list(zip(bit_indices(entry), bits))
        if len(bits) > 1:
            pairs.sort(key=lambda pair: -pair[0])  # bus bits listed MSB first
        for index, bit in pairs:
            name = spice_name(port) + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
    return names, order


def inner_nets(module, names):
    taken = {name.lower() for name in names.values()}
    taken.update(pin.lower() for pin in SUPPLY_PINS)
    nets = dict(names)
    for netname, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name", 0):
            continue
        bits = entry.get("bits", [])
        for index, bit in zip(bit_indices(entry), bits):
            if not isinstance(bit, int) or bit in nets:
                continue
            name = spice_name(netname) + (f"_{index}" if len(bits) > 1 else "")
            if name.lower() in taken:
                name = f"{name}_{bit}"
            nets[bit] = name
            taken.add(name.lower())
    return nets, taken


def net_of(bit, nets, taken, where):
    if bit in CONSTANT_NETS:
        return CONSTANT_NETS[bit]
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is connected to {bit!r}")
    if bit not in nets:
        name = f"n{bit}"
        while name.lower() in taken:
            name += "_"
        nets[bit] = name
        taken.add(name.lower())
    return nets[bit]


# PORT ORDER
# The slang front end does not keep the declaration order of the ports in the
# JSON netlist, so the subcircuit takes it from the module header of the RTL.

def declared_ports(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read RTL {path}: {error.strerror}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not match:
        raise NetlistError(f"{path} has no module header for {top}")
    ports = []
    for declaration in match.group(1).split(","):
        identifiers = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[.*?\]", " ", declaration))
        if not identifiers:
            raise NetlistError(f"{path} has an empty port declaration in {top}")
        ports.append(identifiers[-1])
    return ports


def reorder(port_order, module, declared):
    by_port = {}
    for port, entry in module["ports"].items():
        width = len(entry["bits"])
        by_port[port] = [name for name in port_order
                         if name == spice_name(port) or (width > 1 and name[:len(spice_name(port))] == spice_name(port)
                                                         and name[len(spice_name(port)):].isdigit())][:width]
    if sorted(declared) != sorted(by_port):
        raise NetlistError(f"ports {sorted(by_port)} differ from the declared {declared}")
    return [name for port in declared for name in by_port[port]]


# CONVERSION

def convert(netlist, subckt_pins, top=None, source=None, port_order_from=None):
    top, module = find_top(netlist, top)
    names, port_order = port_nets(module)
    if port_order_from is not None:
        port_order = reorder(port_order, module, declared_ports(port_order_from, top))
    nets, taken = inner_nets(module, names)

    if source is None:
        source = module.get("attributes", {}).get("src", "").split(":")[0]
        if not source:
            raise NetlistError("netlist names no source file, give --source")

    drivers = {}
    for port, entry in module["ports"].items():
        if entry.get("direction") == "input":
            for bit in entry["bits"]:
                drivers[bit] = f"input {port}"
    loads = set()
    lines = []

    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell.get("type", "")
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in subckt_pins:
            raise NetlistError(f"unknown cell {cell_type} ({cell_name}), "
                               "not in the SPICE cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        pins = subckt_pins[cell_type]

        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"{where} has pin {pin}, "
                                   "which its SPICE subcircuit lacks")
        nodes = []
        for pin in pins:
            if pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {where} is not one bit wide")
                bit = bits[0]
                nodes.append(net_of(bit, nets, taken, f"pin {pin} of {where}"))
                direction = directions.get(pin)
                if direction not in ("input", "output"):
                    raise NetlistError(f"pin {pin} of {where} has no direction")
                if not isinstance(bit, int):
                    continue
                if direction == "input":
                    loads.add(bit)
                elif bit in drivers:
                    raise NetlistError(f"net {nets[bit]} is driven by "
                                       f"{drivers[bit]} and by {where}")
                else:
                    drivers[bit] = where
            elif pin in SUPPLY_PINS:
                nodes.append(pin)
            else:
                raise NetlistError(f"pin {pin} of {where} is unconnected")
        lines.append(f"X{number} {' '.join(nodes)} {cell_type}")

    # CONNECTIVITY
    for port, entry in module["ports"].items():
        for bit in entry["bits"]:
            used = bit in loads if entry.get("direction") == "input" else bit in drivers
            if not used:
                raise NetlistError(f"port {names[bit]} is unconnected")
    floating = sorted(loads - set(drivers))
    if floating:
        raise NetlistError(f"net {nets[floating[0]]} has loads but no driver")

    header = [
        f"* Generated by {SCRIPT} from {source}",
        "",
        f".subckt {top} {' '.join(port_order + list(SUPPLY_PINS))}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE cell library "
                        "(default: the kit's sg13g2_stdcell.spice under $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the top module)")
    parser.add_argument("--source", help="RTL file named in the first comment line")
    parser.add_argument("--port-order", help="RTL file whose module header gives the port order")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set, give --cells")
            cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        text = convert(read_json(args.netlist), read_subckt_pins(cells),
                       top=args.top, source=args.source, port_order_from=args.port_order)
        # Write beside the target and rename, so a failed run leaves no partial file.
        partial = args.output + ".partial"
        with open(partial, "w", encoding="utf-8") as handle:
            handle.write(text)
        os.replace(partial, args.output)
    except NetlistError as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        print(f"spice_netlist.py: error: netlist {args.netlist} is malformed "
              f"({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"spice_netlist.py: error: cannot write {args.output}: {error.strerror}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
