"""The crossings: each block's bench once at the corners the specification's ranges allow beyond
its four sign-off corners, outside CI.

    python3 -m muntjac.crossings [-j 2] [BENCH ...]      (make crossings [BENCHES="..."] [JOBS=2])
    python3 -m muntjac.crossings --doc                   the document again, from the recorded runs

runs `signoff sim crossings/muntjac_crossings.toml BENCH --corner C` for each block bench and each
crossing in CROSSINGS, one bench at a time, or two benches at once with -j 2 (a bench's crossings
always one after the other: its runs share a folder). It stores what signoff printed for each run
(its rows' verdicts and the figures on its summary line), with the date, the commit and the run's
CPU time, in crossings/results.json, and writes doc/crossings.md from that file and the notes
in crossings/notes.md. Naming benches reruns only those and keeps the others' recorded results.

Met or missed is signoff's own verdict, read from its `row NAME, VERDICT: ...` lines (it exits 1
when a row is missed); a row line this module cannot read stops the bench, and a row left unprinted,
or a run that exits non-zero with every row met, gives no value, never a pass.
"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from .measure import MeasurementError
from .report import limit, rows

CONFIG = "crossings/muntjac_crossings.toml"
PROJECT = "signoff/muntjac.toml"
RESULTS = Path("crossings/results.json")
NOTES = Path("crossings/notes.md")
DOC = Path("doc/crossings.md")
CROSSINGS = (
    ("ff_hot_low", "ff, 1.08 V, 85 C, bcs passives"),
    ("ss_cold_high", "ss, 1.32 V, 0 C, wcs passives"),
    ("ss_hot_lowrc", "ss, 1.08 V, 85 C, bcs passives"),
    ("ff_cold_highrc", "ff, 1.32 V, 0 C, wcs passives"),
)
BENCHES = ("tb_tg_ron", "tb_phasegen", "tb_bias_startup", "tb_cmfb_loop", "tb_ota_swing", "tb_ota_loop")
# figures printed beside the rows and recorded, not judged
EXTRAS = {
    "tb_bias_startup": ("design_ua", "final_ua_1us", "final_ua_1ms", "vsum_v"),
    "tb_cmfb_loop": ("vocm_v", "ugf_mhz", "cm_ripple_mv"),
    "tb_ota_swing": ("a_db_0",),
}
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
VERDICTS = (("met", "met"), ("missed", "missed"), ("not measured", "no value"))


def verdict(line):
    """(row, verdict, detail) of one `row NAME, VERDICT: DETAIL` line of signoff sim.

    verdict is 'met', 'missed' or 'no value'; any other line raises MeasurementError.
    """
    match = ROW_LINE.match(line.strip())
    if not match:
        raise MeasurementError(f"not a row line: {line!r}")
    name, said, detail = match.groups()
    for start, word in VERDICTS:
        if said.startswith(start):
            return name, word, detail
    raise MeasurementError(f"row {name}: unknown verdict {said!r}")


def summary_figures(text, bench, corner):
    """{name: text} from signoff sim's summary line `BENCH CORNER: a=1, b=2..3, ...`."""
    head = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(head):
            body = re.sub(r" and \d+ more$", "", line[len(head):])
            pairs = [item.split("=", 1) for item in body.split(", ")]
            if any(len(pair) != 2 for pair in pairs):
                raise MeasurementError(f"{bench} {corner}: garbled summary line {line!r}")
            return dict(pairs)
    return {}


def read_run(text, exit_code, bench, corner, expected):
    """The record of one run: each expected row's (verdict, detail), and the summary's figures.

    signoff sim exits 1 when a row is missed: the rows are read as printed. A row not printed is
    'no value'; so is every row of a run that exited non-zero while printing no missed row.
    """
    found = {}
    for line in text.splitlines():
        if line.startswith("row "):
            name, word, detail = verdict(line)
            found[name] = [word, detail]
    result = {name: found.get(name, ["no value", f"no row line printed, signoff sim exited with {exit_code}"])
              for name in expected}
    if exit_code != 0 and all(word == "met" for word, _ in result.values()):
        result = {name: ["no value", f"signoff sim exited with {exit_code}"] for name in expected}
    return {"rows": result, "figures": summary_figures(text, bench, corner)}


def bench_rows(bench, config=PROJECT):
    """The rows (dicts from the configuration, locked rows included) whose figure is BENCH.*."""
    return [row for row in rows(config) if row["figure"].split(".")[0] == bench]


def commit():
    """The checked-out commit, with '+changes' when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "xschem", "spice", "benches"])
    if head.returncode != 0:
        raise MeasurementError("git rev-parse failed: " + head.stderr.strip())
    return head.stdout.strip() + ("+changes" if dirty.returncode else "")


def run_one(bench, corner):
    """signoff sim of BENCH at CORNER: (stdout and stderr, exit code, CPU seconds of the run)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return text, process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(bench, log):
    """Every crossing of BENCH, one after the other: {corner: record}."""
    expected = [row["name"] for row in bench_rows(bench)]
    if not expected:
        raise MeasurementError(f"{bench}: no row of {PROJECT} reads its figures")
    records = {}
    for corner, _ in CROSSINGS:
        text, code, cpu = run_one(bench, corner)
        record = read_run(text, code, bench, corner, expected)
        record.update(exit=code, cpu_s=round(cpu, 1),
                      date=datetime.datetime.now().strftime("%Y-%m-%d %H:%M"), commit=commit())
        records[corner] = record
        log(f"{bench} {corner}: exit {code}, {cpu:.1f} s CPU, "
            + ", ".join(f"{name} {word}" for name, (word, _) in record["rows"].items()))
    return records


def cell(entry):
    """A table cell from a row's (verdict, detail): the worst value with its unit, and the verdict."""
    word, detail = entry
    if word == "no value":
        return f"no value ({detail})"
    match = re.match(r"^(\S+ ?\S*) \(.*?\) at \w+(?:; (.*))?$", detail)
    if not match:
        raise MeasurementError(f"unreadable row detail {detail!r}")
    value, more = match.groups()
    return f"{value}, {word}" + (f" ({more})" if more else "")


def document(results, notes):
    """doc/crossings.md's text from the recorded results and the hand-written notes."""
    out = ["# Crossings: the block benches beyond the four sign-off corners", "",
           "Generated by `make crossings` (`python3 -m muntjac.crossings`, with crossings/muntjac_crossings.toml",
           "and crossings/notes.md) from the runs recorded in crossings/results.json; this file is committed",
           "with that script and is not edited by hand. Every figure is a schematic simulation by `signoff sim`;",
           "met or missed is signoff's verdict against the row's locked limit. These runs are outside CI.", "",
           "| crossing | process, supply, temperature, passives |", "|---|---|"]
    out += [f"| {name} | {what} |" for name, what in CROSSINGS]
    out += ["", "| row | figure | limit | " + " | ".join(name for name, _ in CROSSINGS) + " |",
            "|---|---|---|" + "---|" * len(CROSSINGS)]
    for bench in BENCHES:
        for row in bench_rows(bench):
            cells = []
            for corner, _ in CROSSINGS:
                record = results.get(bench, {}).get(corner)
                cells.append(cell(record["rows"][row["name"]]) if record and row["name"] in record["rows"]
                             else "not run")
            unit = f" {row['unit']}" if row.get("unit") else ""
            out.append(f"| {row['name']} | {row['figure']} | {limit(row)}{unit} | " + " | ".join(cells) + " |")
    out += ["", "Figures printed beside the rows (not judged):", "",
            "| figure | " + " | ".join(name for name, _ in CROSSINGS) + " |", "|---|" + "---|" * len(CROSSINGS)]
    for bench, names in EXTRAS.items():
        for name in names:
            values = [results.get(bench, {}).get(corner, {}).get("figures", {}).get(name, "")
                      for corner, _ in CROSSINGS]
            out.append(f"| {bench}.{name} | " + " | ".join(values) + " |")
    out += ["", "Runs (each `signoff sim crossings/muntjac_crossings.toml BENCH --corner CROSSING`, one",
            "ngspice thread each; CPU time of the whole signoff sim, user plus system):", "",
            "| bench | date | commit | CPU s (" + ", ".join(name for name, _ in CROSSINGS) + ") |", "|---|---|---|---|"]
    total = 0.0
    for bench in BENCHES:
        records = results.get(bench)
        if not records:
            out.append(f"| {bench} | not run | | |")
            continue
        date = min(record["date"] for record in records.values())
        commits = ", ".join(sorted({record["commit"] for record in records.values()}))
        cpu = [records[corner]["cpu_s"] if corner in records else None for corner, _ in CROSSINGS]
        total += sum(c for c in cpu if c is not None)
        out.append(f"| {bench} | {date} | {commits} | "
                   + ", ".join("not run" if c is None else f"{c:g}" for c in cpu) + " |")
    out += ["", f"CPU time of all recorded runs: {total / 60:.1f} min.", "", notes.rstrip(), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("benches", nargs="*", help=f"benches to rerun (default: all of {', '.join(BENCHES)})")
    parser.add_argument("-j", type=int, default=1, choices=(1, 2), help="benches at once (at most 2)")
    parser.add_argument("--doc", action="store_true", help="only write the document from the recorded runs")
    args = parser.parse_args(argv)
    if unknown := [bench for bench in args.benches if bench not in BENCHES]:
        parser.error(f"not a block bench: {unknown}")
    results = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {}
    todo, lock, failed = [] if args.doc else list(args.benches or BENCHES), threading.Lock(), []

    def log(text):
        with lock:
            print(text, flush=True)

    def worker():
        while True:
            with lock:
                if not todo:
                    return
                bench = todo.pop(0)
            try:
                records = run_bench(bench, log)
            except MeasurementError as error:
                log(f"Error: {bench}: {error}")
                failed.append(bench)
                continue
            with lock:
                results[bench] = records
                RESULTS.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    threads = [threading.Thread(target=worker) for _ in range(args.j)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    try:
        DOC.write_text(document(results, NOTES.read_text()))
    except (MeasurementError, OSError) as error:
        print(f"Error: {DOC} not written: {error}")
        return 1
    print(f"wrote {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
