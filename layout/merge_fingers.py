"""The drawn INT1's extracted netlist for simulation: Magic's extraction with each transistor's
fingers merged back into one device.

Magic extracts each finger of a multi-finger transistor as a device of its own (894 devices for
INT1's ~100), which makes the whole biquad's transient several times slower than the layout needs.
Fingers of one transistor are devices of one model and length, with the same gate and bulk and the
same two diffusion nets (in either order, as fingers alternate); they merge into one device with
ng = their count, w = their summed width, and the drain and source areas and perimeters summed by
net, which the kit's model takes as given (its as/ad branch: "no adjustment for ng"). Every
capacitor and every other line is kept as Magic wrote it.
Usage: python3 layout/merge_fingers.py EXTRACTED.spice > MERGED.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale suffix (2.28p, 10.38u, 1e-6)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def parse(line):
    """(name, d, g, s, b, model, {param: text}) of a kit MOS line, or None for any other line."""
    m = MOS.match(line)
    if not m:
        return None
    params = dict(p.split("=", 1) for p in m.group(7).split())
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"a transistor without {key}: {line!r}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise ValueError(f"a transistor already fingered or multiplied: {line!r}")
    return m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6), params


def merge(lines):
    """The netlist's lines with the fingers of each transistor merged (first finger's place)."""
    groups, order, out = {}, [], []
    for line in lines:
        dev = parse(line)
        if dev is None:
            out.append(line)
            continue
        name, d, g, s, b, model, p = dev
        key = (model.lower(), g, b, frozenset((d, s)), p["l"], p.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "l": p["l"],
                           "pre": p.get("pre_layout"), "w": 0.0, "ng": 0, "area": {}, "perim": {}}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["w"] += value(p["w"])
        grp["ng"] += 1
        for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][net] = grp["area"].get(net, 0.0) + value(p[a])
            grp["perim"][net] = grp["perim"].get(net, 0.0) + value(p[pr])
    text = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            d, s = g["d"], g["s"]
            pre = f" pre_layout={g['pre']}" if g["pre"] is not None else ""
            text.append(f"{g['name']} {d} {g['g']} {s} {g['b']} {g['model']} w={g['w'] * 1e6:.6g}u l={g['l']} "
                        f"ng={g['ng']} ad={g['area'].get(d, 0.0) * 1e12:.6g}p as={g['area'].get(s, 0.0) * 1e12:.6g}p "
                        f"pd={g['perim'].get(d, 0.0) * 1e6:.6g}u ps={g['perim'].get(s, 0.0) * 1e6:.6g}u{pre}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice > MERGED.spice", file=sys.stderr)
        return 2
    lines = open(argv[1]).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{argv[1]}: no .subckt", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
