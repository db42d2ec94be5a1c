#!/usr/bin/env python3
import os
import re
import sys
from collections import defaultdict

INPUT_NETS = ["inp", "inn", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n"] + [
    "t%s%s%d" % (stage, side, bit) for stage in "12" for side in "pn" for bit in range(4)]
SUMMING_NETS = ["botp", "botn", "sump", "sumn"]

# each bridge output drives its own bottom-plate net through Cs, so that pair is Cs itself
IN_PARALLEL_WITH_CS = {("b2p", "botp"), ("b2n", "botn")}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class CouplingError(Exception):
    pass


def value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not found:
        raise CouplingError("unreadable capacitance %r" % text)
    suffix = found.group(2).lower()
    scale = SCALE.get(suffix[:1]) if not suffix.startswith("meg") else None
    if scale is None:
        raise CouplingError("unknown unit in capacitance %r" % text)
    return float(found.group(1)) * scale


def capacitances(text, cell="sampler"):
    """Sums the two-terminal capacitors of one subcircuit by net pair, in fF."""
    body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not body:
        raise CouplingError("no subcircuit %s in the netlist" % cell)
    pairs = defaultdict(float)
    nets = set()
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" or words[0][0] in "Mm":
            nets.update(w.lower() for w in words[1:-1] if "=" not in w)
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CouplingError("capacitor line without a value: %s" % line.strip())
        a, b = words[1].lower(), words[2].lower()
        nets.update((a, b))
        pairs[frozenset((a, b))] += value(words[3]) * 1e15
    if not pairs:
        raise CouplingError("no capacitors in subcircuit %s" % cell)
    missing = [net for net in SUMMING_NETS + INPUT_NETS if net not in nets]
    if missing:
        raise CouplingError("nets missing from the netlist: %s" % " ".join(missing))
    return pairs


def coupling(pairs):
    """Every input-side to summing-side pair, and the worst one outside Cs."""
    table = []
    for source in INPUT_NETS:
        for target in SUMMING_NETS:
            table.append((source, target, pairs.get(frozenset((source, target)), 0.0)))
    held = [row for row in table if (row[0], row[1]) not in IN_PARALLEL_WITH_CS]
    worst = max(held, key=lambda row: row[2])
    return table, worst


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise CouplingError("usage: coupling.py NETLIST, or set SIGNOFF_NETLIST")
    if not os.path.isfile(path):
        raise CouplingError("no netlist %s" % path)
    table, worst = coupling(capacitances(open(path).read()))
    for source, target, farads in table:
        print("c_%s_%s_ff = %.4f" % (source, target, farads))
    print("worst pair: %s to %s" % worst[:2])
    print("coupling_max_ff = %.4f" % worst[2])


if __name__ == "__main__":
    try:
        main()
    except CouplingError as error:
        print("coupling: %s" % error, file=sys.stderr)
        sys.exit(1)
