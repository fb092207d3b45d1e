"""Noise estimate of the biquad."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import provenance, ratios
from .circuit import GROUND, Circuit, elements, missing_cells, netlist_kind, own_levels
from .measure import MeasurementError, printed

K_BOLTZMANN = 1.380649e-23
FS = ratios.FS
BAND = (1e6, 3e6)
LIMIT_UVRMS = 200       # the noise row's limit, for the margin printed beside the estimate
R_SOURCE = 1e3          # Ohm: each input's source in the benches
LEVEL = 0.005           # V across a switch in the on-resistance deck
CLOAD = 3e-12           # F on each output of the OTA bench
REGULAR = 1e-18         # F from every node to ground, as in the charge equations
GRID_AC = np.logspace(3, 14, 441)
GRID_BAND = np.linspace(*BAND, 201)

# Sources that the estimate does not carry, each with the reason its differential share is zero or
# already counted; printed as comment lines with the figures.
LEFT_OUT = [
    "vcm and vsum: the references are AC ground; their noise reaches both halves alike (common mode)",
    "the bias: its noise is in the OTA's .noise (the OTA deck runs the OTA on the bias)",
    "the switches' junction and overlap capacitance: not in the netlist's capacitors",
    "charge injection and clock feedthrough: deterministic, not noise",
]


def cancellation_weight(f, fs=FS):
    """w(f) = 2 sin^2(pi f / 2 fs): the offset-compensating integrator subtracts the OTA's error
    sampled T/2 earlier, which leaves 4 sin^2 of a component at f; the two phases' sources, counted
    as independent, already give its mean 2."""
    return 2.0 * np.sin(np.pi * np.asarray(f, float) / (2.0 * fs)) ** 2


def grid_weight(f, fs=FS):
    """The cancellation weight averaged over each point's share of a trapezoid grid (half the
    interval on each side): on a log grid the weight's period 2 fs is far finer than the spacing
    above a few fs, where a pointwise weight would alias."""
    f = np.asarray(f, float)
    edges = np.concatenate([[f[0]], (f[1:] + f[:-1]) / 2, [f[-1]]])
    a, b = edges[:-1], edges[1:]
    width = np.where(b > a, b - a, 1.0)
    mean = 1 - fs / np.pi * (np.sin(np.pi * b / fs) - np.sin(np.pi * a / fs)) / width
    return np.where(b > a, mean, cancellation_weight(f, fs))


class Ota:
    """The OTA as its bench sees it: Gm(f) into an output conductance go, from the bench's
    differential gain A(f) with cload on each output, Gm(f) = A(f) (go + j w cload), go = 2 pi f_p cload
    at the gain's -3 dB frequency f_p; Gm falls as 1/f^2 above the bench's last frequency. S(f) is
    its differential input noise (V^2/Hz) on the same grid, zero outside it."""

    def __init__(self, f, gain, density, cload=CLOAD):
        f, gain, density = np.asarray(f, float), np.asarray(gain, complex), np.asarray(density, float)
        if f.size < 10 or f.shape != gain.shape or f.shape != density.shape or np.any(np.diff(f) <= 0) \
                or not np.all(np.isfinite(gain)) or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasurementError("the OTA needs a rising grid with finite gains and densities")
        dc = abs(gain[0])
        below = np.nonzero(np.abs(gain) < dc / math.sqrt(2))[0]
        if dc < 10 or below.size == 0 or below[0] == 0:
            raise MeasurementError("the OTA's gain has no -3 dB frequency inside its bench's grid")
        i = below[0]
        pole = np.interp(dc / math.sqrt(2), [abs(gain[i]), abs(gain[i - 1])], [f[i], f[i - 1]])
        self.f, self.density, self.dc = f, density, dc
        self.go = 2 * math.pi * pole * cload
        self.gm_bench = gain * (self.go + 2j * math.pi * f * cload)

    def gm(self, f):
        f = np.asarray(f, float)
        logf, grid = np.log(np.clip(f, self.f[0], self.f[-1])), np.log(self.f)
        g = np.interp(logf, grid, self.gm_bench.real) + 1j * np.interp(logf, grid, self.gm_bench.imag)
        return np.where(f > self.f[-1], g * (self.f[-1] / f) ** 2, g)

    def noise(self, f):
        f = np.asarray(f, float)
        logf = np.log(np.clip(f, self.f[0], self.f[-1]))
        s = np.exp(np.interp(logf, np.log(self.f), np.log(np.maximum(self.density, 1e-40))))
        return np.where((f >= self.f[0]) & (f <= self.f[-1]), s, 0.0)


class AcNetwork:
    """A linear network for the noise of one phase: capacitors and noiseless conductances (a, b, value),
    noisy resistors (a, b, ohms, source name) with one-sided thermal current noise 4 kT / R, and
    differential OTAs (inp, inn, outp, outn): Gm(f)/2 (V(inp) - V(inn) + u) into outp and its negative
    into outn, each output with go to ground and a noiseless common-mode conductance Gm(0) holding the
    outputs' common mode. Node "0" is ground."""

    def __init__(self, nodes, caps, conductances, resistors, otas, ota=None):
        self.nodes = list(nodes)
        self.index = {n: i for i, n in enumerate(self.nodes)}
        at = lambda n: None if n == "0" else self.index[n]
        n = len(self.nodes)
        self.c, self.g = np.zeros((n, n)), np.zeros((n, n))
        for matrix, elements in ((self.c, caps), (self.g, conductances)):
            for a, b, value in elements:
                self._stamp(matrix, at(a), at(b), value)
        self.resistors = []
        for a, b, ohms, name in resistors:
            if at(a) != at(b):
                self._stamp(self.g, at(a), at(b), 1 / ohms)
                self.resistors.append((at(a), at(b), ohms, name))
        self.ota, self.otas = ota, [tuple(at(x) for x in o) for o in otas]
        for _, _, p, q in self.otas:
            self.g[p, p] += ota.go
            self.g[q, q] += ota.go
            self.g[np.ix_([p, q], [p, q])] += abs(ota.gm_bench[0]) / 2

    @staticmethod
    def _stamp(matrix, i, j, value):
        for p, q, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if p is not None and q is not None:
                matrix[p, q] += sign * value

    def solve(self, f, injections):
        """Node voltages (F, n, m) for current injections into the nodes: (n, m), or (F, n, m)."""
        f = np.atleast_1d(np.asarray(f, float))
        y = self.g[None] + 2j * np.pi * f[:, None, None] * self.c[None]
        if self.otas:
            gm = self.ota.gm(f)
            for i, j, p, q in self.otas:
                for out, sign in ((p, 1), (q, -1)):
                    y[:, out, i] -= sign * gm / 2
                    y[:, out, j] += sign * gm / 2
        return np.linalg.solve(y, np.broadcast_to(injections, (f.size,) + np.shape(injections)[-2:]))

    def resistor_noise(self, kt, f=GRID_AC):
        """{source name: covariance (n x n, V^2) of the node voltages}: the resistors' thermal noise."""
        if not self.resistors:
            return {}
        injections = np.zeros((len(self.nodes), len(self.resistors)))
        for col, (i, j, _, _) in enumerate(self.resistors):
            if i is not None:
                injections[i, col] = 1
            if j is not None:
                injections[j, col] = -1
        v = self.solve(f, injections)
        found = {}
        for col, (_, _, ohms, name) in enumerate(self.resistors):
            x = v[:, :, col]
            sigma = np.trapezoid(4 * kt / ohms * np.einsum("fi,fj->fij", x, x.conj()).real, f, axis=0)
            found[name] = found.get(name, 0) + sigma
        return found

    def ota_noise(self, k, weight=True):
        """The covariance (n x n, V^2) of the node voltages from OTA k's input noise S(f), on its own
        bench's grid, weighted by the offset cancellation unless weight is False. Past the grid's end
        the integrand is taken to fall as 1/f^2 (the OTA's output noise current on its load), which
        adds its last value times the last frequency; a grid whose tail would hold a fifth or more of
        the whole fails."""
        i, j, p, q = self.otas[k]
        f = self.ota.f
        injections = np.zeros((f.size, len(self.nodes), 1), complex)
        gm = self.ota.gm(f)
        injections[:, p, 0], injections[:, q, 0] = gm / 2, -gm / 2
        x = self.solve(f, injections)[:, :, 0]
        density = self.ota.noise(f) * (grid_weight(f) if weight else 1.0)
        integrand = density[:, None, None] * np.einsum("fi,fj->fij", x, x.conj()).real
        inside, tail = np.trapezoid(integrand, f, axis=0), integrand[-1] * f[-1]
        if np.trace(tail) > 0.2 * np.trace(inside + tail):
            raise MeasurementError(f"the OTA's noise spectrum ends at {f[-1]:.3g} Hz, inside its loop's bandwidth")
        return inside + tail


def summing_side(circuit):
    """The nets that switches join to an OTA input or to vsum (the summing nodes and the integrating
    capacitors' switched plates), and the branch plates: nets other than an OTA's output or a
    reference with a quarter or more of their capacitance to those."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b, _ in circuit.switches:
        if "vcm" not in (a, b):
            parent[find(a)] = find(b)
    roots = {find(n) for _, inp, inn, _, _ in circuit.otas for n in (inp, inn)} | {find("vsum")}
    summing = {n for n in parent if find(n) in roots}
    total, coupled = {}, {}
    for _, a, b, c, _, _ in circuit.caps:
        for n, other in ((a, b), (b, a)):
            total[n] = total.get(n, 0.0) + c
            if other in summing:
                coupled[n] = coupled.get(n, 0.0) + c
    outputs = {n for ota in circuit.otas for n in ota[3:]}
    plates = {n for n, c in coupled.items() if c >= 0.25 * total[n]}
    return summing, plates - summing - outputs - GROUND


def short(net):
    """A net's name without its hierarchy and half: xi1.xsc_cinlp -> cinl, voutn -> vout."""
    name = net.split(".")[-1].split("_")[-1]
    return name[:-1] if len(name) > 1 and name[-1] in "pn" else name


def labels(circuit):
    """Each switch's source name: intK_NET_NET for a switch of integrator K's summing side or branch
    plates (its two nets without hierarchy or half), cmfbK for integrator K's others (its common-mode
    loop's), other for a device outside both whose gate is a phase (the phase generator's)."""
    summing, plates = summing_side(circuit)
    found = []
    for a, b, _ in circuit.switches:
        signal = [n for n in (a, b) if n in summing | plates]
        owner = max(circuit.owner(n) for n in (signal or [a, b]))
        if signal:
            found.append(f"int{owner}_" + "_".join(sorted({short(a), short(b)})))
        else:
            found.append(f"cmfb{owner}" if owner else "other")
    return found


RON_DECK = """* muntjac noise command: each switch device's on-resistance at its level
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xb vdd 0 vbp vbn vsum muntjac_bias
{devices}
.control
op
{prints}
.endc
.end
"""


def switch_resistances(folder, header, netlist, vdd, vcm, circuit):
    """Each switch's on-resistance (Ohm, in circuit.switches' order): its device with the gate on, at
    the level of its nets (vsum on the summing side, vcm elsewhere), 5 mV across it, in one op."""
    summing, _ = summing_side(circuit)
    keys, lines, prints, index = [], [], [], {}
    for (a, b, _), (bulk, device) in zip(circuit.switches, circuit.devices):
        model, w, l, ng, m = device
        if bulk not in ("vss", "vdd", "0"):
            raise MeasurementError(f"a switch's bulk is on {bulk}, not a supply")
        level = "vsum" if {a, b} & summing else "vcm"
        key = (model, w, l, ng, m, bulk, level)
        if key not in index:
            i = index[key] = len(index)
            gate = "vdd" if "nmos" in model else "0"
            lines += [f"Vr{i} dr{i} {level} dc {LEVEL}",
                      f"Xr{i} dr{i} {gate} {level} {'0' if bulk == 'vss' else bulk} {model} w={w} l={l} ng={ng} m={m}"]
            prints += [f"let ron_{i} = {LEVEL} / abs(i(vr{i}))", f"print ron_{i}"]
        keys.append(index[key])
    deck = Path(folder) / "noise_ron.sp"
    deck.write_text(RON_DECK.format(header=header, netlist=netlist, vdd=vdd, vcm=vcm, devices="\n".join(lines),
                                    prints="\n".join(prints)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (Path(folder) / "noise_ron.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", text):
        raise MeasurementError("ngspice failed on the on-resistance deck; see noise_ron.log")
    ron = [printed(text, f"ron_{i}") for i in range(len(index))]
    return [ron[k] for k in keys]


def phase_network(circuit, phase, nodes, ota, cp, resistances, source_ohms=R_SOURCE):
    """The biquad in one phase as an AcNetwork: every capacitor, cp on each OTA input, the switches
    closed in the phase as their on-resistances, and each input pin's source (source_ohms) to ground,
    whose noise (source 'input_source') is counted because the input sampling folds it into the
    band. Nets outside `nodes` are ground."""
    live = set(nodes)
    at = lambda n: n if n in live else "0"
    caps = [(at(a), at(b), c) for _, a, b, c, _, _ in circuit.caps]
    caps += [(n, "0", REGULAR) for n in nodes]
    caps += [(at(n), "0", cp) for _, inp, inn, _, _ in circuit.otas for n in (inp, inn)]
    resistors = [(at(pin), "0", source_ohms, "input_source") for pin in ("vinp", "vinn")]
    for (a, b, p), ohms, name in zip(circuit.switches, resistances, labels(circuit)):
        if p == phase:
            resistors.append((at(a), at(b), ohms, name))
    otas = [tuple(at(n) for n in o[1:]) for o in circuit.otas]
    return AcNetwork(nodes, caps, [], resistors, otas, ota)


def read_transfers(net, read, f=GRID_BAND, fs=FS):
    """(g1, g2, h), each (F, n) or (F,): the sampled transfer from a change of the node voltages at the
    end of phase 1 (g1) or 2 (g2) of a cycle to read^T V at the end of phase 2, g2 = z read^T (z I - M2 M1)^-1,
    g1 = g2 M2; and the signal's, h = g2 b2 (the input 'vin' sampled in phase 2)."""
    (m1, _), (m2, b2) = net.phase_map("1"), net.phase_map("2")
    p = m2 @ m1
    eye = np.eye(len(p))
    g2 = np.stack([np.linalg.solve((z * eye - p).T, z * np.asarray(read, float))
                   for z in np.exp(2j * np.pi * np.asarray(f, float) / fs)])
    return g2 @ m2, g2, g2 @ b2[:, net.inputs.index("vin")]


def output_density(transfer, sigma, fs=FS):
    """One-sided density (V^2/Hz) of a sampled output y[n] = g delta[n], delta white with covariance sigma."""
    return 2.0 / fs * np.einsum("fi,ij,fj->f", transfer.conj(), sigma, transfer).real


def band_noise(densities, signal, f=GRID_BAND):
    """Input-referred rms noise over the grid f, sqrt(integral of S_out / |H|^2), and each source's share."""
    f = np.asarray(f, float)
    if f.size < 3 or np.any(np.abs(signal) == 0):
        raise MeasurementError("the band needs a grid and a signal transfer without zeros")
    shares = {name: math.sqrt(np.trapezoid(s / np.abs(signal) ** 2, f)) for name, s in densities.items()}
    return math.sqrt(sum(v * v for v in shares.values())), shares


def estimate(circuit, ota, cp_sampled, cp_ac, resistances, temp_c, source_ohms=R_SOURCE):
    """(total, {source: rms}) input-referred from 1 to 3 MHz: each phase's node-voltage covariance, frozen
    at its end, through the charge equations to the output read at the end of phase 2."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    net = circuit.network(ota.dc, cp_sampled)
    read = np.zeros(len(net.nodes))
    read[net.index["voutp"]], read[net.index["voutn"]] = 1.0, -1.0
    g1, g2, signal = read_transfers(net, read)
    densities = {}
    for phase, g in (("1", g1), ("2", g2)):
        network = phase_network(circuit, phase, net.nodes, ota, cp_ac, resistances, source_ohms)
        sources = network.resistor_noise(kt)
        for k in range(len(network.otas)):
            sources[f"ota{k + 1}"] = network.ota_noise(k)
        for name, sigma in sources.items():
            densities[name] = densities.get(name, 0) + output_density(g, sigma)
    return band_noise(densities, signal)


OTA_DECK = """* muntjac noise command: OTA gain, unity-gain frequency, input capacitance and noise spectrum
.include {header}
.include {netlist}
.options sparse
Vdd vdd 0 {vdd}
Xb vdd 0 vbp vbn vsum muntjac_bias
* inp driven about vsum by a unit AC source, inn at vsum; the output common mode held by a bench
* fixture (a behavioural source on vcmfb: a measurement frame, not part of the IP)
Vip inp vsum dc 0 ac 1
Xota vdd 0 inp vsum outp outn vcmfb vbp vbn muntjac_ota
Bcm vcmfb 0 V = v(vbn) + 10*(v(outp) + v(outn) - 2*{vcm})
Clp outp 0 {cload}
Cln outn 0 {cload}
* a second OTA driven differentially (+1/2 and -1/2 about vsum) for the input capacitance the
* summing node sees; its output common mode from the first one's vcmfb
Vcp cinp vsum dc 0 ac 0.5
Vcn cinn vsum dc 0 ac 0.5 180
Xotc vdd 0 cinp cinn coutp coutn vcmfb vbp vbn muntjac_ota
Clcp coutp 0 {cload}
Clcn coutn 0 {cload}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e10
let ad = db(v(outp) - v(outn))
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
wrdata noise_gain.txt gain_re gain_im
let cin_im = imag(i(vcp)) / (2 * pi * frequency * 0.5)
meas ac a_dc find ad at=1e3
meas ac fu_hz when ad=0
meas ac cin_1m find cin_im at=1e6
meas ac cin_im find cin_im at=1e8
noise v(outp,outn) vip dec 20 1e3 1e10
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc
.end
"""


def read_columns(path, columns):
    """The rows of an ngspice wrdata file (a line of names, then numbers), `columns` a row."""
    try:
        rows = Path(path).read_text().split("\n")
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"no data in {path}: {error}")
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != columns:
        raise MeasurementError(f"no data in {path}")
    return data


def ota_figures(folder, header, netlist, vdd, vcm, cload=CLOAD, quasi_static=False):
    """(A in V/V, f_u in Hz with cload per side, input capacitance in F at 100 MHz, (f, S(f) in V^2/Hz,
    A(f))); with quasi_static, also the input capacitance at 1 MHz (what the end of a phase sees)."""
    deck = Path(folder) / "noise_ota.sp"
    deck.write_text(OTA_DECK.format(header=header, netlist=netlist, vdd=vdd, vcm=vcm, cload=cload))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (Path(folder) / "noise_ota.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", text):
        raise MeasurementError("ngspice failed on the OTA deck; see noise_ota.log")
    values = {name: printed(text, name) for name in ("a_dc", "fu_hz", "cin_im", "cin_1m")}
    gain = 10 ** (values["a_dc"] / 20)
    cin = abs(values["cin_im"])  # Im(I) / (2 pi f V) at 100 MHz, where the loops cross and the noise is
    noise = read_columns(Path(folder) / "noise_in.txt", 2)  # inoise_spectrum is V/sqrt(Hz)
    response = read_columns(Path(folder) / "noise_gain.txt", 3)
    if noise.shape[0] != response.shape[0] or not np.allclose(noise[:, 0], response[:, 0], rtol=1e-6):
        raise MeasurementError("the noise and gain grids differ")
    figures = (gain, values["fu_hz"], cin, (noise[:, 0], noise[:, 1] ** 2, response[:, 1] + 1j * response[:, 2]))
    return figures + (abs(values["cin_1m"]),) if quasi_static else figures


def corner_estimate(folder, header, netlist, vdd, vcm, temp, circuit, ota=None):
    """The estimate at one corner from the OTA's and the switches' benches: (total, shares, figures).
    ota: ota_figures(..., quasi_static=True) already run, or None to run it."""
    ota = ota or ota_figures(folder, header, netlist, vdd, vcm, quasi_static=True)
    gain, fu, cp_ac, (f, density, response), cp = ota
    resistances = switch_resistances(folder, header, netlist, vdd, vcm, circuit)
    total, shares = estimate(circuit, Ota(f, response, density), cp, cp_ac, resistances, temp)
    signal = [r for r, name in zip(resistances, labels(circuit)) if name.startswith("int")]
    wiring = [np.mean([sum(c for _, a, b, c, units, _ in circuit.caps if not units and a != b and node in (a, b))
                       for node in ota[1:3]]) for ota in circuit.otas]
    figures = {"ota_gain_vv": gain, "ota_fu_mhz": fu / 1e6, "ota_cin_ff": cp_ac * 1e15, "ota_cin_1mhz_ff": cp * 1e15,
               "ota_noise_1mhz_nv": math.sqrt(np.interp(1e6, f, density)) * 1e9,
               "ota_noise_10mhz_nv": math.sqrt(np.interp(10e6, f, density)) * 1e9,
               "summing_wiring_int1_ff": wiring[0] * 1e15, "summing_wiring_int2_ff": wiring[1] * 1e15,
               "switch_ron_min_ohm": min(signal), "switch_ron_max_ohm": max(signal)}
    return total, shares, figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        vdd, temp, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VCM"])
        text = Path(netlist).read_text()
        if missing := missing_cells(text, own_levels()):
            raise MeasurementError(f"the netlist lacks {', '.join(missing)}, which the biquad holds")
        circuit = Circuit(elements(text, own_levels()))
        total, shares, figures = corner_estimate(folder, header, netlist, vdd, vcm, temp, circuit)
        kind = netlist_kind(text)
        source = provenance.record()
    except (MeasurementError, KeyError, ValueError, OSError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as error:
        print(f"Error: noise estimate failed: {error}")
        return 1
    print("* an estimate from .noise (the OTAs) and kT/C (each switch's thermal noise as its capacitors")
    print("* freeze it), through the charge equations of the circuit as drawn; not a periodic noise analysis")
    print(f"* netlist: {kind}")
    print(f"* source: commit {source['commit']}{' with changes' if source['changed'] else ''}, digest {source['digest']}")
    for reason in LEFT_OUT:
        print(f"* not counted: {reason}")
    for name, v in figures.items():
        print(f"{name} = {v:.6g}")
    for name, v in sorted(shares.items(), key=lambda kv: -kv[1]):
        print(f"share_{name}_uvrms = {v * 1e6:.6g}")
    print(f"noise_uvrms = {total * 1e6:.6g}")
    print(f"noise_margin_uvrms = {LIMIT_UVRMS - total * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
