"""Synthetic wrdata records for the measurement tests."""

import numpy as np


def figures(text):
    """Figures that a measurement printed as "name = value", by name."""
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")


def conversion_record(path, taps, codes, dvdd=1.2, moving_tap=None, held=None):
    """Back-to-back conversions, 1 us each: sample falls at 0.4 us, done is high for 62.5 ns from 0.95 us.

    The code bus takes the new code on the same edge where done rises, as the controller does.
    held maps a column name to one value a conversion, set from sampling on (like the test pins).
    A name ending in "@hold" is set from 0.5 us on (like the held top plate), and one ending in
    "@done" from the done edge on (like cmp_raw). A strobe rises in the middle of each of ten slots
    between the end of sampling and done.
    """
    time = np.arange(0, len(taps) * 1e-6 + 0.2e-6, 0.5e-9)
    sample = np.zeros_like(time)
    done = np.zeros_like(time)
    tap = np.full_like(time, taps[0])
    bus = np.zeros((10, len(time)))
    held = held or {}
    extra = {name.split("@")[0]: np.zeros_like(time) for name in held}
    strobe = np.zeros_like(time)
    previous = 0
    for index, (value, code) in enumerate(zip(taps, codes)):
        start = index * 1e-6
        sample[(time >= start) & (time < start + 0.4e-6)] = dvdd
        pulse = (time >= start + 0.95e-6) & (time < start + 1.0125e-6)
        done[pulse] = dvdd
        if index + 1 < len(taps):
            tap[time >= start + 0.5e-6] = taps[index + 1]
        for bit in range(10):
            bus[bit, time >= start + 0.95e-6] = dvdd * ((code >> bit) & 1)
        for slot in range(10):
            middle = start + 0.4e-6 + (slot + 0.5) * 55e-9
            strobe[(time >= middle) & (time < middle + 20e-9)] = dvdd
        for name, values in held.items():
            column, _, edge = name.partition("@")
            since = start + {"done": 0.95e-6, "hold": 0.5e-6}.get(edge, -0.05e-6)
            extra[column][time >= since] = values[index]
        previous = code
    if moving_tap is not None:
        tap[(time > moving_tap) & (time < moving_tap + 50e-9)] += 0.01
    columns = {"time": time, "tap": tap, "sample": sample, "done": done}
    columns |= {f"code{bit}": bus[bit] for bit in range(10)}
    if held:
        columns |= {"strobe": strobe, **extra}
    write(path, columns)
    return previous
