#!/usr/bin/env python3
"""Crossings record: doc/crossings.md from the runs of make crossings."""

import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
CONFIG = ROOT / "bench" / "crossings.toml"
TARGET = ROOT / "doc" / "crossings.md"
GROUPS = {"blocks": "Blocks on their shortest benches", "converter": "Whole converter"}

# Figures shown for each bench, in the order of the table
SHOWN = {
    "gain": ["gain_db"], "loop": ["pm_deg", "ugf_mhz"], "settle": ["settle_ns", "slew_v_per_us"],
    "holdstep": ["hold_bend_lsb"], "comparator": ["resolve_ns", "recover_ns"], "startup": ["start_us", "wake_us"],
    "convert": ["function", "inl_lsb", "offset_lsb", "gain_error_pct"],
}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)( vdd=[\d.]+)?: (.*)$")


class RecordError(Exception):
    pass


def figures(log):
    # Read "bench corner [vdd=X]: name=value, ..." lines that signoff sim prints
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in SHOWN:
            continue
        bench, corner, supply, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split(", ") if "=" in item)
        key = (corner, (supply or "").strip())
        found.setdefault(key, {}).update({f"{bench}.{name}": values[name] for name in SHOWN[bench] if name in values})
    return found


def rows(folder):
    # Read signoff's table of rows and its values
    table = folder / "spec" / "table.md"
    values = folder / "spec" / "values.csv"
    if not table.is_file() or not values.is_file():
        raise RecordError(f"{folder} has no spec/table.md or spec/values.csv")
    with values.open() as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise RecordError(f"{values} holds no value")
    return table.read_text().strip(), records


def corner_table(config):
    lines = ["| Case | Process | avdd (V) | Temperature (C) | Resistors, capacitors | dvdd (V) |", "|---|---|---|---|---|---|"]
    locked = {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    for corner in config["corner"]:
        if corner["name"] in locked:
            continue
        lines.append("| %s | %s | %s | %s | %s | %s |" % (corner["name"], corner["process"], corner["vdd"], corner["temp"],
                                                      corner.get("res", "typical"), corner["params"]["dvdd"]))
    return "\n".join(lines)


def figure_table(found):
    names = [f"{bench}.{name}" for bench, shown in SHOWN.items() for name in shown]
    names = [name for name in names if any(name in values for values in found.values())]
    lines = ["| Case | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for (corner, supply), values in sorted(found.items()):
        case = corner + (f" ({supply})" if supply else "")
        lines.append(f"| {case} | " + " | ".join(values.get(name, "") for name in names) + " |")
    return "\n".join(lines)


def missed_rows(table):
    # Rows whose status is anything but met
    return [line for line in table.splitlines()[2:] if not line.strip(" |").split(" | ")[-1].startswith("met")]


def main():
    config = tomllib.loads(CONFIG.read_text())
    parts, missed = [], []
    for group, title in GROUPS.items():
        log = RUNS / f"{group}.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing; run make crossings")
        print(f"crossings: reading {group}")
        table, _ = rows(RUNS / group)
        found = figures(log)
        if not found:
            raise RecordError(f"{log} holds no figure")
        parts.append(f"## {title}\n\n{table}\n\n{figure_table(found)}\n")
        missed += missed_rows(table)

    stamp = datetime.date.today().isoformat()
    text = ["# Crossings", "",
            "The locked corners leave out the crossings that the specification's ranges allow. The cases",
            "below were run once by `make crossings`, which runs `signoff sim` on bench/crossings.toml with",
            f"the locked rows of the converter. The driver is its extracted layout and every other block its",
            f"schematic netlist, run on {stamp}.",
            "This file is written by bench/crossings_doc.py from those runs.", "",
            "Rows that name their own supply (the driver's gain at 2.7 V, the comparator at 2.7 and",
            "3.6 V) run at that supply in every case, so their figures repeat between the two supply",
            "ends of a case. The status column is signoff's own wording.", "",
            "## Cases", "", corner_table(config), ""] + parts
    text += ["## Rows missed", ""]
    if not missed:
        text += ["None. Every row was met in every case."]
    else:
        text += ["Each row below was missed, or could not be judged, at a crossing.", ""]
        text += [f"- {line.strip(' |').split(' | ')[0]}: {line.strip(' |').split(' | ')[2]} at {line.strip(' |').split(' | ')[4]}" for line in missed]
    TARGET.write_text("\n".join(text) + "\n")
    print(f"crossings: wrote {TARGET}")
    if missed:
        print(f"crossings: {len(missed)} rows missed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
