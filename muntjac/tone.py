"""Post script of tb_biquad_tone: gain, phase, THD and the second and third harmonics of the 2 MHz
tone from the once-a-cycle output samples taken at the rising edge of clk at the pin (the end of
phase 2, where the output is valid), over whole periods after 2 us.

Reads $SIGNOFF_DIR/tone.txt (wrdata with wr_singlescale and wr_vecnames: time, v(clk), the source
EMF of each input, v(voutp), v(voutn)). The gain is the output tone over the input EMF's tone,
both sampled at the same clock edges, so the bench's amplitude is not typed in twice. hd2_db is
the second harmonic (4 MHz) below the fundamental: the differential output cancels it while both
halves match, so it is the figure that mismatch moves.
"""

import sys

from .measure import clocked_samples, gain_db, post_main, thd_db, tone

START = 2e-6      # s: after the filter's and the common mode's start-up
PERIODS = 4       # whole periods of the 2 MHz tone in the record
SAMPLES = 40      # once a cycle at fs = 20 MHz


def figures(table, vdd):
    t, clk = table["time"], table["v(clk)"]
    out = table["v(voutp)"] - table["v(voutn)"]
    emf = table["v(sp)"] - table["v(sn)"]
    y = clocked_samples(t, clk, out, vdd / 2, START, SAMPLES)
    x = clocked_samples(t, clk, emf, vdd / 2, START, SAMPLES)
    amp_in, ph_in = tone(x, PERIODS)
    amp_out, ph_out = tone(y, PERIODS)
    thd, hd = thd_db(y, PERIODS)
    return {
        "gain_db": gain_db(y, PERIODS, amp_in),
        "phase_deg": (ph_out - ph_in + 180) % 360 - 180,
        "thd_db": thd,
        "hd2_db": hd[2],
        "hd3_db": hd[3],
        "vout_amp_mv": amp_out * 1e3,
    }


def main():
    columns = ["time", "v(clk)", "v(voutp)", "v(voutn)", "v(sp)", "v(sn)"]
    return post_main("tone", {"tone": ("tone.txt", columns)}, lambda tables, vdd: figures(tables["tone"], vdd))


if __name__ == "__main__":
    sys.exit(main())
