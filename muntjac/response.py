"""Post script of tb_biquad_response: gains of nine small tones from once-a-cycle output samples at
the rising clk edge, the skirts, and fo and Q of a biquad fitted to them (fo = peak of |H|,
Q = fo/BW on the real frequency axis)."""

import sys

import numpy as np

from .measure import (MeasurementError, biquad_response, centre_and_q, crossings, fit_biquad, post_main, sample,
                      tones_ls)

FS = 20e6
START = 2e-6
SAMPLES = 60
TONES = np.array([0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.33333333, 4.0]) * 1e6


def gains(table, vdd, tones=TONES, start=START, samples=SAMPLES):
    """Complex gains at the tones' frequencies: the differential output over the source EMF, both
    sampled at the rising clk edges from `start` on (`samples` of them)."""
    t, clk = table["time"], table["v(clk)"]
    edges = crossings(t, clk, vdd / 2)
    edges = edges[edges >= start][:samples]
    if edges.size < samples:
        raise MeasurementError(f"{edges.size} clock edges after {start} s, {samples} needed")
    y = sample(t, table["v(voutp)"] - table["v(voutn)"], edges)
    x = sample(t, table["v(sp)"] - table["v(sn)"], edges)
    return tones_ls(edges, y, tones) / tones_ls(edges, x, tones)


def figures(h):
    mag = np.abs(h)
    at = {round(f / 1e4): i for i, f in enumerate(TONES)}
    g1, g2, g4 = mag[at[100]], mag[at[200]], mag[at[400]]
    num, den = fit_biquad(TONES, h, FS)
    grid = np.linspace(0.2e6, 9.5e6, 18601)
    fo, q, _ = centre_and_q(grid, np.abs(biquad_response(num, den, grid, FS)))
    return {
        "skirt_db": 20 * np.log10(g2 / max(g1, g4)),
        "skirt_1m_db": 20 * np.log10(g2 / g1),
        "skirt_4m_db": 20 * np.log10(g2 / g4),
        "fo_mhz": fo / 1e6,
        "q": q,
        "gain_2m_db": 20 * np.log10(g2),
        "gain_1p25_db": 20 * np.log10(mag[at[125]]),
        "gain_3p33_db": 20 * np.log10(mag[at[333]]),
        "phase_2m_deg": float(np.degrees(np.angle(h[at[200]]))),
    }


def main():
    columns = ["time", "v(clk)", "v(voutp)", "v(voutn)", "v(sp)", "v(sn)"]
    return post_main("response", {"response": ("response.txt", columns)},
                     lambda tables, vdd: figures(gains(tables["response"], vdd)))


if __name__ == "__main__":
    sys.exit(main())
