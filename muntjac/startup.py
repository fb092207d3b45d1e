"""Post script of tb_bias_startup: start_us of the constant-gm bias from a dead start.

start_us is the time from the end of the supply ramp to the last entry of the bias cell's supply
current into the 2 % band around its final value, clamped at 0 (a bias that has settled before the
ramp ends reads 0). It is printed only where the final current lies within 30 % of the constant-gm
design value at the same corner, so a bias resting at zero current prints nothing and its row fails.
If either ramp fails this test, neither start_us is printed.

The design value follows the law the bias is built on (xschem/muntjac_bias.sch): the unit NMOS
(W 3 um, L 1.2 um) carries the current Iu at which gm(Iu) * R = GM_R, with R the law's reference
rppd (W 1 um, L 17.6 um in the bench) and gm the unit diode's dI/dVgs (its gm plus gds, as a
current sweep gives it). GM_R = 0.911 is the value of the design at typical (Iu about 25 uA); the
square law would give gm * R = 1 for K = 4, and moderate inversion and MN2's body effect lower it.
The bench characterises a unit NMOS diode (a current sweep) and the reference resistor at the
corner under test, so the design value needs no table of corners. The cell draws 3 Iu from its supply
(MP1, MP2, MP3).

Reads, in $SIGNOFF_DIR (wrdata files with wr_singlescale and wr_vecnames):
  bias_ramp_1us.txt, bias_ramp_1ms.txt: time, v(vddb) (the cell's supply pin), i(vmeter) (its
      supply current, positive when drawn from the supply);
  bias_law.txt: i-sweep (current into the unit NMOS diode), v(gref) (its gate), v(rr), i(vrref)
      (the resistor: R = v(rr) / -i(vrref)).
A missing or garbled file raises MeasurementError and the script exits non-zero.
"""

import os
import sys

import numpy as np

from .measure import MeasurementError, read_table

BAND = 0.02          # the settling band, relative to the final current
ALIVE = 0.30         # the final current must lie within this fraction of the design value
GM_R = 0.911         # dI/dVgs of the unit NMOS diode times R, held by the beta multiplier (design at typical)
BRANCHES = 3         # the cell's supply current is 3 Iu
FINAL_SPAN = 0.1     # the final current is the mean over the last 10 % of the record after the ramp
RAMPS = (("1us", "bias_ramp_1us.txt"), ("1ms", "bias_ramp_1ms.txt"))


class DeadBias(MeasurementError):
    """The bias did not reach its design current (or never settled), so start_us has no value."""


def _checked(t, y, what):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasurementError(f"{what}: needs two equal-length records of 10 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what}: the record is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{what}: time must increase")
    return t, y


def ramp_end(t, v):
    """The first time at which the supply reaches its final value (within 1e-4 of it)."""
    t, v = _checked(t, v, "ramp_end")
    final = v[-1]
    if final <= 0:
        raise MeasurementError(f"ramp_end: the supply ends at {final:g} V")
    reached = np.nonzero(v >= final * (1 - 1e-4))[0]
    return float(t[reached[0]])


def final_current(t, i, t_end):
    """Mean of i over the last FINAL_SPAN of the record after t_end (time-weighted)."""
    t, i = _checked(t, i, "final_current")
    if not t[0] <= t_end < t[-1]:
        raise MeasurementError(f"final_current: the ramp's end {t_end:g} s lies outside the record")
    start = t[-1] - FINAL_SPAN * (t[-1] - t_end)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("final_current: fewer than 2 samples in the final span")
    return float(np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def start_us(t, i, t_end, design):
    """start_us: last entry of i into the BAND around its final value after t_end, in us, >= 0.

    Raises DeadBias if the final current is not within ALIVE of design (a positive current in A),
    or if the current is outside the band anywhere in the final span (it has not settled).
    """
    t, i = _checked(t, i, "start_us")
    if not design > 0:
        raise MeasurementError(f"start_us: the design current must be positive, not {design!r}")
    final = final_current(t, i, t_end)
    if abs(final - design) > ALIVE * design:
        raise DeadBias(f"final current {final * 1e6:.4g} uA against a design value of {design * 1e6:.4g} uA")
    outside = np.abs(i - final) > BAND * abs(final)
    after = t > t_end
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    if t[k] >= t[-1] - FINAL_SPAN * (t[-1] - t_end):
        raise DeadBias("the current leaves the band within the final span: it has not settled")
    # the band's edge between sample k (outside) and k + 1 (inside), linearly interpolated
    e0, e1 = abs(i[k] - final) - BAND * abs(final), abs(i[k + 1] - final) - BAND * abs(final)
    entry = t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1)
    return max(0.0, (entry - t_end) * 1e6)


def design_current(i_sweep, v_gate, v_res, i_res):
    """The cell's design supply current BRANCHES * Iu, Iu the current at which gm * R = GM_R.

    i_sweep, v_gate: the unit NMOS diode's current and gate voltage (gm = dI/dVgs); v_res, i_res:
    the reference resistor's voltage and the current of its source (R = v_res / -i_res).
    """
    i_sweep, v_gate = _checked(i_sweep, v_gate, "design_current")
    v_res, i_res = np.asarray(v_res, float), np.asarray(i_res, float)
    if v_res.shape != i_sweep.shape or i_res.shape != i_sweep.shape:
        raise MeasurementError("design_current: the resistor's records differ in length")
    if np.any(np.diff(v_gate) <= 0) or np.any(i_sweep <= 0):
        raise MeasurementError("design_current: the diode's current and gate voltage must both rise")
    r = v_res / -i_res
    if not (np.all(np.isfinite(r)) and np.all(r > 0)) or np.ptp(r) > 1e-6 * np.mean(r):
        raise MeasurementError("design_current: the reference resistor reads no single positive value")
    gm_r = np.gradient(i_sweep, v_gate) * np.mean(r)
    if np.any(np.diff(gm_r) <= 0):
        raise MeasurementError("design_current: gm * R does not rise with the current")
    if not gm_r[0] <= GM_R <= gm_r[-1]:
        raise MeasurementError(f"design_current: gm * R = {GM_R} lies outside the sweep ({gm_r[0]:.3g} to {gm_r[-1]:.3g})")
    return BRANCHES * float(np.interp(GM_R, gm_r, i_sweep))


def figures(folder):
    """{name: value} for the run folder; start_us values under 'start_us' as a list, or DeadBias."""
    law = read_table(os.path.join(folder, "bias_law.txt"), ["i-sweep", "v(gref)", "v(rr)", "i(vrref)"])
    design = design_current(law["i-sweep"], law["v(gref)"], law["v(rr)"], law["i(vrref)"])
    result, starts, dead = {"design_ua": design * 1e6}, [], []
    for name, file in RAMPS:
        table = read_table(os.path.join(folder, file), ["time", "v(vddb)", "i(vmeter)"])
        t, i = table["time"], table["i(vmeter)"]
        t_end = ramp_end(t, table["v(vddb)"])
        result[f"final_ua_{name}"] = final_current(t, i, t_end) * 1e6
        try:
            starts.append(start_us(t, i, t_end, design))
        except DeadBias as error:
            dead.append(f"{name} ramp: {error}")
    return result, starts, dead


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        result, starts, dead = figures(folder)
    except (MeasurementError, KeyError) as error:
        print(f"Error: start-up measurement failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if dead:
        # no start_us at all: one dead ramp must fail the row even if the other started
        for line in dead:
            print(f"bias not started, start_us not printed: {line}")
        return 0
    for value in starts:
        print(f"start_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
