#!/usr/bin/env python3
"""Merge the parallel units of Magic's flat extraction into the subcircuit that is simulated."""

import argparse
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        sys.exit(f"error: value {text} not understood")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(lines):
    devices = []
    capacitors = []
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if fields[0][0] in "Xx" and len(fields) >= 6:
            devices.append(fields)
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append(fields)
        else:
            sys.exit(f"error: line {line_number} not understood: {text}")
    return devices, capacitors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="in the schematic's order")
    parser.add_argument("--source", default="", help="layout named in the header")
    args = parser.parse_args()
    ports = args.ports.split()

    with open(args.extracted) as handle:
        devices, capacitors = parse(handle)
    if not devices:
        sys.exit("error: no device in the extraction")

    # units on the same four nets with the same model and size become one line
    groups = OrderedDict()
    for fields in devices:
        terminals, model = tuple(fields[1:5]), fields[5]
        parameters = dict(item.split("=", 1) for item in fields[6:])
        count = int(parameters.pop("M", parameters.pop("m", "1")))
        if "w" not in parameters or "l" not in parameters:
            sys.exit(f"error: {fields[0]} has no w or l")
        key = (model, terminals, parameters["w"], parameters["l"])
        group = groups.setdefault(key, {"count": 0, **{name: 0.0 for name in JUNCTION}})
        group["count"] += count
        # Magic puts a net's whole junction area on one of its devices, so sums are kept
        for name in JUNCTION:
            group[name] += count * number(parameters.get(name, "0"))

    nets = set()
    device_lines = []
    # Magic writes devices and capacitors in an order that changes from run to run, and ngspice's
    # results move slightly with the order, so both are sorted by their nets
    for index, ((model, terminals, width, length), group) in enumerate(sorted(groups.items())):
        count = group["count"]
        junction = " ".join(f"{name}={group[name] / count:.6g}" for name in JUNCTION)
        # the kit divides its mismatch draw by the square root of mult, so mult follows m
        device_lines.append(f"X{index} {' '.join(terminals)} {model} w={width} l={length} {junction} "
                            f"m={count} mult={count}")
        nets.update(terminals)

    # the block has no ground port, so the substrate is taken as ground
    total = 0.0
    capacitor_lines = []
    grounded = [tuple("0" if net == "VSUBS" else net for net in (first, second)) + (value,)
                for _, first, second, value in capacitors]
    for index, (first, second, value) in enumerate(sorted(grounded)):
        nets.update(net for net in (first, second) if net != "0")
        total += number(value)
        capacitor_lines.append(f"C{index} {first} {second} {value}")

    missing = [port for port in ports if port not in nets]
    if missing:
        sys.exit(f"error: ports {' '.join(missing)} are on no device or capacitor")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell}, extracted by Magic from {args.source or args.extracted}\n")
        handle.write("* parallel units merged with m and mult, capacitance only\n")
        handle.write(f".subckt {args.cell} {' '.join(ports)}\n")
        handle.write("\n".join(device_lines + capacitor_lines) + "\n")
        handle.write(f".ends {args.cell}\n")

    units = sum(group["count"] for group in groups.values())
    print(f"{args.output}: {len(device_lines)} device lines for {units} units, "
          f"{len(capacitor_lines)} capacitors, {total * 1e12:.3f} pF in all")


if __name__ == "__main__":
    main()
