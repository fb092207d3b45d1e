"""Post script of tb_int_settle (with the argument int1, of tb_int1_settle: INT1 alone, its phases
at the top level, no INT2; with int2, of tb_int2_settle: INT2 alone, likewise): the settling in the
cycle after an input step, against the same cycle run with a clock four times slower (its
end-of-phase values are the settled ones).

For INT1 the transfer phase (phase 1) and the read phase after it (phase 2, where INT1 drives C12
into INT2), for INT2 its transfer (that phase 2) and its read phase (the next phase 1, driving C21
into INT1), are each measured from the rise of the phase (p1, p2) to the fall of its early copy
(p1e, p2e), where the charge is frozen, less EDGE (0.2 ns) in both runs; settle_ns (INT1) and settle_int2_ns are the worse of
their two phases, in a band that is a share (0.2 %, or 0.1 % for settle01) of the integrator's
step in that cycle. A phase still outside the band when its early phase falls prints nothing: the
row then fails. INT2 alone transfers in phase 2 and is read in the phase 1 after it; with no DC
loop around it, its level before the step differs between the two runs, so each run's step is
taken from its own level.
"""

import sys

from .measure import MeasurementError, NotSettled, crossings, post_main, sample, settle_time

COLUMNS = ["time", "v(clk)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)", "v(voutp)", "v(voutn)",
           "v(xdut.o2p)", "v(xdut.o2n)"]
# one integrator alone (tb_int1_settle, tb_int2_settle): the phases are top-level nets, the output
# voutp/voutn
COLUMNS_INT1 = ["time", "v(clk)", "v(p1)", "v(p1e)", "v(p2)", "v(p2e)", "v(voutp)", "v(voutn)"]
STEP_FAST, STEP_SLOW = 1010e-9, 4040e-9  # mid phase 1 of cycle 20 in each run


def windows(table, vdd, t_step, prefix="v(xdut.p", order=("1", "2", "1")):
    """(start, stop) of the phases after the step, in `order`: by default phase 1 (INT1's transfer),
    phase 2 (INT1 read, INT2's transfer), phase 1 again (INT2 read): each from the rise of the phase
    to the fall of its early copy."""
    t = table["time"]
    level = vdd / 2
    edges = {}
    for phase in ("1", "2"):
        edges[phase] = (crossings(t, table[f"{prefix}{phase})"], level, "rise"),
                        crossings(t, table[f"{prefix}{phase}e)"], level, "fall"))
    found, after = [], t_step
    for phase in order:
        rises, falls = edges[phase]
        start = rises[rises > after]
        if start.size == 0:
            raise MeasurementError(f"the record ends before phase {phase} after {after:g} s")
        stop = falls[falls > start[0]]
        if stop.size == 0:
            raise MeasurementError(f"the record ends inside phase {phase}")
        found.append((start[0], stop[0]))
        after = stop[0]
    return found


# Both runs are read this long before the early phase crosses vdd/2: its falling edge starts to move
# the charge (feedthrough and injection of the switch it opens) about 0.1 ns before the crossing, in
# both runs alike, and a reading inside that edge compares two points of a step, not two settled
# values.
EDGE = 0.2e-9


def references(slow, out_slow, ws, shift=0.0):
    """The slow run's step in the transfer phase (its value EDGE before the early phase falls, less
    its value 1 ns before the phase rises) and its settled value EDGE before the end of each phase,
    moved by `shift`."""
    before = sample(slow["time"], out_slow, [ws[0][0] - 1e-9])[0]
    step = sample(slow["time"], out_slow, [ws[0][1] - EDGE])[0] - before
    if abs(step) < 1e-3:
        raise MeasurementError(f"the input step moved the integrator by only {step * 1e3:.3g} mV")
    return step, [sample(slow["time"], out_slow, [sb - EDGE])[0] + shift for _sa, sb in ws]


def settling(fast, slow, out_fast, out_slow, wf, ws, tolerances, own_level=False):
    """Settling times in a transfer phase and the read phase after it, each against the slow run's
    value at the end of the same phase (both runs read EDGE before the early phase falls), in a band that is a share (each of `tolerances`) of the
    transfer's step: {tolerance: [transfer, read]}, None for a phase still outside the band when its
    early phase falls. Also each phase's residual error at that moment, signed, as a share of the step:
    (fast - slow) / step, negative where the fast run falls short. With own_level, the slow run's
    values are moved by the two runs' difference 1 ns before the transfer phase rises."""
    shift = 0.0
    if own_level:
        shift = (sample(fast["time"], out_fast, [wf[0][0] - 1e-9])[0]
                 - sample(slow["time"], out_slow, [ws[0][0] - 1e-9])[0])
    step, finals = references(slow, out_slow, ws, shift)
    times, residuals = {tolerance: [] for tolerance in tolerances}, []
    for (a, b), final in zip(wf, finals):
        residuals.append((sample(fast["time"], out_fast, [b - EDGE])[0] - final) / step)
        for tolerance in tolerances:
            try:
                times[tolerance].append(settle_time(fast["time"], out_fast, a, b - EDGE, final, step, tolerance))
            except NotSettled:
                times[tolerance].append(None)
    return times, residuals, step


def figures(fast, slow, vdd, alone=None):
    """Each integrator's settling (ns) and residual error at the end of each phase (% of its step);
    one integrator's where `alone` names it ("int1" or "int2"; its phases then top-level nets, its
    output voutp/voutn). A settling time is left out where a phase did not settle: the row then has
    no value."""
    prefix = "v(p" if alone else "v(xdut.p"
    order = ("2", "1") if alone == "int2" else ("1", "2", "1")
    wf, ws = windows(fast, vdd, STEP_FAST, prefix, order), windows(slow, vdd, STEP_SLOW, prefix, order)
    bands = {0.002: "settle", 0.001: "settle01"}
    results = {}
    outputs = [("", "v(voutp)", "v(voutn)", slice(0, 2))]
    if not alone:
        outputs.append(("_int2", "v(xdut.o2p)", "v(xdut.o2n)", slice(1, 3)))
    for name, p, n, phases in outputs:
        out_fast, out_slow = fast[p] - fast[n], slow[p] - slow[n]
        times, (res_t, res_r), step = settling(fast, slow, out_fast, out_slow, wf[phases], ws[phases], list(bands),
                                               own_level=alone == "int2")
        for tolerance, figure in bands.items():
            transfer, read = times[tolerance]
            if transfer is not None:
                results[f"{figure}{name}_transfer_ns"] = 1e9 * transfer
            if read is not None:
                results[f"{figure}{name}_read_ns"] = 1e9 * read
            if transfer is not None and read is not None:
                results[f"{figure}{name}_ns"] = 1e9 * max(transfer, read)
        results[f"residual{name}_transfer_pct"] = 100 * abs(res_t)
        results[f"residual{name}_read_pct"] = 100 * abs(res_r)
        results[f"step{name}_mv"] = 1e3 * step
    return results


def main(argv=()):
    argv = list(argv)
    if argv not in ([], ["int1"], ["int2"]):
        print(f"Error: settling: unknown argument {argv} (int1, int2 or none)")
        return 1
    alone = argv[0] if argv else None
    columns = COLUMNS_INT1 if alone else COLUMNS
    return post_main("settling", {"fast": ("settle_fast.txt", columns), "slow": ("settle_slow.txt", columns)},
                     lambda tables, vdd: figures(tables["fast"], tables["slow"], vdd, alone))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
