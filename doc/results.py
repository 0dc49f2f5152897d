"""Prints the results table of README.md from the values of a sign-off run.

    python3 doc/results.py spec/values.csv
"""

import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ("tt", "slow", "fast")


def worst(values, row):
    """The value farthest from the middle of the row's limits, or the largest magnitude."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    return max(values, key=abs)


def limits(*paths):
    """Row limits and units from the locked table and the project's own rows, read as plain TOML."""
    rows = {}
    for path in paths:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        rows.update({spec["name"]: spec for spec in table.get("spec", [])})
    return rows


def main(values_path, limits_path="signoff/tiltrim.limits.toml", own_path="signoff/tiltrim.toml"):
    rows = limits(limits_path, own_path)
    found = defaultdict(list)
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            try:
                found[record["row"], corner].append(float(record["value"]))
            except ValueError:
                continue
    print("| Row | Bench | Limit | " + " | ".join(CORNERS) + " | Unit |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, row in rows.items():
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']}")
        if "max" in row:
            bounds.append(f"at most {row['max']}")
        limit = ", ".join(bounds) or "none"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in CORNERS:
            values = found.get((name, corner))
            cells.append(f"{worst(values, row):.5g}" if values else "no figure")
        bench = row["figure"].split(".")[0]
        print(f"| {name} | {bench} | {limit} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
