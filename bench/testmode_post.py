#!/usr/bin/env python3
"""Code-edge errors of the testmode bench."""

import argparse
import os
from pathlib import Path

import convert_post
import records

DECISION_MARGIN = 1e-3  # a residue this far from zero must agree with the comparator's decision


def conversions(record, dvdd):
    """Mode, code, tap, comparator decision and held residue of each conversion."""
    time = records.column(record, "time")
    strobe, test_mode, cmp_raw, residue = (records.column(record, name) for name in ("strobe", "test_mode", "cmp_raw", "residue"))
    level = dvdd / 2
    strobes = records.crossings(time, strobe, level)
    starts = records.crossings(time, records.column(record, "sample"), level)
    found = []
    for (tap, code), (instant, middle) in zip(convert_post.conversions(record, dvdd), convert_post.instants(record, dvdd)):
        last = strobes[strobes < middle]
        if not len(last):
            raise records.RecordError(f"no strobe before the done pulse at {middle * 1e9:.1f} ns")
        # Read test_mode where the controller takes it, on the edge that starts the conversion
        earlier = starts[starts < instant]
        start = max(earlier[-1] - 1e-9, time[0]) if len(earlier) else time[0]
        found.append({"test": records.value_at(time, test_mode, start) > level, "code": code, "tap": tap,
                      "decision": records.value_at(time, cmp_raw, middle) > level,
                      "residue": records.value_at(time, residue, last[-1] - 1e-9)})
    return found


def edge_errors(found, vref):
    """Distance of each forced code's flip point from its edge on the line through the end codes, in LSB."""
    normal = sorted((item for item in found if not item["test"]), key=lambda item: item["tap"])
    if len(normal) < 2:
        raise records.RecordError("the record needs two normal conversions for the end points")
    low, high = normal[0], normal[-1]
    slope = (high["code"] - low["code"]) / (high["tap"] - low["tap"])
    errors, mismatches = {}, 0
    for code in sorted({item["code"] for item in found if item["test"]}):
        points = sorted((item for item in found if item["test"] and item["code"] == code), key=lambda item: item["tap"])
        if len(points) < 2 or points[0]["tap"] == points[-1]["tap"]:
            raise records.RecordError(f"forced code {code} needs two conversions at different taps")
        first, last = points[0], points[-1]
        flip = first["tap"] + first["residue"] * (last["tap"] - first["tap"]) / (first["residue"] - last["residue"])
        edge = low["tap"] + (code - 0.5 - low["code"]) / slope
        errors[code] = abs(flip - edge) * slope
        mismatches += sum(abs(item["residue"]) > DECISION_MARGIN and item["decision"] != (item["residue"] > 0) for item in points)
    return errors, mismatches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/testmode.txt)")
    parser.add_argument("--dvdd", type=float, help="logic supply (default: $SIGNOFF_DVDD)")
    parser.add_argument("--vref", type=float, default=2.5)
    args = parser.parse_args()
    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "testmode.txt")
    dvdd = args.dvdd if args.dvdd is not None else records.environment_number("SIGNOFF_DVDD")

    errors, mismatches = edge_errors(conversions(records.read(path), dvdd), args.vref)
    for code, error in errors.items():
        print(f"edge{code}_lsb = {error:.3f}")
    print(f"decision_mismatches = {mismatches}")
    print(f"edge_error_lsb = {max(errors.values()):.3f}")


if __name__ == "__main__":
    records.run(main)
