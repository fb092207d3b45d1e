"""The datasheet: doc/datasheet.md and its curves doc/datasheet_*.png, from the last sign-off run.

    python3 -m muntjac.datasheet RUN [RUN ...] --run "WORDS" [--out doc] [--no-model] [--no-mismatch]

Run from the project's root. Each RUN is a signoff run folder (build/signoff/NAME: report.json,
spec/values.csv, spec/BENCH/CORNER/), judged with signoff/NAME.toml (NAME from its report.json).
The first RUN is the whole biquad's: its rows, its curves (tone.txt, response.txt, settle_*.txt),
the noise estimate's command.log and the error model's spec/model/CORNER/model.json; each further
RUN adds its rows. WORDS name the run in the head (its commit, how and when it was made): the run
folder does not hold its commit.

Every input it reads must be there and read cleanly; otherwise it prints one line 'datasheet: ...',
exits 1 and writes nothing. Only --no-model (the run has no spec/model folder: the error model has
not run) and --no-mismatch (doc/mismatch.md is not there) let it write without those, and the
datasheet then says plainly what is absent.
"""

import argparse
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, provenance, report, response, settle, tone
from .circuit import netlist_kind
from .measure import MeasurementError, clocked_samples, read_table

BAND = 0.002  # the settling rows' band, a share of the step
NOISE = "estimate (.noise and kT/C)"
DPI = 100  # the curves are a few inches at this resolution: small PNGs


class DatasheetError(ValueError):
    """An input that the datasheet needs is missing or garbled."""


def fmt(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------- inputs


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def corner_entries(config):
    """The [[corner]] entries of a configuration and the file it includes, in their order."""
    data = load_toml(config)
    found = load_toml(data["include"]).get("corner", []) if data.get("include") else []
    found += data.get("corner", [])
    if not found:
        raise DatasheetError(f"{config}: no [[corner]] entries")
    for corner in found:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{config}: a [[corner]] entry lacks name, process, vdd or temp: {corner}")
    return found


def read_run(folder):
    """{folder, name, config, report, values} of one signoff run folder."""
    folder = Path(folder)
    try:
        data = json.loads((folder / "report.json").read_text())
        name = data["name"]
        verdict = data["verdict"]
        items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
        notes = [str(note) for note in data["checks"]["spec"]["notes"]]
    except OSError as error:
        raise DatasheetError(f"{folder}/report.json: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{folder}/report.json: garbled ({error!r})") from None
    config = Path("signoff") / f"{name}.toml"
    if not config.is_file():
        raise DatasheetError(f"{folder}: its configuration {config} is not a file")
    values_csv = folder / "spec" / "values.csv"
    if not values_csv.is_file():
        raise DatasheetError(f"{values_csv}: no such file")
    try:
        values = report.read_values(values_csv)
        rows = report.rows(config)
        drawn = report.drawn_in_benches(config)
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return {"folder": folder, "name": name, "config": config, "verdict": verdict, "version": data.get("version", "?"),
            "items": items, "notes": notes, "values": values, "rows": rows, "drawn": drawn, "corners": corner_entries(config)}


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


def numbers(values, where, size=None):
    if not isinstance(values, list) or not values or (size is not None and len(values) != size):
        raise DatasheetError(f"{where}: not a list of {size or 'some'} numbers")
    return np.array([number(v, where) for v in values])


MODEL_ARRAYS = {"curve": ["f_hz", "mag_db", "phase_deg"],
                "tones": ["f_hz", "model_db", "model_deg", "transistor_db", "transistor_deg"]}
MODEL_NUMBERS = {"": ["fo_mhz", "q", "gain_db"],
                 "params": ["ota_gain_vv", "ota_cin_ff", "sample_delay_ns", "input_rc_ns"],
                 "agreement": ["gain_agree_db", "phase_agree_deg", "edge_agree_db"],
                 "mismatch": ["samples", "seed", "unit_sigma_pct", "fo_3sigma_pct", "q_3sigma_pct", "gain_3sigma_db"],
                 "noise": ["noise_uvrms"],
                 "offset": ["ota1_read_vv", "ota1_other_vv", "ota2_read_vv", "ota2_other_vv"]}


def load_model(path, corner):
    """The error model's output at one corner (model.json), every entry that the datasheet shows
    checked: numbers finite, lists of equal length, the corner its own."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error})") from None
    try:
        if data["corner"] != corner:
            raise DatasheetError(f"{path}: corner {data['corner']!r}, in the folder of {corner}")
        if not isinstance(data["netlist"], str) or not data["netlist"]:
            raise DatasheetError(f"{path}: no netlist named")
        netlist = data["netlist"]
        if netlist.endswith(".spice"):  # a model.json that names its netlist's file: the run's copy says what it holds
            try:
                netlist = netlist_kind((path.parent / "cells.spice").read_text())
            except (OSError, ValueError) as error:
                raise DatasheetError(f"{path.parent / 'cells.spice'}: {error}") from None
        model = {"corner": corner, "netlist": netlist}
        for group, names in MODEL_NUMBERS.items():
            source = data[group] if group else data
            model[group or "figures"] = {name: number(source[name], f"{path}: {group}.{name}") for name in names}
        model["settling_residual"] = {name: number(value, f"{path}: params.settling_residual.{name}")
                                      for name, value in data["params"]["settling_residual"].items()}
        model["shares_uvrms"] = {name: number(value, f"{path}: noise.shares_uvrms.{name}")
                                 for name, value in data["noise"]["shares_uvrms"].items()}
        model["source"] = source_of(data["source"], path)
        model["parameters_from"] = [{key: text(entry[key], f"{path}: parameters_from") for key in ("what", "bench", "netlist")}
                                    for entry in data["parameters_from"]]
        for group, names in MODEL_ARRAYS.items():
            size = len(data[group][names[0]]) if isinstance(data[group][names[0]], list) else None
            model[group] = {name: numbers(data[group][name], f"{path}: {group}.{name}", size) for name in names}
        sweep = data["gain_sweep"]
        a_db = numbers(sweep["a_db"], f"{path}: gain_sweep.a_db")
        model["gain_sweep"] = {"a_db": a_db}
        for kind in ("built", "conventional"):
            model["gain_sweep"][kind] = {name: numbers(sweep[kind][name], f"{path}: gain_sweep.{kind}.{name}", a_db.size)
                                         for name in ("fo_mhz", "q", "gain_db")}
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled, no entry {error}") from None
    if model["curve"]["f_hz"].size < 10 or np.any(np.diff(model["curve"]["f_hz"]) <= 0):
        raise DatasheetError(f"{path}: curve.f_hz is not a rising grid of ten or more points")
    if not model["settling_residual"] or not model["shares_uvrms"]:
        raise DatasheetError(f"{path}: no settling residuals or no noise shares")
    return model


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise DatasheetError(f"{where}: {value!r} is not a text")
    return value


def source_of(record, where):
    """The sources that made a record (muntjac.provenance.record): {commit, changed, digest}; a digest
    other than that of muntjac/ as it stands means the record is older than the code that would make it."""
    if not isinstance(record, dict) or not isinstance(record.get("changed"), bool):
        raise DatasheetError(f"{where}: no record of its sources")
    found = {"commit": text(record.get("commit"), where), "changed": record["changed"], "digest": text(record.get("digest"), where)}
    if found["digest"] != provenance.digest():
        raise DatasheetError(f"{where}: made by the model's sources of commit {found['commit'][:7]}"
                             f"{' with changes' if found['changed'] else ''}, not by muntjac/ as it stands: run it again")
    return found


def made_from(models, noise_source, words):
    """The one commit that made the model's and the noise estimate's records, in words; it must be the
    commit that --run names."""
    sources = [m["source"] for m in (models or {}).values()] + [noise_source]
    commits = {(s["commit"], s["changed"]) for s in sources}
    if len(commits) != 1:
        raise DatasheetError(f"the model's and the noise estimate's records come from {len(commits)} sources: "
                             + ", ".join(f"{c[:7]}{' with changes' if changed else ''}" for c, changed in sorted(commits)))
    commit, changed = commits.pop()
    if commit == "unknown" or commit[:7] not in words:
        raise DatasheetError(f"--run names '{words}', but the model and the noise estimate ran from commit {commit[:7]}")
    return f"{commit[:7]}{' with changes to the model' if changed else ''}"


def load_models(folder, corners, no_model):
    """{corner: model} from spec/model/CORNER/model.json at every corner; None under --no-model,
    which needs the whole model folder to be absent."""
    where = Path(folder) / "spec" / "model"
    if no_model:
        if where.exists():
            raise DatasheetError(f"--no-model, but the run has {where}: drop the flag")
        return None
    if not where.is_dir():
        raise DatasheetError(f"{where}: no such folder (the error model has not run; --no-model writes the rest)")
    return {corner: load_model(where / corner / "model.json", corner) for corner in corners}


def model_figure(model, figure):
    """A model row's figure (model.NAME) from the model's output: a top-level figure or an agreement."""
    name = figure.split(".", 1)[1]
    for group in ("figures", "agreement"):
        if name in model[group]:
            return model[group][name]
    raise DatasheetError(f"the model's output has no figure {name} (row figure {figure})")


def read_command_log(path):
    """{name: value} of a command bench's log: 'name = number' lines; '*' lines are comments; any
    other line is garbled."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            found[match[1]] = number(float(match[2]), f"{path}: {match[1]}")
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: unparsed line {line.strip()!r}") from None
    return found


def noise_shares(path):
    """The noise estimate's total and shares (uVrms) from its command.log, the netlist it names and
    the record of its sources ('* netlist: ...' and '* source: commit C[ with changes], digest D')."""
    log = read_command_log(path)
    if "noise_uvrms" not in log:
        raise DatasheetError(f"{path}: no noise_uvrms line")
    shares = {m[1]: v for name, v in log.items() if (m := re.fullmatch(r"share_(\w+)_uvrms", name))}
    if not shares:
        raise DatasheetError(f"{path}: no share_*_uvrms lines")
    comments = Path(path).read_text()
    netlist = re.search(r"(?m)^\* netlist: (.+)$", comments)
    made = re.search(r"(?m)^\* source: commit (\S+?)( with changes)?, digest (\w+)$", comments)
    if not netlist or not made:
        raise DatasheetError(f"{path}: no '* netlist:' or '* source:' line")
    source = source_of({"commit": made[1], "changed": bool(made[2]), "digest": made[3]}, path)
    return log["noise_uvrms"], shares, netlist[1].strip(), source


def readme_section(path, heading="## Block diagram"):
    """The text of README.md between a heading and the next heading."""
    lines = Path(path).read_text().splitlines()
    if heading not in lines:
        raise DatasheetError(f"{path}: no '{heading}' heading")
    start = lines.index(heading) + 1
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("#") and not in_fence(lines, i)), len(lines))
    text = "\n".join(lines[start:end]).strip()
    if not text:
        raise DatasheetError(f"{path}: '{heading}' is empty")
    return text


def in_fence(lines, i):
    return sum(1 for line in lines[:i] if line.startswith("```")) % 2 == 1


def crossings_summary(path, names):
    """[(section, what, met, [rows not met])] from doc/crossings.md's tables (signoff's own, Status
    the last column), with the line that names how and from what commit it was made. `names` maps a
    row's `about` to its name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    made = re.search(r"^Generated by .*?(?=; committed|\n\n)", text, re.M | re.S)
    if not made:
        raise DatasheetError(f"{path}: no 'Generated by' line")
    sections, current = [], None
    for line in text.splitlines():
        if line.startswith("## "):
            current = None
            if (m := re.fullmatch(r"## (\w+): (.+)", line)):
                current = [m[1], m[2], 0, []]
                sections.append(current)
        elif current is not None and line.startswith("| ") and not line.startswith("| Row ") and not line.startswith("|---"):
            cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)[1:-1]]
            status = cells[-1]
            if status.startswith("met"):
                current[2] += 1
            else:
                current[3].append(f"{names.get(cells[0], cells[0])} ({status})")
    sections = [s for s in sections if s[2] or s[3]]
    if not sections:
        raise DatasheetError(f"{path}: no crossing table")
    return " ".join(made[0].split()), [tuple(s) for s in sections]


# ---------------------------------------------------------------- the rows


def margin(row, value):
    """How far a value is inside the row's limits (negative outside), to the nearer limit that
    bounds the figure: a lower limit of 0 under an upper limit only marks a negative value as a
    broken measurement, so the worst of such a row is its largest value."""
    guard = row.get("min") == 0 and row.get("max", 0) > 0
    sides = ([value - row["min"]] if "min" in row and not guard else []) + ([row["max"] - value] if "max" in row else [])
    if not sides:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(sides)


def set_at(row, corners):
    """The corners at which a row is set: its own list, typical for a sampled row, else all."""
    return row.get("corners", ["typical"] if "samples" in row else corners)


def summarize(row, got, corners):
    """A row's least and greatest value over its corners, its value(s) at typical, its worst (the
    value with the least margin to a limit, the first in corner order on a tie) and that corner, and
    whether every value meets the limits. `got` is {corner: [(value, where, netlist)]}."""
    wanted = set_at(row, corners)
    if missing := [c for c in wanted if not got.get(c)]:
        raise DatasheetError(f"row {row['name']}: no value at {', '.join(missing)}")
    values = [(v, c) for c in wanted for v, _, _ in got[c]]
    worst, worst_corner = min(values, key=lambda vc: margin(row, vc[0]))
    typical = got.get("typical") if "typical" in wanted else None
    if not typical:
        text = "not set"
    elif len(typical) == 1:
        text = fmt(typical[0][0])
    elif "sigma" in typical[0][1] or "samples" in typical[0][1]:
        text = " / ".join(fmt(v) for v, _, _ in typical) + f" ({typical[0][1].split(',', 1)[1].strip()})"
    elif len(typical) == 2:
        text = " / ".join(fmt(v) for v, _, _ in typical)
    else:
        text = f"{fmt(min(v for v, _, _ in typical))} to {fmt(max(v for v, _, _ in typical))} ({len(typical)} cases)"
    return {"low": min(v for v, _ in values), "high": max(v for v, _ in values), "typical": text,
            "worst": worst, "worst_corner": worst_corner,
            "met": all(report.cell(row, got[c])[1] for c in wanted)}


def extracted_in_run(spec, bench, cells):
    """The drawn cells that the run simulated extracted in every folder of the bench (signoff's
    cells.spice names each such cell '* CELL, extracted ...'); a cell extracted in some folders
    and not in others fails."""
    folders = sorted(p for p in (Path(spec) / bench).glob("*") if p.is_dir()) if (Path(spec) / bench).is_dir() else []
    if not folders:
        raise DatasheetError(f"{spec}/{bench}: no run folder")
    found = []
    for cell in cells:
        seen = set()
        for folder in folders:
            if not (folder / "cells.spice").is_file():
                raise DatasheetError(f"{folder}/cells.spice: no such file")
            seen.add(bool(re.search(rf"^\* {re.escape(cell)}, extracted", (folder / "cells.spice").read_text(), re.M)))
        if len(seen) > 1:
            raise DatasheetError(f"{spec}/{bench}: {cell} extracted in some runs and not in others")
        if seen == {True}:
            found.append(cell)
    return found


def short(cell):
    return cell.removeprefix("muntjac_").upper()


def source(bench, drawn, extracted, netlist=None):
    """What a row's figure is from: the model or the noise estimate (on the netlist their records
    name), or transistors (schematic, or with the drawn blocks extracted)."""
    if bench in ("model", "noise"):
        return ("model" if bench == "model" else NOISE) + (f", on {netlist}" if netlist else "")
    if extracted:
        return "extracted " + ", ".join(map(short, extracted)) + ", rest schematic"
    if drawn:
        return "schematic (" + ", ".join(map(short, drawn)) + " drawn, simulated from its schematic in this run)"
    return "schematic"


def asks_for(about):
    """The netlist a row's words ask for: 'schematic', 'extracted', or None where they name neither or both."""
    words = about.lower()
    named = [kind for kind in ("schematic", "extracted") if kind in words]
    return named[0] if len(named) == 1 else None


def contradiction(about, made):
    """A note where the row's words ask for one netlist and the run used another, else ''."""
    asked = asks_for(about)
    used = "extracted" if "extracted" in made.split(",")[0] else "schematic" if made.startswith("schematic") else None
    if asked and used and asked != used:
        return f"the row asks for {asked}; this run simulated {made}"
    return ""


def status(run, row):
    """signoff's word on a row in the run's report.json: its item's status, or for a stretch row
    (printed, gating nothing) its note."""
    name = row["name"]
    if row.get("stretch"):
        for note in run["notes"]:
            if (m := re.match(rf"stretch row {re.escape(name)}, (\w+)", note)):
                return f"stretch, {m[1]}"
        raise DatasheetError(f"{run['folder']}/report.json: no note on the stretch row {name}")
    item = run["items"].get(name)
    if item is None or "status" not in item:
        raise DatasheetError(f"{run['folder']}/report.json: no item for row {name}")
    return item["status"] + (" (open item)" if item.get("pending") else "")


def row_lines(run, models, noise_netlist=None):
    """The table's lines of one run's rows, and the notes they need. The model's rows name the netlist
    of its records, the noise row that of the estimate's log, the others that of their run folders."""
    names = [c["name"] for c in run["corners"]]
    lines, notes, benches = [], [], {}
    for row in run["rows"]:
        bench = row["figure"].split(".")[0]
        got = run["values"].get(row["name"], {})
        about = row.get("about", "").replace("|", "\\|")
        label = f"| {row['name']} | {about} | {report.limit(row).replace(' (stretch)', '')} | {row.get('unit', '')} |"
        stretch = "stretch" if row.get("stretch") else ""
        if bench == "model" and not got:
            if models is None:
                lines.append(f"{label} absent | absent | absent | | {stretch} | not judged | {status(run, row)} | model (not run) |")
                continue
            got = {c: [(model_figure(m, row["figure"]), c, "model")] for c, m in models.items()}
            notes.append(f"{row['name']}: from the model's model.json; signoff's values.csv holds no value for it")
        elif bench == "model" and models is not None:
            for corner, found in got.items():
                mine = model_figure(models[corner], row["figure"]) if corner in models else None
                if mine is None or any(not math.isclose(v, mine, rel_tol=1e-4, abs_tol=1e-9) for v, _, _ in found):
                    raise DatasheetError(f"row {row['name']} at {corner}: values.csv says {found[0][0]}, model.json {mine}")
        if bench not in benches and bench not in ("model", "noise"):
            drawn = run["drawn"].get(bench, [])
            benches[bench] = (drawn, extracted_in_run(run["folder"] / "spec", bench, drawn) if drawn else [])
        drawn, extracted = benches.get(bench, ([], []))
        netlist = {"model": model_netlist(models), "noise": noise_netlist}.get(bench)
        made = source(bench, drawn, extracted, netlist)
        clash = contradiction(row.get("about", ""), netlist if netlist else made)
        if clash:
            notes.append(f"{row['name']}: {clash}.")
        s = summarize(row, got, names)
        lines.append(f"{label} {fmt(s['low'])} | {s['typical']} | {fmt(s['high'])} | {fmt(s['worst'])} at {s['worst_corner']} | "
                     f"{stretch} | {'met' if s['met'] else 'missed'} | {status(run, row)} | "
                     f"{made}{' (the row asks for ' + asks_for(row.get('about', '')) + ')' if clash else ''} |")
    return lines, notes, benches


def model_netlist(models):
    """The netlist that the model's records name, one for all corners, or None without a model."""
    if not models:
        return None
    kinds = sorted({m["netlist"] for m in models.values()})
    return kinds[0] if len(kinds) == 1 else " or ".join(kinds) + " (by corner)"


# ---------------------------------------------------------------- measurements for the curves


def spectrum_dbc(samples, periods):
    """The DFT of once-a-cycle samples, bins 0 to n/2, each bin's amplitude in dB against the
    tone's (which makes `periods` whole periods in the record): (bins, dBc)."""
    x = np.asarray(samples, float)
    fundamental, _ = measure.tone(x, periods)
    if fundamental <= 0:
        raise MeasurementError("no tone in the record")
    n = x.size
    amplitude = np.abs(np.fft.rfft(x)) * 2.0 / n
    amplitude[0] /= 2
    if n % 2 == 0:
        amplitude[-1] /= 2
    return np.arange(amplitude.size), 20 * np.log10(np.maximum(amplitude / fundamental, 1e-12))


def tone_spectrum(table, vdd):
    """The output spectrum of tb_biquad_tone's record, sampled as muntjac.tone samples it: (f, dBc)."""
    t, clk = table["time"], table["v(clk)"]
    y = clocked_samples(t, clk, table["v(voutp)"] - table["v(voutn)"], vdd / 2, tone.START, tone.SAMPLES)
    bins, dbc = spectrum_dbc(y, tone.PERIODS)
    return bins * response.FS / tone.SAMPLES, dbc


def response_tones(table, vdd):
    """tb_biquad_response's nine tones' gains in dB, as muntjac.response computes them."""
    return response.TONES, 20 * np.log10(np.abs(response.gains(table, vdd)))


def error_pct(v, final, step):
    """The settling error in % of the step: positive above the final value."""
    return 100.0 * (np.asarray(v, float) - final) / step


def settling_traces(fast, slow, vdd):
    """INT1's error in its transfer phase and the read phase after it, each against the slow run's
    value at the end of that phase, in % of the transfer's step, as muntjac.settle measures it:
    [{start (s, the phase's rise), t_ns from it, error_pct, settle_ns (None if unsettled), read_ns}],
    step (V)."""
    wf = settle.windows(fast, vdd, settle.STEP_FAST)[:2]
    ws = settle.windows(slow, vdd, settle.STEP_SLOW)[:2]
    out_fast = fast["v(voutp)"] - fast["v(voutn)"]
    out_slow = slow["v(voutp)"] - slow["v(voutn)"]
    step, finals = settle.references(slow, out_slow, ws)
    times, _, _ = settle.settling(fast, slow, out_fast, out_slow, wf, ws, [BAND])
    t, traces = fast["time"], []
    for (a, b), final, settled in zip(wf, finals, times[BAND]):
        keep = (t >= a - 2e-9) & (t <= b)
        traces.append({"start": a, "t_ns": (t[keep] - a) * 1e9, "error_pct": error_pct(out_fast[keep], final, step),
                       "settle_ns": None if settled is None else settled * 1e9,
                       "read_ns": (b - settle.EDGE - a) * 1e9})
    return traces, step


def table_at(spec, bench, corner, name, columns):
    try:
        return read_table(Path(spec) / bench / corner / name, columns)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


# ---------------------------------------------------------------- curves


def figure(width=6.0, height=3.4, panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, panels, figsize=(width, height), squeeze=False)
    return fig, list(axes[0])


def png(fig):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return buffer.getvalue()


COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}


def plot_response(models, measured):
    """|H| over the corners, 0.3 to 8 MHz and near the peak: the model's curve as lines, the model
    run's three transistor tones as circles, tb_biquad_response's nine tones as crosses."""
    fig, axes = figure(7.5, 3.4, panels=2)
    for ax in axes:
        for corner, (f, db) in measured.items():
            colour = COLOURS.get(corner)
            if models:
                m = models[corner]
                ax.plot(m["curve"]["f_hz"] / 1e6, m["curve"]["mag_db"], color=colour, lw=1, label=f"{corner}, model")
                ax.plot(m["tones"]["f_hz"] / 1e6, m["tones"]["transistor_db"], "o", mfc="none", color=colour, ms=6)
            ax.plot(f / 1e6, db, "x", color=colour, ms=5, label=None if models else corner)
        ax.set_xscale("log")
        ax.minorticks_off()
        ax.set_xlabel("frequency (MHz)")
        ax.grid(True, lw=0.3)
    wide, near = axes
    for ax, ticks, x, y in [(wide, [0.3, 0.5, 1, 2, 4, 8], (0.3, 8), (-25, 3)), (near, [1.2, 1.5, 2, 2.5, 3, 3.5], (1.15, 3.6), (-4, 0.5))]:
        ax.set_xticks(ticks, [f"{t:g}" for t in ticks])
        ax.set_xlim(*x)
        ax.set_ylim(*y)
    wide.plot([], [], "ko", mfc="none", label="model's transistor run") if models else None
    wide.plot([], [], "kx", label="tb_biquad_response")
    wide.set_ylabel("|H| (dB)")
    wide.legend(fontsize=6.5, loc="lower center", ncol=2)
    near.set_title("near the peak", fontsize=9)
    return png(fig)


def plot_spectrum(f, dbc, thd):
    fig, (ax,) = figure()
    ax.vlines(f / 1e6, -160, dbc, lw=1.5)
    ax.plot(f / 1e6, dbc, "o", ms=3)
    for h in range(2, 6):
        k = (h * tone.PERIODS) % tone.SAMPLES
        k = min(k, tone.SAMPLES - k)
        ax.annotate(f"H{h}", (f[k] / 1e6, dbc[k]), textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7)
    ax.set_ylim(-160, 10)
    ax.set_xlabel("frequency (MHz), once-a-cycle samples at fs = 20 MHz")
    ax.set_ylabel("dBc")
    ax.set_title(f"output at typical, 400 mVpp 2 MHz tone: THD {thd:.1f} dB", fontsize=9)
    ax.grid(True, lw=0.3)
    return png(fig)


def plot_settling(traces):
    fig, axes = figure(7.0, 3.2, panels=2)
    for ax, trace, title in zip(axes, traces, ["INT1 transfer (phase 1)", "INT1 read (phase 2)"]):
        ax.axhspan(-100 * BAND, 100 * BAND, color="tab:green", alpha=0.2, lw=0, label="0.2 % band")
        ax.plot(trace["t_ns"], trace["error_pct"], lw=1)
        if trace["settle_ns"] is not None:
            ax.axvline(trace["settle_ns"], color="k", ls="--", lw=0.8, label=f"settled {trace['settle_ns']:.2f} ns")
        ax.axvline(trace["read_ns"], color="tab:red", ls=":", lw=0.8, label="charge frozen")
        ax.set_ylim(-1, 1)
        ax.set_xlabel("time from the phase's rise (ns)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("error (% of the step)")
    return png(fig)


def plot_gain_sweep(models):
    fig, axes = figure(7.0, 3.2, panels=2)
    sweep = models["typical"]["gain_sweep"]
    for ax, name, label, limits in zip(axes, ["fo_mhz", "q"], ["fo (MHz)", "Q"], [(1.98, 2.02), (0.95, 1.05)]):
        ax.axhspan(*limits, color="tab:green", alpha=0.15, lw=0, label="limits")
        ax.plot(sweep["a_db"], sweep["built"][name], "o-", ms=3, label="as built (FGI)")
        ax.plot(sweep["a_db"], sweep["conventional"][name], "s--", ms=3, label="conventional LDI")
        for corner, m in models.items():
            ax.axvline(20 * math.log10(m["params"]["ota_gain_vv"]), color=COLOURS.get(corner), lw=0.6, ls=":")
        ax.set_xlabel("OTA gain (dB)")
        ax.set_ylabel(label)
        ax.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    return png(fig)


# ---------------------------------------------------------------- the datasheet


PINS = [
    ("vdd", "supply", "supply", "{vdd_lo} to {vdd_hi} V ({vdd_typ} V typical)"),
    ("vss", "supply", "ground", "0 V"),
    ("clk", "input", "sampling clock: phase 1 while high, phase 2 while low; 50 % duty",
     "0 to vdd, 20 MHz, 200 ps edges; driven through 100 Ohm in the benches"),
    ("vcm", "input", "reference: the output common mode and every bottom plate's level; 20 pF on chip",
     "{vcm} V, through 1 kOhm in the benches"),
    ("vinp", "input", "differential input, positive side, common mode vcm",
     "400 mVpp differential at most (the THD row's tone); 1 kOhm source each side"),
    ("vinn", "input", "differential input, negative side", "as vinp"),
    ("voutp", "output", "band-pass output, positive side, common mode vcm",
     "valid at the rising edge of clk (the end of phase 2); 2 pF load a side"),
    ("voutn", "output", "band-pass output, negative side", "as voutp"),
]


def build(runs, models, curves_in, args, doc):
    """The datasheet's text and its PNGs {file name: bytes}."""
    main = runs[0]
    corners = main["corners"]
    by_name = {c["name"]: c for c in corners}
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    typical = by_name.get("typical")
    if typical is None:
        raise DatasheetError(f"{main['config']}: no corner named typical")
    vcm = typical.get("params", {}).get("vcm")
    if vcm is None:
        raise DatasheetError(f"{main['config']}: the typical corner sets no vcm")
    out = []
    w = out.append
    command = "python3 -m muntjac.datasheet " + " ".join(str(r["folder"]) for r in runs) + f' --run "{args.run}" --out {args.out}' \
        + (" --no-model" if models is None else "") + (" --no-mismatch" if args.no_mismatch else "")
    w("# muntjac-biquad datasheet")
    w("")
    w(f"Generated on {datetime.date.today().isoformat()} by `{command}` (muntjac/datasheet.py; not edited by hand) "
      f"from the sign-off run: {args.run}. The error model's and the noise estimate's records name the sources that "
      f"made them: commit {curves_in['made_from']}, the same as muntjac/ holds now.")
    w("")
    for run in runs:
        open_rows = [name for name, item in run["items"].items() if item.get("status") not in ("pass", "n/a")]
        w(f"- `{run['folder']}` (signoff {run['version']}, `{run['config']}`): verdict **{run['verdict']}**"
          + (f"; rows not passed in it: {', '.join(open_rows)}" if open_rows else "") + ".")
    w("")
    w("Only SIGNOFF PASS is signed off. Each figure below says what it is from: the error model, the "
      "schematic, or transistors with the drawn blocks extracted; the noise is an estimate.")
    w("")
    # 1
    w("## 1. The IP")
    w("")
    w(f"A fully differential switched-capacitor band-pass biquad on IHP SG13G2: fo 2.0 MHz, Q 1.0, 0 dB midband "
      f"gain, clocked at fs = 20 MHz (fs/fo = 10), for a supply of {min(vdds):.2f} to {max(vdds):.2f} V and "
      f"{min(temps):g} to {max(temps):g} C, untrimmed. Both integrators are finite-gain-insensitive, "
      "offset-compensated integrators: each stores its OTA's error voltage on a capacitor in one phase and "
      "cancels it in the next, so Q, the midband gain and the output offset rest on capacitor ratios rather than "
      "on the single-stage OTA's gain and offset. Both integrators (each with its OTA, CMFB and switch and "
      "capacitor array) and the arrays' switch are drawn; the bias and the phase generator are schematic.")
    w("")
    # 2
    w("## 2. Block diagram")
    w("")
    w(readme_section("README.md"))
    w("")
    # 3
    w("## 3. Pins and operating conditions")
    w("")
    w("| pin | direction | what it is | limits and conditions |")
    w("|---|---|---|---|")
    for pin, direction, what, cond in PINS:
        cond = cond.format(vdd_lo=f"{min(vdds):.2f}", vdd_hi=f"{max(vdds):.2f}", vdd_typ=f"{typical['vdd']:.2f}", vcm=f"{vcm:g}")
        w(f"| {pin} | {direction} | {what} | {cond} |")
    w("")
    w("| condition | value |")
    w("|---|---|")
    w(f"| supply vdd | {min(vdds):.2f} to {max(vdds):.2f} V, {typical['vdd']:.2f} V typical |")
    w(f"| temperature | {min(temps):g} to {max(temps):g} C, {typical['temp']:g} C typical |")
    w(f"| sampling clock fs | 20 MHz, 0 to vdd, 200 ps edges, through 100 Ohm |")
    w(f"| output load | 2 pF from each output to ground |")
    w(f"| source | 1 kOhm in series with each input; vcm {vcm:g} V through 1 kOhm |")
    w(f"| input | 400 mVpp differential at most (the THD rows) |")
    w("")
    w(f"The corners (the [[corner]] entries of `{main['config']}` and the file it includes):")
    w("")
    w("| corner | MOS | vdd (V) | temperature (C) | resistors | capacitors | HBT |")
    w("|---|---|---|---|---|---|---|")
    for c in corners:
        w(f"| {c['name']} | {c['process']} | {c['vdd']:.2f} | {c['temp']:g} | {c.get('res', 'typical')} | "
          f"{c.get('cap', 'typical')} | {c.get('hbt', 'typical')} |")
    w("")
    # 4
    w("## 4. Figures over the corners")
    w("")
    w("min, typical and max are over the corners at which the row is set (typical: the value at the typical "
      "corner, both ends of the 3 sigma interval for a sampled row, the range of a row with several cases); "
      "worst is the value nearest a limit (the largest, where a lower limit of 0 only marks a broken "
      "measurement); met: every value within the limit; signoff: the row's item in the run's report.json (or "
      "its note, for a stretch row); from: the model, the schematic, transistors with drawn blocks extracted (the bench "
      "holds them and the run simulated their extracted netlists), or the noise estimate.")
    notes, bench_sources = [], {}
    for run in runs:
        w("")
        w(f"### {run['name']} (`{run['config']}`, run folder `{run['folder']}`)")
        w("")
        w("| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |")
        w("|---|---|---|---|---|---|---|---|---|---|---|---|")
        lines, more, benches = row_lines(run, models if run is main else None, curves_in["noise"][2])
        out.extend(lines)
        notes += more
        bench_sources.update({b: source(b, d, e) for b, (d, e) in benches.items()})
    w("")
    if models is None:
        w("The error model's figures are absent: the run has no `model` bench folder (spec/model), so "
          "centre_frequency, q and the model's agreement rows have no value here and are not judged.")
    else:
        for note in notes:
            w(f"- {note}")
        w("")
        w("The error model at each corner (spec/model/CORNER/model.json):")
        w("")
        w("| corner | netlist of its parameters | OTA gain (V/V) | OTA input C (fF) | worst settling residual | "
          "sample delay (ns) | input RC (ns) | fo (MHz) | Q | gain (dB) | agreement: gain (dB), phase (deg), edges (dB) | "
          "OTA offset to output, read edge (OTA1, OTA2) |")
        w("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for corner, m in models.items():
            p, a, o = m["params"], m["agreement"], m["offset"]
            worst = max(m["settling_residual"].items(), key=lambda kv: abs(kv[1]))
            w(f"| {corner} | {m['netlist']} | {fmt(p['ota_gain_vv'])} | {fmt(p['ota_cin_ff'])} | {fmt(worst[1])} ({worst[0]}) | "
              f"{fmt(p['sample_delay_ns'])} | {fmt(p['input_rc_ns'])} | {fmt(m['figures']['fo_mhz'])} | {fmt(m['figures']['q'])} | "
              f"{fmt(m['figures']['gain_db'])} | {fmt(a['gain_agree_db'])}, {fmt(a['phase_agree_deg'])}, {fmt(a['edge_agree_db'])} | "
              f"{fmt(o['ota1_read_vv'])}, {fmt(o['ota2_read_vv'])} V/V |")
    w("")
    # 5
    total, shares, noise_netlist, _ = curves_in["noise"]
    w("## 5. Noise")
    w("")
    w("Input-referred noise from 1 to 3 MHz at typical. It is an ESTIMATE from .noise (the OTAs, through each "
      "phase's network) and kT/C (each switch's thermal noise as the capacitors freeze it, through the charge "
      "equations), not a periodic noise analysis: ngspice has none, and its devices are silent in transient. "
      f"The estimate ran on {noise_netlist}. Shares add in power; a share named INTk_A_B is the switches "
      "between nets A and B of integrator k (both halves), cmfbK those of its common-mode loop.")
    w("")
    model_shares = models["typical"]["shares_uvrms"] if models else None
    w("| source | estimate, noise bench (uVrms) | " + ("error model (uVrms) |" if models else "") )
    w("|---|---|" + ("---|" if models else ""))
    for name in list(shares) + [n for n in (model_shares or {}) if n not in shares]:
        here = fmt(shares[name]) if name in shares else "not listed"
        there = (f" {fmt(model_shares[name])} |" if name in model_shares else " not listed |") if models else ""
        w(f"| {name} | {here} |{there}")
    w(f"| total | {fmt(total)} |" + (f" {fmt(models['typical']['noise']['noise_uvrms'])} |" if models else ""))
    w("")
    w(f"From `{main['folder']}/spec/noise/typical/command.log`" + (" and the model's model.json at typical." if models
      else "; the error model's noise figures are absent (the model has not run)."))
    w("")
    # 6
    made, sections = curves_in["crossings"]
    w("## 6. Crossings and mismatch")
    w("")
    w(f"[The crossings' record](" + rel(doc / "crossings.md", args.out) + f"): {made}. Status lines of its tables:")
    w("")
    for name, what, met, missed in sections:
        w(f"- {name} ({what}): {met} of {met + len(missed)} rows met" + (f"; not met: {', '.join(missed)}" if missed else "") + ".")
    w("")
    if curves_in["mismatch"]:
        w(f"[The mismatch record]({rel(doc / 'mismatch.md', args.out)}).")
    else:
        w("The mismatch record (doc/mismatch.md) is absent: it was not there when this datasheet was made.")
    w("")
    if models:
        w("The error model's 3 sigma spreads from capacitor mismatch:")
        w("")
        w("| corner | samples | seed | unit capacitor sigma (%) | fo 3 sigma (%) | Q 3 sigma (%) | gain 3 sigma (dB) |")
        w("|---|---|---|---|---|---|---|")
        for corner, m in models.items():
            s = m["mismatch"]
            w(f"| {corner} | {s['samples']:g} | {s['seed']:g} | {fmt(s['unit_sigma_pct'])} | {fmt(s['fo_3sigma_pct'])} | "
              f"{fmt(s['q_3sigma_pct'])} | {fmt(s['gain_3sigma_db'])} |")
    else:
        w("The error model's spreads from capacitor mismatch are absent (the model has not run).")
    w("")
    # 7
    pngs = {}
    w("## 7. Curves")
    w("")
    tones_from = source("tb_biquad_response", *curves_in["drawn"]["tb_biquad_response"])
    pngs["datasheet_response.png"] = plot_response(models, curves_in["response"])
    w("(a) Response over the four corners. "
      + ("Lines: the error model's |H| (model.json); circles: the model's own short transistor run's three tones "
         f"({models['typical']['netlist']}). " if models else "The error model's curves and its transistor tones are "
         "absent (the model has not run). ")
      + f"Crosses: tb_biquad_response's nine tones ({tones_from}), from response.txt by muntjac.response.gains. "
      f"Run: {args.run}.")
    w("")
    w("![response](datasheet_response.png)")
    w("")
    w("tb_biquad_response's own biquad fit to its nine tones (fo the peak of the fitted |H|, Q = fo over the "
      "-3 dB bandwidth; printed by muntjac.response in post.log and judged by no row; transistors, "
      f"{tones_from}):")
    w("")
    w("| corner | fo (MHz) | Q |")
    w("|---|---|---|")
    for corner, (fo, q) in curves_in["fit"].items():
        w(f"| {corner} | {fmt(fo)} | {fmt(q)} |")
    w("")
    f, dbc = curves_in["spectrum"]
    thd = curves_in["thd"]
    pngs["datasheet_spectrum.png"] = plot_spectrum(f, dbc, thd)
    w(f"(b) Output spectrum at typical: tb_biquad_tone's tone.txt, {tone.SAMPLES} once-a-cycle samples at the rising "
      f"clk edge from {tone.START * 1e6:g} us ({tone.PERIODS} periods), as muntjac.tone takes them; DFT in dB against the "
      f"tone ({source('tb_biquad_tone', *curves_in['drawn']['tb_biquad_tone'])}). Run: {args.run}.")
    w("")
    w("![spectrum](datasheet_spectrum.png)")
    w("")
    traces, step = curves_in["settling"]
    pngs["datasheet_settling.png"] = plot_settling(traces)
    w(f"(c) Settling at slow_cold: INT1's differential output in tb_int_settle (settle_fast.txt) against the 4x slower "
      f"run's value (settle_slow.txt) at the end of each phase, in % of the transfer's {step * 1e3:.1f} mV step, as "
      f"muntjac.settle measures it, with the 0.2 % band "
      f"({source('tb_int_settle', *curves_in['drawn']['tb_int_settle'])}). Run: {args.run}.")
    w("")
    w("![settling](datasheet_settling.png)")
    w("")
    if models:
        pngs["datasheet_gain_sweep.png"] = plot_gain_sweep(models)
        w("(d) fo and Q against the OTA's gain, as built (finite-gain-insensitive integrators) and for a conventional "
          f"LDI biquad with the same capacitor ratios: the error model (model.json at typical, gain_sweep); dotted lines: "
          f"the OTA's gain at each corner (params.ota_gain_vv), coloured as in (a). Run: {args.run}.")
        w("")
        w("![gain sweep](datasheet_gain_sweep.png)")
    else:
        w("(d) fo and Q against the OTA's gain: absent (the error model has not run).")
    w("")
    w(f"(e) The drawn INT1; INT2 is drawn with the same procedures (doc/layout.png, made by layout/layout_png.py):")
    w("")
    w(f"![INT1 layout]({rel(doc / 'layout.png', args.out)})")
    w("")
    # 8
    extracted = sorted(b for b, s in bench_sources.items() if s.startswith("extracted"))
    schematic = sorted(b for b, s in bench_sources.items() if s.startswith("schematic"))
    w("## 8. Limits of the models")
    w("")
    w("- The kit's MIM capacitor model has no voltage coefficient, so no THD figure here can show that source of "
      "distortion; the THD rows see the transistors and switches only.")
    w("- The noise is an estimate from .noise and kT/C, not a periodic noise analysis (section 5).")
    w(f"- Extracted: the benches {', '.join(extracted) or 'none'} simulate their drawn blocks (the from column names "
      "them) from extracted netlists (capacitance only; each transistor's fingers merged back into one device) with "
      f"every other block from its schematic. Schematic: {', '.join(schematic) or 'none'} (schematics carry junction "
      "areas and estimated wire loads).")
    if models:
        w("- The error model's fo and Q rows are the model's, not a transistor measurement. It takes its parameters "
          "at each corner from these runs (model.json at typical, parameters_from):")
        for entry in models["typical"]["parameters_from"]:
            w(f"  - {entry['what']}: {entry['bench']}, {entry['netlist']}.")
    else:
        w("- The error model has not run: fo and Q over the corners, judged on the model, are absent; "
          "tb_biquad_response's fitted fo and Q (points of curve a) are transistor figures, not those rows.")
    w("")
    return "\n".join(out), pngs


def rel(path, out):
    return os.path.relpath(path, out)


def gather(runs, models, args):
    """Every input of the curves, noise and records, read before anything is written."""
    main = runs[0]
    spec = main["folder"] / "spec"
    corners = {c["name"]: c for c in main["corners"]}
    found = {"noise": noise_shares(spec / "noise" / "typical" / "command.log")}
    found["made_from"] = made_from(models, found["noise"][3], args.run)
    names = {row.get("about", ""): row["name"] for run in runs for row in run["rows"]}
    found["crossings"] = crossings_summary(Path("doc") / "crossings.md", names)
    mismatch = Path("doc") / "mismatch.md"
    if args.no_mismatch and mismatch.exists():
        raise DatasheetError("--no-mismatch, but doc/mismatch.md is there: drop the flag")
    if not args.no_mismatch and not mismatch.is_file():
        raise DatasheetError("doc/mismatch.md: no such file (--no-mismatch writes the rest)")
    found["mismatch"] = not args.no_mismatch
    if not (Path("doc") / "layout.png").is_file():
        raise DatasheetError("doc/layout.png: no such file")
    columns = ["time", "v(clk)", "v(voutp)", "v(voutn)", "v(sp)", "v(sn)"]
    try:
        found["response"] = {c: response_tones(table_at(spec, "tb_biquad_response", c, "response.txt", columns),
                                               corners[c]["vdd"]) for c in corners}
        found["fit"] = {}
        for c in corners:
            log = read_command_log(spec / "tb_biquad_response" / c / "post.log")
            if "fo_mhz" not in log or "q" not in log:
                raise DatasheetError(f"{spec}/tb_biquad_response/{c}/post.log: no fo_mhz or q")
            found["fit"][c] = (log["fo_mhz"], log["q"])
        found["spectrum"] = tone_spectrum(table_at(spec, "tb_biquad_tone", "typical", "tone.txt", columns),
                                          corners["typical"]["vdd"])
        vdd = corners["slow_cold"]["vdd"]
        found["settling"] = settling_traces(table_at(spec, "tb_int_settle", "slow_cold", "settle_fast.txt", settle.COLUMNS),
                                            table_at(spec, "tb_int_settle", "slow_cold", "settle_slow.txt", settle.COLUMNS), vdd)
    except KeyError as error:
        raise DatasheetError(f"{main['config']}: no corner {error}") from None
    except MeasurementError as error:
        raise DatasheetError(f"a curve cannot be measured: {error}") from None
    if found["settling"][0][0]["settle_ns"] is None:
        raise DatasheetError("tb_int_settle slow_cold: INT1's transfer did not settle into the band")
    thd = main["values"].get("thd", {}).get("typical")
    if not thd:
        raise DatasheetError(f"{spec}/values.csv: no thd value at typical")
    found["thd"] = thd[0][0]
    found["drawn"] = {b: (main["drawn"].get(b, []), extracted_in_run(spec, b, main["drawn"].get(b, []))
                          if main["drawn"].get(b) else [])
                      for b in ("tb_biquad_response", "tb_biquad_tone", "tb_int_settle")}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m muntjac.datasheet", description=__doc__.split("\n\n")[0])
    parser.add_argument("runs", nargs="+", type=Path, help="signoff run folders, the whole biquad's first")
    parser.add_argument("--run", required=True, help="the run in words: its commit, how and when it was made")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for datasheet.md and its PNGs")
    parser.add_argument("--no-model", action="store_true", help="the run has no spec/model folder: write the rest")
    parser.add_argument("--no-mismatch", action="store_true", help="doc/mismatch.md is absent: write the rest")
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise DatasheetError("--run must name the run")
        runs = [read_run(folder) for folder in args.runs]
        models = load_models(runs[0]["folder"], [c["name"] for c in runs[0]["corners"]], args.no_model)
        found = gather(runs, models, args)
        text, pngs = build(runs, models, found, args, Path("doc"))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for stale in args.out.glob("datasheet_*.png"):
        if stale.name not in pngs:
            stale.unlink()
    for name, data in pngs.items():
        (args.out / name).write_bytes(data)
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {args.out / 'datasheet.md'} and {', '.join(sorted(pngs))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
