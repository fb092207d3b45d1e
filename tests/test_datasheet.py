"""The datasheet generator on a small self-made run folder (written here: a few values.csv rows,
short records from known signals) and the error model's self-made fixtures (tests/cases/model_*.json)."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from muntjac import datasheet, provenance, response, settle
from muntjac.measure import biquad_response

CASES = Path(__file__).parent / "cases"
CORNERS = {"typical": ("tt", 1.2, 27), "slow_hot": ("ss", 1.08, 85), "slow_cold": ("ss", 1.08, 0),
           "fast_cold": ("ff", 1.32, 0)}
FS = 20e6
HD3 = 0.01  # the tone's third harmonic against its fundamental: -40 dBc
# a band-pass biquad in the IP's form, for the nine small tones
NUM, DEN = np.array([0.0, 0.4433, -0.4433]), np.array([1.0, -(2 - 0.4551 - 0.282), 1 - 0.4551])


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in data) + "\n")


def clock(t, vdd, period=50e-9):
    """0 to vdd, rising at 0.1 ns + n period, falling half a period later."""
    return np.where(((t - 0.1e-9) % period) < period / 2, vdd, 0.0) * (t >= 0.1e-9)


def held(t, values, changes):
    idx = np.searchsorted(changes, t, side="right") - 1
    return np.where(idx >= 0, np.asarray(values)[np.clip(idx, 0, None)], 0.0)


def tone_record(vdd):
    """A 2 MHz tone of 0.1 V and its output 0.05 V with a third harmonic at HD3, held from 10 ns
    before each read edge, on a 0.5 ns grid."""
    t = np.arange(0, 4.3e-6, 0.5e-9)
    n = np.arange(100)
    edges = 0.1e-9 + 50e-9 * n
    y = 0.05 * np.cos(2 * np.pi * 2e6 * edges) + 0.05 * HD3 * np.cos(3 * 2 * np.pi * 2e6 * edges)
    emf = 0.05 * np.cos(2 * np.pi * 2e6 * t)
    out = held(t, y, edges - 10e-9)
    return {"time": t, "v(clk)": clock(t, vdd), "v(sp)": 0.6 + emf, "v(sn)": 0.6 - emf,
            "v(voutp)": 0.6 + out / 2, "v(voutn)": 0.6 - out / 2}


def response_record(vdd):
    """The nine tones of tb_biquad_response at the input, and the known biquad's answer to them
    at each read edge, held."""
    t = np.arange(0, 5.2e-6, 0.5e-9)
    edges = 0.1e-9 + 50e-9 * np.arange(104)
    h = biquad_response(NUM, DEN, response.TONES, FS)
    x = sum(0.005 * np.cos(2 * np.pi * f * t) for f in response.TONES)
    y = sum(0.005 * abs(g) * np.cos(2 * np.pi * f * edges + np.angle(g)) for f, g in zip(response.TONES, h))
    out = held(t, y, edges - 10e-9)
    return {"time": t, "v(clk)": clock(t, vdd), "v(sp)": 0.6 + x / 2, "v(sn)": 0.6 - x / 2,
            "v(voutp)": 0.6 + out / 2, "v(voutn)": 0.6 - out / 2}


def settle_record(vdd, t_step, period, tau=1.5e-9, grid=0.25e-9):
    """Phases (p1 high with clk, early copies falling 1 ns sooner) and INT1's output stepping by
    0.1 V from the rise of the first phase 1 after t_step, exponentially with tau; INT2's by 0.05 V
    in the next phase."""
    t = np.arange(0, t_step + 4 * period, grid)
    half, ph = period / 2, (t - 0.1e-9) % period
    p1 = np.where((ph > 1e-9) & (ph < half - 0.5e-9), vdd, 0.0)
    p1e = np.where((ph > 1e-9) & (ph < half - 1.5e-9), vdd, 0.0)
    p2 = np.where((ph > half + 1e-9) & (ph < period - 0.5e-9), vdd, 0.0)
    p2e = np.where((ph > half + 1e-9) & (ph < period - 1.5e-9), vdd, 0.0)
    t1 = 0.1e-9 + np.ceil((t_step - 0.1e-9) / period) * period + 1e-9
    v1 = 0.1 * (1 - np.exp(-np.clip(t - t1, 0, None) / tau))
    v2 = 0.05 * (1 - np.exp(-np.clip(t - t1 - half, 0, None) / tau))
    return {"time": t, "v(clk)": clock(t, vdd, period), "v(xdut.p1)": p1, "v(xdut.p1e)": p1e, "v(xdut.p2)": p2,
            "v(xdut.p2e)": p2e, "v(voutp)": 0.6 + v1 / 2, "v(voutn)": 0.6 - v1 / 2,
            "v(xdut.o2p)": 0.6 + v2 / 2, "v(xdut.o2n)": 0.6 - v2 / 2}, t1


CORNER_TOML = "".join(f'[[corner]]\nname = "{c}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\nparams = {{vcm = 0.6}}\n'
                      for c, (p, v, t) in CORNERS.items())
LIMITS = CORNER_TOML + """
[[spec]]
name = "gain"
figure = "tb_biquad_tone.gain_db"
min = -0.5
max = 0.5
unit = "dB"
about = "midband gain, with a | in its words, schematic"

[[spec]]
name = "thd"
figure = "tb_biquad_tone.thd_db"
max = -50
unit = "dB"
about = "THD"

[[spec]]
name = "fo"
figure = "model.fo_mhz"
min = 1.98
max = 2.02
unit = "MHz"
about = "centre frequency, model"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
min = 0
max = 200
unit = "uVrms"
corners = ["typical"]
about = "noise estimate"

[[spec]]
name = "ron"
figure = "tb_tg_ron.ron_ohm"
min = 0
max = 400
unit = "Ohm"
about = "switch on-resistance"

[[spec]]
name = "thd_stretch"
figure = "tb_biquad_tone.thd_db"
max = -60
unit = "dB"
corners = ["typical"]
stretch = true
about = "THD, stretch"
"""
CONFIG = """include = "signoff/case.limits.toml"
[library]
cells = ["muntjac_blk", "muntjac_plain"]
schematic = "x/{cell}.spice"
[[cell]]
name = "muntjac_blk"
layout = "blk.gds"
[[bench]]
name = "tb_biquad_tone"
deck = "benches/tone.sp"
[[bench]]
name = "tb_biquad_response"
deck = "benches/response.sp"
[[bench]]
name = "tb_int_settle"
deck = "benches/settle.sp"
[[bench]]
name = "tb_tg_ron"
deck = "benches/ron.sp"
[[bench]]
name = "noise"
command = "true"
"""
INT1_LIMITS = CORNER_TOML + """
[[spec]]
name = "blk_settling"
figure = "tb_blk_settle.settle_ns"
min = 0
max = 22
unit = "ns"
corners = ["slow_hot", "slow_cold"]
about = "the drawn block alone settles"
"""
INT1_CONFIG = """include = "signoff/case_int1.limits.toml"
[library]
cells = ["muntjac_blk"]
schematic = "x/{cell}.spice"
[[cell]]
name = "muntjac_blk"
layout = "blk.gds"
[[bench]]
name = "tb_blk_settle"
deck = "benches/blk.sp"
"""
CROSSINGS = """# Crossings

Generated by `make crossings` (crossings/run.sh) on 2026-01-01 from commit abc1234; committed with
that script.

## hot_low: ff, 1.08 V, 85 C

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switch on-resistance | at most 400 | 500 | Ohm | hot_low | 500 | 500 | missed on the schematic |
| THD | at most -50 | -60 | dB | hot_low | -60 | -60 | met on the schematic |

## cold_high: ss, 1.32 V, 0 C

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switch on-resistance | at most 400 | 300 | Ohm | cold_high | 300 | 300 | met on the schematic |

## Notes

- words
"""
README = """# case

## Block diagram

```
 vin --> [ INT1 ] --> [ INT2 ] --> vout
## not a heading inside the fence
```

H(z) words.

## Results

not in the diagram
"""


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "".join(f'{r},"{w}",{v},u,schematic\n' for r, w, v in rows)


def build_case(root, swap=False, model=True, mismatch=True, extracted=True):
    """A project root with a run of signoff/case.toml (run/) and of signoff/case_int1.toml
    (run_int1/). With swap, the unequal values of each row stand at each other's corners."""
    for name, text in {"signoff/case.limits.toml": LIMITS, "signoff/case.toml": CONFIG,
                       "signoff/case_int1.limits.toml": INT1_LIMITS, "signoff/case_int1.toml": INT1_CONFIG,
                       "benches/tone.sp": "tone\nXdut a b muntjac_blk\n.end\n",
                       "benches/response.sp": "response\nXdut a b muntjac_blk\n.end\n",
                       "benches/settle.sp": "settle\nXdut a b muntjac_blk\n.end\n",
                       "benches/ron.sp": "ron\n* muntjac_blk only in a comment\nX1 a b muntjac_plain\n.end\n",
                       "benches/blk.sp": "blk\nXdut a b muntjac_blk\n.end\n",
                       "README.md": README, "doc/crossings.md": CROSSINGS, "doc/layout.png": "not read"}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    if mismatch:
        (root / "doc/mismatch.md").write_text("# Mismatch\n")
    spec = root / "run" / "spec"
    gain = [0.1, 0.3] if not swap else [0.3, 0.1]  # typical, slow_hot
    ron = [100.0, 380.0] if not swap else [380.0, 100.0]
    rows = [("gain", "typical", gain[0]), ("gain", "slow_hot", gain[1]), ("gain", "slow_cold", 0.2),
            ("gain", "fast_cold", -0.2), ("thd", "typical", -80), ("thd", "slow_hot", -70), ("thd", "slow_cold", -60),
            ("thd", "fast_cold", -90), ("noise", "typical", 150), ("thd_stretch", "typical", -80),
            ("ron", "typical", ron[0]), ("ron", "slow_hot", ron[1]), ("ron", "slow_cold", 200), ("ron", "fast_cold", 50)]
    if swap:
        rows.reverse()
    (spec).mkdir(parents=True)
    (spec / "values.csv").write_text(values_csv(rows))
    items = [{"name": n, "status": "pass"} for n in ("gain", "thd", "noise", "ron")] + \
        [{"name": "fo", "status": "fail", "pending": "the model"}]
    (root / "run" / "report.json").write_text(json.dumps(
        {"version": "t", "name": "case", "verdict": "OPEN",
         "checks": {"spec": {"items": items, "notes": ["stretch row thd_stretch, met on the schematic: -80 dB"]}}}))
    header = "* The cells of bench B\n" + ("* muntjac_blk, extracted by the project\n" if extracted else "") + "* muntjac_blk\n"
    for corner, (_, vdd, _) in CORNERS.items():
        for bench in ("tb_biquad_tone", "tb_biquad_response"):
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(header)
        write_table(spec / "tb_biquad_response" / corner / "response.txt", response_record(vdd))
        (spec / "tb_biquad_response" / corner / "post.log").write_text("fo_mhz = 1.996\nq = 1.006\n")
        if model:
            (spec / "model" / corner).mkdir(parents=True)
            record = json.loads((CASES / f"model_{corner}.json").read_text())
            record["source"]["digest"] = provenance.digest()
            (spec / "model" / corner / "model.json").write_text(json.dumps(record))
    write_table(spec / "tb_biquad_tone" / "typical" / "tone.txt", tone_record(1.2))
    for corner in ("slow_hot", "slow_cold"):
        (spec / "tb_int_settle" / corner).mkdir(parents=True)
        (spec / "tb_int_settle" / corner / "cells.spice").write_text(header)
    write_table(spec / "tb_int_settle/slow_cold/settle_fast.txt", settle_record(1.08, settle.STEP_FAST, 50e-9)[0])
    write_table(spec / "tb_int_settle/slow_cold/settle_slow.txt", settle_record(1.08, settle.STEP_SLOW, 200e-9)[0])
    (spec / "noise" / "typical").mkdir(parents=True)
    (spec / "noise" / "typical" / "command.log").write_text(
        "* an estimate\n* netlist: INT1 extracted, the other blocks schematic\n"
        f"* source: commit abc1234def, digest {provenance.digest()}\n"
        "share_ota1_uvrms = 120\nshare_cin_uvrms = 90\nnoise_uvrms = 150\n")
    spec1 = root / "run_int1" / "spec"
    (spec1 / "tb_blk_settle" / "slow_cold").mkdir(parents=True)
    (spec1 / "tb_blk_settle" / "slow_cold" / "cells.spice").write_text(header)
    (spec1 / "values.csv").write_text(values_csv([("blk_settling", "slow_hot", 16.0), ("blk_settling", "slow_cold", 18.0)]))
    (root / "run_int1" / "report.json").write_text(json.dumps(
        {"version": "t", "name": "case_int1", "verdict": "OPEN",
         "checks": {"spec": {"items": [{"name": "blk_settling", "status": "fail", "pending": "tool"}], "notes": []}}}))


def generate(root, monkeypatch, *flags):
    monkeypatch.chdir(root)
    return datasheet.main(["run", "run_int1", "--run", "a test run of abc1234", "--out", "out", *flags])


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("swap", [False, True])
def test_writes_the_datasheet_with_min_max_and_worst_in_either_order(tmp_path, monkeypatch, swap):
    build_case(tmp_path, swap=swap)
    assert generate(tmp_path, monkeypatch) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    worst_gain = "slow_hot" if not swap else "typical"
    # | row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
    assert line_of(text, "gain").endswith(f"| -0.2 | {0.1 if not swap else 0.3} | 0.3 | 0.3 at {worst_gain} |  | met | pass | "
                                          "extracted BLK, rest schematic (the row asks for schematic) |")
    assert "- gain: the row asks for schematic; this run simulated extracted BLK, rest schematic." in text
    assert "midband gain, with a \\| in its words" in line_of(text, "gain")
    assert "| -60 at slow_cold |" in line_of(text, "thd")
    # the lower limit 0 of ron only marks a broken figure: its worst is its largest
    assert line_of(text, "ron").endswith(f"| 50 | {100 if not swap else 380} | 380 | 380 at {worst_gain} |  | met | pass | schematic |")
    assert line_of(text, "fo").endswith("| 1.99 | 1.996 | 1.997 | 1.99 at slow_hot |  | met | fail (open item) | "
                                        "model, on INT1 extracted, the other blocks schematic |")
    assert line_of(text, "noise").endswith("| estimate (.noise and kT/C), on INT1 extracted, the other blocks schematic |")
    assert "commit abc1234, the same as muntjac/ holds now" in text
    assert "  - the integrators' settling residuals and the sampling instant: the whole biquad, a step, INT1 extracted" in text
    assert "block benches" not in text
    assert "| stretch | met | stretch, met |" in line_of(text, "thd_stretch")
    assert line_of(text, "blk_settling").endswith("| 16 | not set | 18 | 18 at slow_cold |  | met | fail (open item) | "
                                                  "extracted BLK, rest schematic |")
    assert "a test run of abc1234" in text.split("## 1.")[0]
    assert "## not a heading inside the fence" in text and "not in the diagram" not in text
    assert "- hot_low (ff, 1.08 V, 85 C): 1 of 2 rows met; not met: ron (missed on the schematic)." in text
    assert "- cold_high (ss, 1.32 V, 0 C): 1 of 1 rows met." in text
    assert "[The mismatch record](../doc/mismatch.md)" in text
    assert "| ota1 | 120 | 125 |" in text and "| total | 150 | 196.7 |" in text
    for name in ("response", "spectrum", "settling", "gain_sweep"):
        png = tmp_path / "out" / f"datasheet_{name}.png"
        assert png.read_bytes()[:4] == b"\x89PNG" and png.stat().st_size < 100_000


def test_without_the_model_says_so_and_a_missing_model_fails(tmp_path, monkeypatch, capsys):
    build_case(tmp_path, model=False, mismatch=False)
    assert generate(tmp_path, monkeypatch, "--no-mismatch") == 1
    assert "spec/model: no such folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "datasheet_gain_sweep.png").write_bytes(b"stale")
    assert generate(tmp_path, monkeypatch, "--no-model", "--no-mismatch") == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert line_of(text, "fo").endswith("| absent | absent | absent | |  | not judged | fail (open item) | model (not run) |")
    assert "The error model's figures are absent" in text and "doc/mismatch.md) is absent" in text
    assert not (tmp_path / "out" / "datasheet_gain_sweep.png").exists()
    # the flag where the model did run is a contradiction, not a licence to leave it out
    build_case(tmp_path / "b")
    assert generate(tmp_path / "b", monkeypatch, "--no-model") == 1


def test_a_run_simulated_from_schematics_is_labelled_so(tmp_path, monkeypatch):
    build_case(tmp_path, extracted=False)
    assert generate(tmp_path, monkeypatch) == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert line_of(text, "gain").endswith("| schematic (BLK drawn, simulated from its schematic in this run) |")


def test_source_labels():
    assert datasheet.source("model", [], []) == "model"
    assert datasheet.source("model", [], [], "schematic") == "model, on schematic"
    assert datasheet.source("tb_x", ["muntjac_int1"], ["muntjac_int1"]) == "extracted INT1, rest schematic"
    assert datasheet.source("tb_y", [], []) == "schematic"
    assert datasheet.source("noise", [], [], "INT1 extracted, the other blocks schematic") == \
        "estimate (.noise and kT/C), on INT1 extracted, the other blocks schematic"


@pytest.mark.parametrize("about, made, clash", [
    ("offset, schematic", "extracted INT1, rest schematic", "the row asks for schematic; this run simulated extracted INT1, rest schematic"),
    ("settling, extracted integrator", "schematic", "the row asks for extracted; this run simulated schematic"),
    ("offset, schematic", "schematic (INT1 drawn, simulated from its schematic in this run)", ""),
    ("gain, extracted integrator", "extracted INT1, rest schematic", ""),
    ("noise estimate", "INT1 extracted, the other blocks schematic", ""),
])
def test_a_row_whose_words_ask_for_another_netlist_than_its_run_is_marked(about, made, clash):
    assert datasheet.contradiction(about, made) == clash


@pytest.mark.parametrize("row, values, worst", [
    ({"min": -0.5, "max": 0.5}, [0.1, 0.3], (0.3, "slow_hot")),
    ({"min": -0.5, "max": 0.5}, [0.3, 0.1], (0.3, "typical")),
    ({"min": -0.5, "max": 0.5}, [-0.4, 0.3], (-0.4, "typical")),
    ({"max": -50}, [-80, -60], (-60, "slow_hot")),
    ({"max": -50}, [-60, -80], (-60, "typical")),
    ({"min": 60}, [75, 65], (65, "slow_hot")),
    ({"min": 60}, [65, 75], (65, "typical")),
    ({"min": 0, "max": 5}, [0, 3], (3, "slow_hot")),
    ({"min": 0, "max": 5}, [3, 0], (3, "typical")),
])
def test_summary_picks_min_max_and_worst(row, values, worst):
    row = dict(row, name="r", corners=["typical", "slow_hot"])
    got = {c: [(v, c, "schematic")] for c, v in zip(["typical", "slow_hot"], values)}
    s = datasheet.summarize(row, got, list(CORNERS))
    assert (s["low"], s["high"]) == (min(values), max(values))
    assert (s["worst"], s["worst_corner"]) == worst
    assert s["typical"] == f"{values[0]:.4g}"
    assert s["met"] == all(row.get("min", -1e9) <= v <= row.get("max", 1e9) for v in values)
    with pytest.raises(datasheet.DatasheetError):  # a corner of the row without a value is a hole
        datasheet.summarize(row, {"typical": got["typical"]}, list(CORNERS))


def test_spectrum_reads_a_known_tone_in_dbc():
    k = np.arange(40)
    x = 0.5 + np.cos(2 * np.pi * 4 * k / 40) + HD3 * np.cos(2 * np.pi * 12 * k / 40) + 0.001 * np.cos(np.pi * k)
    bins, dbc = datasheet.spectrum_dbc(x, 4)
    assert bins.size == 21
    assert dbc[4] == pytest.approx(0.0, abs=1e-9)
    assert dbc[12] == pytest.approx(-40.0, abs=1e-6)          # not -34 (2x) or -46
    assert dbc[20] == pytest.approx(-60.0, abs=1e-6)          # Nyquist bin, cosine part
    assert dbc[0] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert dbc[7] < -200
    f, dbc = datasheet.tone_spectrum(tone_record(1.2), 1.2)   # as tone.py samples the record
    assert f[4] == pytest.approx(2e6) and dbc[4] == pytest.approx(0.0, abs=1e-9)
    assert f[12] == pytest.approx(6e6) and dbc[12] == pytest.approx(-40.0, abs=1e-3)


def test_response_tones_are_the_known_biquads_gains():
    f, db = datasheet.response_tones(response_record(1.2), 1.2)
    want = 20 * np.log10(np.abs(biquad_response(NUM, DEN, response.TONES, FS)))
    assert np.allclose(f, response.TONES) and np.allclose(db, want, atol=0.01)


def test_settling_trace_has_the_known_error_and_sign():
    tau = 1.5e-9
    fast, t1 = settle_record(1.08, settle.STEP_FAST, 50e-9, tau)
    slow, _ = settle_record(1.08, settle.STEP_SLOW, 200e-9, tau)
    traces, step = datasheet.settling_traces(fast, slow, 1.08)
    assert step == pytest.approx(0.1, rel=1e-4)
    transfer = traces[0]
    assert transfer["start"] == pytest.approx(t1, abs=0.25e-9)   # the phase's rise, where the step starts
    at = np.argmin(np.abs(transfer["t_ns"] - 1.5))
    t = transfer["start"] + transfer["t_ns"][at] * 1e-9 - t1
    assert transfer["error_pct"][at] == pytest.approx(-100 * math.exp(-t / tau), abs=0.01)  # below its final value
    assert transfer["settle_ns"] == pytest.approx(tau * math.log(500) * 1e9, abs=0.2)
    assert datasheet.error_pct(0.101, 0.1, 0.1) == pytest.approx(1.0)
    assert datasheet.error_pct(0.099, 0.1, -0.1) == pytest.approx(1.0)


def test_missing_values_fail(tmp_path, monkeypatch, capsys):
    build_case(tmp_path)
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert generate(tmp_path, monkeypatch) == 1
    err = capsys.readouterr().err
    assert err.startswith("datasheet: ") and "values.csv: no such file" in err and err.count("\n") == 1
    assert not (tmp_path / "out" / "datasheet.md").exists()


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],                                    # cut short
    lambda text: text.replace('"fo_mhz": 1.996', '"fo_mhz": "1.996"'),      # a number as a string
    lambda text: text.replace('"corner": "typical"', '"corner": "slow_hot"'),  # another corner's
    lambda text: text.replace('"gain_agree_db"', '"gain_agreement_db"'),    # an entry renamed
])
def test_a_garbled_model_fails(tmp_path, monkeypatch, capsys, damage):
    build_case(tmp_path)
    path = tmp_path / "run" / "spec" / "model" / "typical" / "model.json"
    path.write_text(damage(path.read_text()))
    assert generate(tmp_path, monkeypatch) == 1
    err = capsys.readouterr().err
    assert "model.json" in err and err.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_records_of_other_sources_or_another_commit_fail(tmp_path, monkeypatch, capsys):
    """M4: a model.json made by other model sources than muntjac/ holds (an older model), a noise log
    without its sources' record, or --run naming another commit than the records: no datasheet."""
    build_case(tmp_path)
    path = tmp_path / "run" / "spec" / "model" / "slow_hot" / "model.json"
    record = json.loads(path.read_text())
    record["source"]["digest"] = "0" * 64
    path.write_text(json.dumps(record))
    assert generate(tmp_path, monkeypatch) == 1
    assert "run it again" in capsys.readouterr().err
    build_case(tmp_path / "b")
    log = tmp_path / "b" / "run" / "spec" / "noise" / "typical" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("* source")))
    assert generate(tmp_path / "b", monkeypatch) == 1
    build_case(tmp_path / "c")
    monkeypatch.chdir(tmp_path / "c")
    assert datasheet.main(["run", "run_int1", "--run", "a test run of 9999999", "--out", "out"]) == 1
    assert "ran from commit abc1234" in capsys.readouterr().err
    assert not (tmp_path / "c" / "out").exists()


def test_other_missing_or_garbled_inputs_fail(tmp_path, monkeypatch):
    build_case(tmp_path)
    log = tmp_path / "run" / "spec" / "noise" / "typical" / "command.log"
    log.write_text(log.read_text() + "share_cd_uvrms = lots\n")
    assert generate(tmp_path, monkeypatch) == 1
    build_case(tmp_path / "b")
    (tmp_path / "b" / "doc" / "mismatch.md").unlink()
    assert generate(tmp_path / "b", monkeypatch) == 1
    assert generate(tmp_path / "b", monkeypatch, "--no-mismatch") == 0
    build_case(tmp_path / "c")
    (tmp_path / "c" / "run" / "spec" / "tb_biquad_tone" / "typical" / "tone.txt").unlink()
    assert generate(tmp_path / "c", monkeypatch) == 1
    build_case(tmp_path / "d")
    report = json.loads((tmp_path / "d" / "run_int1" / "report.json").read_text())
    report["checks"]["spec"]["items"] = []   # signoff's word on a row is missing
    (tmp_path / "d" / "run_int1" / "report.json").write_text(json.dumps(report))
    assert generate(tmp_path / "d", monkeypatch) == 1
    with pytest.raises(SystemExit):
        datasheet.main(["run"])                 # --run is required
