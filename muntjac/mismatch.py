"""doc/mismatch.md: the whole biquad's 2 MHz tone over signoff's mismatch samples, from the run's
own outputs (`make mismatch`, mismatch/run.sh).

    python3 -m muntjac.mismatch OUT CONFIG SAMPLES "RUN" > doc/mismatch.md

OUT is the folder of `signoff sim CONFIG tb_biquad_tone --samples SAMPLES --corner typical`; RUN
is a line that names that run (command, commit, date, times, exit code). Each sample's figures are
the rows' per-sample entries in OUT/spec/values.csv ("typical sample N"); the rows' verdicts are
signoff's own, from OUT/spec/table.md. A sample with no entry in values.csv is listed as giving no
value, with the first error line of its run folder's post.log or run.log, and is left out of the
statistics, which then say how many values they hold: it is never dropped or counted as met.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .circuit import Circuit, elements, netlist_kind, own_levels

ROOT = Path(__file__).resolve().parents[1]

BENCH = "tb_biquad_tone"
FIGURES = ["gain_db", "thd_db", "hd2_db"]
DECIMALS = {"gain_db": 5, "thd_db": 2, "hd2_db": 2}


class RecordError(ValueError):
    """The run's outputs cannot give an honest record."""


def mismatch_rows(config):
    """{figure: row} of the configuration's own rows on BENCH's FIGURES that draw samples."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for row in data.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench == BENCH and figure in FIGURES and row.get("samples"):
            if figure in rows:
                raise RecordError(f"{config}: two sampled rows on {row['figure']}")
            rows[figure] = row
    if missing := [f for f in FIGURES if f not in rows]:
        raise RecordError(f"{config}: no sampled row on {', '.join(BENCH + '.' + f for f in missing)}")
    return rows


def per_sample(values_csv, rows, samples):
    """{figure: [value or None for samples 1..samples]} from signoff's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    by_row = {row["name"]: figure for figure, row in rows.items()}
    found = {figure: [None] * samples for figure in rows}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for entry in reader:
            figure = by_row.get(entry["row"])
            if figure is None:
                continue
            match = re.fullmatch(r"typical sample (\d+)", entry["where"] or "")
            if not match or not 1 <= int(match[1]) <= samples:
                raise RecordError(f"{path}: row {entry['row']} at {entry['where']!r}, not one of typical sample 1 to {samples}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: row {entry['row']} at {entry['where']}: value {entry['value']!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: row {entry['row']} at {entry['where']}: value {entry['value']!r}")
            slot = found[figure]
            if slot[int(match[1]) - 1] is not None:
                raise RecordError(f"{path}: row {entry['row']} at {entry['where']} twice")
            slot[int(match[1]) - 1] = value
    return found


def statistics(values):
    """(count, mean, sigma, least, greatest) of the values given (None left out); sigma with n - 1,
    as signoff's own summary line. Fewer than two values give no sigma."""
    given = [v for v in values if v is not None]
    if not given:
        return 0, None, None, None, None
    mean = sum(given) / len(given)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in given) / (len(given) - 1)) if len(given) > 1 else None
    return len(given), mean, sigma, min(given), max(given)


def why_none(run_dir):
    """What a sample's run folder says about a missing value: its first error line, or what is absent."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        return f"no run folder {run_dir.name}"
    for name in ("post.log", "run.log"):
        log = run_dir / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                if "error" in line.lower():
                    return f"{name}: {line.strip()[:160]}"
    if not (run_dir / "post.log").is_file():
        return "no post.log (the post script did not run)"
    return "post.log printed no such figure"


def seed(run_dir):
    deck = Path(run_dir) / "run.sp"
    if deck.is_file():
        if match := re.search(r"^\.option\b.*\bseed=(\d+)", deck.read_text(), re.M | re.I):
            return match[1]
    return "not found"


def verdicts(table_md, rows):
    """{figure: signoff's status} from OUT/spec/table.md, matched on each row's about text."""
    path = Path(table_md)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| Row |")), None)
    if header is None:
        raise RecordError(f"{path}: no table header")
    columns = [c.strip() for c in header.strip("|").split("|")]
    status = {}
    for figure, row in rows.items():
        hits = [line for line in lines if line.startswith("| " + row.get("about", row["name"]) + " |")]
        if len(hits) != 1:
            raise RecordError(f"{path}: {len(hits)} lines for row {row['name']}")
        cells = [c.strip() for c in hits[0].strip("|").split("|")]
        if len(cells) != len(columns):
            raise RecordError(f"{path}: the line of row {row['name']} has {len(cells)} cells, the header {len(columns)}")
        status[figure] = dict(zip(columns, cells))
    return status


def netlist_of(run_dir, root=ROOT):
    """What a sample's netlist (signoff's cells.spice in its run folder) holds: (its kind, as
    muntjac.circuit.netlist_kind says it, and the MIM law in words: how many instances and units the
    integrators' capacitors are drawn as; the kit varies an instance of m units as one unit)."""
    path = Path(run_dir) / "cells.spice"
    try:
        text = path.read_text()
        circuit = Circuit(elements(text, own_levels(root)))
        kind = netlist_kind(text)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    live = set(circuit.live)
    arrays = [units for _, a, b, _, units, _ in circuit.caps if units and {a, b} & live]
    if not arrays:
        raise RecordError(f"{path}: no cap_cmim in the integrators")
    grouped = [units for units in arrays if units > 1]
    if grouped:
        law = (f"{len(arrays)} cap_cmim instances of {sum(arrays)} units, {len(grouped)} of them with m > 1 (up to "
               f"m = {max(grouped)}): the kit draws each instance once, so those arrays vary as one unit, not as "
               "their units")
    else:
        law = (f"{len(arrays)} cap_cmim instances of one unit each: the kit draws each unit on its own, as the "
               "layout has them")
    return kind, law


def number(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def nominal(run_dir):
    """{figure: value} that the run without mismatch printed (its post.log), or {} if it has none."""
    log = Path(run_dir) / "post.log"
    found = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.strip() in FIGURES:
                try:
                    found[name.strip()] = float(value)
                except ValueError:
                    pass
    return found


def limit(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts)


def record(out, config, samples, run):
    out = Path(out)
    rows = mismatch_rows(config)
    values = per_sample(out / "spec" / "values.csv", rows, samples)
    status = verdicts(out / "spec" / "table.md", rows)
    folders = [out / "spec" / BENCH / f"typical_sample_{n}" for n in range(1, samples + 1)]
    kind, law = netlist_of(folders[0])
    missing = {n for n in range(1, samples + 1) if any(values[f][n - 1] is None for f in FIGURES)}
    lines = [
        f"# Mismatch: the whole biquad's 2 MHz tone over {samples} mismatch samples",
        "",
        "Generated by `make mismatch` (mismatch/run.sh, muntjac/mismatch.py); committed with that",
        f"script, not edited by hand. {run}",
        "",
        f"Each sample is one transistor simulation of {BENCH} (400 mVpp differential 2 MHz tone) at",
        f"typical (tt, 1.2 V, 27 C) with the kit's mismatch models, on {kind} (as the first sample's",
        "cells.spice holds it; signoff labels a run with any schematic block 'schematic'). Its integrators'",
        f"capacitors are {law}. Sample N is drawn with seed N (the seed column is `.option seed` of each run's",
        f"deck). Configuration: {config}, which is signoff/muntjac.toml and three",
        "sampled rows, outside signoff/ so that CI does not run it. The figures are the rows' per-sample",
        "entries in signoff's spec/values.csv; the verdicts are signoff's own (spec/table.md). hd2_db is",
        "the second harmonic (4 MHz) below the fundamental, which the differential circuit cancels while",
        "its halves match; the specification sets no HD2 limit, so its row holds it to the THD row's",
        f"limit ({limit(rows['hd2_db'])} dB).",
        "",
        "## Statistics",
        "",
        "| figure | row | limit | values | mean | sigma | min | max | signoff's verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for figure in FIGURES:
        count, mean, sigma, least, greatest = statistics(values[figure])
        unit = rows[figure].get("unit", "")
        numbers = " | ".join(number(v, DECIMALS[figure]) for v in (mean, sigma, least, greatest))
        verdict = status[figure]
        lines.append(f"| {BENCH}.{figure} ({unit}) | {rows[figure]['name']} | {limit(rows[figure])} | {count} of {samples} | "
                     f"{numbers} | {verdict.get('Status', 'no status')} (worst {verdict.get('Worst', '')} at "
                     f"{verdict.get('Where', '')}) |")
    lines += ["", "sigma is the sample standard deviation (n - 1), over the samples that gave a value."]
    unmet = [f"{rows[f]['name']} ({status[f].get('Status', 'no status')})" for f in FIGURES
             if not status[f].get("Status", "").startswith("met")]
    if unmet:
        lines += ["", f"**Not met, by signoff's verdict: {'; '.join(unmet)}.**"]
    else:
        lines += ["", "All three rows are met, by signoff's verdicts (every sample must hold its row's limit)."]
    plain = nominal(out / "spec" / BENCH / "typical")
    if all(f in plain for f in FIGURES):
        lines += ["", "The same bench at typical without mismatch (the run that signoff makes alongside the samples,",
                  "its post.log): " + ", ".join(f"{f} {number(plain[f], DECIMALS[f])}" for f in FIGURES) + "."]
    else:
        lines += ["", "The run at typical without mismatch left no post.log with all three figures."]
    if missing:
        lines += ["", f"**{len(missing)} of {samples} samples gave no value for at least one figure** (listed "
                  "below with the reason their run folders give); the statistics above leave them out, and "
                  "they are not met."]
    else:
        lines += ["", f"Every one of the {samples} samples gave all three figures."]
    lines += ["", "## Each sample", "", "| sample | seed | gain_db | thd_db | hd2_db | note |", "|---|---|---|---|---|---|"]
    for n, folder in enumerate(folders, 1):
        note = why_none(folder) if n in missing else ""
        lines.append(f"| {n} | {seed(folder)} | " + " | ".join(number(values[f][n - 1], DECIMALS[f]) for f in FIGURES) + f" | {note} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    out, config, samples, run = argv
    try:
        text = record(out, config, int(samples), run)
    except (RecordError, OSError, ValueError, KeyError) as error:
        print(f"Error: mismatch record failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
