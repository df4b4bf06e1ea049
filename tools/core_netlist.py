#!/usr/bin/env python3
"""Simulation netlist of the drawn shaper core, from Magic's extraction"""

import argparse
import re
import sys

NPN = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b(.*)$", re.I)
ACTIVE_DEVICES = 384


def convert(text):
    """Magic's netlist with self-heating off in every npn13G2, as in the schematic, and without
    the dummy ring, whose every terminal is on VSS."""
    lines, active, dummies = ["* shaper_core for simulation, written by tools/core_netlist.py from Magic's extraction"], 0, 0
    for line in text.splitlines():
        match = NPN.match(line)
        if not match:
            lines.append(line)
            continue
        if "selft" in match.group(6).lower():
            raise ValueError(f"an npn13G2 already sets selft: {line}")
        if all(net.upper() == "VSS" for net in match.group(2, 3, 4, 5)):
            dummies += 1
            continue
        active += 1
        lines.append(f"{line} selft=0")
    if active != ACTIVE_DEVICES:
        raise ValueError(f"found {active} npn13G2 in use, where the core has {ACTIVE_DEVICES}")
    return "\n".join(lines) + "\n", active, dummies


def main():
    parser = argparse.ArgumentParser(description="Write the shaper core's simulation netlist from Magic's extraction")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        text = open(arguments.extracted).read()
        netlist, active, dummies = convert(text)
    except (OSError, ValueError) as error:
        print(f"core_netlist: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as out:
        out.write(netlist)
    print(f"wrote {arguments.output}: {active} npn13G2 with self-heating off, {dummies} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
