#!/usr/bin/env python3
"""Merge parallel fingers of the extracted driver into multi-finger devices."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    # Read a SPICE number with an optional scale suffix
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def parse_mos(line):
    # Split an instance line into name, nets, model and parameters
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unparsed item '{item}' in: {line}")
        key, text = item.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if int(value(parameters.get("ng", "1"))) != 1 or value(parameters.get("m", "1")) != 1:
        raise NetlistError(f"a finger with ng or m above 1: {line}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Lines of the subcircuit body with parallel MOS fingers merged; other lines unchanged."""
    groups, order, kept = {}, [], []
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]), value(parameters["w"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append((name, drain, source, parameters))

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk = item[:3]
        members = groups[item]

        # Keep the orientation that most fingers have, and swap the others' areas. On a tie the
        # first finger's orientation is kept, because the order of a set changes from one Python
        # process to the next and every build would get other drain areas.
        orientations = [(drain, source) for _, drain, source, _ in members]
        drain, source = max(orientations, key=orientations.count)
        totals = dict.fromkeys(SUMMED, 0.0)
        for _, finger_drain, _, parameters in members:
            flipped = finger_drain != drain
            for key in SUMMED:
                source_key = SWAPPED.get(key, key) if flipped else key
                if source_key not in parameters:
                    raise NetlistError(f"finger {members[0][0]} has no {source_key}")
                totals[key] += value(parameters[source_key])
        first = members[0][3]
        text = " ".join(f"{key}={totals[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w"))
        extra = " ".join(f"{key}={text}" for key, text in first.items() if key not in SUMMED + ("l", "ng", "m"))
        merged.append(f"{members[0][0]} {drain} {gate} {source} {bulk} {model} {text} l={first['l']} ng={len(members)} {extra}".rstrip())
    return merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    if not arguments.extracted.is_file():
        raise NetlistError(f"{arguments.extracted} is missing")
    lines = arguments.extracted.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{arguments.extracted} must hold exactly one subcircuit")
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{arguments.extracted} has continuation lines, which are not read")
    body = lines[starts[0] + 1:ends[0]]
    merged = merge(body)
    before = sum(1 for line in body if line[:1] in "Xx" and parse_mos(line))
    after = sum(1 for line in merged if line[:1] in "Xx" and parse_mos_merged(line))
    header = [f"* {lines[0].lstrip('* ')}, parallel fingers merged by layout/merge.py"] if lines[0].startswith("*") else []
    text = header + [lines[starts[0]]] + merged + lines[ends[0]:]
    arguments.merged.write_text("\n".join(text) + "\n")
    print(f"merge: {before} fingers into {after} devices, {arguments.merged}")


def parse_mos_merged(line):
    fields = line.split()
    return len(fields) > 5 and fields[5] in MOS_MODELS


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
