#!/usr/bin/env python3
"""Print the figures of a signoff run (its spec/values.csv) as a Markdown table, one column a corner."""

import csv
import re
import sys
from collections import OrderedDict

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SAMPLE = re.compile(r"^(.+) sample \d+$")


def cell(value):
    if isinstance(value, list):
        return f"{min(value):.4g} to {max(value):.4g} ({len(value)} samples)"
    return f"{value:.4g}"


def main(path):
    rows = OrderedDict()
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(",")[0].strip()
            row = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"]})
            # a row judged on every sample prints its least and greatest value over the samples
            sample = SAMPLE.match(where)
            if sample:
                row.setdefault(sample.group(1), []).append(float(record["value"]))
            else:
                row[where] = float(record["value"])
    if not rows:
        sys.exit(f"{path}: no figures")
    wheres = CORNERS + sorted({w for row in rows.values() for w in row if w not in CORNERS + ["unit", "netlist"]})
    used = [w for w in wheres if any(w in row for row in rows.values())]
    print("| Row | Unit | " + " | ".join(used) + " |")
    print("|---|---|" + "---|" * len(used))
    for name, row in rows.items():
        cells = [cell(row[w]) if w in row else "" for w in used]
        print(f"| {name} | {row['unit']} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py VALUES_CSV")
    main(sys.argv[1])
