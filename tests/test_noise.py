"""The noise estimate against sources whose answers are known."""

import math
from pathlib import Path

import numpy as np
from scipy.linalg import expm
import pytest

from muntjac import noise, ratios
from muntjac.circuit import Circuit, elements, missing_cells, own_levels
from muntjac.measure import MeasurementError
from muntjac.scnet import Network

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "biquad_ideal.spice").read_text()
KT = noise.K_BOLTZMANN * 300.0
F = noise.GRID_BAND
FLAT = np.ones_like(F)


def synthetic_ota(gm=8e-3, a0=500.0, cload=noise.CLOAD, density=9e-18):
    """An OTA bench record of one pole: A(f) = A0 / (1 + j f / f_p), Gm = A0 2 pi f_p cload; white noise."""
    f = np.logspace(3, 11, 161)
    pole = gm / a0 / (2 * math.pi * cload)
    return noise.Ota(f, a0 / (1 + 1j * f / pole), np.full_like(f, density), cload)


def case_circuit(scale=1.0):
    """The case's circuit with the ideal ratios, every capacitor (the biquad level's wire loads too)
    times scale."""
    c2 = ratios.C2
    kin, kd, k = ratios.ideal_coefficients()
    a = math.sqrt(k)
    text = CASE.format(c2=c2, c3=c2, cin=kin * c2, cd=kd * c2, c21=a * c2, c12=a * c2, cm=ratios.CM)
    circuit = Circuit(elements(text, own_levels(ROOT)))
    circuit.caps = [(kind, a, b, c * scale, units, area) for kind, a, b, c, units, area in circuit.caps]
    return circuit


def test_a_resistor_on_a_capacitor_gives_kt_over_c_whatever_its_value():
    print("kT/C of one RC node, three resistors and two capacitors")
    for ohms in (30.0, 1e3, 1e5):
        net = noise.AcNetwork(["a"], [("a", "0", 1e-12)], [], [("a", "0", ohms, "r")], [])
        assert net.resistor_noise(KT)["r"][0, 0] == pytest.approx(KT / 1e-12, rel=2e-3)
    doubled = noise.AcNetwork(["a"], [("a", "0", 2e-12)], [], [("a", "0", 1e3, "r")], [])
    assert doubled.resistor_noise(KT)["r"][0, 0] == pytest.approx(KT / 2e-12, rel=2e-3)


def test_a_node_with_two_capacitors_and_two_switches_gives_kt_c1_plus_c2():
    # Node b carries C1 to plate a and C2 to plate c; a switch holds b at ground while a and c sit
    # behind switches of their own. The charge frozen on b when its switch opens, C1 (Vb - Va) +
    # C2 (Vb - Vc), has variance kT (C1 + C2) from the three switches together.
    print("kT (C1 + C2) on a node between two capacitors")
    c1, c2 = 1e-12, 0.5e-12
    net = noise.AcNetwork(["a", "b", "c"], [("a", "b", c1), ("c", "b", c2), ("a", "0", 1e-15), ("c", "0", 1e-15)], [],
                          [("b", "0", 100.0, "rb"), ("a", "0", 300.0, "ra"), ("c", "0", 50.0, "rc")], [])
    sigma = sum(net.resistor_noise(KT).values())
    charge = np.array([-c1, c1 + c2, -c2])
    assert charge @ sigma @ charge == pytest.approx(KT * (c1 + c2), rel=3e-3)


def lone_integrator(c1, c2, c3, cp, gain=1e6):
    """INT1's integrator alone: phase 1 integrates (l-b), phase 2 holds C2 across the OTA (l-x) while b
    is at ground and C1 samples vin."""
    caps = [("C2", "l", "o", c2), ("C3", "x", "b", c3), ("C1", "cl", "b", c1)]
    phases = {"1": {"closed": [("l", "b")], "driven": {"cl": {}}},
              "2": {"closed": [("l", "x")], "driven": {"b": {}, "cl": {"vin": 1}}}}
    return Network(caps, [("x", "o", gain, cp)], phases, ["vin"])


def test_the_integrating_capacitors_switch_freezes_kt_c_series_and_the_integrator_carries_it():
    # C2's switch to the OTA input opens at the end of phase 2 faster than the OTA can follow: the
    # output is held, and the switch sees C2 in series with C3 + Cp, so it freezes a charge of
    # variance kT C2 (C3 + Cp) / (C2 + C3 + Cp) on C2's plate (and its negative on the OTA input).
    # C3's plate on b, held at ground until the same edge, keeps -C3 V(x). Through the charge
    # equations each such charge moves the integrator's output by q (C1 / C3 + Cp / (C3 + Cp)) / C2
    # for good.
    print("C2's switch: kT C_series, then (C1 / C3 + Cp / (C3 + Cp)) / C2 a cycle into an integrator")
    c1, c2, c3, cp = 0.9e-12, 2e-12, 2e-12, 0.6e-12
    series = c2 * (c3 + cp) / (c2 + c3 + cp)
    ac = noise.AcNetwork(["l", "x", "o"], [("l", "o", c2), ("x", "0", c3 + cp), ("o", "0", 1e-6)], [("o", "0", 1.0)],
                         [("l", "x", 80.0, "switch")], [])
    sigma = ac.resistor_noise(KT)["switch"]
    assert c2 ** 2 * sigma[0, 0] == pytest.approx(KT * series, rel=3e-3)
    net = lone_integrator(c1, c2, c3, cp)
    read = np.zeros(len(net.nodes))
    read[net.index["o"]] = 1.0
    _, g2, _ = noise.read_transfers(net, read)
    full = np.zeros((len(net.nodes), len(net.nodes)))
    order = [net.index[n] for n in ("l", "x", "o")]
    full[np.ix_(order, order)] = sigma
    density = noise.output_density(g2, full)
    step = (c1 / c3 + cp / (c3 + cp)) / c2
    z = np.exp(2j * np.pi * F / noise.FS)
    expected = 2 / noise.FS * KT * series * step ** 2 / np.abs(1 - 1 / z) ** 2
    assert np.allclose(density / expected, 1.0, rtol=0.01)


def test_one_differential_source_of_density_s_gives_s_times_its_noise_bandwidth():
    # An OTA's input noise of density S (differential) in unity feedback, Gm into cload a side: the
    # differential output's variance is S times the noise bandwidth (pi/2) Gm / (2 pi cload), not twice.
    print("the OTA's noise: S times (pi/2) f_cl")
    ota = synthetic_ota()
    net = noise.AcNetwork(["op", "on"], [("op", "0", noise.CLOAD), ("on", "0", noise.CLOAD)], [], [],
                          [("on", "op", "op", "on")], ota)
    sigma = net.ota_noise(0, weight=False)
    diff = np.array([1.0, -1.0])
    f_cl = 8e-3 / (2 * math.pi * noise.CLOAD)
    assert diff @ sigma @ diff == pytest.approx(9e-18 * math.pi / 2 * f_cl, rel=0.01)
    weighted = diff @ net.ota_noise(0) @ diff
    assert weighted == pytest.approx(diff @ sigma @ diff, rel=0.01)  # the weight's mean is 1 far above fs


def test_the_ota_noise_refuses_a_spectrum_that_ends_inside_the_loop():
    f = np.logspace(3, 7, 81)
    ota = noise.Ota(f, 500 / (1 + 1j * f / 1e4), np.full_like(f, 1e-17))
    net = noise.AcNetwork(["op", "on"], [("op", "0", noise.CLOAD), ("on", "0", noise.CLOAD)], [], [],
                          [("on", "op", "op", "on")], ota)
    with pytest.raises(MeasurementError):
        net.ota_noise(0)


def test_the_offset_cancellation_takes_out_slow_noise_and_keeps_the_mean():
    f = np.linspace(0, 2 * noise.FS, 400001)
    w = noise.cancellation_weight(f)
    assert np.trapezoid(w, f) / f[-1] == pytest.approx(1.0, rel=1e-6)
    assert noise.cancellation_weight(10e3) == pytest.approx(2 * (math.pi * 10e3 / (2 * noise.FS)) ** 2, rel=1e-6)
    assert noise.cancellation_weight(noise.FS) == pytest.approx(2.0, rel=1e-9)


def test_one_branch_gives_its_kt_over_c_in_band():
    # A white sequence of variance kT/C read straight out: one-sided density 2 sigma^2 / fs, over
    # 2 MHz of the 10 MHz Nyquist band; doubling C lowers it by sqrt(2).
    one = noise.output_density(FLAT[:, None], np.array([[KT / 1e-12]]))
    total, _ = noise.band_noise({"c": one}, FLAT)
    assert total == pytest.approx(math.sqrt(0.2 * KT / 1e-12), rel=1e-9)
    doubled, _ = noise.band_noise({"c": noise.output_density(FLAT[:, None], np.array([[KT / 2e-12]]))}, FLAT)
    assert total / doubled == pytest.approx(math.sqrt(2), rel=1e-9)


def test_input_referral_divides_by_the_signal_gain_and_sources_add_in_power():
    one = noise.output_density(FLAT[:, None], np.array([[1e-9]]))
    single, _ = noise.band_noise({"a": one}, FLAT)
    half, _ = noise.band_noise({"a": one}, 2 * FLAT)
    assert single / half == pytest.approx(2.0, rel=1e-9)
    for first, second in ((1, 3), (3, 1)):
        both, shares = noise.band_noise({"a": first ** 2 * one, "b": second ** 2 * one}, FLAT)
        assert both == pytest.approx(math.sqrt(10) * single, rel=1e-9)
        assert shares["a"] / shares["b"] == pytest.approx(first / second, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.band_noise({"a": one}, 0 * FLAT)


def test_the_read_transfer_carries_the_signal_of_the_analytic_biquad():
    circuit = case_circuit()
    net = circuit.network(1e9, 0.0)
    read = np.zeros(len(net.nodes))
    read[net.index["voutp"]], read[net.index["voutn"]] = 1.0, -1.0
    _, _, h = noise.read_transfers(net, read)
    assert np.allclose(h, ratios.ideal_h(F, *ratios.ideal_coefficients()), rtol=1e-6, atol=1e-9)


def test_each_switch_is_named_by_its_nets_and_integrator():
    circuit = case_circuit()
    names = set(noise.labels(circuit))
    assert {"int1_l1_x", "int1_b1_l1", "int1_b1_vsum", "int1_cinl_vin", "int1_cinl_vcm", "int1_cdl_vout",
            "int1_cdl_vcm", "int1_c21l_o2", "int1_c21l_vcm", "int2_c12l_vout", "int2_c12l_vcm", "int2_l2_x",
            "int2_b2_l2", "int2_b2_vsum"} == names


def test_scaling_every_impedance_lowers_the_switches_by_sqrt2_and_keeps_the_otas():
    # Every capacitor, conductance and the OTAs' Gm doubled: the network's time constants stay, each
    # switch's frozen charge grows by sqrt(2) against a signal charge grown by 2, and the OTAs' input
    # noise reaches the same node voltages.
    print("the whole estimate at one and two times every impedance's admittance")
    found = []
    for scale in (1.0, 2.0):
        circuit = case_circuit(scale)
        ota = synthetic_ota(gm=8e-3 * scale, cload=noise.CLOAD * scale)
        resistances = [150.0 / scale] * len(circuit.switches)
        found.append(noise.estimate(circuit, ota, 0.6e-12 * scale, 0.5e-12 * scale, resistances, 27.0, 1e3 / scale))
    (one, shares_one), (two, shares_two) = found
    for name, share in shares_one.items():
        ratio = math.sqrt(2) if name.startswith(("int", "input")) else 1.0
        assert share / shares_two[name] == pytest.approx(ratio, rel=0.01), name
    assert shares_one["int1_l1_x"] > 0 and shares_one["ota1"] > 0 and two < one


def test_a_netlist_without_a_cell_the_biquad_holds_is_refused():
    sc = CASE.format(c2=1e-12, c3=1e-12, cin=1e-12, cd=1e-12, c21=1e-12, c12=1e-12, cm=1e-13)
    assert "muntjac_cmfb" in missing_cells(sc, own_levels(ROOT))
    stubs = ".subckt muntjac_cmfb a\n.ends\n.subckt muntjac_bias a\n.ends\n.subckt muntjac_phasegen a\n.ends\n"
    assert missing_cells(sc + stubs, own_levels(ROOT)) == []


def test_a_garbled_or_missing_bench_record_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency inoise_spectrum\n 1e3 1e-8\n 1e4 2e-9\n 1e5 1e-9\n")
    assert noise.read_columns(good, 2).shape == (3, 2)
    with pytest.raises(MeasurementError):
        noise.read_columns(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency inoise_spectrum\n 1e3 1e-8\n 1e4 nonsense\n 1e5 1e-9\n")
    with pytest.raises(MeasurementError):
        noise.read_columns(garbled, 2)
    with pytest.raises(MeasurementError):
        noise.read_columns(tmp_path / "missing.txt", 2)
    f = np.logspace(3, 10, 71)
    with pytest.raises(MeasurementError):  # a gain without a pole inside the grid
        noise.Ota(f, np.full(f.size, 500.0 + 0j), np.full(f.size, 1e-17))
    bad = np.full(f.size, 1e-17)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        noise.Ota(f, 500 / (1 + 1j * f / 1e6), bad)


def test_the_weight_on_a_coarse_grid_is_its_mean_over_each_interval():
    # A smooth spectrum out to 300 MHz integrated with the cancellation weight on ngspice's 20 points a
    # decade: the weight's period (2 fs = 40 MHz) is finer than the grid there, so each point takes
    # the weight's mean over its interval, and the integral matches a fine grid's.
    print("the cancellation weight on a coarse log grid")
    spectrum = lambda f: 1.0 / (1 + (f / 300e6) ** 2)
    coarse = np.logspace(3, 10, 141)
    fine = np.linspace(0, 1e10, 4_000_001)
    exact = np.trapezoid(spectrum(fine) * noise.cancellation_weight(fine), fine)
    assert np.trapezoid(spectrum(coarse) * noise.grid_weight(coarse), coarse) == pytest.approx(exact, rel=0.01)
    pointwise = np.trapezoid(spectrum(coarse) * noise.cancellation_weight(coarse), coarse)
    assert abs(pointwise / exact - 1) > 0.05


# A pair of FGI integrators (halves p and n of one OTA) for the exact check below: C2 l-o, C3 x-b,
# Cin b-c, the other branches as Cother b-ground, the OTA's input and load capacitance.
PAIR = {"c2": 1.97e-12, "c3": 1.97e-12, "cin": 0.86e-12, "cother": 2.1e-12, "cp": 0.75e-12, "cload": 2e-12,
        "wiring": 20e-15, "gm": 6.6e-3, "gain": 655.0, "density": 9e-18}
PAIR_OHMS = {"lx": 75.0, "bv": 75.0, "lb": 75.0, "cin": 300.0, "cinvcm": 300.0}


def pair_elements(corner=None):
    """(nodes, caps, {phase: [(a, b, ohms, name)]}, otas); 'vin' marks the input's switch, and a corner
    (Hz) adds node u, the OTA's input noise through one pole there."""
    p = PAIR
    nodes, caps = [], []
    switches = {"1": [], "2": []}
    for h in "pn":
        nodes += [f"l{h}", f"x{h}", f"b{h}", f"c{h}", f"o{h}"]
        caps += [(f"l{h}", f"o{h}", p["c2"]), (f"x{h}", f"b{h}", p["c3"]), (f"b{h}", f"c{h}", p["cin"]),
                 (f"b{h}", "0", p["cother"]), (f"x{h}", "0", p["cp"]), (f"o{h}", "0", p["cload"])]
        caps += [(f"{n}{h}", "0", p["wiring"]) for n in "lbc"]
        switches["2"] += [(f"l{h}", f"x{h}", PAIR_OHMS["lx"], "lx"), (f"b{h}", "0", PAIR_OHMS["bv"], "bv"),
                          (f"c{h}", "vin", PAIR_OHMS["cin"], "cin")]
        switches["1"] += [(f"l{h}", f"b{h}", PAIR_OHMS["lb"], "lb"), (f"c{h}", "0", PAIR_OHMS["cinvcm"], "cinvcm")]
    return nodes + (["u"] if corner else []), caps, switches, [("xn", "xp", "op", "on")]


def exact_share(name, corner=None):
    """Input-referred rms (1 to 3 MHz) of one source of the pair, from the exact covariance of its
    node voltages over a whole cycle (each phase T/2 with its switches as resistors and the OTA as Gm):
    V[n+1] = Phi V[n] + w[n], read y = V(op) - V(on) at the end of phase 2, the input held through phase 2."""
    nodes, caps, switches, otas = pair_elements(corner)
    n, at, p = len(nodes), {v: i for i, v in enumerate(nodes)}, PAIR
    c = np.zeros((n, n))
    for a, b, farads in caps:
        noise.AcNetwork._stamp(c, at.get(a), at.get(b), farads)
    if corner:
        c[at["u"], at["u"]] = 1e-12

    def phase(which):
        g, drive, columns = np.zeros((n, n)), np.zeros(n), []
        for a, b, ohms, source in switches[which]:
            if b == "vin":
                g[at[a], at[a]] += 1 / ohms
                drive[at[a]] += (0.5 if a.endswith("p") else -0.5) / ohms
                b = "0"
            else:
                noise.AcNetwork._stamp(g, at[a], at.get(b), 1 / ohms)
            if source == name:
                column = np.zeros(n)
                column[at[a]] = 1
                if b != "0":
                    column[at[b]] = -1
                columns.append(column * math.sqrt(4 * KT / ohms))
        for inp, inn, outp, outn in otas:
            for out, sign in ((outp, 1), (outn, -1)):
                g[at[out], at[inp]] -= sign * p["gm"] / 2
                g[at[out], at[inn]] += sign * p["gm"] / 2
                g[at[out], at[out]] += p["gm"] / p["gain"]
                if corner:
                    g[at[out], at["u"]] -= sign * p["gm"] / 2
            g[np.ix_([at[outp], at[outn]], [at[outp], at[outn]])] += p["gm"] / 2
            column = np.zeros(n)
            if name == "ota" and corner:
                g[at["u"], at["u"]] += 2 * math.pi * corner * 1e-12
                column[at["u"]] = 2 * math.pi * corner * 1e-12 * math.sqrt(p["density"])
            elif name == "ota":
                column[at[outp]], column[at[outn]] = p["gm"] / 2 * math.sqrt(p["density"]), -p["gm"] / 2 * math.sqrt(p["density"])
            columns.append(column)
        # Integrate the white sources (two-sided intensity half the one-sided density) by doubling a
        # short Van Loan step: a single step of T/2 overflows on the picosecond switch nodes.
        a = -np.linalg.solve(c, g)
        q = sum(np.outer(np.linalg.solve(c, k), np.linalg.solve(c, k)) / 2 for k in columns)
        steps = 24
        block = np.zeros((2 * n, 2 * n))
        block[:n, :n], block[:n, n:], block[n:, n:] = -a, q, a.T
        e = expm(block * 0.5 / noise.FS / 2 ** steps)
        phi = e[n:, n:].T
        w = phi @ e[:n, n:]
        for _ in range(steps):
            w, phi = w + phi @ w @ phi.T, phi @ phi
        held = np.zeros((n + 1, n + 1))
        held[:n, :n], held[:n, n] = a, np.linalg.solve(c, drive)
        return phi, w, expm(held * 0.5 / noise.FS)[:n, n]

    (phi1, w1, _), (phi2, w2, gamma) = phase("1"), phase("2")
    cycle, w = phi2 @ phi1, phi2 @ w1 @ phi2.T + w2
    read = np.zeros(n)
    read[at["op"]], read[at["on"]] = 1.0, -1.0
    z = np.exp(2j * np.pi * F / noise.FS)
    h = np.array([np.linalg.solve((np.eye(n) - cycle / k).T, read) for k in z])
    density = 2 / noise.FS * np.einsum("fi,ij,fj->f", h.conj(), w, h).real
    return math.sqrt(np.trapezoid(density / np.abs(h @ gamma) ** 2, F))


def estimated_share(name, corner=None):
    """The same source's share through the estimate's own steps (phase networks, charge equations)."""
    nodes, caps, switches, otas = pair_elements()
    p = PAIR
    f = np.logspace(3, 11, 161)
    spectrum = p["density"] / (1 + (f / corner) ** 2) if corner else np.full_like(f, p["density"])
    pole = p["gm"] / p["gain"] / (2 * math.pi * p["cload"])
    ota = noise.Ota(f, p["gain"] / (1 + 1j * f / pole), spectrum, p["cload"])
    # Drive the input's switches with +vin/2 and -vin/2 by giving each half its own input node.
    driven = {"vinp": {"vin": 0.5}, "vinn": {"vin": -0.5}, "op": {"xn": p["gain"] / 2, "xp": -p["gain"] / 2},
              "on": {"xn": -p["gain"] / 2, "xp": p["gain"] / 2}}
    phases = {k: {"closed": [(a, b + a[-1] if b == "vin" else b) for a, b, _, _ in v], "driven": dict(driven)}
              for k, v in switches.items()}
    net = Network([(f"c{i}", a, b, farads) for i, (a, b, farads) in enumerate(caps)], [], phases, ["vin"])
    read = np.zeros(len(net.nodes))
    read[net.index["op"]], read[net.index["on"]] = 1.0, -1.0
    g1, g2, signal = noise.read_transfers(net, read)
    order = [net.index[v] for v in nodes]
    density = 0
    for which, g in (("1", g1), ("2", g2)):
        resistors = [(a, "0" if b == "vin" else b, ohms, source) for a, b, ohms, source in switches[which]]
        network = noise.AcNetwork(nodes, caps, [], resistors, otas, ota)
        sigma = network.ota_noise(0) if name == "ota" else network.resistor_noise(KT).get(name, np.zeros((len(nodes),) * 2))
        full = np.zeros((len(net.nodes),) * 2)
        full[np.ix_(order, order)] = sigma
        density = density + noise.output_density(g, full)
    return math.sqrt(np.trapezoid(density / np.abs(signal) ** 2, F))


@pytest.mark.parametrize("name", ["lx", "bv", "lb", "cin"])
def test_each_switch_matches_the_exact_cyclostationary_noise_of_a_pair_of_integrators(name):
    # The estimate freezes each phase's stationary covariance at its end and carries it through the
    # charge equations; the exact covariance, through both phases' real durations, must give the same.
    print(f"switch {name}: the estimate against the exact covariance over a cycle")
    exact, estimated = exact_share(name), estimated_share(name)
    print(f"  exact {exact * 1e6:.2f} uVrms, estimate {estimated * 1e6:.2f} uVrms")
    assert estimated == pytest.approx(exact, rel=0.01)


def test_c2s_switch_moves_the_output_by_its_charge_times_c1_over_c3_not_as_an_input_charge():
    # Mlx freezes q of variance kT C2 (C3 + Cp) / (C2 + C3 + Cp) (the output held); -q stays on x,
    # which floats through phase 1 and holds b at q / C3 against all of b's capacitance C1, so the
    # output moves by q (C1 / C3 + Cp / (C3 + Cp)) / C2, 1.8 times an input charge's q / C2 here.
    # Referred to Cin's charge, a white sequence over 2 of the 10 MHz: sqrt(0.2 * 2 kT Cs) step / Cin.
    print("C2's switch against its closed form with the output held")
    p = PAIR
    c1 = p["cin"] + p["cother"] + 2 * p["wiring"]
    series = p["c2"] * (p["c3"] + p["cp"]) / (p["c2"] + p["c3"] + p["cp"])
    step = c1 / p["c3"] + p["cp"] / (p["c3"] + p["cp"])
    closed = math.sqrt(0.2 * 2 * KT * series) * step / p["cin"]
    exact = exact_share("lx")
    print(f"  closed form {closed * 1e6:.1f} uVrms (as an input charge {closed / step * 1e6:.1f}), exact {exact * 1e6:.1f}")
    assert exact == pytest.approx(closed, rel=0.05)


@pytest.mark.parametrize("corner", [
    None,
    pytest.param(1e6, marks=pytest.mark.xfail(strict=True, reason=(
        "the cancellation weight 2 sin^2(pi f / 2 fs) takes out more of the OTA's slow noise than the "
        "circuit does: 5.9 against 10.2 uVrms for a 1 MHz corner; the design's OTA shares lie between "
        "the weighted and the unweighted estimate"))),
])
def test_the_otas_noise_matches_the_exact_cyclostationary_noise(corner):
    print(f"OTA input noise, corner {corner}: the estimate against the exact covariance over a cycle")
    exact, estimated = exact_share("ota", corner), estimated_share("ota", corner)
    print(f"  exact {exact * 1e6:.2f} uVrms, estimate {estimated * 1e6:.2f} uVrms")
    assert estimated == pytest.approx(exact, rel=0.01)
