"""The project's measurements on simulated waveforms: once-a-cycle samples, a tone's gain, THD,
settling time, and a biquad fitted to a few tones.

Every function takes numpy arrays and returns numbers, and raises MeasurementError where the data
cannot give an honest figure (too short, no clock edge, a tone that is not whole periods): a
figure that cannot be measured is never returned as 0.
"""

import math
import os
import pathlib
import re

import numpy as np


class MeasurementError(ValueError):
    """The data cannot give the figure asked for."""


class NotSettled(MeasurementError):
    """A waveform still outside its settling band at the end of its window."""


def read_table(path, needed=()):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {len(names)} names but rows of another length or not finite")
    table = {name.lower(): data[:, i] for i, name in enumerate(names)}
    if missing := [name for name in needed if name.lower() not in table]:
        raise MeasurementError(f"{path}: no column {missing} (has {names})")
    return table


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("crossings needs two equal-length arrays with time increasing")
    below = v < level
    if edge == "rise":
        idx = np.where(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        idx = np.where(~below[:-1] & below[1:])[0]
    else:
        raise MeasurementError(f"edge is 'rise' or 'fall', not {edge!r}")
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times):
    """v at the given times, linearly interpolated; each time must lie inside the record."""
    t, times = np.asarray(t, float), np.asarray(times, float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(times, t, v)


def clocked_samples(t, clk, v, level, start, count, edge="rise"):
    """count samples of v, one at each clk edge (crossing level) from time start on."""
    edges = crossings(t, clk, level, edge)
    edges = edges[edges >= start]
    if edges.size < count:
        raise MeasurementError(f"{edges.size} clock edges after {start:g} s, {count} needed")
    return sample(t, v, edges[:count])


def tone(samples, periods, harmonic=1):
    """Amplitude and phase (deg, cosine reference) of the given harmonic of a tone that makes
    `periods` whole periods in the record. At Nyquist only the cosine part is seen."""
    x = np.asarray(samples, float)
    n = x.size
    if periods < 1 or n < 2 * periods + 1 or not np.all(np.isfinite(x)):
        raise MeasurementError(f"{n} samples cannot hold {periods} periods of a tone and its harmonics")
    k = (harmonic * periods) % n
    k = min(k, n - k)  # a harmonic above fs/2 folds back
    spectrum = np.fft.rfft(x)
    scale = 1.0 / n if k in (0, n / 2) else 2.0 / n
    return abs(spectrum[k]) * scale, math.degrees(np.angle(spectrum[k]))


def gain_db(samples, periods, amplitude_in):
    """20 log10 of the tone's amplitude at the output over its amplitude at the input."""
    if not amplitude_in > 0:
        raise MeasurementError("the input amplitude must be positive")
    amplitude, _ = tone(samples, periods)
    if amplitude <= 0:
        raise MeasurementError("no tone at the output")
    return 20 * math.log10(amplitude / amplitude_in)


def thd_db(samples, periods, harmonics=5):
    """THD of the sampled tone, harmonics 2..harmonics, each at its folded bin, in dB (power sum).
    Returns (thd_db, [hd_db of each harmonic])."""
    x = np.asarray(samples, float)
    fundamental, _ = tone(x, periods)
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    bins = {}
    for h in range(2, harmonics + 1):
        k = (h * periods) % x.size
        k = min(k, x.size - k)
        if k == periods % x.size or k == 0:
            raise MeasurementError(f"harmonic {h} folds onto the fundamental or DC; the record is unfit")
        bins.setdefault(k, h)  # two harmonics folding onto one bin are one measurement
    hd = {h: tone(x, periods, h)[0] for h in bins.values()}
    total = math.sqrt(sum(a * a for a in hd.values()))
    if total == 0:
        return -math.inf, {h: -math.inf for h in hd}
    return 20 * math.log10(total / fundamental), {h: 20 * math.log10(max(a, 1e-30) / fundamental) for h, a in hd.items()}


def settle_time(t, v, start, stop, final, step, tolerance):
    """Settling time from start: the last instant in [start, stop] at which |v - final| exceeds
    tolerance * |step|, measured from start (0 if it never does). Raises if v is still outside the
    band at stop, or the window holds no data."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not step or not tolerance > 0 or stop <= start:
        raise MeasurementError("settle_time needs a step, a positive tolerance and a window")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("the settling window holds no data")
    tt, err = t[inside], np.abs(v[inside] - final)
    band = tolerance * abs(step)
    if err[-1] > band:
        raise NotSettled(f"not settled at the window's end: error {err[-1]:.3g} against a band of {band:.3g}")
    out = np.where(err > band)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]  # the last sample outside: interpolate the crossing into the band
    frac = (err[i] - band) / (err[i] - err[i + 1])
    return tt[i] + frac * (tt[i + 1] - tt[i]) - start


def fit_biquad(f, h, fs):
    """A second-order H(z) = (b0 + b1 z^-1 + b2 z^-2) / (1 + a1 z^-1 + a2 z^-2) fitted to complex gains
    h at frequencies f (at least four), by linear least squares on the numerator-denominator form."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if f.size < 4 or f.size != h.size:
        raise MeasurementError("a biquad fit needs at least four tones")
    zi = np.exp(-2j * np.pi * f / fs)
    # h (1 + a1 zi + a2 zi^2) = b0 + b1 zi + b2 zi^2  ->  linear in (b0, b1, b2, a1, a2)
    rows = np.column_stack([np.ones_like(zi), zi, zi**2, -h * zi, -h * zi**2])
    a = np.vstack([rows.real, rows.imag])
    b = np.concatenate([h.real, h.imag])
    x, *_ = np.linalg.lstsq(a, b, rcond=None)
    return x[:3], np.array([1.0, x[3], x[4]])


def biquad_response(num, den, f, fs):
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / fs)
    return np.polyval(num[::-1], zi) / np.polyval(den[::-1], zi)


def centre_and_q(f, magnitude):
    """fo = the frequency of the peak of |H|; Q = fo / (f+3dB - f-3dB), both edges found on the real
    frequency axis by interpolation. Raises where an edge is outside the grid."""
    f, m = np.asarray(f, float), np.asarray(magnitude, float)
    i = int(np.argmax(m))
    if i in (0, m.size - 1):
        raise MeasurementError("the peak is at the edge of the frequency grid")
    # refine the peak by a parabola through its neighbours
    y0, y1, y2 = m[i - 1], m[i], m[i + 1]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) if (y0 - 2 * y1 + y2) else 0.0
    fo = f[i] + shift * (f[i + 1] - f[i])
    peak = y1 - 0.25 * (y0 - y2) * shift
    level = peak / math.sqrt(2)
    lower = np.where(m[:i] < level)[0]
    upper = np.where(m[i:] < level)[0]
    if lower.size == 0 or upper.size == 0:
        raise MeasurementError("a -3 dB edge lies outside the frequency grid")
    j = lower[-1]
    f_lo = np.interp(level, [m[j], m[j + 1]], [f[j], f[j + 1]])
    k = i + upper[0]
    f_hi = np.interp(level, [m[k], m[k - 1]], [f[k], f[k - 1]])
    return fo, fo / (f_hi - f_lo), peak


def tones_ls(t, y, freqs):
    """Complex amplitudes (cosine reference, peak) of tones at known frequencies in samples y taken at
    times t, by least squares with a constant term. Needs more samples than unknowns."""
    t, y, freqs = np.asarray(t, float), np.asarray(y, float), np.asarray(freqs, float)
    if t.size != y.size or t.size < 2 * freqs.size + 4:
        raise MeasurementError(f"{t.size} samples cannot resolve {freqs.size} tones")
    w = 2 * np.pi * freqs[None, :] * t[:, None]
    a = np.column_stack([np.cos(w), np.sin(w), np.ones_like(t)])
    x, *_ = np.linalg.lstsq(a, y, rcond=None)
    if np.linalg.cond(a) > 1e6:
        raise MeasurementError("the tones are too close for this record")
    n = freqs.size
    return x[:n] - 1j * x[n:2 * n]


def printed(log, name):
    """The last `name = number` that ngspice printed (a trailing comma dropped); a missing, garbled
    or non-finite one fails."""
    match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    try:
        number = float(match[-1].rstrip(",")) if match else math.nan
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise MeasurementError(f"ngspice printed no number {name}")
    return number


def post_main(what, files, figures):
    """The body of a bench's post script: read each wrdata file named in `files` ({key: (file name,
    needed columns)}) from $SIGNOFF_DIR, compute figures(tables, vdd) and print `name = value` lines;
    on any failure print one 'Error:' line (signoff then voids the run) and return 1."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        tables = {key: read_table(os.path.join(folder, name), columns) for key, (name, columns) in files.items()}
        result = figures(tables, vdd)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"Error: {what} measurement failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
