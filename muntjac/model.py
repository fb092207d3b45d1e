"""The error model: the biquad's response across frequency from the charge equations of the circuit
as drawn (muntjac.circuit, muntjac.scnet), with five effects, each taken from a bench of the blocks
at the same corner; and the model command, which runs those benches and its own short transistor
biquad, and compares.

  V_end = M_p V_start + B_p u                    each phase p, by charge conservation
  V[n] = P V[n-1] + q vin[n],   P = M2 M1         a clock cycle: phase 1, then phase 2 (vin sampled)
  H(z) = c^T (z I - P)^-1 q z                     read at the end of phase 2 (the rising clk edge)
  H_pin(f) = H(e^{j 2 pi f / fs}) e^{j 2 pi f t_s} / (1 + j 2 pi f tau_in)
                                                  from the source EMF: the input switch freezes its
                                                  sample t_s after the read edge (p2e falls), and the
                                                  source's 1 kOhm and the switch's Ron charge the
                                                  sampling plate with a lag tau_in
  fo = the peak of |H_pin|, Q = fo / BW on the real frequency axis, gain = |H_pin(2 MHz)|.

The five effects:
  finite gain          each OTA: V(outp) - V(outn) = A (V(inp) - V(inn) + u), common mode held, with
                       its input capacitance Cp to ground on each input: A (the DC gain) and Cp (at
                       1 MHz) from an OTA bench at the corner. They hold in both phases: the phases
                       change only the OTA's capacitive load, which sets neither the DC gain nor the
                       quasi-static input capacitance that the end of a phase sees;
  offset               u: each OTA's input offset, carried through both phases: the output per volt
                       of offset at the read edge (end of phase 2) and at the other edge;
  incomplete settling  the integrator step bench at the corner gives each integrator's residual at
                       the end of its transfer phase and of its read phase after it, as a share of
                       its transfer step (against the same cycle with the clock four times slower);
                       the model forces each OTA's output at the end of each phase off its settled
                       value by phi times the integrator's transfer step of the cycle, every charge
                       held, V_end = V_settled + phi w Delta, and calibrate() finds the phi with
                       which the model's own step bench gives the measured residuals;
  capacitor mismatch   each cap_cmim unit of w x l um scaled by 1 + 1 % um / sqrt(w l) N(0, 1) (the
                       kit's MIM matching, capacitors_mod_mismatch.lib of its ngspice models),
                       MC_SAMPLES fixed-seed samples: 3 sigma of fo, Q and the gain;
  kT/C noise           muntjac.noise's estimate: every switch's thermal noise as the capacitors
                       freeze it and the OTAs' .noise, through the charge equations.
Printed beside them: fo, Q and the gain against the OTA gain, 30 to 70 dB, for these integrators
(the circuit as drawn) and for a conventional LDI biquad with the same ratios (design-review F3).
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise, provenance, ratios, response, settle
from .circuit import Circuit, elements, netlist_kind, own_levels
from .measure import MeasurementError, centre_and_q, crossings, printed, read_table

FS = 20e6
FO = 2e6
R_SOURCE = 1e3                  # Ohm: each input's source (the benches' frame)
TONES = np.array([1.25e6, 2.0e6, 3.33333333e6])
TONE_V = 0.01                   # V per side of each tone: small, as in tb_biquad_response
START, SAMPLES = 2e-6, 40       # the tones' record: 40 clock edges after 2 us
MIM_SIGMA_UM = 0.01             # a cap_cmim's relative sigma times sqrt(w l in um2)
MC_SAMPLES, MC_SEED = 200, 1
GRID = np.linspace(0.3e6, 8e6, 7701)
GRID_MC = np.linspace(0.8e6, 5e6, 1051)
SWEEP_DB = np.arange(30, 71, 5)
CHUNK = 512


TRANSFER = {1: "1", 2: "2"}     # the phase in which each integrator takes its inputs' charge


class Model:
    """The charge model of one circuit at one corner's block parameters."""

    def __init__(self, circuit, gain, cp, residuals=None, sample_delay=0.0, input_tau=0.0, scale=None):
        """residuals: {(integrator, phase): phi}, the forcing of incomplete settling: at the end of that
        phase the integrator's differential output sits phi times its transfer step of the cycle off
        its settled value, every charge held (calibrate() finds the phi that reproduce the step
        bench's residuals); sample_delay t_s and input_tau in s; scale: mismatch."""
        self.circuit, self.gain, self.cp = circuit, gain, cp
        self.sample_delay, self.input_tau = sample_delay, input_tau
        self.net = circuit.network(gain, cp, scale)
        n = len(self.net.nodes)
        self.output = {}
        for _, _, _, outp, outn in circuit.otas:
            selector = np.zeros(n)
            selector[self.net.index[outp]], selector[self.net.index[outn]] = 1.0, -1.0
            self.output[circuit.owner(outp)] = selector
        if sorted(self.output) != [1, 2]:
            raise MeasurementError("the circuit's OTAs are not one in each integrator")
        forcing = {key: value for key, value in (residuals or {}).items() if value}
        forced = circuit.network(gain, cp, scale, forced=True) if forcing else None
        # Each phase's map acts on the node voltages and, as two more states, each integrator's
        # settled transfer step of the cycle (set in its transfer phase, held through the others).
        self.maps = {}
        for phase in ("1", "2"):
            m, b = self.net.phase_map(phase)
            big, bb = np.zeros((n + 2, n + 2)), np.zeros((n + 2, b.shape[1]))
            big[:n, :n], bb[:n] = m, b
            for k in (1, 2):
                if TRANSFER[k] == phase:
                    big[n + k - 1, :n] = self.output[k] @ (m - np.eye(n))
                    bb[n + k - 1] = self.output[k] @ b
                else:
                    big[n + k - 1, n + k - 1] = 1.0
            if forced:
                _, response = forced.phase_map(phase)
                for k in (1, 2):
                    phi = forcing.get((k, phase), 0.0)
                    w = response[:, forced.inputs.index(f"f{k}")]
                    big[:n] += phi * np.outer(w, big[n + k - 1])
                    bb[:n] += phi * np.outer(w, bb[n + k - 1])
            self.maps[phase] = (big, bb)
        self.read = np.concatenate([self.output[1], [0.0, 0.0]])

    def h(self, f):
        """Discrete-time gain from vin (sampled at the end of phase 2) to the output at the end of
        phase 2 of the same cycle: c^T x, (z I - P) x = z q, solved at each frequency (P is
        defective: nodes that a phase resets give it repeated zero eigenvalues)."""
        (m1, _), (m2, b2) = self.maps["1"], self.maps["2"]
        p, q = m2 @ m1, b2[:, 0]
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, float)) / FS)
        out, eye = [], np.eye(len(p))
        for lo in range(0, z.size, CHUNK):
            zz = z[lo:lo + CHUNK]
            v = np.linalg.solve(zz[:, None, None] * eye - p, (q[None, :] * zz[:, None])[..., None])[..., 0]
            out.append(v @ self.read)
        return np.concatenate(out)

    def h_pin(self, f):
        """Gain from the source EMF, sampled as the bench samples it (at the read edge)."""
        w = 2 * np.pi * np.atleast_1d(np.asarray(f, float))
        return self.h(f) * np.exp(1j * w * self.sample_delay) / (1 + 1j * w * self.input_tau)

    def figures(self, grid=GRID):
        """(fo in Hz, Q, |H_pin(2 MHz)|)."""
        fo, q, _ = centre_and_q(grid, np.abs(self.h_pin(grid)))
        return fo, q, abs(self.h_pin([FO])[0])

    def offsets(self):
        """{OTA k: (output at the read edge, at the other edge)} per volt of that OTA's input offset:
        the periodic steady state with the offset in both phases (lstsq: an island that no phase
        resets keeps whatever charge it had, which does not reach the differential output)."""
        (m1, b1), (m2, b2) = self.maps["1"], self.maps["2"]
        p = m2 @ m1
        found = {}
        for k, name in enumerate(self.circuit.offsets, start=1):
            j = self.net.inputs.index(name)
            rhs = m2 @ b1[:, j] + b2[:, j]
            v2 = np.linalg.lstsq(np.eye(len(p)) - p, rhs, rcond=None)[0]
            v1 = m1 @ v2 + b1[:, j]
            found[k] = (float(self.read @ v2), float(self.read @ v1))
        return found


def step_residuals(model):
    """The model's own step bench: a unit input step sampled at the end of phase 2, its cycle run with
    the model's forcing and without it; {(integrator, phase): (forced - settled) / settled transfer
    step} of each integrator's output at the end of its transfer phase and of its read phase after
    it, as muntjac.settle measures them on the transistors."""
    n = len(model.net.nodes)
    vin = model.net.inputs.index("vin")
    settled = Model(model.circuit, model.gain, model.cp)
    found = {}
    for which in (model, settled):
        x, ends = np.zeros(n + 2), []
        for phase in ("2", "1", "2", "1"):
            m, b = which.maps[phase]
            x = m @ x + b[:, vin]
            ends.append(np.array([which.output[1] @ x[:n], which.output[2] @ x[:n]]))
        found[which is model] = ends
    forced, plain = found[True], found[False]
    step1, step2 = plain[1][0] - plain[0][0], plain[2][1] - plain[1][1]
    return {(1, "1"): (forced[1][0] - plain[1][0]) / step1, (1, "2"): (forced[2][0] - plain[2][0]) / step1,
            (2, "2"): (forced[2][1] - plain[2][1]) / step2, (2, "1"): (forced[3][1] - plain[3][1]) / step2}


def calibrate(circuit, gain, cp, measured, rounds=3):
    """The forcing {(integrator, phase): phi} whose step_residuals equal the measured ones (a share of each
    integrator's transfer step at the end of each phase): Newton's method on the model's own step bench."""
    keys = [(1, "1"), (1, "2"), (2, "2"), (2, "1")]
    if sorted(measured) != sorted(keys):
        raise MeasurementError(f"the step residuals are {sorted(measured)}, not {keys}")
    target = np.array([measured[k] for k in keys])
    phi = np.zeros(4)
    delta = 1e-4
    for _ in range(rounds):
        at = lambda v: np.array([step_residuals(Model(circuit, gain, cp, dict(zip(keys, v))))[k] for k in keys])
        now = at(phi)
        jacobian = np.column_stack([(at(phi + delta * e) - now) / delta for e in np.eye(4)])
        phi = phi + np.linalg.solve(jacobian, target - now)
    return dict(zip(keys, phi.tolist()))


def mim_draw(circuit, rng):
    """One mismatch sample of the MIM capacitors: {index in circuit.caps: factor}. Each unit of w x l um
    varies by MIM_SIGMA_UM / sqrt(w l) on its own, so an instance of m units (or m instances of one)
    varies by that over sqrt(m), as the layout's units do."""
    live = set(circuit.live)
    mims = [(i, units, area) for i, (_, a, b, _, units, area) in enumerate(circuit.caps) if units and {a, b} & live]
    if not mims:
        raise MeasurementError("the circuit has no cap_cmim to vary")
    return {i: 1 + MIM_SIGMA_UM / math.sqrt(area * units) * rng.standard_normal() for i, units, area in mims}


def mismatch(circuit, gain, cp, residuals, sample_delay, input_tau, samples=MC_SAMPLES, seed=MC_SEED):
    """3 sigma of fo (%), Q (%) and the gain (dB) over `samples` fixed-seed draws of the MIM units."""
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(samples):
        scale = mim_draw(circuit, rng)
        rows.append(Model(circuit, gain, cp, residuals, sample_delay, input_tau, scale).figures(GRID_MC))
    fo, q, g = np.array(rows).T
    return {"fo_3sigma_pct": 300 * np.std(fo) / np.mean(fo), "q_3sigma_pct": 300 * np.std(q) / np.mean(q),
            "gain_3sigma_db": 3 * np.std(20 * np.log10(g))}


def sweep(circuit, cp):
    """fo (MHz), Q and gain (dB) against the OTA gain (SWEEP_DB): the circuit as drawn, and a
    conventional LDI biquad (muntjac.ratios.network_conventional) with the ratios of its MIM arrays
    (INT1's C2 for both integrators) and the same Cp; each with ideal settling and sampling."""
    c = circuit.arrays()
    C2 = c["c2a"]
    kin, kd, a12, a21 = c["cin"] / C2, c["cd"] / C2, c["c12"] / C2, c["c21"] / C2
    built, conventional = [], []
    for a_db in SWEEP_DB:
        gain = 10 ** (a_db / 20)
        fo, q, g = Model(circuit, gain, cp).figures()
        built.append((fo / 1e6, q, 20 * math.log10(g)))
        net = ratios.network_conventional(kin, kd, a12, a21, gain, cp, c2=C2, cm=c["cm1"])
        fo, q, g = ratios.figures(net)
        conventional.append((fo / 1e6, q, 20 * math.log10(g)))
    pack = lambda rows: {"fo_mhz": [r[0] for r in rows], "q": [r[1] for r in rows], "gain_db": [r[2] for r in rows]}
    return {"a_db": [float(a) for a in SWEEP_DB], "built": pack(built), "conventional": pack(conventional)}


def agreement(h_model, h_transistors):
    """|model - transistors|: the gain at 2 MHz (dB), the phase at 2 MHz (deg), and the worse of
    the gains at 1.25 and 3.33 MHz (dB); both arrays at TONES."""
    h_model, h_transistors = np.asarray(h_model, complex), np.asarray(h_transistors, complex)
    if h_model.shape != TONES.shape or h_transistors.shape != TONES.shape or not np.all(np.abs(h_transistors) > 0):
        raise MeasurementError("the agreement needs both gains at the three tones")
    db = 20 * np.log10(np.abs(h_model) / np.abs(h_transistors))
    phase = np.degrees(np.angle(h_model[1] / h_transistors[1]))
    return {"gain_agree_db": abs(db[1]), "phase_agree_deg": abs(phase), "edge_agree_db": max(abs(db[0]), abs(db[2]))}


# ---------------------------------------------------------------- the benches the model takes its parameters from

FRAME = """* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V; clk 0 to vdd through
* 100 Ohm; vcm through 1 kOhm; each input through 1 kOhm; 2 pF on each output
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 {clock}
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k
{source}
Rsp sp vinp 1k
Rsn sn vinn 1k
Xdut vdd 0 clk vcm vinp vinn voutp voutn muntjac_biquad
Clp voutp 0 2p
Cln voutn 0 2p
"""
CLOCK = "pulse(0 {vdd} 0 200p 200p 24.8n 50n)"
STEP_AT = 1010e-9       # mid phase 1 of cycle 20, as in tb_int_settle
STEP_V = 0.15           # V per side
SLOW_FROM = 1000e-9     # the slow reference's clock slows from this rising edge on
HISTORY = 1e-6          # the step runs' largest difference before it, a share of the step


def step_clock(vdd, slow_from=None):
    """The bench clock (0 to vdd, 200 ps edges, period 50 ns, high first) as a PWL; from `slow_from`
    on (a rising edge) its period is 200 ns."""
    points, t = [], 0.0
    while t < 1.6e-6:
        period = 200e-9 if slow_from is not None and t >= slow_from - 1e-12 else 50e-9
        points += [(t, 0), (t + 0.2e-9, vdd), (t + period / 2, vdd), (t + period / 2 + 0.2e-9, 0)]
        t += period
    return "pwl(" + " ".join(f"{a * 1e9:.4f}n {b:g}" for a, b in points) + ")"


def deck(title, header, netlist, body, control):
    """An ngspice deck of the biquad under test: the corner's header, the netlist of its cells, the
    project's own levels above them (INT2, the biquad), then the bench."""
    levels = own_levels()
    biquad = re.sub(r"(?im)^\s*\.include\s+\S+\s*$", "", levels[0])
    return (f"{title}\n.include {header}\n.include {netlist}\n{levels[1]}\n{biquad}\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log) or "simulation interrupted" in log.lower():
        raise MeasurementError(f"ngspice failed on {name}.sp; see {name}.log")
    return log


def integrator_steps(folder, header, netlist, vdd, vcm):
    """The integrator step bench: a 150 mV step per side into the biquad, once at fs and once with
    the clock four times slower from the cycle of the step on: (bench_residuals, t_s), t_s the read
    edge to p2e's fall (s)."""
    source = (f"Vsp sp 0 pwl(0 {vcm} {STEP_AT * 1e9:g}n {vcm} {STEP_AT * 1e9 + 1:g}n {vcm + STEP_V})\n"
              f"Vsn sn 0 pwl(0 {vcm} {STEP_AT * 1e9:g}n {vcm} {STEP_AT * 1e9 + 1:g}n {vcm - STEP_V})")
    wave = "v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(voutp) v(voutn) v(xdut.o2p) v(xdut.o2n)"
    tables = {}
    # Run both with the same time-step cap: up to the slowing of the clock the decks are the same,
    # so ngspice takes the same steps and the two histories agree to the last digit.
    # Their difference still holds more than the settling at the slow corners: the biquad is still
    # drifting from its power-up after 1 us, and the slow run meets that drift later, so a longer
    # lead-in or a tighter reltol moves the residuals there by a few hundredths of a per cent.
    for name, clock, stop in (("step_fast", step_clock(vdd), 1.13e-6), ("step_slow", step_clock(vdd, SLOW_FROM), 1.51e-6)):
        body = FRAME.format(vdd=vdd, vcm=vcm, clock=clock, source=source) + ".options reltol=1e-4\n"
        control = f"save {wave}\ntran 0.1n {stop * 1e9:g}n uic\nwrdata {name}.txt {wave}"
        run(folder, name, deck(f"* muntjac model: integrator steps ({name})", header, netlist, body, control))
        tables[name] = read_table(Path(folder) / f"{name}.txt", ["time"] + wave.split())
    fast = tables["step_fast"]
    found = bench_residuals(fast, tables["step_slow"], vdd)
    t = fast["time"]
    reads = crossings(t, fast["v(clk)"], vdd / 2, "rise")
    falls = crossings(t, fast["v(xdut.p2e)"], vdd / 2, "fall")
    delays = [falls[falls > r][0] - r for r in reads[(reads > 0.5e-6) & (reads < falls[-1])]]
    if len(delays) < 5 or not 0 < np.median(delays) < 5e-9:
        raise MeasurementError("no p2e fall follows the read edges within 5 ns")
    return found, float(np.median(delays))


def bench_residuals(fast, slow, vdd):
    """({(integrator, phase): residual}, history) of the step bench's two runs: each integrator's
    differential output in the fast run less the slow run's at the end of its transfer phase and of
    its read phase after it (EDGE before the early phase falls), over its transfer step in the slow
    run; history, the two runs' largest difference before the clock slows, over INT1's step. A
    history above HISTORY (the runs did not share their steps) fails: the residual is not resolved."""
    wf, ws = settle.windows(fast, vdd, STEP_AT), settle.windows(slow, vdd, STEP_AT)
    residuals, steps, before = {}, {}, fast["time"] < SLOW_FROM
    history = 0.0
    for k, p, n, phases in ((1, "v(voutp)", "v(voutn)", slice(0, 2)), (2, "v(xdut.o2p)", "v(xdut.o2n)", slice(1, 3))):
        out_fast, out_slow = fast[p] - fast[n], slow[p] - slow[n]
        _, (transfer, read), steps[k] = settle.settling(fast, slow, out_fast, out_slow, wf[phases], ws[phases], [0.002])
        residuals[(k, TRANSFER[k])], residuals[(k, "2" if TRANSFER[k] == "1" else "1")] = transfer, read
        common = out_fast[before] - np.interp(fast["time"][before], slow["time"], out_slow)
        history = max(history, float(np.max(np.abs(common))) if common.size else math.inf)
    history /= abs(steps[1])
    if not history <= HISTORY:
        raise MeasurementError(f"the step bench's runs differ by {history:.2g} of the step before the clock slows")
    return residuals, history


def switch_ron(folder, header, netlist, vdd, vcm):
    """The input switch (muntjac_sw, closed) at vcm: its on-resistance (Ohm)."""
    body = (f"Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVenb enb 0 0\nVa a 0 {vcm}\nVb b 0 {vcm - 0.005}\n"
            "Xsw a b en enb vdd 0 muntjac_sw\n")
    control = "op\nlet ron = 0.005 / abs(i(vb))\nprint ron"
    return printed(run(folder, "ron", deck("* muntjac model: the input switch's on-resistance", header, netlist, body, control)), "ron")


def transistor_tones(folder, header, netlist, vdd, vcm):
    """The model's own short transistor biquad: three small tones at once (TONE_V per side each),
    their complex gains from the once-a-cycle samples (muntjac.response.gains)."""
    tones = " + ".join(f"sin(2*pi*{f:.9g}*time)" for f in TONES)
    source = f"Bsp sp 0 V = {vcm} + {TONE_V}*({tones})\nBsn sn 0 V = {2 * vcm} - v(sp)"
    body = FRAME.format(vdd=vdd, vcm=vcm, clock=CLOCK.format(vdd=vdd), source=source)
    stop = START + (SAMPLES + 1) / FS
    control = (f"save v(clk) v(voutp) v(voutn) v(sp) v(sn)\ntran 0.5n {stop * 1e9:g}n uic\n"
               "wrdata tones.txt v(clk) v(sp) v(sn) v(voutp) v(voutn)")
    run(folder, "tones", deck("* muntjac model: its own transistor biquad, three small tones", header, netlist, body, control))
    table = read_table(Path(folder) / "tones.txt", ["time", "v(clk)", "v(sp)", "v(sn)", "v(voutp)", "v(voutn)"])
    return response.gains(table, vdd, TONES, START, SAMPLES)


def input_lag(circuit, ron):
    """tau_in = (R_SOURCE + Ron) C_plate + R_SOURCE C_pin: the sampling plate's capacitance (Cin
    and its wiring) through the source and the switch, the input pin's own wiring through the
    source; the mean of the two halves. The switches' junctions are not in the netlist's capacitors."""
    plates = circuit.input_plates()
    if len(plates) != 2:
        raise MeasurementError(f"expected one sampling plate a side, found {sorted(plates)}")
    pins = {pin: sum(c for _, a, b, c, _, _ in circuit.caps if pin in (a, b) and a != b) for pin in ("vinp", "vinn")}
    return (R_SOURCE + ron) * np.mean(list(plates.values())) + R_SOURCE * np.mean(list(pins.values()))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        text = Path(netlist).read_text()
        circuit = Circuit(elements(text, own_levels()))
        ota = noise.ota_figures(folder, header, netlist, vdd, vcm, quasi_static=True)
        gain, cp = ota[0], ota[4]
        (residuals, history), t_s = integrator_steps(folder, header, netlist, vdd, vcm)
        forcing = calibrate(circuit, gain, cp, residuals)
        ron = switch_ron(folder, header, netlist, vdd, vcm)
        tau = input_lag(circuit, ron)
        model = Model(circuit, gain, cp, forcing, t_s, tau)
        fo, q, g = model.figures()
        h_model = model.h_pin(TONES)
        h_tr = transistor_tones(folder, header, netlist, vdd, vcm)
        agree = agreement(h_model, h_tr)
        spread = mismatch(circuit, gain, cp, forcing, t_s, tau)
        total, shares, _ = noise.corner_estimate(folder, header, netlist, vdd, vcm, temp, circuit, ota)
        offsets = model.offsets()
        swept = sweep(circuit, cp)
        kind = netlist_kind(text)
        whole = sorted(set(re.findall(r"(?m)^\.subckt\s+(muntjac_\w+)", text, re.I)))
        parameters = [
            {"what": "the OTA's gain, input capacitance and noise", "bench": "the OTA alone on the bias (noise_ota.sp)",
             "netlist": netlist_kind(text, ["muntjac_ota", "muntjac_bias"])},
            {"what": "the integrators' settling residuals and the sampling instant",
             "bench": "the whole biquad, a step at fs and with the clock four times slower (step_fast.sp, step_slow.sp)",
             "netlist": netlist_kind(text, whole)},
            {"what": "the input switch's on-resistance", "bench": "muntjac_sw alone (ron.sp)",
             "netlist": netlist_kind(text, ["muntjac_sw"])},
            {"what": "each switch device's on-resistance (noise)", "bench": "each device alone at its level (noise_ron.sp)",
             "netlist": netlist_kind(text, whole)},
            {"what": "the agreement rows' transistor figures", "bench": "the whole biquad, three small tones (tones.sp)",
             "netlist": netlist_kind(text, whole)}]
        source = provenance.record()
    except (MeasurementError, KeyError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"Error: error model failed: {error}")
        return 1
    db = lambda h: 20 * np.log10(np.abs(h))
    deg = lambda h: np.degrees(np.angle(h))
    curve_f = np.linspace(0.3e6, 8e6, 309)
    curve = model.h_pin(curve_f)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "netlist": kind,
        "source": source,
        "parameters_from": parameters,
        "params": {"ota_gain_vv": gain, "ota_cin_ff": cp * 1e15, "ron_ohm": ron,
                   "settling_residual": {f"int{k}_{p}": r for (k, p), r in residuals.items()},
                   "settling_forcing": {f"int{k}_{p}": r for (k, p), r in forcing.items()},
                   "step_history": history,
                   "sample_delay_ns": t_s * 1e9, "input_rc_ns": tau * 1e9},
        "fo_mhz": fo / 1e6, "q": q, "gain_db": 20 * math.log10(g),
        "curve": {"f_hz": curve_f.tolist(), "mag_db": db(curve).tolist(), "phase_deg": deg(curve).tolist()},
        "tones": {"f_hz": TONES.tolist(), "model_db": db(h_model).tolist(), "model_deg": deg(h_model).tolist(),
                  "transistor_db": db(h_tr).tolist(), "transistor_deg": deg(h_tr).tolist()},
        "agreement": agree,
        "mismatch": {"samples": MC_SAMPLES, "seed": MC_SEED, "unit_sigma_pct": 100 * MIM_SIGMA_UM / 10, **spread},
        "noise": {"noise_uvrms": total * 1e6, "shares_uvrms": {k: v * 1e6 for k, v in shares.items()}},
        "offset": {f"ota{k}_{edge}_vv": v[i] for k, v in offsets.items() for i, edge in enumerate(("read", "other"))},
        "gain_sweep": swept,
    }
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1))
    print("* the error model (charge equations of the circuit as drawn) against its own transistor run")
    print(f"* netlist: {kind}; sources: commit {source['commit']}{' with changes' if source['changed'] else ''}")
    print(f"ota_gain_db = {20 * math.log10(gain):.6g}")
    print(f"ota_cin_ff = {cp * 1e15:.6g}")
    for (k, p), r in residuals.items():
        print(f"residual_int{k}_phase{p}_pct = {100 * r:.6g}")
    for (k, p), r in forcing.items():
        print(f"forcing_int{k}_phase{p}_pct = {100 * r:.6g}")
    print(f"step_history_pct = {100 * history:.3g}")
    print(f"sample_delay_ns = {t_s * 1e9:.6g}")
    print(f"input_switch_ron_ohm = {ron:.6g}")
    print(f"input_rc_ns = {tau * 1e9:.6g}")
    for f, hm, ht in zip(("1p25", "2m", "3p33"), h_model, h_tr):
        print(f"model_{f}_db = {db(hm):.6g}")
        print(f"transistor_{f}_db = {db(ht):.6g}")
    print(f"model_2m_deg = {deg(h_model[1]):.6g}")
    print(f"transistor_2m_deg = {deg(h_tr[1]):.6g}")
    print(f"gain_db = {20 * math.log10(g):.6g}")
    for name, v in agree.items():
        print(f"{name} = {v:.6g}")
    for name, v in spread.items():
        print(f"{name} = {v:.6g}")
    print(f"noise_uvrms = {total * 1e6:.6g}")
    for name, v in record["offset"].items():
        print(f"offset_{name} = {v:.6g}")
    for i, a_db in enumerate(swept["a_db"]):
        b, c = swept["built"], swept["conventional"]
        print(f"* A = {a_db:g} dB: these integrators fo {b['fo_mhz'][i]:.4f} MHz, Q {b['q'][i]:.4f}, "
              f"{b['gain_db'][i]:+.3f} dB; conventional LDI fo {c['fo_mhz'][i]:.4f} MHz, Q {c['q'][i]:.4f}, "
              f"{c['gain_db'][i]:+.3f} dB")
    print(f"fo_mhz = {fo / 1e6:.6g}")
    print(f"q = {q:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
