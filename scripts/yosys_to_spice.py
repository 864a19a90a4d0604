#!/usr/bin/env python3
# ============================================================================
# yosys_to_spice.py  Yosys JSON netlist to a SPICE subcircuit
# ============================================================================

import argparse
import json
import os
import re
import sys


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# ----------------------------------------------------------------------------
# Yosys netlist
# ----------------------------------------------------------------------------

def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist (no modules)")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return module


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def bits_of(entry, what):
    bits = entry.get("bits") if isinstance(entry, dict) else None
    if not isinstance(bits, list):
        raise NetlistError(f"{what} has no bits")
    return bits


def name_nets(module, ports, reserved):
    """SPICE node name for every bit: ports first, then public nets."""
    names = {}
    used = {name.lower() for name in reserved}

    def claim(bit, name):
        candidate = name
        index = 1
        while candidate.lower() in used:
            candidate = f"{name}_{index}"
            index += 1
        used.add(candidate.lower())
        names[bit] = candidate

    for port in ports:
        bits = bits_of(module["ports"][port], f"port {port}")
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant '{bit}'")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port} are the same net")
            claim(bit, port if len(bits) == 1 else f"{port}_{index}")

    for net, entry in module["netnames"].items():
        if not isinstance(entry, dict) or entry.get("hide_name"):
            continue
        bits = bits_of(entry, f"net {net}")
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                claim(bit, clean(net) if len(bits) == 1 else f"{clean(net)}_{index}")
    return names, used


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(netlist, library, top, ports, power, ground, source_name, output_name):
    module = read_module(netlist, top)
    cell_ports = read_cell_ports(library)

    missing = [port for port in ports if port not in module["ports"]]
    if missing:
        raise NetlistError(f"module {top} lacks port(s) {' '.join(missing)}")
    extra = [port for port in module["ports"] if port not in ports]
    if extra:
        raise NetlistError(f"module {top} has port(s) {' '.join(extra)} not in the subcircuit")

    names, used = name_nets(module, ports, (power, ground))
    touched = set()
    instances = []
    taken = set()

    def node(bit):
        if bit not in names:
            base = f"n{bit}"
            candidate = base
            while candidate.lower() in used:
                candidate += "_"
            used.add(candidate.lower())
            names[bit] = candidate
        return names[bit]

    for cell_name, cell in module["cells"].items():
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {cell_name} is garbled")
        kind = cell.get("type")
        connections = cell.get("connections")
        if not isinstance(kind, str) or not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no type or connections")
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which the kit does not have")

        order = cell_ports[kind]
        for rail in ("VDD", "VSS"):
            if rail not in order:
                raise NetlistError(f"kit cell {kind} has no {rail} pin")
        signal_pins = [pin for pin in order if pin not in ("VDD", "VSS")]
        for pin in connections:
            if pin not in signal_pins:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is not in the kit's port order {' '.join(order)}")

        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(power)
                continue
            if pin == "VSS":
                nodes.append(ground)
                continue
            bits = connections.get(pin)
            if bits is None or bits == []:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is left unconnected")
            if not isinstance(bits, list):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is garbled")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is the constant '{bit}' with no tie cell")
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has a garbled bit {bit!r}")
            touched.add(bit)
            nodes.append(node(bit))

        instance = clean(cell_name) if not cell_name.startswith("$") else f"u{len(instances)}"
        while instance.lower() in taken:
            instance += "_"
        taken.add(instance.lower())
        instances.append((instance, nodes, kind))

    for port in ports:
        for bit in bits_of(module["ports"][port], f"port {port}"):
            if bit not in touched:
                raise NetlistError(f"port {port} reaches no cell")

    width = max(len(f"X{instance}") for instance, _, _ in instances) if instances else 1
    rule = "* " + "=" * 76
    lines = [
        rule,
        f"* {output_name}  {top} in kit standard cells",
        rule,
        f"* Generated by yosys_to_spice.py from {source_name}, do not edit.",
        "",
        f".subckt {top} {' '.join(ports)} {power} {ground}",
    ]
    for instance, nodes, kind in instances:
        lines.append(f"{'X' + instance:<{width}} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", required=True, help="subcircuit signal ports, in order")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        text = convert(arguments.netlist, arguments.cells, arguments.top,
                       arguments.ports.split(), arguments.power, arguments.ground,
                       os.path.basename(arguments.netlist), os.path.basename(arguments.output))
    except NetlistError as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
