#!/usr/bin/env python3
"""Clamped codes and recovery of the range bench."""

import argparse
import os
from pathlib import Path

import numpy as np

import convert_post
import records

CYCLE = 62.5e-9
DECISIONS = 10 * CYCLE  # from the end of sampling to done
LOW_TAP = 0.0625  # below half the lowest tap of the input range
HIGH_TAP = 2.4375  # above the highest tap of the input range by half its distance to 2.5 V
TAP_MATCH = 1e-3  # every conversion of the in-range tap holds it within this
LEVEL_MARGIN = 0.2  # a code bit lies within this fraction of dvdd from a rail
WAKE = 1e-6  # the datasheet's least time from pd falling to start rising
COLUMNS = ["time", "tap", "sample", "done", "rst_n", "pd", "start"] + [f"code{bit}" for bit in range(10)]


def pulse(time, values, level, active_high):
    """(start, end) of the one pulse that a pin makes, or an error.

    An active-low pin starts low for power-on reset, and that first release is not a pulse.
    """
    rises, falls = records.crossings(time, values, level), records.crossings(time, values, level, rising=False)
    starts, ends = (rises, falls) if active_high else (falls, rises)
    if len(starts) != 1:
        raise records.RecordError(f"expected one pulse, found {len(starts)}")
    ends = ends[ends > starts[0]]
    if len(ends) != 1:
        raise records.RecordError(f"the pulse at {starts[0] * 1e9:.1f} ns has {len(ends)} ends")
    return float(starts[0]), float(ends[0])


def check_code_levels(record, dvdd):
    """Refuse a code bit that sits between the rails in the middle of a done pulse."""
    time = records.column(record, "time")
    for _, middle in convert_post.instants(record, dvdd):
        for bit in range(10):
            value = records.value_at(time, records.column(record, f"code{bit}"), middle)
            if LEVEL_MARGIN * dvdd < value < (1 - LEVEL_MARGIN) * dvdd:
                raise records.RecordError(f"code bit {bit} is {value:.3f} V at {middle * 1e9:.1f} ns")


def check_conversions_end(record, dvdd, events):
    """Every sampling phase that ends must end in done, or be cut short by an event.

    The controller raises done on the edge that ends the sixteenth cycle, before the next
    sampling phase ends, and leaves the switch open when start is low, so a conversion is
    read from the end of its sampling phase to the end of the next one.
    """
    time = records.column(record, "time")
    level = dvdd / 2
    sample = records.column(record, "sample")
    done_rises = records.crossings(time, records.column(record, "done"), level)
    sample_falls = records.crossings(time, sample, level, rising=False)
    for index, fall in enumerate(sample_falls):
        following = sample_falls[index + 1] if index + 1 < len(sample_falls) else np.inf
        if np.any((done_rises > fall) & (done_rises < following)):
            continue
        if any(fall < start < following for start, _ in events.values()):
            continue
        if following == np.inf:
            raise records.RecordError(f"the conversion that stopped sampling at {fall * 1e9:.1f} ns never ends")
        raise records.RecordError(f"the conversion that stopped sampling at {fall * 1e9:.1f} ns ends without done")


def classify(record, dvdd):
    """Conversions in time order, each a dict of kind (low, high or inside), tap, code and end of sampling."""
    found = []
    for (tap, code), (instant, _) in zip(convert_post.conversions(record, dvdd), convert_post.instants(record, dvdd)):
        kind = "low" if tap < LOW_TAP else "high" if tap > HIGH_TAP else "inside"
        found.append({"kind": kind, "tap": tap, "code": code, "sampled": instant})
    if not found:
        raise records.RecordError("the record holds no conversion")
    return found


def event_in_decisions(record, dvdd, name, start):
    """Refuse an event that does not land in the bit decisions of a conversion."""
    time = records.column(record, "time")
    sample = records.column(record, "sample")
    falls = records.crossings(time, sample, dvdd / 2, rising=False)
    rises = records.crossings(time, sample, dvdd / 2)
    falls, rises = falls[falls < start], rises[rises < start]
    deciding = len(falls) and (not len(rises) or falls[-1] > rises[-1])
    if not deciding or start - falls[-1] > DECISIONS - CYCLE:
        raise records.RecordError(f"the {name} event at {start * 1e9:.1f} ns does not fall in the bit decisions")


def recoveries(found, events):
    """Reference conversion of the in-range tap, and the first conversion of it after each event."""
    reference = found[0]
    if reference["kind"] != "inside":
        raise records.RecordError(f"the first conversion is of a {reference['kind']} tap, not the in-range reference")
    for item in found:
        if item["kind"] == "inside" and abs(item["tap"] - reference["tap"]) > TAP_MATCH:
            raise records.RecordError(f"a conversion at {item['tap']:.4f} V is neither the reference tap nor out of range")

    after = {}
    for kind in ("low", "high"):
        indices = [index for index, item in enumerate(found) if item["kind"] == kind]
        if len(indices) != 1:
            raise records.RecordError(f"expected one conversion of the {kind} tap, found {len(indices)}")
        following = found[indices[0] + 1:]
        if not following or following[0]["kind"] != "inside":
            raise records.RecordError(f"no conversion of the reference tap follows the {kind} tap")
        after[kind] = following[0]
    for name, (_, end) in events.items():
        following = [item for item in found if item["sampled"] > end]
        if not following or following[0]["kind"] != "inside":
            raise records.RecordError(f"no conversion of the reference tap follows the {name} event")
        after[name] = following[0]
    return reference, after


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/range.txt)")
    parser.add_argument("--dvdd", type=float, help="logic supply (default: $SIGNOFF_DVDD)")
    args = parser.parse_args()
    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "range.txt")
    dvdd = args.dvdd if args.dvdd is not None else records.environment_number("SIGNOFF_DVDD")

    record = records.read(path)
    for name in COLUMNS:
        records.column(record, name)
    time = records.column(record, "time")
    level = dvdd / 2
    events = {}
    for name, column, active_high in (("reset", "rst_n", False), ("pd", "pd", True)):
        try:
            events[name] = pulse(time, records.column(record, column), level, active_high)
        except records.RecordError as error:
            raise records.RecordError(f"{column}: {error}") from None
        event_in_decisions(record, dvdd, name, events[name][0])

    # Hold the deck to the datasheet's wake-up rule
    start = records.column(record, "start")
    pd_end = events["pd"][1]
    start_rises = records.crossings(time, start, level)
    if records.value_at(time, start, pd_end) > level:
        raise records.RecordError("start is high when pd falls")
    later = start_rises[start_rises > pd_end]
    if len(later) and later[0] - pd_end < WAKE:
        raise records.RecordError(f"start rises {(later[0] - pd_end) * 1e9:.0f} ns after pd falls, before the datasheet's 1 us")

    check_code_levels(record, dvdd)
    check_conversions_end(record, dvdd, events)
    found = classify(record, dvdd)
    reference, after = recoveries(found, events)
    low = next(item for item in found if item["kind"] == "low")
    high = next(item for item in found if item["kind"] == "high")

    print(f"reference_tap_mv = {reference['tap'] * 1e3:.3f}")
    print(f"reference_code = {reference['code']}")
    print(f"low_tap_mv = {low['tap'] * 1e3:.3f}")
    print(f"low_code = {low['code']}")
    print(f"high_tap_mv = {high['tap'] * 1e3:.3f}")
    print(f"high_code = {high['code']}")
    distances = {}
    for name in ("low", "high", "reset", "pd"):
        distances[name] = abs(after[name]["code"] - reference["code"])
        print(f"after_{name}_code = {after[name]['code']}")
        print(f"recover_{name}_lsb = {distances[name]}")
    print(f"conversions = {len(found)}")
    print(f"recover_lsb = {max(distances.values())}")


if __name__ == "__main__":
    records.run(main)
