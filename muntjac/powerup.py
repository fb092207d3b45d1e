"""Post script of tb_biquad_powerup: how long the whole biquad takes to wake from a slow supply
ramp with its clock and a 2 MHz tone running (design-review F6).

From the once-a-cycle output samples at the rising clk edge (the read edge):
  - a sliding window of one tone period (10 samples) gives the tone's gain over the source EMF's
    and the output common mode (mean of (voutp + voutn)/2 over the window), once a cycle;
  - the final state is the mean of those over the last FINAL_WINDOWS windows of the record;
  - wake_us is the time from the ramp's end to the end of the last window whose gain is more than
    GAIN_BAND_DB from the final gain or whose common mode is more than CM_BAND from the final one,
    clamped at 0 (a filter already awake when the ramp ends reads 0).
wake_us is printed only where the final state is the filter's own: gain within ALIVE_DB of 0 dB and
common mode within ALIVE_CM of vcm. A filter locked in a wrong state prints nothing, so its row fails.

Reads $SIGNOFF_DIR/powerup.txt: time, v(vdd), v(clk), v(sp), v(sn), v(voutp), v(voutn).
"""

import math
import os
import sys

import numpy as np

from .measure import MeasurementError, clocked_samples, crossings, post_main, sample, tone

SAMPLES_PER_PERIOD = 10   # fs / 2 MHz
FINAL_WINDOWS = 10        # the final state: mean over the last ten one-period windows (1.45 periods)
GAIN_BAND_DB = 0.2        # awake: the window's gain within 0.2 dB of the final gain ...
CM_BAND = 0.005           # ... and its common mode within 5 mV of the final one
ALIVE_DB = 0.5            # the final gain must be the filter's: 0 dB within the gain_midband limit
ALIVE_CM = 0.020          # and the final common mode within 20 mV of vcm


class Asleep(MeasurementError):
    """The biquad's final state is not the filter's own (locked, or still waking at the end)."""


def ramp_end(t, vdd):
    """The first time at which the supply reaches its final value (within 1e-3 of it)."""
    t, vdd = np.asarray(t, float), np.asarray(vdd, float)
    final = vdd[-1]
    if not final > 0:
        raise MeasurementError("the supply never rises")
    at = np.where(vdd >= final * (1 - 1e-3))[0]
    return float(t[at[0]])


def windows(times, out, emf, common):
    """Per one-period window (sliding by one sample): its end time, gain in dB, mean common mode."""
    n = SAMPLES_PER_PERIOD
    if len(out) < n + FINAL_WINDOWS:
        raise MeasurementError(f"{len(out)} samples are too few for the windows")
    ends, gains, cms = [], [], []
    for i in range(len(out) - n + 1):
        a_out, _ = tone(out[i:i + n], 1)
        a_in, _ = tone(emf[i:i + n], 1)
        if not a_in > 0:
            raise MeasurementError("no input tone in a window")
        ends.append(times[i + n - 1])
        gains.append(20 * math.log10(max(a_out, 1e-12) / a_in))
        cms.append(float(np.mean(common[i:i + n])))
    return np.array(ends), np.array(gains), np.array(cms)


def wake_time(ends, gains, cms, t_ramp, vcm):
    """(wake_s, final_gain_db, final_cm) from the windows; raises Asleep where the final state is
    not the filter's own."""
    g_end = float(np.mean(gains[-FINAL_WINDOWS:]))
    cm_end = float(np.mean(cms[-FINAL_WINDOWS:]))
    if abs(g_end) > ALIVE_DB or abs(cm_end - vcm) > ALIVE_CM:
        raise Asleep(f"final state gain {g_end:.2f} dB, common mode {cm_end:.3f} V: not the filter's")
    off = (np.abs(gains - g_end) > GAIN_BAND_DB) | (np.abs(cms - cm_end) > CM_BAND)
    if off[-FINAL_WINDOWS:].any():
        raise Asleep("still moving within the final windows: the record is too short to call it awake")
    last = ends[np.where(off)[0][-1]] if off.any() else -math.inf
    return max(0.0, last - t_ramp), g_end, cm_end


def figures(table, vdd, vcm):
    t = table["time"]
    t_ramp = ramp_end(t, table["v(vdd)"])
    edges = crossings(t, table["v(clk)"], vdd / 2, "rise")
    edges = edges[edges >= t_ramp - 0.5e-6]   # from just before the ramp's end (the clock is up there)
    if edges.size < SAMPLES_PER_PERIOD + FINAL_WINDOWS:
        raise MeasurementError("too few clock edges after the ramp")
    p, n = sample(t, table["v(voutp)"], edges), sample(t, table["v(voutn)"], edges)
    emf = sample(t, table["v(sp)"] - table["v(sn)"], edges)
    ends, gains, cms = windows(edges, p - n, emf, (p + n) / 2)
    wake, g_end, cm_end = wake_time(ends, gains, cms, t_ramp, vcm)
    return {"wake_us": wake * 1e6, "end_gain_db": g_end, "end_cm_mv": (cm_end - vcm) * 1e3}


def main():
    columns = ["time", "v(vdd)", "v(clk)", "v(sp)", "v(sn)", "v(voutp)", "v(voutn)"]
    return post_main("powerup", {"powerup": ("powerup.txt", columns)},
                     lambda tables, vdd: figures(tables["powerup"], vdd, float(os.environ["SIGNOFF_VCM"])))


if __name__ == "__main__":
    sys.exit(main())
