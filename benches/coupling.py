#!/usr/bin/env python3
# ----------------------------------------------------------------------
# coupling.py   Wiring capacitance onto the integration node of the slice
# ----------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import sys

# The integration node, and the nets that switch during a frame: the
# strobes and phase starts, INT and DIS, and the shutter gates of bdi
# (INT and its complement). Names are those of the extracted slice.
NODE     = "VINT"
SWITCHED = ["CLK_EXP", "BEGIN_EXP", "BEGIN_MANT", "RESET", "INT", "DIS", "xpix_xbdi_intb"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Failure(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.lower())
    if not match:
        raise Failure(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def couplings(text, node):
    """Capacitance between node and every other net of the first .subckt,
    in farads, from the C elements in either order of their two nets."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt")), None)
    if start is None:
        raise Failure("no .subckt line")
    nets = set(lines[start].split()[2:])
    found = {}
    ended = False
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ended = True
            break
        if words[0].startswith("."):
            continue
        if words[0][0] in "cC":
            if len(words) < 4:
                raise Failure(f"capacitor line cannot be read: {line.strip()}")
            a, b, farads = words[1], words[2], value(words[3])
            nets.update((a, b))
            if a.lower() == node.lower() and b.lower() != node.lower():
                found[b] = found.get(b, 0.0) + farads
            elif b.lower() == node.lower() and a.lower() != node.lower():
                found[a] = found.get(a, 0.0) + farads
        else:
            nets.update(words[1:])
    if not ended:
        raise Failure("the .subckt has no .ends")
    return found, {net.lower() for net in nets}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Coupling capacitance onto the integration node of an extracted netlist.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--node", default=NODE)
    parser.add_argument("--nets", nargs="+", default=SWITCHED, help="nets that switch")
    parser.add_argument("--all", action="store_true",
                        help="also list every other net that couples to the node")
    options = parser.parse_args(arguments)

    try:
        if not options.netlist:
            raise Failure("no netlist given and SIGNOFF_NETLIST is not set")
        path = pathlib.Path(options.netlist)
        try:
            text = path.read_text()
        except OSError:
            raise Failure(f"netlist missing: {path}") from None
        found, nets = couplings(text, options.node)
        if options.node.lower() not in nets:
            raise Failure(f"the netlist has no net {options.node}")
        if not found:
            raise Failure(f"the netlist has no capacitor on {options.node}")
        if missing := [net for net in options.nets if net.lower() not in nets]:
            raise Failure(f"the netlist has no net {', '.join(missing)}")
    except Failure as error:
        print(f"coupling: FAIL {error}")
        return 1

    by_lower = {}
    for net, farads in found.items():
        by_lower[net.lower()] = by_lower.get(net.lower(), 0.0) + farads
    switched = {net: by_lower.get(net.lower(), 0.0) * 1e15 for net in options.nets}
    worst = max(switched, key=lambda net: switched[net])
    for net, femtofarads in switched.items():
        print(f"from_{net.lower()}_ff = {femtofarads:.4g}")
    print(f"node_wiring_ff = {sum(found.values()) * 1e15:.4g}")
    print(f"largest_ff = {switched[worst]:.4g}")
    print(f"coupling: largest from {worst}")
    if options.all:
        for net, farads in sorted(by_lower.items(), key=lambda item: -item[1]):
            print(f"coupling: {net} {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
