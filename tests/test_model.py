"""The error model against answers known in closed form: a biquad of ideal ratios read from a netlist
in the project's structure (tests/cases/biquad_ideal.spice under spice/), whose H(z) is the analytic
one, and which must differ when one ratio is doubled or one switch runs on the wrong phase; the
finite-gain error against its first-order form (design-review R1); an anti-slew capacitor misplaced
(R10); a lone integrator read in both phases (F3); the agreement figures; missing or garbled input."""

import math
from pathlib import Path

import numpy as np
import pytest

from muntjac import model, ratios
from muntjac.circuit import Circuit, elements, own_levels, subckts, value
from muntjac.measure import MeasurementError, centre_and_q
from muntjac.measure import printed as measure_printed
from muntjac.scnet import Network

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "biquad_ideal.spice").read_text()
F = np.linspace(0.5e6, 6e6, 56)
KIN, KD, K = ratios.ideal_coefficients()
A = math.sqrt(K)


def case(edit=lambda text: text, **values):
    """The case's circuit with the ideal ratios (C2 = C3 = ratios.C2), `values` overriding any."""
    c2 = ratios.C2
    caps = dict(c2=c2, c3=c2, cin=KIN * c2, cd=KD * c2, c21=A * c2, c12=A * c2, cm=ratios.CM)
    caps.update(values)
    return Circuit(elements(edit(CASE.format(**caps)), own_levels(ROOT)))


def fo_q(m):
    fo, q, _ = m.figures(model.GRID)
    return fo, q


def test_the_ideal_case_is_the_analytic_biquad():
    h = model.Model(case(), 1e9, 0.0).h(F)
    assert np.allclose(h, ratios.ideal_h(F, KIN, KD, K), rtol=1e-6, atol=1e-9)
    fo, q = fo_q(model.Model(case(), 1e9, 0.0))
    assert fo == pytest.approx(2e6, rel=1e-4) and q == pytest.approx(1.0, rel=1e-3)


def test_a_doubled_ratio_in_the_netlist_is_seen():
    ideal = ratios.ideal_h(F, KIN, KD, K)
    for name in ("cin", "cd", "c21", "c12"):
        h = model.Model(case(**{name: 2 * dict(cin=KIN, cd=KD, c21=A, c12=A)[name] * ratios.C2}), 1e9, 0.0).h(F)
        assert np.max(np.abs(h - ideal)) > 0.1, name


def test_a_switch_on_the_wrong_phase_is_seen():
    """C12's input switches closed on phase 1 (and its reset on phase 2), on both halves: INT2 then
    samples INT1 in the phase in which it integrates."""
    def swap(text):
        for side, other in (("p", "n"), ("n", "p")):
            text = text.replace(f"xc12o{side} o1{other} c12l{side} p2 p2b", f"xc12o{side} o1{other} c12l{side} p1 p1b")
            text = text.replace(f"xc12c{side} vcm c12l{side} p1 p1b", f"xc12c{side} vcm c12l{side} p2 p2b")
        return text
    assert swap(CASE) != CASE
    h = model.Model(case(swap), 1e9, 0.0).h(F)
    assert np.max(np.abs(h - ratios.ideal_h(F, KIN, KD, K))) > 0.1


def test_finite_gain_error_against_its_first_order_form():
    """R1 as built: each integrator is read in the phase where C2 is straight across its OTA, where
    a lone FGI integrator's gain falls by D/A, D = (1 + Cp/C3)(1 + C3/C2 + sum C1/C2) (see the
    lone-integrator test); fo of the ideal H(z) with kin, kd scaled by (1 - m1) and k by
    (1 - m1)(1 - m2) is the first-order form. The model agrees within 6 % of the shift at
    A = 75, 100 and 133, better as A grows."""
    cp = 0.62e-12
    circuit = case()
    d1 = (1 + cp / ratios.C2) * (2 + KIN + KD + A)
    d2 = (1 + cp / ratios.C2) * (2 + A)
    misses = []
    for gain in (75.0, 100.0, 133.0):
        fo, _ = fo_q(model.Model(circuit, gain, cp))
        m1, m2 = d1 / gain, d2 / gain
        first, _, _ = centre_and_q(model.GRID, np.abs(ratios.ideal_h(model.GRID, KIN * (1 - m1), KD * (1 - m1), K * (1 - m1) * (1 - m2))))
        shift, predicted = fo / 2e6 - 1, first / 2e6 - 1
        assert predicted < -0.03 / (gain / 100)  # a few per cent at 40 dB, downwards
        misses.append(abs(shift / predicted - 1))
    assert max(misses) < 0.06
    assert misses[0] > misses[1] > misses[2]


def lone_integrator(gain, cp=0.3e-12, c1=0.9e-12, c2=2e-12, c3=2e-12):
    """INT1's integrator alone: phase 1 integrates (l-b), phase 2 holds C2 across the OTA (l-x) while
    b is at ground and C1 samples vin; u is the OTA's input offset."""
    caps = [("C2", "l", "o", c2), ("C3", "x", "b", c3), ("C1", "cl", "b", c1)]
    phases = {"1": {"closed": [("l", "b")], "driven": {"cl": {}}},
              "2": {"closed": [("l", "x")], "driven": {"b": {}, "cl": {"vin": 1}}}}
    return Network(caps, [("x", "o", gain, cp, "u")], phases, ["vin", "u"])


def test_a_lone_integrator_read_in_both_phases():
    """F3: read at the end of phase 2 (C2 across the OTA) its gain falls by D/A, read at the end of
    phase 1 (C3 in series, the error cancelled) by (D - 1)/A, D = (1 + Cp/C3)(1 + C3/C2 + C1/C2); in
    both its pole stays at z = 1 to within 1/A^2 (no phase error of first order). The OTA's offset
    does not accumulate (a conventional integrator would gain C1/C2 of it each cycle), and only the
    phase-2 read carries it."""
    cp, c1, c2, c3 = 0.3e-12, 0.9e-12, 2e-12, 2e-12
    d = (1 + cp / c3) * (1 + c3 / c2 + c1 / c2)
    for gain in (100.0, 1000.0):
        net = lone_integrator(gain, cp, c1, c2, c3)
        (m1, b1), (m2, b2) = net.phase_map("1"), net.phase_map("2")
        o = net.index["o"]
        poles = np.linalg.eigvals(m2 @ m1)
        assert abs(poles[np.argmin(np.abs(poles - 1))] - 1) < 3 / gain ** 2
        # one sample of vin, taken in phase 2, reaches o in the phase 1 after it: read at the end of
        # that phase 1, and at the end of the phase 2 after it
        after1 = m1 @ b2[:, 0]
        after2 = m2 @ after1
        ideal = c1 / c2  # vin sampled on C1, then its far plate grounded: non-inverting
        assert after1[o] / ideal - 1 == pytest.approx(-(d - 1) / gain, rel=0.05)
        assert after2[o] / ideal - 1 == pytest.approx(-d / gain, rel=0.05)
        u = net.inputs.index("u")
        v, reads = np.zeros(len(net.nodes)), []
        for _ in range(3):
            v1 = m1 @ v + b1[:, u]
            v = m2 @ v1 + b2[:, u]
            reads.append((v1[o], v[o]))
        drift = reads[2][1] - reads[1][1]
        assert abs(drift) < 1 / gain < 0.1 * c1 / c2
        assert abs(reads[2][1] - reads[2][0]) == pytest.approx(1.0, abs=0.1)
        assert abs(reads[2][0] - reads[1][0]) < 1 / gain


def test_anti_slew_capacitor_placed_and_misplaced():
    """R10: Cm between the output and Cd's far plate (nodes driven in both phases) leaves the
    transfer; moved onto the summing node b1 it integrates too and fo moves by more than 2 %."""
    plain = model.Model(case(cm=1e-18), 1e9, 0.0).h(F)
    placed = model.Model(case(cm=0.6e-12), 1e9, 0.0).h(F)
    assert np.allclose(placed, plain, rtol=1e-6, atol=1e-9)

    def misplace(text):
        return text.replace("Cmp o1p cdlp", "Cmp o1p b1p").replace("Cmn o1n cdln", "Cmn o1n b1n")
    fo, _ = fo_q(model.Model(case(misplace, cm=0.3e-12), 1e9, 0.0))
    assert abs(fo / 2e6 - 1) > 0.02


def test_the_read_edge_is_free_of_ota1s_offset_and_the_other_edge_is_not():
    """F3 as built: INT2's integral action nulls OTA1's offset at the read edge; at the other edge
    (end of phase 1) the output carries about one volt per volt of it."""
    offsets = model.Model(case(), 100.0, 0.6e-12).offsets()
    read, other = offsets[1]
    assert abs(read) < 0.02 and abs(other) > 0.9


def test_sampling_delay_and_input_lag_turn_the_phase():
    m = model.Model(case(), 1e9, 0.0)
    base = m.h_pin([2e6])[0]
    m.sample_delay, m.input_tau = 1e-9, 0.0
    assert math.degrees(np.angle(m.h_pin([2e6])[0] / base)) == pytest.approx(0.72, rel=1e-3)
    m.sample_delay, m.input_tau = 0.0, 1e-9
    assert math.degrees(np.angle(m.h_pin([2e6])[0] / base)) == pytest.approx(-math.degrees(math.atan(2 * math.pi * 2e6 * 1e-9)), rel=1e-6)


def test_settling_residual_lowers_the_gain():
    full = model.Model(case(), 1e9, 0.0)
    short = model.Model(case(), 1e9, 0.0, residuals={(1, "1"): -0.01})
    assert abs(short.h([2e6])[0]) < abs(full.h([2e6])[0])


def test_agreement_picks_the_worse_edge_in_both_orders():
    t = np.array([0.7, 1.0, 0.7], complex)
    up = 10 ** (0.05 / 20)
    for m, expect in (([0.7 * up, 1.0, 0.7 * 10 ** (0.02 / 20)], 0.05), ([0.7 * 10 ** (0.02 / 20), 1.0, 0.7 * up], 0.05),
                      ([0.7 / up, 1.0, 0.7], 0.05)):
        got = model.agreement(np.array(m, complex), t)
        assert got["edge_agree_db"] == pytest.approx(expect, rel=1e-6)
        assert got["gain_agree_db"] == pytest.approx(0.0, abs=1e-12)
    turned = model.agreement(np.array([0.7, np.exp(-0.01j), 0.7]), t)
    assert turned["phase_agree_deg"] == pytest.approx(math.degrees(0.01), rel=1e-6)
    doubled = model.agreement(np.array([0.7, 2.0, 0.7], complex), t)
    assert doubled["gain_agree_db"] == pytest.approx(6.0206, rel=1e-4)


def test_agreement_refuses_missing_or_dead_input():
    t = np.array([0.7, 1.0, 0.7], complex)
    with pytest.raises(MeasurementError):
        model.agreement(np.array([0.7, 1.0]), t)
    with pytest.raises(MeasurementError):
        model.agreement(t, np.array([0.7, 0.0, 0.7]))


def test_printed_figures_must_be_there_and_numbers():
    assert measure_printed("x\nron = 143.2\n", "ron") == 143.2
    for log in ("no figure here\n", "ron = nan\n", "ron = garbled\n"):
        with pytest.raises(MeasurementError):
            measure_printed(log, "ron")


def test_the_command_fails_on_a_missing_or_garbled_netlist(tmp_path, monkeypatch, capsys):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_VDD": "1.2",
           "SIGNOFF_VCM": "0.6", "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}
    for key, val in env.items():
        monkeypatch.setenv(key, val)
    monkeypatch.chdir(ROOT)
    assert model.main() == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt muntjac_sc1 a b\nC1 a b 1p\n")  # no .ends
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert model.main() == 1
    assert capsys.readouterr().out.count("Error:") == 2


def test_the_reader_refuses_what_it_cannot_read():
    assert value("10u") == pytest.approx(1e-5) and value("25f") == pytest.approx(2.5e-14)
    assert value("2meg") == pytest.approx(2e6) and value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        value("ten")
    with pytest.raises(ValueError):
        subckts(".subckt a x y\n.subckt b z\n.ends\n.ends\n")
    with pytest.raises(ValueError):  # INT1 left without its OTA: the biquad has one
        Circuit(elements(CASE.format(c2=1e-12, c3=1e-12, cin=1e-12, cd=1e-12, c21=1e-12, c12=1e-12, cm=1e-13),
                         [t.replace("muntjac_ota", "other_ota") if "muntjac_int1 " in t else t for t in own_levels(ROOT)]))


def test_mismatch_is_seeded_and_needs_mim_units():
    with pytest.raises(MeasurementError):
        model.mismatch(case(), 1e9, 0.0, None, 0.0, 0.0, samples=3)

    def mim(text):
        return (text.replace("C2p l1p o1p", "XC2p l1p o1p cap_cmim w=10u l=10u m=13 $")
                .replace("C2n l1n o1n", "XC2n l1n o1n cap_cmim w=10u l=10u m=13 $"))
    circuit = case(mim)
    one = model.mismatch(circuit, 1e9, 0.0, None, 0.0, 0.0, samples=20)
    two = model.mismatch(circuit, 1e9, 0.0, None, 0.0, 0.0, samples=20)
    assert one == two and one["fo_3sigma_pct"] > 0


def test_a_model_without_its_finite_gain_passes_midband_gain_and_fails_the_phase(tmp_path):
    """Design-review R2: tests/faults/model_no_finite_gain.patch, applied to a copy of the model,
    drops the OTAs' finite gain. Against the model as it is (A = 660, the OTA's gain at typical),
    standing in for the transistors, the copy still agrees on midband gain within the 0.3 dB of
    model_agreement but not on the 2 MHz phase (0.5 deg) or the edge tones (0.1 dB); the unpatched
    copy agrees on all three."""
    import shutil
    import subprocess
    import sys

    reference = model.Model(case(), 660.0, 0.6e-12).h_pin(model.TONES)
    script = ("import json, sys; sys.path.insert(0, '.'); import numpy as np\n"
              "from muntjac import model, ratios\n"
              "from muntjac.circuit import Circuit, elements, own_levels\n"
              f"text = open({str(ROOT / 'tests' / 'cases' / 'biquad_ideal.spice')!r}).read()\n"
              "c2 = ratios.C2; kin, kd, k = ratios.ideal_coefficients(); a = k ** 0.5\n"
              "text = text.format(c2=c2, c3=c2, cin=kin * c2, cd=kd * c2, c21=a * c2, c12=a * c2, cm=ratios.CM)\n"
              f"circuit = Circuit(elements(text, own_levels({str(ROOT)!r})))\n"
              "h = model.Model(circuit, 660.0, 0.6e-12).h_pin(model.TONES)\n"
              "print(json.dumps([[x.real, x.imag] for x in h]))\n")
    found = {}
    for name, patch in (("plain", None), ("patched", ROOT / "tests" / "faults" / "model_no_finite_gain.patch")):
        copy = tmp_path / name
        shutil.copytree(ROOT / "muntjac", copy / "muntjac", ignore=shutil.ignore_patterns("__pycache__"))
        if patch:
            subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
        done = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True)
        h = np.array([complex(re, im) for re, im in __import__("json").loads(done.stdout)])
        found[name] = model.agreement(h, reference)
    assert max(found["plain"].values()) < 1e-9
    bug = found["patched"]
    assert bug["gain_agree_db"] < 0.3
    assert bug["phase_agree_deg"] > 0.5 or bug["edge_agree_db"] > 0.1


def test_the_kind_of_netlist_is_told_from_int1():
    from muntjac.circuit import netlist_kind
    hand_written = (ROOT / "spice" / "muntjac_int1.spice").read_text()
    assert netlist_kind(hand_written) == "schematic"
    flat = ".subckt muntjac_int1 vdd vss\nX0 a b cap_cmim w=10u l=10u\n.ends\n"
    assert netlist_kind(flat) == "INT1 extracted, the other blocks schematic"
    with pytest.raises(ValueError):
        netlist_kind(".subckt other a\n.ends\n")
