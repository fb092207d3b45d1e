"""The README's tables of results, from signoff runs' spec/values.csv and the rows' limits.

    python3 -m muntjac.report table "the run" CONFIG:VALUES_CSV [CONFIG:VALUES_CSV ...]
    python3 -m muntjac.report compare "the runs" SCHEMATIC_CSV EXTRACTED_CSV ROW [ROW ...]

`table` prints one line a row of each configuration (locked rows included): its limit, its value
at each corner of the run, what it was simulated on (the CSV's netlist column: schematic,
extracted), the drawn blocks that the row's bench holds (a cell with a layout in the configuration
whose name stands in the deck or in a file the deck includes: a sign-off run simulates it
extracted, while the CSV says schematic for a bench with any block still schematic), and whether
it is met there; rows with no value in the run say so. `compare` prints,
for the named rows, the value at each corner on the schematic and on the extracted layout side by
side. The caller names the runs that made the figures.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]


def rows(config):
    data = tomllib.loads(Path(config).read_text())
    found = []
    for include in [data.get("include")] if data.get("include") else []:
        found += tomllib.loads(Path(include).read_text()).get("spec", [])
    return found + data.get("spec", [])


def code(spice):
    """A SPICE text without its comments (lines from *, the rest of a line from ; or $)."""
    lines = [re.split(r"[;$]", line)[0] for line in spice.splitlines() if not line.lstrip().startswith("*")]
    return "\n".join(lines)


def drawn_in_benches(config):
    """{bench: [drawn cells in its deck]}: the configuration's cells with a layout, found as a word
    on a line other than a comment in each [[bench]]'s deck or in a file that the deck .includes
    (one level), or named in a command bench's cell list."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    drawn = [c["name"] for c in data.get("cell", []) if c.get("layout")]
    if library.get("layout"):
        overridden = {c["name"] for c in data.get("cell", []) if "layout" in c}
        drawn += [c for c in library.get("cells", []) if c not in overridden]
    found = {}
    for bench in data.get("bench", []):
        if "deck" not in bench:  # a command: the cells it lists
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            found[bench["name"]] = [c for c in drawn if c in cells]
            continue
        deck = Path(bench["deck"])
        text = code(deck.read_text())
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                included = deck.parent / words[1].strip("'\"")
                if not included.is_file():
                    raise ValueError(f"{deck}: its .include {words[1]} is not a file")
                text += "\n" + code(included.read_text())
        found[bench["name"]] = [c for c in drawn if re.search(rf"\b{re.escape(c)}\b", text)]
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def read_values(values_csv):
    """{row: {corner: [(value, where, netlist)]}} from a values.csv."""
    values = {}
    with open(values_csv, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{values_csv}: not a values.csv (columns {reader.fieldnames})")
        for entry in reader:
            corner = entry["where"].split(",")[0].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(
                (float(entry["value"]), entry["where"], entry["netlist"]))
    return values


def cell(row, found):
    """(text, met) of one corner's values against the row's limits."""
    numbers = [value for value, _, _ in found]
    ok = all((row.get("min") is None or v >= row["min"]) and (row.get("max") is None or v <= row["max"]) for v in numbers)
    text = " / ".join(f"{v:.4g}" for v in numbers) if len(numbers) <= 2 else \
        f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} cases)"
    if "sigma" in found[0][1] or "samples" in found[0][1]:
        text += " (" + found[0][1].split(",", 1)[1].strip() + ")"
    return text + ("" if ok else " (missed)"), ok


def table(pairs, run):
    """pairs: [(config, values_csv)]."""
    lines = [f"Figures from {run}.", "",
             "| row | figure | limit | unit | " + " | ".join(CORNERS) + " | simulated on | drawn blocks in the bench | met |",
             "|---" * (7 + len(CORNERS)) + "|"]
    for config, values_csv in pairs:
        values = read_values(values_csv)
        drawn = drawn_in_benches(config)
        for row in rows(config):
            name, got = row["name"], values.get(row["name"], {})
            cells, met, kinds = [], True, set()
            for corner in CORNERS:
                found = got.get(corner, [])
                if not found:
                    cells.append("")
                    continue
                text, ok = cell(row, found)
                met &= ok
                kinds |= {netlist for _, _, netlist in found}
                cells.append(text)
            status = "no value" if not got else ("met" if met else "missed")
            bench = row.get("figure", "").split(".")[0]
            blocks = ", ".join(drawn.get(bench, [])) or "none"
            lines.append(f"| {name} | {row.get('figure', '')} | {limit(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + f" | {', '.join(sorted(kinds))} | {blocks} | {status} |")
    return "\n".join(lines)


def compare(schematic_csv, extracted_csv, names, run):
    sch, ext = read_values(schematic_csv), read_values(extracted_csv)
    lines = [f"Figures from {run}.", "", "| row | corner | schematic | extracted |", "|---|---|---|---|"]
    for name in names:
        for corner in CORNERS:
            a, b = sch.get(name, {}).get(corner), ext.get(name, {}).get(corner)
            if not a and not b:
                continue
            show = lambda found: " / ".join(f"{v:.4g}" for v, _, _ in found) if found else "not run"
            lines.append(f"| {name} | {corner} | {show(a)} | {show(b)} |")
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) >= 4 and argv[1] == "table":
            pairs = [tuple(arg.split(":", 1)) for arg in argv[3:]]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("each source is CONFIG:VALUES_CSV")
            print(table(pairs, argv[2]))
            return 0
        if len(argv) >= 6 and argv[1] == "compare":
            print(compare(argv[3], argv[4], argv[5:], argv[2]))
            return 0
    except (OSError, ValueError, KeyError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(__doc__.split("\n\n")[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
