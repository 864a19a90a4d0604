#!/usr/bin/env python3
# ============================================================================
# oxide_peak.py  Highest thin gate-oxide voltage from bench waveforms
# ============================================================================
#
# Reads the device list of scripts/oxide_probes.py and every oxide_* raw
# file that a bench wrote in its run folder, and prints for each case the
# worst device of each block, then the figures oxide_peak_v (every thin
# device) and oxide_switch_v (the listed exception, the switch devices).

import argparse
import glob
import json
import os
import re
import sys

import numpy

TERMINALS = ("drain", "source", "bulk")


class OxideError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice binary raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a real, binary ngspice raw file, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise OxideError(f"cannot read {path}: {error.strerror}")

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OxideError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise OxideError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise OxideError(f"{path}: complex data, expected a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise OxideError(f"{path}: no variable or point count")
    if count != len(names) or count < 2:
        raise OxideError(f"{path}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8*count*points:
        raise OxideError(f"{path}: {len(body)} bytes of data, {8*count*points} expected")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Oxide voltage
# ----------------------------------------------------------------------------

def voltage(vectors, node, path):
    if node == "0":
        return 0.0
    name = f"v({node})"
    if name not in vectors:
        raise OxideError(f"{path}: node {node} was not saved")
    return vectors[name]


def device_peaks(devices, vectors, path):
    """Highest |gate - terminal| over time, for each device."""
    peaks = []
    for device in devices:
        gate = voltage(vectors, device["gate"], path)
        worst = max(float(numpy.max(numpy.abs(gate - voltage(vectors, device[terminal], path))))
                    for terminal in TERMINALS)
        peaks.append((worst, device))
    return peaks


def case_name(path):
    return os.path.basename(path)


def measure(devices, paths):
    if not devices:
        raise OxideError("the device list is empty")
    if not paths:
        raise OxideError("no oxide_* raw file in the run folder")

    ordinary = -1.0
    excepted = -1.0
    for path in paths:
        peaks = device_peaks(devices, read_raw(path), path)
        blocks = {}
        for value, device in peaks:
            best = blocks.get(device["block"])
            if best is None or value > best[0]:
                blocks[device["block"]] = (value, device["device"])
        for block in sorted(blocks):
            value, name = blocks[block]
            print(f"{case_name(path)}: {block} worst {value:.4g} V at {name}")
            if block == "exception":
                excepted = max(excepted, value)
            else:
                ordinary = max(ordinary, value)
    return ordinary, excepted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", help="device list written by oxide_probes.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.devices) as handle:
                devices = json.load(handle)["devices"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise OxideError(f"cannot read the device list {args.devices}: {error}")
        paths = sorted(path for path in glob.glob(os.path.join(args.dir, "oxide_*"))
                       if re.fullmatch(r"oxide_\w+", os.path.basename(path)))
        ordinary, excepted = measure(devices, paths)
    except OxideError as error:
        print(f"oxide_peak: {error}", file=sys.stderr)
        return 1

    print(f"oxide_peak_v = {ordinary:.6g}")
    if excepted >= 0:
        print(f"oxide_switch_v = {excepted:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
