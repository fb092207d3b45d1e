"""The benches' post scripts on synthetic records with known answers."""

import math

import numpy as np
import pytest

from muntjac import offset, response, settle, tone
from muntjac.measure import MeasurementError

VDD = 1.2
FS = 20e6


def clock(t):
    """0 to VDD, rising at 0.1 ns + n 50 ns, falling 25 ns later (the benches' clk at the pin)."""
    return np.where(((t - 0.1e-9) % 50e-9) < 25e-9, VDD, 0.0) * (t >= 0.1e-9)


def held(t, values, edges):
    """A zero-order hold of values[n] from edges[n] on (a sampled-data output)."""
    idx = np.searchsorted(edges, t, side="right") - 1
    return np.where(idx >= 0, np.asarray(values)[np.clip(idx, 0, None)], 0.0)


def test_tone_reads_gain_phase_and_a_third_harmonic():
    t = np.linspace(0, 4.2e-6, 420001)
    emf = 0.1 * np.sin(2 * np.pi * 2e6 * t)
    edges = 0.1e-9 + 50e-9 * np.arange(0, 90) - 10e-9  # output changes 10 ns before each read edge
    n = np.arange(edges.size)
    tn = 0.1e-9 + 50e-9 * n
    y = 0.05 * np.sin(2 * np.pi * 2e6 * tn - math.radians(30)) + 0.0005 * np.sin(3 * (2 * np.pi * 2e6 * tn))
    table = {"time": t, "v(clk)": clock(t), "v(sp)": 0.6 + emf, "v(sn)": 0.6 - emf,
             "v(voutp)": 0.6 + held(t, y, edges), "v(voutn)": 0.6 - held(t, y, edges)}
    result = tone.figures(table, VDD)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert result["phase_deg"] == pytest.approx(-30.0, abs=0.05)
    assert result["hd3_db"] == pytest.approx(-40.0, abs=0.05)
    swapped = dict(table, **{"v(voutp)": table["v(voutn)"], "v(voutn)": table["v(voutp)"]})
    assert abs(tone.figures(swapped, VDD)["phase_deg"]) == pytest.approx(150.0, abs=0.05)
    with pytest.raises(MeasurementError):
        tone.figures({k: v[: v.size // 2] for k, v in table.items()}, VDD)  # too short for 40 samples


def test_offset_reads_both_edges_apart():
    t = np.linspace(0, 2.7e-6, 270001)
    phase = (t - 0.1e-9) % 50e-9
    out = np.where((phase > 5e-9) & (phase < 30e-9), 0.004, -0.002)  # -2 mV at each rising edge, +4 mV at each falling one
    table = {"time": t, "v(clk)": clock(t), "v(voutp)": 0.6 + out / 2, "v(voutn)": 0.6 - out / 2}
    result = offset.figures(table, VDD)
    assert result["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert result["offset_other_mv"] == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        offset.figures({k: v[:100000] for k, v in table.items()}, VDD)  # ends at 1 us, before its six cycles


def test_response_recovers_a_known_biquad():
    num, den = np.array([0.0, 0.4433, -0.4433]), np.array([1.0, -(2 - 0.4551 - 0.282), 1 - 0.4551])
    from muntjac.measure import biquad_response
    h = biquad_response(num, den, response.TONES, FS)
    result = response.figures(h)
    grid = np.linspace(0.2e6, 9.5e6, 18601)
    mag = np.abs(biquad_response(num, den, grid, FS))
    from muntjac.measure import centre_and_q
    fo, q, _ = centre_and_q(grid, mag)
    assert result["fo_mhz"] == pytest.approx(fo / 1e6, rel=1e-6)
    assert result["q"] == pytest.approx(q, rel=1e-6)
    g = np.abs(h)
    assert result["skirt_db"] == pytest.approx(20 * math.log10(g[4] / max(g[1], g[8])), abs=1e-9)


def settle_record(t_step, period, tau, freeze=None):
    """Phases as the generator makes them (p1 high with clk, early copies falling 1 ns sooner), and
    two outputs that step by 0.1 V and 0.05 V in the first transfer after t_step, exponentially."""
    t = np.linspace(0, t_step + 4 * period, 200001)
    half = period / 2
    ph = ((t - 0.1e-9) % period)
    p1 = np.where((ph > 1e-9) & (ph < half - 0.5e-9), VDD, 0.0)
    p1e = np.where((ph > 1e-9) & (ph < half - 1.5e-9), VDD, 0.0)
    p2 = np.where((ph > half + 1e-9) & (ph < period - 0.5e-9), VDD, 0.0)
    p2e = np.where((ph > half + 1e-9) & (ph < period - 1.5e-9), VDD, 0.0)
    k = np.ceil((t_step - 0.1e-9) / period)
    t1 = 0.1e-9 + k * period + 1e-9  # INT1's transfer starts
    t2 = t1 + half  # INT2's transfer starts
    v1 = 0.1 * (1 - np.exp(-np.clip(t - t1, 0, None) / tau))
    v2 = 0.05 * (1 - np.exp(-np.clip(t - t2, 0, None) / tau))
    if freeze is not None:
        v1 = np.minimum(v1, freeze)
    return {"time": t, "v(clk)": clock(t), "v(xdut.p1)": p1, "v(xdut.p1e)": p1e, "v(xdut.p2)": p2, "v(xdut.p2e)": p2e,
            "v(voutp)": 0.6 + v1 / 2, "v(voutn)": 0.6 - v1 / 2, "v(xdut.o2p)": 0.6 + v2 / 2, "v(xdut.o2n)": 0.6 - v2 / 2}


def test_settle_measures_both_integrators_against_the_slow_run():
    tau = 1.5e-9
    fast = settle_record(settle.STEP_FAST, 50e-9, tau)
    slow = settle_record(settle.STEP_SLOW, 200e-9, tau)
    result = settle.figures(fast, slow, VDD)
    assert result["settle_ns"] == pytest.approx(tau * math.log(500) * 1e9, rel=0.01)
    assert result["settle01_ns"] == pytest.approx(tau * math.log(1000) * 1e9, rel=0.01)
    assert result["settle_int2_ns"] == pytest.approx(tau * math.log(500) * 1e9, rel=0.01)
    assert result["step_mv"] == pytest.approx(100.0, rel=1e-3)
    assert result["step_int2_mv"] == pytest.approx(50.0, rel=1e-3)


def test_settle_gives_no_time_for_a_transfer_frozen_short_or_one_too_slow():
    slow = settle_record(settle.STEP_SLOW, 200e-9, 1.5e-9)
    frozen = settle.figures(settle_record(settle.STEP_FAST, 50e-9, 1.5e-9, freeze=0.08), slow, VDD)
    assert "settle_ns" not in frozen and "settle_transfer_ns" not in frozen
    assert frozen["residual_transfer_pct"] == pytest.approx(20.0, rel=1e-3)
    assert "settle_int2_ns" in frozen  # INT2 itself settled
    slow_one = settle.figures(settle_record(settle.STEP_FAST, 50e-9, 5e-9), slow, VDD)  # not settled by p1e
    assert "settle_ns" not in slow_one and "settle01_ns" not in slow_one
    crossed = settle.figures(slow, slow, VDD)  # the reference run read as the fast one: no step where it looks
    assert "settle_ns" not in crossed and "settle_int2_ns" not in crossed
    with pytest.raises(MeasurementError):
        settle.figures({k: v[:1000] for k, v in slow.items()}, slow, VDD)  # a record that ends before the step


def alone(record):
    """The same record as tb_int1_settle writes it: INT1's phases at the top level, no INT2."""
    return {("v(" + k[len("v(xdut."):] if k.startswith("v(xdut.p") else k): v for k, v in record.items()
            if not k.startswith("v(xdut.o2")}


def test_settle_measures_int1_alone():
    fast, slow = settle_record(settle.STEP_FAST, 50e-9, 2e-9), settle_record(settle.STEP_SLOW, 200e-9, 2e-9)
    result = settle.figures(alone(fast), alone(slow), VDD, alone="int1")
    assert result["settle_ns"] == pytest.approx(2 * math.log(500), rel=0.01)   # not 2x, not the 1.5 ns one
    assert not any("int2" in name for name in result)
    with pytest.raises(KeyError):        # a record from the biquad read as INT1 alone: names differ
        settle.figures(fast, slow, VDD, alone="int1")
    assert settle.main(["int3"]) == 1    # an unknown argument fails


def int2_alone(record, period, level=0.0):
    """The record as tb_int2_settle writes it: INT2's phases at the top level and its output as
    voutp/voutn, stepping in the first phase 2 after the step (INT2 of the whole record a period
    earlier), moved by `level` volts differential (a start that differs between the two runs)."""
    t = record["time"]
    out = {("v(" + k[len("v(xdut."):] if k.startswith("v(xdut.p") else k): v for k, v in record.items()
           if not k.startswith("v(xdut.o") and k not in ("v(voutp)", "v(voutn)")}
    for pin, sign in (("p", 1), ("n", -1)):
        out[f"v(vout{pin})"] = np.interp(t + period, t, record[f"v(xdut.o2{pin})"]) + sign * level / 2
    return out


def test_settle_measures_int2_alone_from_each_runs_own_level():
    fast, slow = settle_record(settle.STEP_FAST, 50e-9, 2e-9), settle_record(settle.STEP_SLOW, 200e-9, 2e-9)
    # the fast run starts 0.1 mV (0.2 % of the 50 mV step) away from the slow one
    result = settle.figures(int2_alone(fast, 50e-9, 1e-4), int2_alone(slow, 200e-9), VDD, alone="int2")
    assert result["settle_ns"] == pytest.approx(2 * math.log(500), rel=0.01)   # not 2x, not 1 ns
    assert result["step_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["residual_transfer_pct"] < 0.01
    # read as INT1 alone, its transfer is looked for in phase 1, where INT2 does not move
    with pytest.raises(MeasurementError):
        settle.figures(int2_alone(fast, 50e-9), int2_alone(slow, 200e-9), VDD, alone="int1")


def test_settle_int2_alone_fails_a_transfer_frozen_short():
    slow = settle_record(settle.STEP_SLOW, 200e-9, 2e-9)
    fast = settle_record(settle.STEP_FAST, 50e-9, 2e-9)
    frozen = dict(fast)
    frozen["v(xdut.o2p)"] = 0.6 + np.minimum(fast["v(xdut.o2p)"] - 0.6, 0.02)
    frozen["v(xdut.o2n)"] = 0.6 - np.minimum(fast["v(xdut.o2p)"] - 0.6, 0.02)
    result = settle.figures(int2_alone(frozen, 50e-9), int2_alone(slow, 200e-9), VDD, alone="int2")
    assert "settle_ns" not in result and "settle_transfer_ns" not in result
    assert result["residual_transfer_pct"] == pytest.approx(20.0, rel=1e-2)


def kicked(record):
    """The record with every output moved by 0.5 mV from 0.1 ns before each early phase's fall on
    (the opening switch's feedthrough, in both runs alike)."""
    t = record["time"]
    falls = np.concatenate([crossings_of(t, record[name]) for name in ("v(xdut.p1e)", "v(xdut.p2e)")])
    kick = 0.0005 * np.array([np.count_nonzero(falls - 0.1e-9 <= ti) for ti in t])
    out = dict(record)
    for name in ("v(voutp)", "v(xdut.o2p)"):
        out[name] = record[name] + kick / 2
    for name in ("v(voutn)", "v(xdut.o2n)"):
        out[name] = record[name] - kick / 2
    return out


def crossings_of(t, v):
    from muntjac.measure import crossings
    return crossings(t, v, VDD / 2, "fall")


def test_settle_reads_both_runs_before_the_early_phase_edge():
    fast, slow = settle_record(settle.STEP_FAST, 50e-9, 1.5e-9), settle_record(settle.STEP_SLOW, 200e-9, 1.5e-9)
    plain = settle.figures(fast, slow, VDD)
    kick = settle.figures(kicked(fast), kicked(slow), VDD)   # 0.5 % of INT1's step, 1 % of INT2's
    for name in ("settle_ns", "settle_int2_ns"):
        assert kick[name] == pytest.approx(plain[name], abs=0.05)


def tone_record(hd2_db, hd3_db, step=0.5e-9):
    """tb_biquad_tone's record on the bench's own 0.5 ns grid: a 0.1 V EMF a side, and an output
    of 50 mV a side with a second and a third harmonic at the given levels below it, held between
    clock edges."""
    t = np.arange(0, 4.2e-6 + step / 2, step)
    emf = 0.1 * np.sin(2 * np.pi * 2e6 * t)
    edges = 0.1e-9 + 50e-9 * np.arange(0, 90) - 10e-9
    w = 2 * np.pi * 2e6 * (0.1e-9 + 50e-9 * np.arange(edges.size))
    y = 0.05 * (np.sin(w) + 10 ** (hd2_db / 20) * np.sin(2 * w + 0.7) + 10 ** (hd3_db / 20) * np.sin(3 * w))
    return {"time": t, "v(clk)": clock(t), "v(sp)": 0.6 + emf, "v(sn)": 0.6 - emf,
            "v(voutp)": 0.6 + held(t, y, edges), "v(voutn)": 0.6 - held(t, y, edges)}


def write_wrdata(path, table):
    names = ["time", "v(clk)", "v(sp)", "v(sn)", "v(voutp)", "v(voutn)"]
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def run_tone_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = tone.main()
    lines = capsys.readouterr().out.splitlines()
    return code, dict(line.split(" = ") for line in lines if " = " in line), lines


@pytest.mark.parametrize("hd2, hd3", [(-70.0, -60.0), (-60.0, -70.0)])
def test_tone_reads_the_second_harmonic_apart_from_the_third(tmp_path, monkeypatch, capsys, hd2, hd3):
    write_wrdata(tmp_path / "tone.txt", tone_record(hd2, hd3))
    code, printed, _ = run_tone_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(printed["hd2_db"]) == pytest.approx(hd2, abs=0.1)
    assert float(printed["hd3_db"]) == pytest.approx(hd3, abs=0.1)
    expected_thd = 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert float(printed["thd_db"]) == pytest.approx(expected_thd, abs=0.1)
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_tone_fails_on_a_missing_garbled_or_short_record(tmp_path, monkeypatch, capsys):
    code, printed, lines = run_tone_post(tmp_path, monkeypatch, capsys)  # no tone.txt
    assert code == 1 and not printed and lines[0].startswith("Error: tone measurement failed")
    table = tone_record(-70.0, -60.0)
    write_wrdata(tmp_path / "tone.txt", table)
    text = (tmp_path / "tone.txt").read_text().splitlines()
    text[5000] = text[5000].replace("e", "x", 1)  # one garbled number
    (tmp_path / "tone.txt").write_text("\n".join(text) + "\n")
    code, printed, lines = run_tone_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not printed and lines[0].startswith("Error:")
    write_wrdata(tmp_path / "tone.txt", {k: v[:6000] for k, v in table.items()})  # ends at 3 us, before its 40 samples
    code, printed, lines = run_tone_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not printed and lines[0].startswith("Error:")
    names = " ".join(["time", "v(clk)", "v(sp)", "v(sn)", "v(voutp)"])  # no v(voutn)
    rows = np.column_stack([table[n] for n in names.split()])
    (tmp_path / "tone.txt").write_text(names + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
    code, printed, lines = run_tone_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not printed and lines[0].startswith("Error:")


def kicked_read_record(t_step, period, tau, kick, tau_kick):
    """settle_record's phases and steps (a single pole tau from each transfer's rise), and in each
    integrator's read phase a kick of `kick` V (differential) decaying with tau_kick from the phase's
    rise: the next stage's charge, as INT1 meets it when it drives C12."""
    record = settle_record(t_step, period, tau)
    t = record["time"]
    k = np.ceil((t_step - 0.1e-9) / period)
    t2 = 0.1e-9 + k * period + 1e-9 + period / 2      # INT1's read phase (phase 2) rises
    t3 = t2 + period / 2                              # INT2's read phase (phase 1) rises
    for start, p, n in ((t2, "v(voutp)", "v(voutn)"), (t3, "v(xdut.o2p)", "v(xdut.o2n)")):
        bump = np.where(t >= start, kick * np.exp(-np.clip(t - start, 0, None) / tau_kick), 0.0)
        record[p], record[n] = record[p] + bump / 2, record[n] - bump / 2
    return record


@pytest.mark.parametrize("kick, tau_kick, slower", [(0.01, 3e-9, "read"), (0.001, 1e-9, "transfer")])
def test_settle_takes_the_worse_of_the_two_phases_in_either_order(kick, tau_kick, slower):
    """A transfer of one 1.5 ns pole settles to 0.2 % of its 0.1 V step in 1.5 ln(500) ns; a read phase
    kicked by 10 mV decaying with 3 ns takes 3 ln(10 / 0.2) ns, one kicked by 1 mV with 1 ns takes
    1 ln(1 / 0.2) ns: settle_ns is the slower of the two either way (INT2 alike, its band 0.1 mV)."""
    tau = 1.5e-9
    fast = kicked_read_record(settle.STEP_FAST, 50e-9, tau, kick, tau_kick)
    slow = kicked_read_record(settle.STEP_SLOW, 200e-9, tau, kick, tau_kick)
    result = settle.figures(fast, slow, VDD)
    transfer = tau * math.log(500) * 1e9
    read = tau_kick * math.log(kick / 2e-4) * 1e9
    read2 = tau_kick * math.log(kick / 1e-4) * 1e9
    print(f"{slower} slower: {result}")
    assert result["settle_transfer_ns"] == pytest.approx(transfer, rel=0.01)
    assert result["settle_read_ns"] == pytest.approx(read, rel=0.02)
    assert result["settle_ns"] == pytest.approx(max(transfer, read), rel=0.02)
    assert result["settle_int2_ns"] == pytest.approx(max(transfer, read2), rel=0.02)
    assert (result["settle_ns"] == result["settle_read_ns"]) == (slower == "read")


@pytest.mark.parametrize("fo", [1.6e6, 2.3e6])
def test_the_skirt_is_the_worse_side_in_either_order(fo):
    """A band-pass centred low (1.6 MHz) has its weaker skirt at 1 MHz, one centred high (2.3 MHz) at
    4 MHz: skirt_db is 20 log10 of the 2 MHz gain over the larger of the other two, either way."""
    from muntjac.measure import biquad_response
    w = 2 * math.pi * fo / FS
    r = 1 - w / 2                                    # poles at r e^(+-jw): Q about 1
    num, den = np.array([0.0, 1.0, -1.0]), np.array([1.0, -2 * r * math.cos(w), r * r])
    h = biquad_response(num, den, response.TONES, FS)
    g = {f: abs(v) for f, v in zip(response.TONES, h)}
    one, four = 20 * math.log10(g[2e6] / g[1e6]), 20 * math.log10(g[2e6] / g[4e6])
    result = response.figures(h)
    print(f"fo {fo / 1e6} MHz: skirts {one:.3f} dB at 1 MHz, {four:.3f} dB at 4 MHz; {result['skirt_db']:.3f}")
    assert (one < four) == (fo < 2e6)
    assert result["skirt_db"] == pytest.approx(min(one, four), abs=1e-9)
    assert result["skirt_1m_db"] == pytest.approx(one, abs=1e-9) and result["skirt_4m_db"] == pytest.approx(four, abs=1e-9)
