#!/usr/bin/env python3
"""Write the synthesised range_ctrl netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys

SOURCE = "rtl/range_ctrl.sv"
CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "VIN", "VSS": "VSS"}
RAILS = ("VIN", "VSS")
PORTS = ["clk", "rst_n", "range_i", "ck", "en_main", "en_full", "pre"]


class NetlistError(Exception):
    pass


def cell_library_path(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set and no cell library was given")
    return os.path.join(os.path.abspath(pdk_root), CELL_LIBRARY)


def read_subckt_pins(path):
    """Map every subcircuit name in a SPICE file to its pin list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from error

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no subcircuits found in {path}")
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module, top_ports):
    """Give every bit a SPICE net name, ports first, then public nets."""
    names = {}
    taken = set(RAILS)
    for port, info in top_ports.items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}_{index}"
            names[bit] = name
            taken.add(name)

    ordered = sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0))
    for net, info in ordered:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(net if len(bits) == 1 else f"{net}[{index}]")
            if info.get("hide_name", 0):
                base = f"n{bit}"
            name = base
            while name in taken:
                name = f"{base}_{bit}"
            names[bit] = name
            taken.add(name)
    return names


def bit_net(bit, names, where):
    if bit == "0":
        return "VSS"
    if bit == "1":
        return "VIN"
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to the undefined constant '{bit}'")
    if bit not in names:
        raise NetlistError(f"{where} is on bit {bit}, which has no net name")
    return names[bit]


def build(design, top, subckt_pins, library_path):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in the netlist")
    module = modules[top]

    top_ports = module.get("ports", {})
    if sorted(top_ports) != sorted(PORTS):
        raise NetlistError(f"module {top} has ports {', '.join(top_ports)}, not {', '.join(PORTS)}")
    names = net_names(module, top_ports)

    drivers = {}
    readers = {}
    for port, info in top_ports.items():
        for bit in info["bits"]:
            if info["direction"] == "input":
                drivers.setdefault(bit, []).append(f"input {port}")

    lines = []
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    for number, (cell_name, cell) in enumerate(cells.items(), start=1):
        kind = cell["type"]
        label = f"cell {spice_name(cell_name)} ({kind})"
        if kind not in subckt_pins:
            raise NetlistError(f"{label} is not in {library_path}")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in subckt_pins[kind]:
                raise NetlistError(f"{label} connects pin {pin}, which the kit cell lacks")

        nodes = []
        for pin in subckt_pins[kind]:
            if pin in SUPPLY_PINS and pin not in connections:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"{label} leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"{label} pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            nodes.append(bit_net(bit, names, f"{label} pin {pin}"))
            direction = directions.get(pin)
            if direction == "output":
                drivers.setdefault(bit, []).append(label)
            elif direction == "input":
                readers.setdefault(bit, []).append(f"{label} pin {pin}")
            else:
                raise NetlistError(f"{label} pin {pin} has no direction")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    # every read net and every output port needs exactly one driver
    for bit, users in readers.items():
        if isinstance(bit, str):
            continue
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, bit)} is read by {users[0]} but nothing drives it")
    for port, info in top_ports.items():
        if info["direction"] != "output":
            continue
        for bit in info["bits"]:
            if bit not in drivers:
                raise NetlistError(f"output {port} is not driven")
    for bit, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has several drivers: {', '.join(sources)}")

    header = [
        f"* {top}, generated by tensiondoubler/logic_netlist.py from {SOURCE}",
        f".include {library_path}",
        "",
        f".subckt {top} {' '.join(PORTS)} VIN VSS",
    ]
    return "\n".join(header + lines + [".ends", ""]), len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="range_ctrl")
    parser.add_argument("--cells", help="kit cell SPICE library (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        library_path = os.path.abspath(args.cells) if args.cells else cell_library_path()
        subckt_pins = read_subckt_pins(library_path)
        try:
            with open(args.json) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.json}: {error}") from error
        text, count = build(design, args.top, subckt_pins, library_path)
    except NetlistError as error:
        print(f"logic_netlist: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"logic_netlist: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
