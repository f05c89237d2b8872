#!/usr/bin/env python3
"""Settling time and slew of the driver into the DAC top plate."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

LSB = 2.5 / 1024

# The top plate must stay within 1 LSB over this last part of each window
QUIET = 20e-9


def step_times(time, source):
    # Find the midpoint crossings of the tap source, one for each edge
    middle = 0.5 * (source.min() + source.max())
    above = source > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 2:
        raise records.RecordError("expected 2 tap edges, found %d" % len(edges))
    times = []
    for k in edges:
        share = (middle - source[k]) / (source[k + 1] - source[k])
        times.append(time[k] + share * (time[k + 1] - time[k]))
    return times, edges


def settle_time(time, wave, start, stop):
    # Time from start to the last entry into 1 LSB of the value at stop
    window = (time >= start) & (time <= stop)
    t = time[window]
    v = wave[window]
    final = v[-1]
    quiet = v[t >= stop - QUIET]
    if quiet.max() - quiet.min() > LSB:
        raise records.RecordError("top plate still moves by %.2f mV in the last %.0f ns before %.1f ns"
                        % (1e3 * (quiet.max() - quiet.min()), QUIET * 1e9, stop * 1e9))
    outside = np.nonzero(np.abs(v - final) > LSB)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(v) - 1:
        raise records.RecordError("top plate has not settled by %.1f ns" % (stop * 1e9))
    # Interpolate the entry between the last sample outside and the next one inside
    error_out = abs(v[k] - final) - LSB
    error_in = abs(v[k + 1] - final) - LSB
    share = error_out / (error_out - error_in)
    return t[k] + share * (t[k + 1] - t[k]) - start


def slew_rate(time, wave, start, stop):
    # Average slope between 20% and 80% of the output step
    window = (time >= start) & (time <= stop)
    t = time[window]
    v = wave[window]
    initial, final = v[0], v[-1]
    if abs(final - initial) < 0.5:
        raise records.RecordError("output moved only %.3f V" % (final - initial))
    progress = (v - initial) / (final - initial)
    t20 = t[np.nonzero(progress >= 0.2)[0][0]]
    t80 = t[np.nonzero(progress >= 0.8)[0][0]]
    if t80 <= t20:
        raise records.RecordError("output step has no 20% to 80% interval")
    return 0.6 * abs(final - initial) / (t80 - t20)


def measure(data):
    time, source, out, top = data.T
    if np.any(np.diff(time) <= 0):
        raise records.RecordError("time is not rising")
    times, _ = step_times(time, source)
    ends = [times[1], time[-1]]
    settles = []
    slews = []
    for name, start, stop in zip(("rising tap", "falling tap"), times, ends):
        settle = settle_time(time, top, start, stop)
        slew = slew_rate(time, out, start, stop)
        print("%s: settles in %.1f ns, slew %.1f V/us" % (name, settle * 1e9, slew * 1e-6))
        settles.append(settle)
        slews.append(slew)
    return max(settles), min(slews)


def main():
    data = records.table(records.read(records.run_folder() / "settle.txt", ("time", "mon", "out", "top")))
    settle, slew = measure(data)
    print("settle_ns = %.2f" % (settle * 1e9))
    print("slew_v_per_us = %.2f" % (slew * 1e-6))


if __name__ == "__main__":
    records.run(main)
