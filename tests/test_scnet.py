"""The charge solver against a biquad whose response is known in closed form."""

import numpy as np
import pytest

from muntjac import ratios
from muntjac.measure import centre_and_q

F = np.linspace(0.5e6, 6e6, 56)


def test_ideal_half_circuit_is_the_analytic_biquad():
    kin, kd, k = ratios.ideal_coefficients()
    a = np.sqrt(k)
    net = ratios.network(kin, kd, a, a, gain=1e9)
    assert np.allclose(ratios.response(net, F), ratios.ideal_h(F, kin, kd, k), rtol=1e-6, atol=1e-9)


def test_the_ideal_design_meets_fo_q_and_gain():
    kin, kd, k = ratios.ideal_coefficients()
    fo, q, _ = centre_and_q(ratios.GRID, np.abs(ratios.ideal_h(ratios.GRID, kin, kd, k)))
    assert fo == pytest.approx(2e6, rel=1e-4) and q == pytest.approx(1.0, rel=1e-4)
    assert abs(ratios.ideal_h([2e6], kin, kd, k)[0]) == pytest.approx(1.0, rel=1e-6)


def test_a_doubled_ratio_is_seen():
    kin, kd, k = ratios.ideal_coefficients()
    a = np.sqrt(k)
    good = ratios.response(ratios.network(kin, kd, a, a, gain=1e9), F)
    doubled = ratios.response(ratios.network(kin, kd, 2 * a, a, gain=1e9), F)
    assert np.max(np.abs(doubled - good)) > 0.1


def test_a_swapped_clock_phase_is_seen():
    """INT2 clocked like INT1 (both integrate in phase 1) adds a loop delay: fo and Q move (R8)."""
    kin, kd, k = ratios.ideal_coefficients()
    a = np.sqrt(k)
    net = ratios.network(kin, kd, a, a, gain=1e9)
    swapped = ratios.network(kin, kd, a, a, gain=1e9)
    # INT2 integrates in phase 1 and is read in phase 2; C12 takes INT1 in phase 2 and delivers in phase 1
    swapped.phases = {
        "1": {"closed": [("l1", "b1"), ("l2", "b2")],
              "driven": {"cinl": {}, "cdl": {}, "c21l": {"o2": 1}, "c12l": {}}},
        "2": {"closed": [("l1", "x1"), ("l2", "x2")],
              "driven": {"b1": {}, "b2": {}, "cinl": {"vin": 1}, "cdl": {"o1": -1}, "c12l": {"o1": -1}, "c21l": {}}},
    }
    fo, q, _ = centre_and_q(ratios.GRID, np.abs(ratios.response(net, ratios.GRID)))
    fo_s, q_s, _ = centre_and_q(ratios.GRID, np.abs(ratios.response(swapped, ratios.GRID)))
    assert fo == pytest.approx(2e6, rel=1e-3) and q == pytest.approx(1.0, rel=1e-3)
    assert abs(fo_s / fo - 1) > 0.05 or abs(q_s / q - 1) > 0.2


def test_finite_gain_moves_fo_but_hardly_q():
    """The FGI integrators keep their phase: with A = 100 fo falls by a few per cent, Q stays (R1)."""
    kin, kd, k = ratios.ideal_coefficients()
    a = np.sqrt(k)
    fo, q, _ = centre_and_q(ratios.GRID, np.abs(ratios.response(ratios.network(kin, kd, a, a, gain=100), ratios.GRID)))
    assert 0.94 < fo / 2e6 < 0.985
    assert q == pytest.approx(1.0, abs=0.02)


def test_predistortion_restores_fo_q_and_gain():
    x = ratios.predistort(150.0, 0.25e-12)
    fo, q, g = ratios.figures(ratios.network(x[0], x[1], x[2], x[2], 150.0, 0.25e-12))
    assert fo == pytest.approx(2e6, rel=2e-4) and q == pytest.approx(1.0, rel=2e-4) and g == pytest.approx(1.0, rel=1e-4)


def test_a_short_between_driven_nodes_is_refused():
    net = ratios.network(0.4, 0.4, 0.5, 0.5, gain=100)
    net.phases["1"]["closed"].append(("cinl", "o1"))
    with pytest.raises(ValueError):
        net.phase_map("1")


def test_anti_slew_capacitor_on_driven_nodes_leaves_the_transfer_and_misplaced_it_does_not():
    """R10: Cm between the output and Cd's bottom plate (driven in both phases) changes nothing;
    tied from the output to the summing node b1 it integrates too, and fo moves."""
    kin, kd, k = ratios.ideal_coefficients()
    a = np.sqrt(k)
    plain = ratios.response(ratios.network(kin, kd, a, a, gain=1e9, cm=0.0), F)
    placed = ratios.response(ratios.network(kin, kd, a, a, gain=1e9, cm=0.6e-12), F)
    assert np.allclose(placed, plain, rtol=1e-9, atol=1e-12)
    misplaced = ratios.network(kin, kd, a, a, gain=1e9, cm=0.0)
    misplaced.caps.append(("Cm1x", "o1", "b1", 0.5e-12))
    fo, _, _ = centre_and_q(ratios.GRID, np.abs(ratios.response(misplaced, ratios.GRID)))
    assert abs(fo / 2e6 - 1) > 0.02


def test_read_arrangements_against_the_ota_gain():
    """F3: with an ideal OTA both read arrangements give the ideal filter; at 40 dB the arrangement
    as built moves fo by about 4.8/A and the cancelled reads by about 3.8/A, both downwards."""
    rows = dict((g, (b, c)) for g, b, c in ratios.sensitivity(gains=(1e7, 100.0)))
    for fo, q, g in rows[1e7]:
        assert fo == pytest.approx(2e6, rel=1e-4) and q == pytest.approx(1.0, rel=1e-3) and g == pytest.approx(1.0, rel=1e-3)
    built, cancelled = rows[100.0]
    assert (built[0] / 2e6 - 1) * 100 == pytest.approx(-4.75, abs=0.1)
    assert (cancelled[0] / 2e6 - 1) * 100 == pytest.approx(-3.78, abs=0.1)
