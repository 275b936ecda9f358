#!/usr/bin/env python3
# ---- netlist_to_spice.py : Yosys JSON netlist to SPICE subcircuit of kit cells ----
"""Write the top module of a Yosys JSON netlist (write_json) as a SPICE subcircuit of kit cells.

Each instance lists its nodes in the order of the kit's .subckt line; VPWR and VPB go to VDD,
VGND and VNB to VSS, bit constants to VDD ("1") or VSS ("0"). Names follow the JSON: instance
X<cell>, net <wire> or <wire>_<index>; characters other than letters, digits and _ become _.

    python3 scripts/netlist_to_spice.py build/wake_seq.json build/wake_seq.spice --spice KIT.spice
"""
import argparse
import json
import os
import re
import sys

POWER, GROUND = "VDD", "VSS"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}
RAILS = {"1": POWER, "0": GROUND}
JSON_KINDS = {dict: "object", list: "array", str: "string", int: "integer"}


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read {what}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: {what} is not text: {error.reason}") from None


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# ---- Kit cells ---------------------------------------------------------------------------

def read_subckt_pins(path):
    pins = {}
    lines = read_text(path, "kit SPICE").splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}:{index}: .subckt line without a name")
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found in the kit SPICE")
    return pins


# ---- JSON fields -------------------------------------------------------------------------

def field(record, key, kind, where, default=None):
    """record[key] checked to be of type kind; default when absent and a default is given."""
    if key not in record:
        if default is not None:
            return default
        raise NetlistError(f"{where}: no '{key}'")
    value = record[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        raise NetlistError(f"{where}: '{key}' is not a JSON {JSON_KINDS[kind]}")
    return value


def check_bits(bits, where):
    for bit in bits:
        if isinstance(bit, str):
            if bit not in RAILS:
                raise NetlistError(f"{where}: constant '{bit}' is undefined or floating and "
                                   "cannot be tied to a rail")
        elif not isinstance(bit, int) or isinstance(bit, bool) or bit < 2:
            raise NetlistError(f"{where}: {bit!r} is not a net number or a constant")
    return bits


def bit_names(name, record, where):
    """(bit, name) for each bit of a wire or port, LSB first, as the Verilog names them."""
    bits = check_bits(field(record, "bits", list, where), where)
    offset = field(record, "offset", int, where, 0)
    upto = field(record, "upto", int, where, 0)
    if len(bits) == 1:
        return [(bits[0], name)]
    width = len(bits)
    return [(bit, f"{name}[{offset + (width - 1 - position if upto else position)}]")
            for position, bit in enumerate(bits)]


def load_module(path, top):
    text = read_text(path, "Yosys JSON netlist")
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}:{error.lineno}:{error.colno}: not JSON: {error.msg}") from None
    if not isinstance(document, dict):
        raise NetlistError(f"{path}: not a Yosys JSON netlist (no object at the top)")
    modules = field(document, "modules", dict, path)
    for name, module in modules.items():
        if not isinstance(module, dict):
            raise NetlistError(f"{path}: module {name} is not a JSON object")
    if top:
        if top not in modules:
            raise NetlistError(f"{path}: no module {top}")
        return top, modules
    # Yosys writes the top attribute as a binary string
    tops = [name for name, module in modules.items()
            if "1" in str(field(module, "attributes", dict, f"{path}: module {name}", {})
                          .get("top", ""))]
    if len(tops) != 1:
        raise NetlistError(f"{path}: {len(tops)} modules marked top and no --top")
    return tops[0], modules


# ---- Conversion --------------------------------------------------------------------------

def convert(netlist_path, spice_path, top, output_path):
    name, modules = load_module(netlist_path, top)
    module = modules[name]
    where = f"{netlist_path}: module {name}"
    kit = read_subckt_pins(spice_path)

    # Ports, each MSB first as the Verilog header declares them
    ports = field(module, "ports", dict, where)
    port_nodes = []
    node_of = {}
    for port, record in ports.items():
        port_where = f"{where}: port {port}"
        if not isinstance(record, dict):
            raise NetlistError(f"{port_where}: not a JSON object")
        for bit, bit_name in reversed(bit_names(port, record, port_where)):
            node = spice_name(bit_name)
            if bit in RAILS:
                raise NetlistError(f"{port_where}: {bit_name} is the constant {bit}; map "
                                   "constants to tie cells (hilomap) before write_json")
            if bit in node_of:
                raise NetlistError(f"{port_where}: {bit_name} is the net of port "
                                   f"{node_of[bit]}; separate them with a buffer (insbuf)")
            node_of[bit] = node
            port_nodes.append(node)
    if len(set(port_nodes) | {POWER, GROUND}) != len(port_nodes) + 2:
        raise NetlistError(f"{where}: port names collide in SPICE or with {POWER}/{GROUND}")

    # Internal nets: a public name before a private one, then without a leading _
    candidates = {}
    for wire, record in field(module, "netnames", dict, where).items():
        wire_where = f"{where}: net {wire}"
        if not isinstance(record, dict):
            raise NetlistError(f"{wire_where}: not a JSON object")
        hidden = field(record, "hide_name", int, wire_where, 0)
        for bit, bit_name in bit_names(wire, record, wire_where):
            if bit not in RAILS:
                rank = (hidden, bit_name.startswith("_"), bit_name)
                candidates[bit] = min(candidates.get(bit, rank), rank)
    used = set(port_nodes) | {POWER, GROUND}
    for bit, (_hidden, _underscore, bit_name) in sorted(candidates.items()):
        if bit in node_of:
            continue
        base = spice_name(bit_name)
        node, suffix = base, 1
        while node in used:
            node, suffix = f"{base}_{suffix}", suffix + 1
        used.add(node)
        node_of[bit] = node

    # Cell instances
    lines = []
    instances = set()
    cells = field(module, "cells", dict, where)
    for cell, record in cells.items():
        cell_where = f"{where}: cell {cell}"
        if not isinstance(record, dict):
            raise NetlistError(f"{cell_where}: not a JSON object")
        kind = field(record, "type", str, cell_where)
        if kind not in kit:
            if kind in modules:
                raise NetlistError(f"{cell_where}: instance of module {kind}: hierarchy is "
                                   "left, flatten the design")
            raise NetlistError(f"{cell_where}: cell type {kind} is not in {spice_path}")
        if field(record, "parameters", dict, cell_where, {}):
            raise NetlistError(f"{cell_where}: parameters on kit cell {kind}")
        connections = field(record, "connections", dict, cell_where)
        directions = field(record, "port_directions", dict, cell_where, {})
        pin_order = kit[kind]
        for pin in connections:
            if pin not in pin_order:
                raise NetlistError(f"{cell_where}: {kind} has no pin {pin}")
        nodes = []
        for pin in pin_order:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"{cell_where}: supply pin {pin} is connected in the "
                                       "netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            if re.search(r"PWR|GND", pin):
                raise NetlistError(f"{cell_where}: {kind} has supply pin {pin}, which is not "
                                   "mapped to a rail")
            bits = check_bits(field(connections, pin, list, cell_where, []),
                              f"{cell_where}: pin {pin}")
            if len(bits) > 1:
                raise NetlistError(f"{cell_where}: pin {pin} gets {len(bits)} bits")
            if not bits:
                if directions.get(pin) != "output":
                    direction = directions.get(pin, "pin of unknown direction")
                    raise NetlistError(f"{cell_where}: {direction} {pin} of {kind} is not "
                                       "connected")
                nodes.append(f"nc_{spice_name(cell)}_{pin}")
                continue
            bit = bits[0]
            if bit in RAILS:
                nodes.append(RAILS[bit])
            elif bit in node_of:
                nodes.append(node_of[bit])
            else:
                raise NetlistError(f"{cell_where}: pin {pin} is on net {bit}, which has no "
                                   "name in netnames")
        instance = "X" + spice_name(cell)
        if instance in instances:
            raise NetlistError(f"{cell_where}: instance name {instance} repeats in SPICE")
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    subckt = spice_name(name)
    header = [
        f"* Generated by netlist_to_spice.py from {netlist_path}; do not edit.",
        f"* {len(cells)} cells, with the subcircuits and pin orders of "
        f"{os.path.basename(spice_path)}.",
        "",
        f".subckt {subckt} {' '.join(port_nodes + [POWER, GROUND])}",
    ]
    body = header + lines + [f".ends {subckt}", ""]
    try:
        with open(output_path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(body))
    except OSError as error:
        raise NetlistError(f"{output_path}: cannot write: {error.strerror}") from None
    return len(cells)


def main():
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells.")
    parser.add_argument("netlist", help="JSON netlist from Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--spice", required=True, help="kit SPICE file with the cells' .subckt")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    arguments = parser.parse_args()
    try:
        count = convert(arguments.netlist, arguments.spice, arguments.top, arguments.output)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"netlist_to_spice: {arguments.output}: {count} cells")


if __name__ == "__main__":
    main()
