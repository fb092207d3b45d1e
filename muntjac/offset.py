"""Post script of tb_biquad_offset: the differential output offset at the read edge (rising clk,
the end of phase 2) and at the other edge (falling clk, the end of phase 1), each the mean of six
cycles after 1 us, in mV. By then the power-up (a 200 ns ramp; the common modes wake within about
0.4 us, tb_biquad_powerup) is over and the loop's transient has fallen by (1 - kd)^(n/2) per n
cycles, below 1 % of its start in 15 cycles."""

import sys

import numpy as np

from .measure import clocked_samples, post_main

START, CYCLES = 1.0e-6, 6  # the power-up has settled by 1 us: no input, only offsets


def figures(table, vdd):
    t, clk = table["time"], table["v(clk)"]
    out = table["v(voutp)"] - table["v(voutn)"]
    read = clocked_samples(t, clk, out, vdd / 2, START, CYCLES, "rise")
    other = clocked_samples(t, clk, out, vdd / 2, START, CYCLES, "fall")
    return {"offset_mv": 1e3 * float(np.mean(read)), "offset_other_mv": 1e3 * float(np.mean(other)),
            "offset_ripple_mv": 1e3 * float(np.ptp(read))}


def main():
    columns = ["time", "v(clk)", "v(voutp)", "v(voutn)"]
    return post_main("offset", {"offset": ("offset.txt", columns)}, lambda tables, vdd: figures(tables["offset"], vdd))


if __name__ == "__main__":
    sys.exit(main())
