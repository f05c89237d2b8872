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

# The droop runs over the ten bit cycles that follow the read of the hold step
DROOP = 625e-9

# The tap moves 720 ns after the switch opens; the top plate is read either side of the move
MOVE_BEFORE = 715e-9
MOVE_AFTER = 860e-9


def opening_edges(time, sample):
    # Find the falling midpoint crossings of the sample pin
    middle = 0.5 * (sample.min() + sample.max())
    high = sample > middle
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) != LEVELS:
        raise records.RecordError("expected %d openings of the switch, found %d" % (LEVELS, len(falls)))
    return [time[k] + (middle - sample[k]) / (sample[k + 1] - sample[k]) * (time[k + 1] - time[k]) for k in falls]


def holds(data):
    """Driver level, hold step, droop and coupling of the moving driver output, one row a level."""
    time, sample, out, top = data.T
    if np.any(np.diff(time) <= 0):
        raise records.RecordError("time is not rising")
    rows = []
    for edge in opening_edges(time, sample):
        if edge + MOVE_AFTER > time[-1]:
            raise records.RecordError("record ends before the hold at %.1f ns is read" % (edge * 1e9))
        level = np.interp(edge - BEFORE, time, out)
        held = np.interp(edge + AFTER, time, top)
        drooped = np.interp(edge + AFTER + DROOP, time, top)
        moved = np.interp(edge + MOVE_AFTER, time, top) - np.interp(edge + MOVE_BEFORE, time, top)
        swing = np.interp(edge + MOVE_AFTER, time, out) - np.interp(edge + MOVE_BEFORE, time, out)
        rows.append((level, held - level, drooped - held, moved, swing))
    return np.array(rows)


def hold_steps(data):
    rows = holds(data)
    return rows[:, 0], rows[:, 1]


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
    rows = holds(data)
    levels, steps, droops, moves, swings = rows.T
    for level, step, droop, move, swing in rows:
        print("out %.3f V: hold step %+.3f mV (%+.2f LSB), droop %+.4f LSB, out moved %+.3f V, top %+.4f LSB"
              % (level, step * 1e3, step / LSB, droop / LSB, swing, move / LSB))
    if np.min(np.abs(swings)) < 0.1:
        raise records.RecordError("the driver output moved only %.3f V after a hold" % np.min(np.abs(swings)))
    print("hold_step_min_mv = %.3f" % (steps.min() * 1e3))
    print("hold_step_max_mv = %.3f" % (steps.max() * 1e3))
    print("hold_bend_lsb = %.3f" % (bend(levels, steps) / LSB))
    print("hold_droop_lsb = %.4f" % (np.max(np.abs(droops)) / LSB))
    print("hold_coupling_lsb = %.4f" % (np.max(np.abs(moves)) / LSB))


if __name__ == "__main__":
    records.run(main)
