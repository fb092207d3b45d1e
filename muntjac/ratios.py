"""The biquad's capacitor ratios: the ideal H(z) and its predistortion for the OTA's finite gain.

H(z) = kin z^-1 (1 - z^-1) / (1 - (2 - kd - k) z^-1 + (1 - kd) z^-2)
from the input sampled at the end of phase 2 to INT1's output at the end of phase 2 one cycle
later, with kin = Cin/C2, kd = Cd/C2 and k = (C21/C2)(C12/C2). fo is the frequency of the peak of
|H| and Q = fo/BW on the real frequency axis (design-review R11); the midband gain is |H(2 MHz)|.

With finite OTA gain A the FGI integrators keep their phase (Q holds) but not their magnitude:
each integrator's gain falls by about (1 + sum C1/C2 + C3/C2 + Cp/C2)/A, and fo with it (R1).
predistort() finds kin, kd and a = C21/C2 = C12/C2 that put fo, Q and the midband gain on target
for a given A, by solving the charge equations of the half circuit (muntjac.scnet).

Run `python3 -m muntjac.ratios A` to print the capacitor table for an OTA gain A (V/V), and
`python3 -m muntjac.ratios sensitivity` for fo, Q and gain against A, as built and with the other
read arrangement (design-review F3).
"""

import sys

import numpy as np
from scipy.optimize import fsolve

from .measure import centre_and_q
from .scnet import Network

FS, FO, Q, GAIN = 20e6, 2.0e6, 1.0, 1.0
# cap_cmim: 1.5 fF/um2 and 0.04 fF/um of perimeter; the unit is 10 x 10 um
CU = 1.5e-15 * 100 + 0.04e-15 * 40
C2 = 13 * CU        # integrating capacitor: kT/C of C1 ~ 0.9 pF in the noise budget (R3)
C3 = C2             # error storage: C3 = C2 keeps the o-phase output usable too (thesis 2.4.3)
CM = 2 * CU         # anti-slew (Matsumoto) capacitor, between nodes driven in both phases
GRID = np.linspace(0.3e6, 8e6, 7701)


def ideal_h(f, kin, kd, k, fs=FS):
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / fs)
    return kin * zi * (1 - zi) / (1 - (2 - kd - k) * zi + (1 - kd) * zi * zi)


def network(kin, kd, a12, a21, gain, cp=0.0, c2=C2, c3=C3, cm=CM, parasitic_b=0.0):
    """The differential half circuit of the biquad (node names as in muntjac_sc1/sc2)."""
    caps = [("C2a", "l1", "o1", c2), ("C3a", "x1", "b1", c3), ("Cin", "cinl", "b1", kin * c2),
            ("Cd", "cdl", "b1", kd * c2), ("C21", "c21l", "b1", a21 * c2), ("Cm1", "o1", "cdl", cm),
            ("C2b", "l2", "o2", c2), ("C3b", "x2", "b2", c3), ("C12", "c12l", "b2", a12 * c2),
            ("Cm2", "o2", "c12l", cm), ("pb1", "b1", "0", parasitic_b), ("pb2", "b2", "0", parasitic_b)]
    phases = {
        # phase 1: INT1 integrates (l1-b1), INT2 is read (l2-x2, b2 at vsum); C21 takes INT2's output
        "1": {"closed": [("l1", "b1"), ("l2", "x2")],
              "driven": {"cinl": {}, "cdl": {}, "c21l": {"o2": 1}, "b2": {}, "c12l": {}}},
        # phase 2: INT1 is read (l1-x1, b1 at vsum), Cin samples vin, Cd the opposite output;
        # INT2 integrates (l2-b2) with C12 on INT1's opposite output
        "2": {"closed": [("l1", "x1"), ("l2", "b2")],
              "driven": {"b1": {}, "cinl": {"vin": 1}, "cdl": {"o1": -1}, "c12l": {"o1": -1}, "c21l": {}}},
    }
    caps = [c for c in caps if c[3] > 0]
    return Network(caps, [("x1", "o1", gain, cp), ("x2", "o2", gain, cp)], phases)


def network_cancelled_reads(kin, kd, a12, a21, gain, cp=0.0, c2=C2, c3=C3, cm=CM):
    """The arrangement not chosen (design-review F3): each integrator read in the phase where C3 is
    in series and its OTA's error is cancelled. C12 samples INT1's output at the end of phase 1 and
    delivers it in phase 2; C21 samples INT2's at the end of phase 2 and delivers it in phase 1; the
    output is read at the end of phase 1 (response_cancelled_reads)."""
    caps = [("C2a", "l1", "o1", c2), ("C3a", "x1", "b1", c3), ("Cin", "cinl", "b1", kin * c2),
            ("Cd", "cdl", "b1", kd * c2), ("C21", "c21l", "b1", a21 * c2), ("Cm1", "o1", "cdl", cm),
            ("C2b", "l2", "o2", c2), ("C3b", "x2", "b2", c3), ("C12", "c12l", "b2", a12 * c2),
            ("Cm2", "o2", "c12l", cm)]
    phases = {
        "1": {"closed": [("l1", "b1"), ("l2", "x2")],
              "driven": {"cinl": {}, "cdl": {}, "c21l": {}, "b2": {}, "c12l": {"o1": 1}}},
        "2": {"closed": [("l1", "x1"), ("l2", "b2")],
              "driven": {"b1": {}, "cinl": {"vin": 1}, "cdl": {"o1": -1}, "c12l": {}, "c21l": {"o2": -1}}},
    }
    return Network(caps, [("x1", "o1", gain, cp), ("x2", "o2", gain, cp)], phases)


def network_conventional(kin, kd, a12, a21, gain, cp=0.0, c2=C2, cm=CM):
    """A conventional (stray-insensitive LDI) biquad with the same ratios, phases and read edge: C2
    straight across each OTA in both phases, no C3; each branch's far plate goes to its OTA's input
    in the integrating phase and to ground in the other (design-review F3's comparison)."""
    caps = [("C2a", "x1", "o1", c2), ("Cin", "cinl", "b1", kin * c2), ("Cd", "cdl", "b1", kd * c2),
            ("C21", "c21l", "b1", a21 * c2), ("Cm1", "o1", "cdl", cm),
            ("C2b", "x2", "o2", c2), ("C12", "c12l", "b2", a12 * c2), ("Cm2", "o2", "c12l", cm)]
    phases = {
        "1": {"closed": [("b1", "x1")], "driven": {"cinl": {}, "cdl": {}, "c21l": {"o2": 1}, "b2": {}, "c12l": {}}},
        "2": {"closed": [("b2", "x2")],
              "driven": {"b1": {}, "cinl": {"vin": 1}, "cdl": {"o1": -1}, "c12l": {"o1": -1}, "c21l": {}}},
    }
    caps = [c for c in caps if c[3] > 0]
    return Network(caps, [("x1", "o1", gain, cp), ("x2", "o2", gain, cp)], phases)


def response_cancelled_reads(net, f):
    """Input (sampled at the end of phase 2) to INT1's output at the end of phase 1."""
    return net.response(["2", "1"], "o1", f, FS, {"2"})


def sensitivity(gains=(100.0, 316.0, 631.0, 1000.0), cp=0.62e-12):
    """fo, Q and |H(fo)| against the OTA gain with the ideal ratios, as built and with cancelled
    reads: [(gain, (fo, q, g) as built, (fo, q, g) cancelled reads)]."""
    kin, kd, k = ideal_coefficients()
    a = np.sqrt(k)
    rows = []
    for gain in gains:
        built = figures(network(kin, kd, a, a, gain, cp))
        net = network_cancelled_reads(kin, kd, a, a, gain, cp)
        fo, q, _ = centre_and_q(GRID, np.abs(response_cancelled_reads(net, GRID)))
        rows.append((gain, built, (fo, q, abs(response_cancelled_reads(net, [FO])[0]))))
    return rows


def response(net, f):
    """Input (sampled at the end of phase 2) to INT1's output at the end of phase 2."""
    return net.response(["1", "2"], "o1", f, FS, {"2"})


def figures(net):
    fo, q, _ = centre_and_q(GRID, np.abs(response(net, GRID)))
    return fo, q, abs(response(net, [FO])[0])


def ideal_coefficients():
    """kin, kd, k of the ideal H(z) with its peak at FO, Q on the real axis and |H(FO)| = GAIN."""
    def error(x):
        kd, k = x
        fo, q, _ = centre_and_q(GRID, np.abs(ideal_h(GRID, 1.0, kd, k)))
        return [fo / FO - 1, q / Q - 1]
    kd, k = fsolve(error, [0.455, 0.282], epsfcn=1e-7)
    kin = GAIN / abs(ideal_h([FO], 1.0, kd, k)[0])
    return kin, kd, k


def predistort(gain, cp=0.0, parasitic_b=0.0):
    """kin, kd and a (= C21/C2 = C12/C2) that meet FO, Q and GAIN with OTAs of gain `gain`."""
    kin0, kd0, k0 = ideal_coefficients()

    def error(x):
        kin, kd, a = x
        fo, q, g = figures(network(kin, kd, a, a, gain, cp, parasitic_b=parasitic_b))
        return [fo / FO - 1, q / Q - 1, g / GAIN - 1]

    x, _info, ok, message = fsolve(error, [kin0, kd0, np.sqrt(k0)], epsfcn=1e-7, full_output=True)
    if ok != 1:
        raise RuntimeError(f"predistortion did not converge: {message}")
    return x


def unit_table(kin, kd, a):
    """Each capacitor as a count of cap_cmim units of about 10 x 10 um, the side set to the value."""
    rows = []
    for name, ratio in (("C2 = C3", 13 * CU / C2), ("Cin", kin), ("Cd", kd), ("C21 = C12", a), ("Cm", CM / C2)):
        total = ratio * C2
        count = max(1, round(total / CU))
        each = total / count
        each_ff = each * 1e15  # 1.5 s^2 + 0.16 s = each, in fF with s in um
        side = (-0.16 + np.sqrt(0.0256 + 6 * each_ff)) / 3 * 1e-6
        rows.append((name, total, count, side))
    return rows


def main(argv):
    if argv[1:2] == ["sensitivity"]:
        print("OTA gain   as built: fo, Q, gain          cancelled reads: fo, Q, gain   (ideal ratios, Cp 0.62 pF)")
        for gain, built, cancelled in sensitivity():
            cells = [f"{(fo / FO - 1) * 100:+6.2f} %  {q:.4f}  {20 * np.log10(g):+.3f} dB" for fo, q, g in (built, cancelled)]
            print(f"{20 * np.log10(gain):5.1f} dB   {cells[0]}    {cells[1]}")
        return 0
    gain = float(argv[1]) if len(argv) > 1 else 150.0
    cp = float(argv[2]) if len(argv) > 2 else 0.25e-12
    kin, kd, k = ideal_coefficients()
    print(f"ideal: kin = {kin:.5f}  kd = {kd:.5f}  k = {k:.5f}  (a = {np.sqrt(k):.5f})")
    x = predistort(gain, cp)
    print(f"A = {gain:g} V/V, Cp = {cp * 1e15:.0f} fF: kin = {x[0]:.5f}  kd = {x[1]:.5f}  a = {x[2]:.5f}")
    for name, total, count, side in unit_table(*x):
        print(f"  {name:10s} {total * 1e15:8.1f} fF = {count:2d} x {side * 1e6:.3f} um square")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
