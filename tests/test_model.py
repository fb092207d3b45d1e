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
    marked = "* muntjac_int2, extracted by the project\n.subckt muntjac_int2 a\nX0 a b cap_cmim w=10u l=10u\n.ends\n"
    assert netlist_kind(flat + marked) == "INT1 and INT2 extracted, the other blocks schematic"
    assert netlist_kind(flat + marked, ["muntjac_int2"]) == "INT2 extracted, the other blocks schematic"
    assert netlist_kind(flat + marked, ["muntjac_ota"]) == "schematic"
    with pytest.raises(ValueError):
        netlist_kind(".subckt other a\n.ends\n")


def step_record(slow, tau):
    """The step bench's record of one run: the clock (0.1 ns + n 50 ns) slows to 200 ns periods from
    SLOW_FROM in the slow run; phases as the generator makes them (early copies falling 1 ns before
    their phase); INT1's output steps by 0.1 V from its transfer phase's rise and INT2's by 0.05 V
    from the next phase 2's, each a single pole of time constant tau."""
    t = np.linspace(0, 1.6e-6, 320001)
    period = np.where(slow & (t >= model.SLOW_FROM), 200e-9, 50e-9)
    start = np.where(slow & (t >= model.SLOW_FROM), model.SLOW_FROM, 0.0)
    ph = (t - start - 0.1e-9) % period
    half = period / 2
    clk = np.where(ph < half, VDD, 0.0)
    p1 = np.where((ph > 1e-9) & (ph < half - 0.5e-9), VDD, 0.0)
    p1e = np.where((ph > 1e-9) & (ph < half - 1.5e-9), VDD, 0.0)
    p2 = np.where((ph > half + 1e-9) & (ph < period - 0.5e-9), VDD, 0.0)
    p2e = np.where((ph > half + 1e-9) & (ph < period - 1.5e-9), VDD, 0.0)
    step_period = 200e-9 if slow else 50e-9
    t1 = model.SLOW_FROM + 0.1e-9 + step_period + 1e-9  # the first phase 1 after the step at 1010 ns
    t2 = t1 + step_period / 2
    v1 = 0.1 * (1 - np.exp(-np.clip(t - t1, 0, None) / tau))
    v2 = 0.05 * (1 - np.exp(-np.clip(t - t2, 0, None) / tau))
    return {"time": t, "v(clk)": clk, "v(xdut.p1)": p1, "v(xdut.p1e)": p1e, "v(xdut.p2)": p2, "v(xdut.p2e)": p2e,
            "v(voutp)": 0.6 + v1 / 2, "v(voutn)": 0.6 - v1 / 2, "v(xdut.o2p)": 0.6 + v2 / 2, "v(xdut.o2n)": 0.6 - v2 / 2}


VDD = 1.2


def test_the_step_residual_of_one_pole_is_its_exponential():
    """M2: a single pole of known tau: each residual is -exp(-T / tau), T from the transfer phase's rise
    to EDGE before the early phase of the phase read falls, a share of the transfer step."""
    tau = 5e-9
    residuals, history = model.bench_residuals(step_record(False, tau), step_record(True, 1e-12), VDD)
    transfer = 25e-9 - 1.5e-9 - 1e-9 - 0.2e-9          # p1 rise to EDGE before p1e falls
    read = 50e-9 - 1.5e-9 - 1e-9 - 0.2e-9              # the same to the end of the phase 2 after it
    print("residuals of a 5 ns pole:", residuals)
    assert history == 0.0
    for k in (1, 2):
        assert residuals[(k, model.TRANSFER[k])] == pytest.approx(-math.exp(-transfer / tau), rel=0.01)
        assert residuals[(k, "2" if k == 1 else "1")] == pytest.approx(-math.exp(-read / tau), rel=0.02)
    doubled, _ = model.bench_residuals(step_record(False, 2 * tau), step_record(True, 1e-12), VDD)
    assert doubled[(1, "1")] < 5 * residuals[(1, "1")]


def test_the_step_bench_fails_where_its_two_runs_part_before_the_clock_slows():
    slow = step_record(True, 1e-12)
    slow["v(voutp)"] = slow["v(voutp)"] + np.where(slow["time"] < 0.9e-6, 1e-5, 0.0)
    with pytest.raises(MeasurementError):
        model.bench_residuals(step_record(False, 5e-9), slow, VDD)


def test_the_forcing_of_int1s_transfer_is_its_residual_and_loses_the_summing_nodes_share():
    """M2, one integrator exactly: INT1's output forced phi times its step off its settled value at the
    end of the transfer, charges held, reads phi there; the charge still on the summing node then
    goes with its reset, so the read phase keeps phi (Cin + Cd + C21) / (C2 + Cin + Cd + C21)."""
    share = (KIN + KD + A) / (1 + KIN + KD + A)
    for phi in (0.01, -0.02):
        found = model.step_residuals(model.Model(case(), 1e9, 0.0, {(1, "1"): phi}))
        print(f"phi {phi}: {found}")
        assert found[(1, "1")] == pytest.approx(phi, rel=1e-6)
        assert found[(1, "2")] == pytest.approx(phi * share, rel=1e-6)
    doubled = model.step_residuals(model.Model(case(), 1e9, 0.0, {(1, "1"): 0.02}))
    assert doubled[(1, "1")] == pytest.approx(2 * 0.01, rel=1e-6) and doubled[(1, "2")] != pytest.approx(0.01 * share, rel=0.1)


def test_calibration_reproduces_the_measured_residuals_in_either_order():
    circuit = case()
    values = [-6e-5, 1e-6, 9e-5, 1.4e-4]
    for order in (values, values[::-1]):
        measured = dict(zip([(1, "1"), (1, "2"), (2, "2"), (2, "1")], order))
        forcing = model.calibrate(circuit, 660.0, 0.6e-12, measured)
        found = model.step_residuals(model.Model(circuit, 660.0, 0.6e-12, forcing))
        for key, value in measured.items():
            assert found[key] == pytest.approx(value, rel=1e-6, abs=1e-12), key
    with pytest.raises(MeasurementError):
        model.calibrate(circuit, 660.0, 0.6e-12, {(1, "1"): 1e-4})


def side_um(farads):
    """The side of a square cap_cmim unit of the given capacitance (1.5 fF/um2, 0.08 fF/um of w + l)."""
    f = farads * 1e15
    return (-0.16 + math.sqrt(0.16 ** 2 + 6 * f)) / 3


def mim_case(units, as_instances, c2_units=13, c2_mim=True):
    """The ideal case with C12 of both halves as `units` square MIM units (one instance of m = units, or
    that many instances of one unit) and, with c2_mim, C2 of both integrators as c2_units units of
    10 x 10 um; the other capacitors plain, so that only those carry mismatch."""
    c2 = c2_units * (1.5 * 100 + 0.08 * 20) * 1e-15
    side = side_um(A * c2 / units)

    def mim(text):
        for name in ("C2", "C12") if c2_mim else ("C12",):
            for line in [l for l in text.splitlines() if l.startswith((f"{name}p ", f"{name}n "))]:
                half, nets = line[len(name)], line.split()[1:3]
                if name == "C2":
                    new = f"X{name}{half} {nets[0]} {nets[1]} cap_cmim w=10u l=10u m={c2_units}"
                elif as_instances:
                    new = "\n".join(f"X{name}{half}_{i} {nets[0]} {nets[1]} cap_cmim w={side:.9f}u l={side:.9f}u"
                                    for i in range(units))
                else:
                    new = f"X{name}{half} {nets[0]} {nets[1]} cap_cmim w={side:.9f}u l={side:.9f}u m={units}"
                text = text.replace(line, new)
        return text
    return case(mim, c2=c2, c3=c2, cin=KIN * c2, cd=KD * c2, c21=A * c2, c12=A * c2), c2


def test_an_array_as_n_instances_or_as_one_of_m_n_reads_the_same_capacitance():
    """M5: the lead's repeated unit instances and the old m = N read alike."""
    one, c2 = mim_case(4, False)
    many, _ = mim_case(4, True)
    assert one.arrays()["c12"] == pytest.approx(A * c2, rel=1e-9)
    assert many.arrays()["c12"] == pytest.approx(one.arrays()["c12"], rel=1e-12)
    assert one.arrays()["c2b"] == pytest.approx(c2, rel=1e-9)
    assert sum(1 for cap in many.caps if cap[4] == 1) == 8 and sum(1 for cap in one.caps if cap[4] == 4) == 2


def test_the_per_unit_spread_of_an_n_unit_ratio_has_its_closed_form_sigma():
    """M5: C12 / C2 with C12 of N units and C2 of M units, each unit drawn on its own with the kit's
    1 % um / sqrt(w l): sigma = sqrt(s12^2 / N + s2^2 / M), whichever form the netlist gives; one draw
    an instance (the kit's own law for m = N) would be sqrt(N) times wider on C12."""
    for as_instances in (False, True):
        circuit, _ = mim_case(4, as_instances)
        c12 = circuit.net("c12lp", 2), circuit.net("b2p", 2)
        c2 = circuit.net("l2p", 2), circuit.net("o2p", 2)
        rng = np.random.default_rng(7)
        ratios_drawn = []
        for _ in range(4000):
            scale = model.mim_draw(circuit, rng)
            value = lambda pair: sum(c * scale.get(i, 1.0) for i, (_, a, b, c, units, _) in enumerate(circuit.caps)
                                     if units and {a, b} == set(pair))
            ratios_drawn.append(value(c12) / value(c2))
        area12 = side_um(A * circuit.arrays()["c2b"] / 4) ** 2
        expected = math.sqrt((model.MIM_SIGMA_UM ** 2 / area12) / 4 + (model.MIM_SIGMA_UM ** 2 / 100) / 13)
        spread = np.std(ratios_drawn) / np.mean(ratios_drawn)
        print(f"{'instances' if as_instances else 'm = 4'}: sigma {spread:.3e}, closed form {expected:.3e}")
        assert spread == pytest.approx(expected, rel=0.05)
        per_instance = math.sqrt(model.MIM_SIGMA_UM ** 2 / area12 + (model.MIM_SIGMA_UM ** 2 / 100) / 13)
        assert abs(spread - per_instance) > 0.3 * per_instance


def test_the_fo_spread_of_a_case_with_one_mim_array_has_its_closed_form():
    """M3: only C12 of MIM units (both halves, each 4 units) and the rest exact: fo moves with
    k = C21 C12 / C2^2 as the analytic H(z) says, so 3 sigma of fo is 3 S sigma(C12) with
    S = d ln fo / d ln k from the analytic biquad and sigma(C12) per unit over sqrt(4) for each half's
    array (the halves' mean: over sqrt(2) more)."""
    circuit, c2 = mim_case(4, True, c2_mim=False)
    assert sum(1 for cap in circuit.caps if cap[4] and set(cap[1:3]) & set(circuit.live)) == 8
    eps = 1e-4
    fo = lambda k: centre_and_q(model.GRID_MC, np.abs(ratios.ideal_h(model.GRID_MC, KIN, KD, k)))[0]
    sensitivity = (math.log(fo(K * (1 + eps))) - math.log(fo(K * (1 - eps)))) / (2 * eps)
    unit = model.MIM_SIGMA_UM / side_um(A * c2 / 4)
    expected = 300 * abs(sensitivity) * unit / math.sqrt(4) / math.sqrt(2)
    found = model.mismatch(circuit, 1e9, 0.0, None, 0.0, 0.0, samples=200)
    print(f"fo 3 sigma {found['fo_3sigma_pct']:.4f} %, closed form {expected:.4f} %")
    assert found["fo_3sigma_pct"] == pytest.approx(expected, rel=0.15)
