#!/usr/bin/env python3
"""Codes, function and linearity of the convert bench."""

import argparse
import os
from pathlib import Path

import numpy as np

import records

SETTLED_WINDOW = 300e-9  # the tap must hold still this long before sampling ends
TAP_TOLERANCE = 1e-4


def instants(record, dvdd):
    """(end of sampling, middle of done) of each conversion."""
    time = records.column(record, "time")
    sample, done = records.column(record, "sample"), records.column(record, "done")
    level = dvdd / 2
    rises, falls = records.crossings(time, done, level), records.crossings(time, done, level, rising=False)
    sample_falls = records.crossings(time, sample, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        earlier = sample_falls[sample_falls < rise]
        if not len(earlier):
            raise records.RecordError(f"done rose at {rise * 1e9:.1f} ns with no sampling before it")
        found.append((earlier[-1], (rise + later[0]) / 2))
    return found


def conversions(record, dvdd):
    """(tap, code) of each conversion: the tap where sample fell, the code in the middle of done."""
    time, tap = records.column(record, "time"), records.column(record, "tap")
    bits = [records.column(record, f"code{bit}") for bit in range(10)]
    found = []
    for instant, middle in instants(record, dvdd):
        held = [records.value_at(time, tap, instant - step) for step in np.linspace(0, SETTLED_WINDOW, 7)]
        if max(held) - min(held) > TAP_TOLERANCE:
            raise records.RecordError(f"the tap moved in the {SETTLED_WINDOW * 1e9:.0f} ns before sampling ended at {instant * 1e9:.1f} ns")
        code = sum(int(records.value_at(time, bits[bit], middle) > dvdd / 2) << bit for bit in range(10))
        found.append((held[0], code))
    return found


def linearity(points, vref):
    """Largest distance from the line through the end codes, and the untrimmed offset and gain error."""
    taps = np.array([tap for tap, _ in points])
    codes = np.array([code for _, code in points], dtype=float)
    slope = (codes[-1] - codes[0]) / (taps[-1] - taps[0])
    line = codes[0] + slope * (taps - taps[0])
    ideal_slope = 1024 / vref
    offset = (codes[0] - slope * taps[0]) - (-0.5)
    return float(np.max(np.abs(codes - line))), float(offset), float((slope / ideal_slope - 1) * 100)


def beside_error(points, extras):
    """Largest distance of the extra conversions from the line through the end codes of the ladder."""
    (first_tap, first_code), (last_tap, last_code) = points[0], points[-1]
    slope = (last_code - first_code) / (last_tap - first_tap)
    return max(abs(code - (first_code + slope * (tap - first_tap))) for tap, code in extras)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/convert.txt)")
    parser.add_argument("--dvdd", type=float, help="logic supply (default: $SIGNOFF_DVDD)")
    parser.add_argument("--vref", type=float, default=2.5)
    parser.add_argument("--taps", type=int, default=8, help="conversions of the ladder from 5% to 95%")
    parser.add_argument("--beside", type=int, default=0, help="conversions after the ladder, beside a code where bit 8 decides a tiny residue")
    args = parser.parse_args()
    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "convert.txt")
    dvdd = args.dvdd if args.dvdd is not None else records.environment_number("SIGNOFF_DVDD")

    found = conversions(records.read(path), dvdd)
    points, extras = found[:args.taps], found[args.taps:]
    for index, (tap, code) in enumerate(points, 1):
        print(f"tap{index}_mv = {tap * 1e3:.3f}")
        print(f"code{index} = {code}")
    for index, (tap, code) in enumerate(extras, 1):
        print(f"beside{index}_mv = {tap * 1e3:.3f}")
        print(f"beside{index}_code = {code}")
    print(f"conversions = {len(found)}")
    rising = all(later[1] > earlier[1] for earlier, later in zip(points, points[1:]))
    print(f"function = {int(len(found) == args.taps + args.beside and rising)}")
    if len(points) >= 2:
        inl, offset, gain = linearity(points, args.vref)
        print(f"inl_lsb = {inl:.3f}")
        print(f"offset_lsb = {offset:.3f}")
        print(f"gain_error_pct = {gain:.3f}")
    if args.beside and len(extras) == args.beside and len(points) == args.taps:
        print(f"beside_lsb = {beside_error(points, extras):.3f}")


if __name__ == "__main__":
    records.run(main)
