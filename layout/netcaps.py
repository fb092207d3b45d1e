"""Wiring capacitance of an extracted netlist's nets, and the mismatch of each p/n pair.

A net's capacitance is the sum of every capacitor between it and any other net (Magic's
extraction, capacitance only: device capacitances are in the models, not here). Nets whose names
differ only in a last letter p or n are a pair, except those named with --not (bias nets such as
vbp and vbn); the mismatch is (p - n) over their mean. With --limit, a pair further apart fails.
Usage: python3 layout/netcaps.py EXTRACTED.spice [--not NET...] [--show NET...] [--limit PCT]
"""
import argparse
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE capacitance (1.5e-15, 1.5f, 1.5fF) in farads."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)F?", text, re.I)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def totals(lines):
    """{net: farads} summed over the netlist's capacitors; a netlist with none is an error."""
    total, seen = {}, False
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "cC" or line.startswith("*"):
            continue
        if len(fields) < 4:
            raise ValueError(f"a capacitor without its value: {line!r}")
        a, b, value = fields[1], fields[2], farads(fields[3])
        seen = True
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
    if not seen:
        raise ValueError("no capacitor in the netlist")
    return total


def pairs(total, excluded=()):
    """[(p, n)] of nets named alike but for a last letter p and n, in name order."""
    found = []
    for net in sorted(total):
        if net.endswith("p") and net[:-1] + "n" in total and net not in excluded:
            found.append((net, net[:-1] + "n"))
    return found


def mismatch_pct(cp, cn):
    """(p - n) over the mean of the two, in %."""
    return 100.0 * (cp - cn) / ((cp + cn) / 2.0)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--not", dest="excluded", nargs="*", default=[], help="p nets that are not a pair's")
    parser.add_argument("--show", nargs="*", default=[], help="single nets to print as well")
    parser.add_argument("--limit", type=float, help="largest mismatch allowed, in %%")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            lines = f.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError("no .subckt")
        total = totals(lines)
        missing = [n for n in args.show + args.excluded if n not in total]
        if missing:
            raise ValueError(f"no such net: {' '.join(missing)}")
    except (OSError, ValueError) as error:
        print(f"netcaps: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<14} {'p fF':>8} {'n fF':>8} {'mismatch %':>11}")
    worst = 0.0
    found = pairs(total, args.excluded)
    if not found:
        print(f"netcaps: {args.netlist}: no p/n pair of nets", file=sys.stderr)
        return 1
    for p, n in found:
        cp, cn = total[p] * 1e15, total[n] * 1e15
        pct = mismatch_pct(cp, cn)
        worst = max(worst, abs(pct))
        print(f"{p[:-1] + '(p/n)':<14} {cp:8.1f} {cn:8.1f} {pct:11.2f}")
    for net in args.show:
        print(f"{net:<14} {total[net] * 1e15:8.1f}")
    print(f"worst pair mismatch = {worst:.2f} %")
    if args.limit is not None and worst > args.limit:
        print(f"netcaps: {args.netlist}: a pair is {worst:.2f} % apart, over {args.limit:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
