#!/usr/bin/env python3
"""Hold step of the sampled top plate against the driver output."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

LSB = 2.5 / 1024
LEVELS = 9

# The driver output is read just before the switch opens, the held top plate this long after
BEFORE = 2e-9
AFTER = 80e-9


def opening_edges(time, sample):
    # Find the falling midpoint crossings of the sample pin
    middle = 0.5 * (sample.min() + sample.max())
    high = sample > middle
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) != LEVELS:
        raise records.RecordError("expected %d openings of the switch, found %d" % (LEVELS, len(falls)))
    return [time[k] + (middle - sample[k]) / (sample[k + 1] - sample[k]) * (time[k + 1] - time[k]) for k in falls]


def hold_steps(data):
    time, sample, out, top = data.T
    if np.any(np.diff(time) <= 0):
        raise records.RecordError("time is not rising")
    levels, steps = [], []
    for edge in opening_edges(time, sample):
        if edge + AFTER > time[-1]:
            raise records.RecordError("record ends before the hold at %.1f ns is read" % (edge * 1e9))
        level = np.interp(edge - BEFORE, time, out)
        held = np.interp(edge + AFTER, time, top)
        levels.append(level)
        steps.append(held - level)
    return np.array(levels), np.array(steps)


def bend(levels, steps):
    # Largest distance of the hold step from the line through its two end levels
    order = np.argsort(levels)
    levels, steps = levels[order], steps[order]
    if levels[-1] - levels[0] < 1.0:
        raise records.RecordError("driver output spans only %.3f V" % (levels[-1] - levels[0]))
    line = steps[0] + (steps[-1] - steps[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    return np.max(np.abs(steps - line))


def main():
    data = records.table(records.read(records.run_folder() / "holdstep.txt", ("time", "sample", "out", "top")))
    levels, steps = hold_steps(data)
    for level, step in zip(levels, steps):
        print("out %.3f V: hold step %+.3f mV (%+.2f LSB)" % (level, step * 1e3, step / LSB))
    print("hold_step_min_mv = %.3f" % (steps.min() * 1e3))
    print("hold_step_max_mv = %.3f" % (steps.max() * 1e3))
    print("hold_bend_lsb = %.3f" % (bend(levels, steps) / LSB))


if __name__ == "__main__":
    records.run(main)
