"""The biquad's switched-capacitor circuit as drawn, read from SPICE netlists into the charge
equations of muntjac.scnet: what the error model (muntjac.model) solves.

Read from the netlists (flattened from muntjac_biquad down):
  - capacitors: every cap_cmim (C = m (1.5 fF/um2 w l + 0.04 fF/um 2 (w + l)), the kit's figures),
    every cparasitic (the schematics' wire loads) and every plain C (an extracted layout's wiring);
  - switches: every MOS whose gate is a phase (p1, p1e, p2, p2e and their complements): closed
    between drain and source in the phase its gate turns it on (an NMOS on p1 or p1e, a PMOS on p1b,
    in phase 1); early and late copies close and open together here (the end of a phase is what
    the charge equations see);
  - OTAs: each muntjac_ota instance, kept as one amplifier (its transistors are not read). A drawn
    cell, whose extracted netlist has the OTA as loose transistors, takes its OTAs' nets from the
    project's own SPICE level of the same name (spice/NAME.spice), whose nets the extraction keeps.
Every other device (the OTAs', CMFBs' and bias's transistors and resistors) is left out. A net is a
node of the equations if a switch, a cap_cmim, an OTA or the input touches it; every other net,
and the supplies, references and clocks (vdd, vss, vcm, vsum, vbp, vbn, clk, the phases), is AC
ground: a capacitor to it is a capacitor to ground.

The OTA is differential with its common mode held (the CMFB's job):
    V(outp) = +A/2 (V(inp) - V(inn) + u),   V(outn) = -V(outp),
with its input capacitance Cp from each input to ground and u its input offset (an input name of
the network). The source drives vinp = +vin/2 and vinn = -vin/2.
"""

import re
from pathlib import Path

from .scnet import Network

PHASES = {  # gate net: (phase in which an NMOS is on, phase in which a PMOS is on)
    "p1": ("1", "2"), "p1e": ("1", "2"), "p1b": ("2", "1"), "p1eb": ("2", "1"),
    "p2": ("2", "1"), "p2e": ("2", "1"), "p2b": ("1", "2"), "p2eb": ("1", "2"),
}
GROUND = {"0", "gnd", "vss", "vdd", "vcm", "vsum", "vbp", "vbn", "clk"} | set(PHASES)
NMOS, PMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}, {"sg13_lv_pmos", "sg13_hv_pmos"}
OTA = "muntjac_ota"
TOP = "muntjac_biquad"
REGULAR = 1e-18  # F from every node to ground: a node that a phase leaves floating with no capacitor of its own


def mim_farads(w_um, l_um):
    """One cap_cmim of w x l um: 1.5 fF/um2 of area and 0.04 fF/um of perimeter."""
    return (1.5 * w_um * l_um + 0.08 * (w_um + l_um)) * 1e-15


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    """A SPICE number: 1.5e-15, 10u, 25f, 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def lines_of(text):
    """The statement lines of a SPICE text, lower case: comments dropped, continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def subckts(text):
    """{name: (ports, [statement lines])} of every .subckt in a SPICE text."""
    found, current = {}, None
    for line in lines_of(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise ValueError(f".subckt {words[1]} inside .subckt {current[0]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return found


def instance(line):
    """(name, nets, model, {param: text}) of an X line."""
    words = line.split()
    first = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if first < 3:
        raise ValueError(f"cannot read the instance: {line}")
    params = {}
    for word in words[first:]:
        key, _, val = word.partition("=")
        params[key] = val
    return words[0], words[1:first - 1], words[first - 1], params


def flatten(cells, name, nets, prefix, own=None, found=None):
    """Elements of subcircuit `name` with its ports on `nets`, inner nets as prefix + net:
    ("cap", a, b, farads, units, unit_area_um2), ("mos", kind, d, g, s, bulk, device),
    ("ota", inp, inn, outp, outn); device is (model, w, l, ng, m) as the instance gives them.
    own: the project's hand-written SPICE levels ({name: (ports, lines)}), for a drawn cell's OTAs."""
    found = [] if found is None else found
    ports, body = cells[name]
    if len(ports) != len(nets):
        raise ValueError(f"{name} has {len(ports)} ports, its instance {len(nets)}")
    where = dict(zip(ports, nets))
    net = lambda n: "0" if n in ("0", "gnd") else where.get(n, prefix + n)
    start = len(found)
    for line in body:
        kind = line[0]
        if kind == "c":
            words = line.split()
            found.append(("cap", net(words[1]), net(words[2]), value(words[3]), 0, 0.0))
        elif kind == "x":
            inst, inst_nets, model, params = instance(line)
            outer = [net(n) for n in inst_nets]
            if model == OTA:
                found.append(("ota", outer[2], outer[3], outer[4], outer[5]))
            elif model in NMOS | PMOS:
                device = (model, params.get("w", ""), params.get("l", ""), params.get("ng", "1"), params.get("m", "1"))
                found.append(("mos", "n" if model in NMOS else "p", outer[0], outer[1], outer[2], outer[3], device))
            elif model == "cap_cmim":
                w, l = value(params["w"]) * 1e6, value(params["l"]) * 1e6
                units = int(value(params.get("m", "1")))
                found.append(("cap", outer[0], outer[1], units * mim_farads(w, l), units, w * l))
            elif model == "cparasitic":
                found.append(("cap", outer[0], outer[1], value(params["c"]), 0, 0.0))
            elif model in cells:
                flatten(cells, model, outer, f"{prefix}{inst}.", own, found)
    if own and name in own and not any(e[0] == "ota" for e in found[start:]):
        for line in own[name][1]:
            if line[0] == "x" and instance(line)[2] == OTA:
                outer = [net(n) for n in instance(line)[1]]
                found.append(("ota", outer[2], outer[3], outer[4], outer[5]))
    return found


def elements(netlist_text, own_texts=(), top=TOP):
    """The flattened biquad: the project's own SPICE levels (own_texts: spice/muntjac_biquad.spice,
    spice/muntjac_int2.spice, spice/muntjac_int1.spice) under the cells of the netlist under test,
    which take precedence (a drawn INT1's extracted netlist over its hand-written level)."""
    own = {}
    for text in own_texts:
        own.update(subckts(text))
    cells = dict(own)
    cells.update(subckts(netlist_text))
    if top not in cells:
        raise ValueError(f"no .subckt {top}")
    ports = cells[top][0]
    return flatten(cells, top, ports, "", own)


def extracted_cells(netlist_text):
    """The cells that a netlist holds as a drawn cell's extraction: those that signoff's copy marks
    so ('* CELL, extracted ...'), and the project's SPICE levels (muntjac_int1, muntjac_int2,
    muntjac_biquad) defined there flat, with no instance of another muntjac_ cell inside."""
    marked = {m.lower() for m in re.findall(r"(?m)^\*\s*(muntjac_\w+), extracted", netlist_text)}
    cells = subckts(netlist_text)
    flat = {name for name in ("muntjac_int1", "muntjac_int2", "muntjac_biquad") if name in cells
            and not any(line[0] == "x" and instance(line)[2].startswith("muntjac_") for line in cells[name][1])}
    return sorted(marked | flat)


def netlist_kind(netlist_text, cells=None):
    """What a netlist holds ('schematic', or its drawn cells extracted and the rest schematic, as in
    'INT1 extracted, the other blocks schematic'); with cells, only what those cells of it are. A text
    with no muntjac_ cell fails."""
    if not any(name.startswith("muntjac_") for name in subckts(netlist_text)):
        raise ValueError("the netlist defines no muntjac_ cell")
    drawn = [name for name in extracted_cells(netlist_text) if cells is None or name in cells]
    names = [name.removeprefix("muntjac_").upper() for name in drawn]
    if not names:
        return "schematic"
    if names == ["BIQUAD"]:
        return "the whole biquad extracted"
    return f"{' and '.join(names)} extracted, the other blocks schematic"


def missing_cells(netlist_text, own_texts=(), top=TOP):
    """The muntjac_ cells that the biquad instantiates and neither the netlist nor the project's own
    levels define (the OTA is read whole, so it is never missing)."""
    cells = {}
    for text in own_texts:
        cells.update(subckts(text))
    cells.update(subckts(netlist_text))
    missing, seen, todo = set(), set(), [top]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        if name not in cells:
            missing.add(name)
            continue
        for line in cells[name][1]:
            if line[0] == "x" and (model := instance(line)[2]).startswith("muntjac_") and model != OTA:
                todo.append(model)
    return sorted(missing)


def own_levels(root="."):
    """The texts of the project's hand-written SPICE levels."""
    return [Path(root, "spice", f"{name}.spice").read_text() for name in ("muntjac_biquad", "muntjac_int2", "muntjac_int1")]


class Circuit:
    """The network of the flattened biquad, for an OTA gain and input capacitance."""

    def __init__(self, found):
        self.caps = [e for e in found if e[0] == "cap"]
        self.otas = [e for e in found if e[0] == "ota"]
        self.switches, self.devices = [], []
        for _, kind, d, g, s, bulk, device in (e for e in found if e[0] == "mos"):
            if g in PHASES and d != s:
                self.switches.append((d, s, PHASES[g][0 if kind == "n" else 1]))
                self.devices.append((bulk, device))
        if len(self.otas) != 2:
            raise ValueError(f"the biquad has {len(self.otas)} OTAs, not 2")
        live = {"vinp", "vinn"}
        for a, b, _ in self.switches:
            live |= {a, b}
        for cap in self.caps:
            if cap[4]:  # a cap_cmim
                live |= {cap[1], cap[2]}
        for _, inp, inn, outp, outn in self.otas:
            live |= {inp, inn, outp, outn}
        self.live = sorted(live - GROUND)
        self.outputs = ("voutp", "voutn")
        for node in self.outputs:
            if node not in self.live:
                raise ValueError(f"the biquad has no node {node}")
        self.offsets = [f"u{i + 1}" for i in range(len(self.otas))]

    def owner(self, node):
        """1 or 2: the integrator a node belongs to (INT1 drives voutp/voutn), or 0."""
        if node in self.outputs or node.startswith("xi1."):
            return 1
        if node in ("o2p", "o2n") or node.startswith("xi2."):
            return 2
        return 0

    def net(self, name, owner):
        """The one live net of integrator `owner` whose name, without its hierarchy, is `name`
        (xi1.xsc.cinlp and xi1.xsc_cinlp are both cinlp)."""
        found = [n for n in self.live if n.split(".")[-1].split("_")[-1] == name and self.owner(n) == owner]
        if len(found) != 1:
            raise ValueError(f"{len(found)} nets named {name} in integrator {owner}")
        return found[0]

    def mim(self, first, second):
        """The MIM capacitance (F) between two nets, summed over every cap_cmim there: one instance
        of m = N or N instances of one unit read alike."""
        pair = {first, second}
        return sum(c for _, a, b, c, units, _ in self.caps if units and {a, b} == pair)

    def arrays(self):
        """Half p's array capacitors (F), each the MIM between the nets it joins: c2a, cin, cd, c21,
        cm1 (INT1), c2b, c12, cm2 (INT2)."""
        n = self.net
        return {"c2a": self.mim(n("l1p", 1), n("voutp", 1)), "cin": self.mim(n("b1p", 1), n("cinlp", 1)),
                "cd": self.mim(n("b1p", 1), n("cdlp", 1)), "c21": self.mim(n("b1p", 1), n("c21lp", 1)),
                "cm1": self.mim(n("voutp", 1), n("cdlp", 1)), "c2b": self.mim(n("l2p", 2), n("o2p", 2)),
                "c12": self.mim(n("b2p", 2), n("c12lp", 2)), "cm2": self.mim(n("o2p", 2), n("c12lp", 2))}

    def input_plates(self):
        """The nodes that a switch ties to vinp or vinn, and their capacitance (F) to everything."""
        plates = {a if b in ("vinp", "vinn") else b for a, b, _ in self.switches if {a, b} & {"vinp", "vinn"}}
        total = {p: 0.0 for p in plates}
        for _, a, b, c, _, _ in self.caps:
            for plate in plates & {a, b}:
                total[plate] += c
        return total

    def network(self, gain, cp, scale=None, forced=False):
        """A muntjac.scnet Network: OTAs of gain `gain` (V/V) and input capacitance `cp` (F) per input;
        scale: {index of a capacitor in self.caps: factor} (mismatch). forced: each OTA's outputs
        driven instead to +f/2 and -f/2 by an input fK (K its integrator), its inputs left to the
        charge equations."""
        ground = lambda n: n if n in self.live else "0"
        caps = []
        for i, (_, a, b, c, _, _) in enumerate(self.caps):
            a, b = ground(a), ground(b)
            if a != b:
                caps.append((f"c{i}", a, b, c * (scale.get(i, 1.0) if scale else 1.0)))
        for k, (_, inp, inn, _, _) in enumerate(self.otas):
            caps += [(f"cp{k}p", inp, "0", cp), (f"cp{k}n", inn, "0", cp)]
        caps += [(f"reg_{n}", n, "0", REGULAR) for n in self.live]
        driven = {"vinp": {"vin": 0.5}, "vinn": {"vin": -0.5}}
        forcing = []
        for (_, inp, inn, outp, outn), u in zip(self.otas, self.offsets):
            if forced:
                forcing.append(f"f{self.owner(outp)}")
                driven[outp], driven[outn] = {forcing[-1]: 0.5}, {forcing[-1]: -0.5}
            else:
                driven[outp] = {inp: gain / 2, inn: -gain / 2, u: gain / 2}
                driven[outn] = {inp: -gain / 2, inn: gain / 2, u: -gain / 2}
        phases = {}
        for phase in ("1", "2"):
            closed = [(ground(a), ground(b)) for a, b, p in self.switches if p == phase]
            phases[phase] = {"closed": [pair for pair in closed if pair[0] != pair[1]], "driven": dict(driven)}
        return Network(caps, [], phases, ["vin"] + self.offsets + forcing)
