#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist, in fF."""
import argparse
import pathlib
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class NetlistError(Exception):
    pass


def farads(text):
    text = text.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"capacitance {text!r} is not a number") from None


def net_caps(netlist):
    """Total capacitance on each net from the capacitor lines; a capacitor counts on both of its nets."""
    totals = {}
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{netlist}:{number}: capacitor line with {len(fields)} fields")
        value = farads(fields[3]) * 1e15
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise NetlistError(f"{netlist}: no capacitor")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        totals = net_caps(args.netlist)
    except (NetlistError, OSError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    missing = [net for net in args.nets if net not in totals]
    if missing:
        print(f"net_caps: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 1
    for net in args.nets:
        print(f"{net}_ff = {totals[net]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
