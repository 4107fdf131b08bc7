#!/usr/bin/env python3
"""HERD results tables"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["herd", "herd_ota"]

# Source of each bench's figures
SOURCES = {
    "model": "model, fitted on the extracted OTA",
    "logic": "RTL around the model",
    "flow": "routed trim SAR",
}
DEFAULT_SOURCE = "extracted OTA"

# Rows of the model bench that measure the transistors, not the model
ROW_SOURCES = {
    "model_settle": "model against the extracted OTA",
    "trim_weight": "schematic DAC, read by the model bench",
}


class ResultsError(Exception):
    """A run whose results cannot be read"""


def read_rows(config):
    """Return the spec rows of a configuration and its included limits, in file order."""
    path = ROOT / "signoff" / f"{config}.toml"
    text = tomllib.loads(path.read_text())
    rows = []
    for include in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return rows + text.get("spec", [])


def read_values(run, config):
    """Return the values of each row from a run's values.csv."""
    path = run / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError) as error:
                raise ResultsError(f"{path}: unreadable line {record}") from error
    return values


def read_report(run, config):
    path = run / "build" / "signoff" / config / "report.json"
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    report = json.loads(path.read_text())
    statuses = {}
    for check in report.get("checks", {}).values():
        for item in check.get("items", []):
            statuses.setdefault(item["name"], item["status"])
    return report["verdict"], statuses


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        return "reported only"
    return text + (", stretch" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def summarise(config, row, values, statuses, pending):
    found = values.get(row["name"], [])
    if not found:
        raise ResultsError(f"{config}: row {row['name']} has no value")
    numbers = [value for _, value in found]
    nominal = [value for where, value in found if where == "tt"]
    bench = row["figure"].split(".")[0]
    key = f"{config}:spec:{row['name']}"
    status = statuses.get(row["name"])
    if "min" not in row and "max" not in row:
        state = "reported"
    elif status == "pass":
        state = "met"
    elif any(re.fullmatch(line.split()[0].replace("*", ".*"), key) for line in pending if line.strip()):
        state = "missed, pending" if not row.get("stretch") else "missed (stretch), pending"
    elif row.get("stretch") and any(row["name"] in line.split()[0] for line in pending if line.strip()):
        state = "missed (stretch), pending"
    elif row.get("stretch"):
        state = "missed (stretch)"
    else:
        state = f"not met ({status})"
    return {
        "name": row["name"],
        "about": row.get("about", ""),
        "limit": limit_text(row),
        "min": number(min(numbers)),
        "typ": number(nominal[0]) if nominal else "",
        "max": number(max(numbers)),
        "count": len(numbers),
        "source": (ROW_SOURCES.get(row["name"], SOURCES.get(bench, DEFAULT_SOURCE)) if config == "herd"
                   else "extracted OTA core alone"),
        "bench": bench,
        "state": state,
    }


def collect(run):
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    tables = {}
    for config in CONFIGS:
        verdict, statuses = read_report(run, config)
        values = read_values(run, config)
        rows = [summarise(config, row, values, statuses, pending) for row in read_rows(config)]
        tables[config] = (verdict, rows)
    return tables


def markdown(tables, label):
    lines = [f"Every figure below comes from {label}. " + " ".join(
        f"`signoff run signoff/{config}.toml` ended `{verdict}`." for config, (verdict, _) in tables.items()),
        "Min and max cover every corner and seed that the row names, and typ is the nominal run at tt. "
        "The limits are the specification's, and the rows that the specification does not name are the "
        "project's own. This table is written by `doc/results.py` from that run.", "",
        "| Row | Limit | Min | Typ | Max | Runs | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for config, (_, rows) in tables.items():
        for row in rows:
            lines.append(f"| {config}: {row['name']}: {row['about']} | {row['limit']} | {row['min']} | {row['typ']} | "
                         f"{row['max']} | {row['count']} | {row['source']} | {row['state']} |")
    return "\n".join(lines)


def restructured(tables, label, short):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Source",
             "     - Run", "     - Status"]
    for config, (_, rows) in tables.items():
        for row in rows:
            lines += [f"   * - {row['about']} ({row['name']})", f"     - {row['limit']}", f"     - {row['min']}",
                      f"     - {row['typ']}", f"     - {row['max']}", f"     - {row['source']}",
                      f"     - {row['bench']} bench, {short}", f"     - {row['state']}"]
    lines += ["", f"All figures are from {label}, written into this table by ``doc/results.py``."]
    return "\n".join(lines)


def replace_between(path, start, end, text):
    content = path.read_text()
    if start not in content or end not in content:
        raise ResultsError(f"{path} lacks its table markers")
    head, rest = content.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{start}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables from a CI run")
    parser.add_argument("--run", required=True, help="root of the clone that CI ran in")
    parser.add_argument("--label", required=True, help="words that name the run")
    parser.add_argument("--short", required=True, help="a few words that name the run in a table cell")
    args = parser.parse_args(argv)
    try:
        tables = collect(Path(args.run))
        print("results: writing README.md and doc/datasheet.rst")
        replace_between(ROOT / "README.md", "<!-- results-table-start -->", "<!-- results-table-end -->",
                        markdown(tables, args.label))
        replace_between(ROOT / "doc" / "datasheet.rst", ".. results-table-start", ".. results-table-end",
                        "\n" + restructured(tables, args.label, args.short) + "\n")
    except (OSError, ResultsError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
