#!/usr/bin/env python3
"""Write the README's results table from a sign-off run's values.

    python3 scripts/results_table.py --label "the sign-off run of ..." \
        [--schematic-run DIR --schematic-label "the run of ..."]

It reads every [[spec]] row of the configuration (locked rows first) and the
run's build/signoff/NAME/spec/values.csv, and writes one line a row: the limit,
the figure at tt and the worst figure over the run with the corner or sample
where it falls. With a second run on the schematic, each row gives that run's
tt and worst figures first, and whether a row is met follows the main run.
The table goes between the README's two marker lines.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table: written by scripts/results_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"


def read_rows(path):
    """Every [[spec]] row of a configuration and its includes, locked rows first."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    rows = read_rows(config["include"]) if "include" in config else []
    return rows + list(config.get("spec", []))


def read_values(path):
    """The run's values as {row: [(where, value), ...]}; stops on a missing or garbled file."""
    if not path.is_file():
        sys.exit(f"missing values of the run: {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            sys.exit(f"{path}: not a values table")
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError:
                sys.exit(f"{path}: unreadable value in {record}")
            values.setdefault(record["row"], []).append((record["where"], number))
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])} {unit}".strip()
    if "min" in row:
        return f"{number(row['min'])} {unit} min".strip()
    return f"{number(row['max'])} {unit} max".strip()


def margin(row, value):
    """Distance to the nearer limit, in the row's unit; negative when missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def typical(row, found):
    unit = row.get("unit", "")
    at_tt = [value for where, value in found if where == "tt"]
    if at_tt:
        return f"{number(at_tt[0])} {unit}".strip()
    samples = [value for where, value in found if re.fullmatch(r"tt sample \d+", where)]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} {unit}".strip()
    return "not run at tt"


def cells(row, found):
    """The tt, worst and where cells of one run, and whether the row is met there."""
    if not found:
        return ["not measured", "not measured", ""], False
    where, worst = min(found, key=lambda item: margin(row, item[1]))
    unit = row.get("unit", "")
    worst_text = f"{number(worst)} {unit}".strip()
    return [typical(row, found), worst_text, where], margin(row, worst) >= 0


def table(rows, values, schematic=None):
    head = ["Row", "Limit"]
    if schematic is not None:
        head += ["Schematic tt", "Schematic worst", "Where", "Extracted tt", "Extracted worst"]
    else:
        head += ["tt", "Worst"]
    head += ["Where", "Met"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        name = row["name"] + (", stretch" if row.get("stretch") else "")
        about = row.get("about", "")
        name = f"{about} ({name})" if about else name
        line = [name, limit_text(row)]
        if schematic is not None:
            line += cells(row, schematic.get(row["name"], []))[0]
        found, met = cells(row, values.get(row["name"], []))
        line += found + ["yes" if met else "no"]
        lines.append("| " + " | ".join(line) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/wadband.toml")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "wadband")
    parser.add_argument("--label", required=True, help="the run that made the values, as the README names it")
    parser.add_argument("--schematic-run", type=Path, help="a run on the schematic, for the columns before")
    parser.add_argument("--schematic-label", help="that run, as the README names it")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args()

    rows = read_rows(args.config)
    values = read_values(args.run / "spec" / "values.csv")
    schematic = None
    if args.schematic_run is not None:
        if not args.schematic_label:
            sys.exit("--schematic-run needs --schematic-label")
        schematic = read_values(args.schematic_run / "spec" / "values.csv")
    text = args.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{args.readme}: no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = f"Figures from {args.label}."
    if schematic is not None:
        body += f" The schematic columns come from {args.schematic_label}."
    body += f"\n\n{table(rows, values, schematic)}"
    args.readme.write_text(head + f"{BEGIN}\n{body}\n{END}" + tail)
    print(f"{args.readme}: {len(rows)} rows from {args.run}")


if __name__ == "__main__":
    main()
