#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caebuf.corners import worst  # noqa: E402
from caebuf.netlists import source as netlist_source  # noqa: E402

BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def read_rows(limits):
    table = tomllib.loads(limits.read_text())
    return table.get("spec", [])


def read_values(values, run):
    figures = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            figures.setdefault(record["row"], {})[record["where"]] = (
                float(record["value"]), netlist_source(record["netlist"], run))
    return figures


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def judge(row, found):
    """Worst figure of a row over its corners and samples, as (where, value, source, status)."""
    stretch = " (stretch)" if row.get("stretch") else ""
    if not found:
        return None, None, None, f"not measured{stretch}"

    # the rows without a limit print an error or a noise, so their greatest figure is the worst
    sense = "min" if "min" in row else "max"
    where, value = worst({label: figure for label, (figure, _) in found.items()}, sense)
    source = found[where][1]
    if row["figure"].startswith("model."):
        source = f"model fitted from the {source}"
    if "min" not in row and "max" not in row:
        return where, value, source, f"no limit{stretch}"

    met = within(row, value)
    missing = ""
    if "samples" in row and "sigma" not in row.get("statistic", "") \
            and len(found) < row["samples"]:
        met = False
        missing = f", {row['samples'] - len(found)} of {row['samples']} samples unmeasured"
    return where, value, source, ("met" if met else "missed") + stretch + missing


def table(rows, figures, run):
    lines = ["| Row | Limit | Worst | Unit | Where | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        where, value, source, status = judge(row, figures.get(row["name"]))
        if value is None:
            lines.append(f"| {row['about']} | {limit_text(row)} | none | {row['unit']} | | | "
                         f"{status} |")
            continue
        lines.append(f"| {row['about']} | {limit_text(row)} | {value:.4g} | {row['unit']} | "
                     f"{where} | {source} | {status} |")
    lines.append("")
    lines.append(f"Worst figure of each row over its corners and samples, from {run}.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default="build/signoff/caebuf/spec/values.csv")
    parser.add_argument("--limits", default="signoff/caebuf.limits.toml")
    parser.add_argument("--run", default="`signoff run signoff/caebuf.toml`")
    parser.add_argument("--readme", help="replace the results block of this file")
    options = parser.parse_args()

    text = table(read_rows(ROOT / options.limits), read_values(ROOT / options.values, (ROOT / options.values).parent.parent), options.run)
    if not options.readme:
        print(text)
        return 0

    path = ROOT / options.readme
    readme = path.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        print(f"{path}: no results block", file=sys.stderr)
        return 1
    path.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", readme))
    return 0


if __name__ == "__main__":
    sys.exit(main())
