#!/usr/bin/env python3
"""Least incremental open-loop gain of the driver over its output range."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

OUT_LOW = 0.1
OUT_HIGH = 2.4

# Differences span this many sweep steps, to stay clear of solver noise in the microvolt input
STRIDE = 2


def least_gain(data):
    # Take d out / d (inn - vcm) by central differences inside the output range
    out = data[:, 1]
    differential = data[:, 2] - data[:, 3]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise records.RecordError("sweep is not rising")
    if out.min() > OUT_LOW or out.max() < OUT_HIGH:
        raise records.RecordError("output spans %.3f to %.3f V, short of %.1f to %.1f V"
                        % (out.min(), out.max(), OUT_LOW, OUT_HIGH))
    d_out = out[2 * STRIDE:] - out[:-2 * STRIDE]
    d_in = differential[2 * STRIDE:] - differential[:-2 * STRIDE]
    middle = out[STRIDE:-STRIDE]
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(d_out) / np.abs(d_in))
    inside = (middle >= OUT_LOW) & (middle <= OUT_HIGH)
    if np.count_nonzero(inside) < 3:
        raise records.RecordError("too few sweep points inside the output range")

    # Add the gain at the exact ends of the range, interpolated between sweep points
    order = np.argsort(middle)
    levels = np.concatenate([middle[inside], [OUT_LOW, OUT_HIGH]])
    gains = np.concatenate([gain_db[inside], np.interp([OUT_LOW, OUT_HIGH], middle[order], gain_db[order])])
    if np.any(np.isnan(gains)):
        raise records.RecordError("gain is undefined where the output does not move")
    worst = int(np.argmin(gains))
    return gains[worst], levels[worst]


def closed_gain_error(data):
    # Fit out against the tap (half the source) inside the output range; the ideal slope is -1
    tap = data[:, 0] / 2
    out = data[:, 1]
    inside = (out >= OUT_LOW) & (out <= OUT_HIGH)
    if np.count_nonzero(inside) < 3:
        raise records.RecordError("too few sweep points inside the output range")
    slope = np.polyfit(tap[inside], out[inside], 1)[0]
    return (-slope - 1) * 100


def main():
    data = records.table(records.read(records.run_folder() / "gain.txt", ("sweep", "out", "inn", "vcm")))
    gain_db, level = least_gain(data)
    print("least gain at out %.3f V" % level)
    print("gain_db = %.2f" % gain_db)
    print("closed_gain_error_pct = %.3f" % closed_gain_error(data))


if __name__ == "__main__":
    records.run(main)
