#!/usr/bin/env python3
# ============================================================================
# oxide_probes.py  Gate-oxide voltage probes for thin-oxide devices
# ============================================================================
#
# Lists the terminal nets of every sg13_lv device of an instance, for the
# benches that measure the voltage across each thin gate oxide. Writes the
# bench's .save lines and a device list that scripts/oxide_peak.py reads.

import argparse
import json
import sys

THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Kit devices that are leaves but carry no thin gate oxide
KIT_LEAVES = {
    "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim",
    "cap_rfcmim", "dantenna", "dpantenna", "npn13g2", "ntap1", "ptap1",
}


class ProbeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if line.lstrip().startswith("$"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        lines.append((number, line.strip()))
    return lines


def read_subcircuits(paths):
    """Every .subckt of the files: name -> (ports, [(instance, nodes, master)])."""
    circuits = {}
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ProbeError(f"{path}:{number}: .subckt inside {current}")
                if len(words) < 2:
                    raise ProbeError(f"{path}:{number}: .subckt without a name")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                circuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise ProbeError(f"{path}:{number}: .ends with no .subckt open")
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None and keyword.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise ProbeError(f"{path}:{number}: instance {words[0]} has no master")
                circuits[current][1].append((keyword, nodes[:-1], nodes[-1]))
        if current is not None:
            raise ProbeError(f"{path}: .subckt {current} is never closed")
    return circuits


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def thin_devices(circuits, top, instance, port_nets, blocks):
    """(block, device path, drain, gate, source, bulk) of every thin device."""
    if top not in circuits:
        raise ProbeError(f"no .subckt {top} in the netlists")
    ports = circuits[top][0]
    if len(port_nets) != len(ports):
        raise ProbeError(f"{top} has {len(ports)} ports, {len(port_nets)} nets given")

    found = []

    def walk(name, path, nets, block):
        formal, instances = circuits[name]
        mapping = dict(zip(formal, nets))

        def net(node):
            if node == "0":
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for label, nodes, master in instances:
            here = f"{path}.{label}"
            if master in THIN:
                if len(nodes) != 4:
                    raise ProbeError(f"{here}: {master} needs four nodes")
                if block is None:
                    raise ProbeError(f"{here} lies in none of the blocks {sorted(blocks)}")
                found.append((block, here) + tuple(net(node) for node in nodes))
            elif master in circuits:
                expected = len(circuits[master][0])
                if len(nodes) != expected:
                    raise ProbeError(f"{here}: {master} takes {expected} nodes, {len(nodes)} given")
                inner = master if master in blocks else block
                walk(master, here, [net(node) for node in nodes], inner)
            elif master not in KIT_LEAVES:
                raise ProbeError(f"{here}: unknown master {master}")

    walk(top, instance.lower(), [net.lower() for net in port_nets], None)
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def describe(found, exceptions):
    devices = []
    for block, path, drain, gate, source, bulk in found:
        name = path.split(".")[-1]
        devices.append({
            "block": "exception" if name in exceptions else block,
            "device": path, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        })
    named = {device["device"].split(".")[-1] for device in devices if device["block"] == "exception"}
    if named != exceptions:
        raise ProbeError(f"exceptions {sorted(exceptions)} matched {sorted(named)}")
    if not any(device["block"] != "exception" for device in devices):
        raise ProbeError("no sg13_lv device found")
    return devices


def save_lines(devices):
    nodes = sorted({device[terminal] for device in devices
                    for terminal in ("drain", "gate", "source", "bulk")} - {"0"})
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 6])
            for start in range(0, len(nodes), 6)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--nets", required=True, help="bench nets on the top's ports, in order")
    parser.add_argument("--blocks", required=True, help="subcircuits that name a probe, with commas")
    parser.add_argument("--except", dest="exceptions", default="",
                        help="device names kept apart as a listed exception")
    parser.add_argument("-o", "--output", required=True, help="bench include with the .save lines")
    parser.add_argument("--json", required=True, help="device list for the oxide measurement")
    args = parser.parse_args(argv)

    try:
        circuits = read_subcircuits(args.netlists)
        blocks = {name.lower() for name in args.blocks.split(",") if name}
        found = thin_devices(circuits, args.top.lower(), args.instance, args.nets.split(), blocks)
        exceptions = {name.lower() for name in args.exceptions.split(",") if name}
        devices = describe(found, exceptions)
    except ProbeError as error:
        print(f"oxide_probes: {error}", file=sys.stderr)
        return 1

    header = [
        "* Generated by scripts/oxide_probes.py, do not edit.",
        f"* Terminal nodes of the {len(devices)} sg13_lv devices of {args.top}.",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + save_lines(devices)) + "\n")
    with open(args.json, "w") as handle:
        json.dump({"top": args.top, "devices": devices}, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
