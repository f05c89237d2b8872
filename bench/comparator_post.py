#!/usr/bin/env python3
"""Comparator resolve and recovery times."""
import os
import sys

import numpy

from records import RecordError, crossings, read

MISS_NS = 1000.0
SMALL_V = 0.01
LARGE_V = 0.1
COLUMNS = ("time", "strobe_d", "outd", "inp", "vcm", "dvdd")


def decisions(waves):
    """One entry per strobe edge: (edge time, input difference there, resolve time or MISS_NS)."""
    time, output = waves["time"], waves["outd"]
    half = 0.5 * float(numpy.median(waves["dvdd"]))
    edges = crossings(time, waves["strobe_d"], half, True)
    difference = waves["inp"] - waves["vcm"]
    found = []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1]
        sign = numpy.interp(edge, time, difference)
        expected_high = sign > 0

        # take the last crossing towards the right level, which must still hold at the next strobe
        inside = (time > edge) & (time <= end)
        final_high = numpy.interp(end, time, output) > half
        settled = crossings(time[inside], output[inside], half, expected_high)
        if final_high != expected_high or len(settled) == 0:
            found.append((edge, sign, MISS_NS))
        else:
            found.append((edge, sign, 1e9 * (settled[-1] - edge)))
    return found


def figures(found):
    """Worst resolve time of the small decisions, split by whether an opposite overdrive came just before."""
    groups = {"resolve_ns": {}, "recover_ns": {}}
    previous = 0.0
    for edge, sign, delay in found:
        if abs(sign) < SMALL_V:
            name = "recover_ns" if abs(previous) > LARGE_V and previous * sign < 0 else "resolve_ns"
            groups[name].setdefault(sign > 0, []).append(delay)
            print(f"strobe at {1e9 * edge:.2f} ns, {1e3 * sign:+.3f} mV: {delay:.3f} ns ({name})", file=sys.stderr)
        elif abs(sign) < LARGE_V:
            raise RecordError(f"strobe at {1e9 * edge:.2f} ns sees {1e3 * sign:+.1f} mV, neither a small nor an overdrive case")
        previous = sign
    for name, by_sign in groups.items():
        if set(by_sign) != {True, False}:
            raise RecordError(f"{name}: the run does not hold both signs")
    return {name: max(max(delays) for delays in by_sign.values()) for name, by_sign in groups.items()}


def main(arguments):
    # read the run's waveforms, or a file named on the command line
    path = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator.dat")
    try:
        values = figures(decisions(read(path, COLUMNS)))
    except RecordError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
