"""The noise estimate's arithmetic, with sources whose answers are known."""

import math

import numpy as np
import pytest

from muntjac import noise
from muntjac.measure import MeasurementError
from muntjac.scnet import Network

KT = noise.K_BOLTZMANN * 300.0
F = np.linspace(1e6, 3e6, 201)
FLAT = np.ones_like(F)


def test_one_branch_gives_its_kt_over_c_in_band():
    total, shares = noise.band_noise({"c": KT / 1e-12}, {"c": FLAT}, FLAT, F)
    # two independent halves, one-sided PSD 2 sigma^2 / fs, over 2 MHz of the 10 MHz Nyquist band
    assert total == pytest.approx(math.sqrt(0.4 * KT / 1e-12), rel=1e-9)
    doubled, _ = noise.band_noise({"c": KT / 2e-12}, {"c": FLAT}, FLAT, F)
    assert total / doubled == pytest.approx(math.sqrt(2), rel=1e-9)


def test_input_referral_divides_by_the_signal_gain_and_sources_add_in_power():
    one, _ = noise.band_noise({"c": KT / 1e-12}, {"c": FLAT}, FLAT, F)
    half, _ = noise.band_noise({"c": KT / 1e-12}, {"c": FLAT}, 2 * FLAT, F)
    assert one / half == pytest.approx(2.0, rel=1e-9)
    both, shares = noise.band_noise({"a": KT / 1e-12, "b": KT / 1e-12}, {"a": FLAT, "b": 3 * FLAT}, FLAT, F)
    assert both == pytest.approx(math.sqrt(10) * one, rel=1e-9)
    assert shares["b"] == pytest.approx(3 * shares["a"], rel=1e-9)
    swapped, shares = noise.band_noise({"a": KT / 1e-12, "b": KT / 1e-12}, {"a": 3 * FLAT, "b": FLAT}, FLAT, F)
    assert swapped == pytest.approx(both, rel=1e-9) and shares["a"] == pytest.approx(3 * shares["b"], rel=1e-9)


def test_one_differential_source_of_density_s_gives_s_times_its_noise_bandwidth():
    # An OTA's input noise of density S (differential) through a unit transfer with one pole at
    # f_cl: its variance is S times the noise bandwidth (pi/2) f_cl, not twice that.
    f = np.logspace(3, 11, 4001)
    s, f_cl = 9e-18, 50e6
    loop = noise.closed_loop(1e6 / (1 + 1j * f / 50.0), 1.0)  # one pole at 50 Hz, A = 1e6: f_cl = 50 MHz
    variance = noise.loop_variance(f, np.full_like(f, s), loop)
    assert variance == pytest.approx(s * math.pi / 2 * f_cl, rel=2e-3)
    # It is one source for both halves (+v/2 and -v/2): through a unit transfer to the differential
    # output it gives its own variance there; a source of one half of the same variance is counted
    # in both halves.
    as_one, _ = noise.band_noise({"ota": variance}, {"ota": FLAT}, FLAT, F, differential={"ota"})
    assert as_one ** 2 == pytest.approx(2 * variance / noise.FS * 2e6, rel=1e-9)
    as_halves, _ = noise.band_noise({"ota": variance}, {"ota": FLAT}, FLAT, F)
    assert as_halves ** 2 == pytest.approx(2 * as_one ** 2, rel=1e-9)


def test_the_loop_variance_follows_the_loop_and_refuses_a_short_or_garbled_spectrum():
    f = np.logspace(3, 11, 4001)
    narrow = noise.loop_variance(f, np.full_like(f, 1e-17), noise.closed_loop(1e6 / (1 + 1j * f / 25.0), 1.0))
    wide = noise.loop_variance(f, np.full_like(f, 1e-17), noise.closed_loop(1e6 / (1 + 1j * f / 50.0), 1.0))
    assert wide / narrow == pytest.approx(2.0, rel=2e-3)
    short = np.logspace(3, 8, 501)
    with pytest.raises(MeasurementError):  # ends inside the loop's bandwidth
        noise.loop_variance(short, np.full_like(short, 1e-17), noise.closed_loop(1e6 / (1 + 1j * short / 50.0), 1.0))
    bad = np.full_like(f, 1e-17)
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        noise.loop_variance(f, bad, noise.closed_loop(1e6 / (1 + 1j * f / 50.0), 1.0))
    with pytest.raises(MeasurementError):
        noise.loop_variance(f[::-1], np.full_like(f, 1e-17), noise.closed_loop(1e6 / (1 + 1j * f / 50.0), 1.0))


def test_the_offset_cancellation_takes_out_slow_noise_and_keeps_the_mean():
    f = np.linspace(0, 2 * noise.FS, 400001)
    w = noise.cancellation_weight(f)
    assert np.trapezoid(w, f) / f[-1] == pytest.approx(1.0, rel=1e-6)
    assert noise.cancellation_weight(10e3) == pytest.approx(2 * (math.pi * 10e3 / (2 * noise.FS)) ** 2, rel=1e-6)
    assert noise.cancellation_weight(noise.FS) == pytest.approx(2.0, rel=1e-9)
    assert noise.cancellation_weight(1e3) < 1e-7


def test_a_node_with_two_capacitors_and_two_switches_gives_kt_c1_plus_c2():
    # Node b carries C1 (to plate a) and C2 (to plate c). Phase s: b is switched to ground (its
    # early switch, with the frozen node's noise n_b), a and c are driven; phase t: b is switched
    # onto an integrating capacitor CF around a high-gain OTA, a and c are driven back. The charge
    # moved onto CF is kT (C1 + C2) in variance: the node's own source, and no source per branch.
    c1, c2, cf = 1e-12, 0.5e-12, 2e-12
    var = noise.frozen_node_variance(KT, [c1, c2])
    assert var * (c1 + c2) ** 2 == pytest.approx(KT * (c1 + c2), rel=1e-12)
    net = Network([("C1", "a", "b", c1), ("C2", "c", "b", c2), ("CF", "x", "o", cf)],
                  [("x", "o", 1e7, 0.0)],
                  {"s": {"closed": [("b", "g")], "driven": {"g": {"n_b": 1}, "a": {}, "c": {}}},
                   "t": {"closed": [("b", "x")], "driven": {"g": {}, "a": {}, "c": {}}}},
                  inputs=["n_b"])
    # one cycle from rest: a unit n_b in phase s, then phase t moves the output by the charge over CF
    m_s, b_s = net.phase_map("s")
    m_t, b_t = net.phase_map("t")
    v = m_t @ (b_s[:, 0])  # start from zero, a unit n_b in phase s, then phase t
    step = v[net.index["o"]]
    charge_variance = var * (step * cf) ** 2
    assert charge_variance == pytest.approx(KT * (c1 + c2), rel=1e-5)
    with pytest.raises(MeasurementError):
        noise.frozen_node_variance(KT, [])


def test_capacitors_are_read_from_the_netlist_and_a_missing_array_fails():
    text = """.subckt muntjac_sc1 a b
XCinp b1p cinlp cap_cmim w=10e-6 l=10e-6 m=6
.ends
.subckt muntjac_sc2 a b
XC12p b2p c12lp cap_cmim w=10e-6 l=10e-6 m=2
.ends
"""
    caps = noise.capacitors(text)
    assert caps[("muntjac_sc1", "cinp")] == pytest.approx(6 * 151.6e-15, rel=1e-9)
    assert caps[("muntjac_sc2", "c12p")] == pytest.approx(2 * 151.6e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.capacitors(text.split(".subckt muntjac_sc2")[0])


def test_a_garbled_or_missing_wrdata_file_fails(tmp_path):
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
