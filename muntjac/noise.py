"""The noise command: input-referred noise of the biquad from 1 to 3 MHz, an ESTIMATE from .noise
and kT/C (ngspice has no periodic noise analysis, and its devices are silent in transient).

  noise_uvrms = sqrt( integral over 1..3 MHz of sum_i k_i 2 sigma_i^2 / fs |H_i(f)|^2 / |H(f)|^2 df )

Each source i is a sampled, white sequence of variance sigma_i^2 that enters the charge equations
of the half circuit (muntjac.scnet) in one phase of each cycle; H_i is its transfer to INT1's
output read at the end of phase 2, H the signal's, 2 sigma^2 / fs its one-sided density.
k_i = 2 for a source of one half (the two halves' sources are independent and add in power
against the differential signal); k_i = 1 for a differential source, +v/2 in one half and -v/2
in the other (the OTA's input noise: one source an OTA, whose differential variance is sigma_i^2).
Sources (design-review R3 and F1: every switched capacitor, weighted by its transfer, once):
  - each summing node b1, b2, frozen at the end of its sampling phase by its early switch: it keeps
    a charge noise kT times its whole capacitance (C1 + C2 + ...), kT over that capacitance across it;
    this is the only sampling-phase noise of the branch capacitors on that node;
  - each branch capacitor (Cin, Cd, C21, C12) in the phase in which it delivers its charge: kT/C;
  - each OTA in each phase: its differential input noise SPECTRUM S(f) from ngspice .noise, through
    the phase's closed loop L = T / (1 + T), T = beta A(f) from ngspice .ac scaled to the phase's
    load, weighted by the offset cancellation (two samples T/2 apart subtracted: 4 sin^2(pi f / 2 fs),
    whose mean, 2, the two phases' independent sources already count):
    sigma^2 = integral of S w |L|^2 df;
  - the CMFB's sampling capacitors make common-mode noise only: printed as a zero differential
    share, with that reason.
Not counted: the switches inside the OTA loop beyond the kT/C of their capacitors.
The capacitors are read from the schematic netlist ($SIGNOFF_NETLIST); the OTA is simulated with
the corner's models ($SIGNOFF_HEADER).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ratios
from .circuit import mim_farads
from .measure import MeasurementError, printed

K_BOLTZMANN = 1.380649e-23
FS = ratios.FS
BAND = (1e6, 3e6)


def band_noise(variances, transfers, signal, f, differential=()):
    """Input-referred rms noise over the frequencies f (uniform grid spanning the band), and each
    source's share (rms): sampled white sources of the given variances with transfers H_i(f) to the
    output, the signal's transfer being `signal`. A source named in `differential` is one
    differential source (its halves carry +v/2 and -v/2): k = 1; any other is one half's: k = 2."""
    f = np.asarray(f, float)
    if f.size < 3 or np.any(np.abs(signal) == 0):
        raise MeasurementError("the band needs a grid and a signal transfer without zeros")
    shares = {}
    for name, var in variances.items():
        k = 1.0 if name in differential else 2.0
        s_out = k * 2.0 * var / FS * np.abs(transfers[name]) ** 2
        shares[name] = math.sqrt(np.trapezoid(s_out / np.abs(signal) ** 2, f))
    total = math.sqrt(sum(v * v for v in shares.values()))
    return total, shares


def cancellation_weight(f, fs=FS):
    """w(f) = 2 sin^2(pi f / 2 fs): the offset-compensating integrator subtracts the OTA's error
    sampled T/2 earlier, which leaves 4 sin^2 of a component at f; the two phases' sources, counted
    as independent, already give its mean 2."""
    return 2.0 * np.sin(np.pi * np.asarray(f, float) / (2.0 * fs)) ** 2


def closed_loop(gain, beta, scale=1.0):
    """L(f) = T / (1 + T), T = beta A(f) scale: how the closed loop passes a noise at the OTA's input to
    its output, relative to 1/beta; A(f) the OTA's complex gain, scaled by the ratio of its bench load
    to the phase's load (which sets the gain above the dominant pole)."""
    t = beta * np.asarray(gain) * scale
    return t / (1 + t)


def loop_variance(f, density, loop, weight=None):
    """sigma^2 = integral of S(f) w(f) |L(f)|^2 df: the variance of a noise of density S (V^2/Hz) at
    the OTA's input as the closed loop L settles on it and a phase samples it; w = 1 unless given.
    f: a rising grid from far below to far above the loop's bandwidth (|L| < 0.05 at its end)."""
    f, s, l2 = np.asarray(f, float), np.asarray(density, float), np.abs(np.asarray(loop)) ** 2
    if f.size < 3 or f.shape != s.shape or f.shape != l2.shape or np.any(np.diff(f) <= 0) \
            or np.any(~np.isfinite(s)) or np.any(s < 0) or np.any(~np.isfinite(l2)):
        raise MeasurementError("the noise spectrum needs a rising grid, finite densities and a loop on the same grid")
    if l2[-1] > 0.05 ** 2:
        raise MeasurementError(f"the noise spectrum ends at {f[-1]:.3g} Hz, inside the loop's bandwidth")
    w = np.ones_like(f) if weight is None else np.asarray(weight, float)
    return float(np.trapezoid(s * w * l2, f))


def frozen_node_variance(kt, capacitances):
    """kT / sum(C): the voltage across a node of capacitors sum(C) that its switch freezes (its
    charge noise is kT sum(C); the branch capacitors on it add nothing of their own)."""
    if not capacitances or min(capacitances) <= 0:
        raise MeasurementError("a frozen node needs its capacitors")
    return kt / sum(capacitances)


def capacitors(netlist_text):
    """{(cell, instance): farads} of every cap_cmim in muntjac_sc1 and muntjac_sc2."""
    found = {}
    for cell in ("muntjac_sc1", "muntjac_sc2"):
        body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", netlist_text)
        if not body:
            raise MeasurementError(f"the netlist has no {cell}")
        for name, w, l, m in re.findall(r"(?im)^x(\w+) \S+ \S+ cap_cmim w=(\S+) l=(\S+) m=(\d+)", body[0]):
            found[(cell, name.lower())] = int(m) * mim_farads(float(w) * 1e6, float(l) * 1e6)
    return found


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


def ota_figures(folder, header, netlist, vdd, vcm, cload=3e-12, quasi_static=False):
    """(A in V/V, f_u in Hz with cload per side, input capacitance in F at 100 MHz, (f, S(f) in V^2/Hz,
    A(f))); with quasi_static, also the input capacitance at 1 MHz (what the end of a phase sees)."""
    deck = Path(folder) / "noise_ota.sp"
    deck.write_text(OTA_DECK.format(header=header, netlist=netlist, vdd=vdd, vcm=vcm, cload=cload))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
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


def estimate(caps, gain, fu, cp, spectrum, temp_c, cload=3e-12):
    """(total, {share: rms}, {OTA source: closed-loop sampled rms}) of the biquad, input-referred."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    c = {key[1]: value for key, value in caps.items() if key[0] == "muntjac_sc1"}
    c2 = {key[1]: value for key, value in caps.items() if key[0] == "muntjac_sc2"}
    C2a, C3a, cin, cd, c21, cm1 = c["c2p"], c["c3p"], c["cinp"], c["cdp"], c["c21p"], c["cmp"]
    C2b, C3b, c12, cm2 = c2["c2p"], c2["c3p"], c2["c12p"], c2["cmp"]
    inputs = ["vin", "n_cin", "n_cd", "n_c21", "n_c12", "n_b1", "n_b2", "n_ota1_1", "n_ota1_2", "n_ota2_1", "n_ota2_2"]
    caps_list = [("C2a", "l1", "o1", C2a), ("C3a", "x1", "b1", C3a), ("Cin", "cinl", "b1", cin),
                 ("Cd", "cdl", "b1", cd), ("C21", "c21l", "b1", c21), ("Cm1", "o1", "cdl", cm1),
                 ("C2b", "l2", "o2", C2b), ("C3b", "x2", "b2", C3b), ("C12", "c12l", "b2", c12),
                 ("Cm2", "o2", "c12l", cm2)]
    from .scnet import Network

    def net(ota_input_1, ota_input_2):
        # phase 1: INT1 integrates (Cin, Cd, C21 deliver into b1), INT2's b2 is frozen at vsum;
        # phase 2: INT1's b1 is frozen at vsum while its branches sample, C12 delivers into b2.
        phases = {
            "1": {"closed": [("l1", "b1"), ("l2", "x2")],
                  "driven": {"cinl": {"n_cin": 1}, "cdl": {"n_cd": 1}, "c21l": {"o2": 1, "n_c21": 1},
                             "b2": {"n_b2": 1}, "c12l": {}}},
            "2": {"closed": [("l1", "x1"), ("l2", "b2")],
                  "driven": {"b1": {"n_b1": 1}, "cinl": {"vin": 1}, "cdl": {"o1": -1},
                             "c12l": {"o1": -1, "n_c12": 1}, "c21l": {}}},
        }
        return Network(caps_list, [("x1", "o1", gain, cp, ota_input_1), ("x2", "o2", gain, cp, ota_input_2)], phases, inputs)

    # beta and load of each OTA in each phase (per side), for the closed loop's pole: f_u scales as
    # 1/load from its value at `cload`; the loads count the output's own network, the next stage's
    # branch, the 2 pF pin load (INT1), the CMFB (about 0.3 pF) and Cm.
    csum1 = cin + cd + c21
    series = lambda a, b: a * b / (a + b)
    load = {("1", 1): 2e-12 + 0.3e-12 + cm1 + series(C2a, csum1 + series(C3a, cp)),
            ("1", 2): 2e-12 + 0.3e-12 + 2 * cm1 + cd + c12 + series(C2a, C3a + cp),
            ("2", 2): 0.3e-12 + cm2 + series(C2b, c12 + series(C3b, cp)),
            ("2", 1): 0.3e-12 + cm2 + c21 + series(C2b, C3b + cp)}
    beta = {("1", 1): C2a / (C2a + csum1) * C3a / (C3a + cp), ("1", 2): C2a / (C2a + C3a + cp),
            ("2", 2): C2b / (C2b + c12) * C3b / (C3b + cp), ("2", 1): C2b / (C2b + C3b + cp)}
    variances = {"n_cin": kt / cin, "n_cd": kt / cd, "n_c21": kt / c21, "n_c12": kt / c12,
                 "n_b1": frozen_node_variance(kt, [cin, cd, c21, C3a]),
                 "n_b2": frozen_node_variance(kt, [c12, C3b])}
    f_ota, s_ota, a_ota = spectrum
    weight = cancellation_weight(f_ota)
    for (ota, phase), b in beta.items():
        loop = closed_loop(a_ota, b, cload / load[(ota, phase)])
        variances[f"n_ota{ota}_{phase}"] = loop_variance(f_ota, s_ota, loop, weight)
    f = np.linspace(*BAND, 201)
    signal = net(None, None).response(["1", "2"], "o1", f, FS, {"2"}, "vin")
    transfers = {}
    where = {"n_cin": "1", "n_cd": "1", "n_c21": "1", "n_c12": "2", "n_b1": "2", "n_b2": "1"}
    for name, phase in where.items():
        transfers[name] = net(None, None).response(["1", "2"], "o1", f, FS, {phase}, name)
    otas = []
    for ota in (1, 2):
        for phase in ("1", "2"):
            name = f"n_ota{ota}_{phase}"
            otas.append(name)
            network = net(name if ota == 1 else None, name if ota == 2 else None)
            transfers[name] = network.response(["1", "2"], "o1", f, FS, {phase}, name)
    total, shares = band_noise(variances, transfers, signal, f, differential=otas)
    grouped = {"cin": ("n_cin",), "cd": ("n_cd",), "c21": ("n_c21",), "c12": ("n_c12",),
               "node_b1": ("n_b1",), "node_b2": ("n_b2",),
               "ota1": ("n_ota1_1", "n_ota1_2"), "ota2": ("n_ota2_1", "n_ota2_2")}
    grouped_shares = {key: math.sqrt(sum(shares[n] ** 2 for n in names)) for key, names in grouped.items()}
    return total, grouped_shares, {name: math.sqrt(variances[name]) for name in otas}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        vdd, temp, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VCM"])
        caps = capacitors(Path(netlist).read_text())
        gain, fu, cp, spectrum = ota_figures(folder, header, netlist, vdd, vcm)
        total, shares, sampled = estimate(caps, gain, fu, cp, spectrum, temp)
    except (MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: noise estimate failed: {error}")
        return 1
    f, s, _ = spectrum
    print("* an estimate from .noise (the OTAs) and kT/C (the switched capacitors), not a periodic noise analysis")
    print(f"ota_gain_vv = {gain:.6g}")
    print(f"ota_fu_mhz = {fu / 1e6:.6g}")
    print(f"ota_cin_ff = {cp * 1e15:.6g}")
    print(f"ota_noise_1mhz_nv = {math.sqrt(np.interp(1e6, f, s)) * 1e9:.6g}")
    print(f"ota_noise_10mhz_nv = {math.sqrt(np.interp(10e6, f, s)) * 1e9:.6g}")
    for name, value in sampled.items():
        print(f"sampled_{name[2:]}_uvrms = {value * 1e6:.6g}")
    for name, value in shares.items():
        print(f"share_{name}_uvrms = {value * 1e6:.6g}")
    print("share_cmfb_uvrms = 0")
    print(f"noise_uvrms = {total * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
