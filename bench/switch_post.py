#!/usr/bin/env python3
"""Bootstrapped switch: overstress, resistance, gate drive and supply current."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

CELL = "bootsw"
PAIRS = (("g", "d"), ("g", "s"), ("d", "s"))

# The gate drive is read from this long after each closing to just before the opening
SETTLED = 100e-9
BEFORE_OPENING = 5e-9

# Each plateau of the test current is averaged over its last part only
PLATEAU_SHARE = 0.4


def subcircuit(text, name):
    """Ports and MOS devices (name, drain, gate, source) of one subcircuit in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and keyword.startswith(".ends"):
            break
        elif inside and keyword[0] in "xm":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and re.search(r"[np]mos", nodes[4]):
                devices.append((words[0], nodes[0], nodes[1], nodes[2]))
    if ports is None:
        raise records.RecordError(f"the netlist has no subcircuit {name}")
    if not devices:
        raise records.RecordError(f"subcircuit {name} holds no MOS device")
    return ports, devices


def instance(text, name):
    """Instance name and connections of the single instance of a subcircuit in a deck."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == name:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]]))
    if len(found) != 1:
        raise records.RecordError(f"the deck holds {len(found)} instances of {name}, expected one")
    return found[0]


def node_voltages(record, ports, devices, instance_name, connections):
    """Waveform of every device terminal, by the subcircuit's own node names."""
    if len(connections) != len(ports):
        raise records.RecordError(f"{instance_name} has {len(connections)} connections for {len(ports)} ports")
    outside = dict(zip(ports, connections))
    zero = np.zeros_like(record["time"])
    waves = {"time": record["time"]}
    for _, *nodes in devices:
        for node in nodes:
            top = outside.get(node, f"{instance_name}.{node}")
            waves[node] = zero if top in ("0", "gnd") else records.column(record, top)
    return waves, outside


def overstress(waves, devices):
    """Largest voltage between two of gate, drain and source of each device, with its pair and sample."""
    found = []
    for name, drain, gate, source in devices:
        terminals = {"d": waves[drain], "g": waves[gate], "s": waves[source]}
        worst = (-1.0, None, 0)
        for first, second in PAIRS:
            difference = np.abs(terminals[first] - terminals[second])
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), first + second, index)
        found.append((worst[0], name, worst[1], worst[2]))
    return sorted(found, reverse=True)


def phases(time, sample):
    """Closing and opening times of the switch, paired."""
    middle = 0.5 * (sample.min() + sample.max())
    if sample.max() - sample.min() < 1.0:
        raise records.RecordError("the sample control never switches")
    closings = records.crossings(time, sample, middle, rising=True)
    openings = records.crossings(time, sample, middle, rising=False)
    pairs = []
    for closing in closings:
        later = openings[openings > closing]
        if not len(later):
            raise records.RecordError(f"the switch closes at {closing * 1e6:.3f} us and never opens")
        pairs.append((float(closing), float(later[0])))
    if not pairs:
        raise records.RecordError("the switch never closes")
    return pairs


def switch_device(devices, a, b):
    """The device whose drain and source are the two signal ports."""
    found = [device for device in devices if {device[1], device[3]} == {a, b}]
    if len(found) != 1:
        raise records.RecordError(f"{len(found)} devices join {a} and {b}, expected one")
    return found[0]


def gate_drive(time, gate, a, b, pairs):
    """Least gate-source voltage of the closed switch, the source being the lower signal port."""
    least = np.inf
    for closing, opening in pairs:
        window = (time >= closing + SETTLED) & (time <= opening - BEFORE_OPENING)
        if np.count_nonzero(window) < 2:
            raise records.RecordError(f"the phase from {closing * 1e6:.3f} us is too short to read the gate")
        least = min(least, float(np.min(gate[window] - np.minimum(a[window], b[window]))))
    return least


def plateau(time, current, start, end, positive):
    """Last part of the window in which the test current sits near its extreme of one sign."""
    window = (time >= start) & (time <= end)
    extreme = current[window].max() if positive else current[window].min()
    inside = window & (np.abs(current - extreme) <= 0.02 * abs(extreme))
    if (positive and extreme <= 0) or (not positive and extreme >= 0) or np.count_nonzero(inside) < 2:
        raise records.RecordError(f"no {'positive' if positive else 'negative'} test current between "
                                  f"{start * 1e6:.3f} and {end * 1e6:.3f} us")
    first, last = time[inside][0], time[inside][-1]
    return (time >= last - PLATEAU_SHARE * (last - first)) & (time <= last)


def resistances(time, current, a, b, pairs):
    """Level and resistance of the closed switch in each phase that carries the test current."""
    levels, values = [], []
    for closing, opening in pairs:
        window = (time >= closing) & (time <= opening)
        if np.max(np.abs(current[window])) == 0:
            continue
        high = plateau(time, current, closing, opening, True)
        low = plateau(time, current, closing, opening, False)
        drop_high = np.mean(b[high] - a[high])
        drop_low = np.mean(b[low] - a[low])
        swing = np.mean(current[high]) - np.mean(current[low])
        levels.append(float(np.mean(np.concatenate([a[high], a[low]]))))
        values.append(float((drop_high - drop_low) / swing))
    if len(values) < 3:
        raise records.RecordError(f"the test current flows in {len(values)} sampling phases, expected at least 3")
    levels, values = np.array(levels), np.array(values)
    if levels.max() - levels.min() < 2.0:
        raise records.RecordError(f"the resistance levels span only {levels.max() - levels.min():.3f} V")
    if np.any(values <= 0):
        raise records.RecordError("a resistance is not positive")
    return levels, values


def spread(levels, values):
    """Largest deviation from the value at the level nearest mid-range, in percent."""
    middle = values[np.argmin(np.abs(levels - 0.5 * (levels.min() + levels.max())))]
    return float(np.max(np.abs(values - middle)) / middle * 100)


def supply_current(time, current, pairs):
    """Average supply current over whole conversions that follow each other at 1 MS/s."""
    closings = [closing for closing, _ in pairs]
    averages = [records.average(time, current, first, second)
                for first, second in zip(closings, closings[1:]) if abs(second - first - 1e-6) < 10e-9]
    if not averages:
        raise records.RecordError("no two closings are 1 us apart")
    return float(np.mean(averages))


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else CELL
    folder = records.run_folder()
    record = records.read(folder / "switch.txt")
    for path in (folder / "cells.spice", folder / "run.sp"):
        if not path.is_file():
            raise records.RecordError(f"{path} is missing")
    ports, devices = subcircuit((folder / "cells.spice").read_text(errors="replace"), cell)
    instance_name, connections = instance((folder / "run.sp").read_text(errors="replace"), cell)
    waves, outside = node_voltages(record, ports, devices, instance_name, connections)
    if len(ports) < 3:
        raise records.RecordError(f"{cell} has fewer than three ports")

    # Signal ports and sample control by position, as a b sample
    a_port, b_port, sample_port = ports[:3]
    time = record["time"]
    avdd = float(np.max(records.column(record, "avdd")))
    a, b = records.column(record, outside[a_port]), records.column(record, outside[b_port])

    # Overstress over the whole record, at any instant
    stresses = overstress(waves, devices)
    for value, device, pair, index in stresses:
        if value > avdd:
            print(f"{device} ({pair}) exceeds avdd by {(value - avdd) * 1e3:.1f} mV at {time[index] * 1e6:.4f} us")
    peak, device, pair, index = stresses[0]
    if peak < 0.9 * avdd:
        raise records.RecordError("no device reaches 90% of avdd, so the supply or the record is wrong")
    print(f"largest voltage {peak:.4f} V on {device} ({pair}) at {time[index] * 1e6:.4f} us")

    # Gate drive of the closed switch; a switch of another kind named on the command line
    # (the transmission gate, for comparison) has no single gate to read
    pairs = phases(time, records.column(record, outside[sample_port]))
    vgs = None
    if cell == CELL:
        gate = waves[switch_device(devices, a_port, b_port)[2]]
        vgs = gate_drive(time, gate, a, b, pairs)
        print(f"{len(pairs)} sampling phases; least gate drive {vgs:.3f} V")

    # Resistance from the test current
    levels, values = resistances(time, records.column(record, "@itest[current]"), a, b, pairs)
    for level, value in zip(levels, values):
        print(f"driver output {level:.3f} V: {value:.1f} Ohm")

    # Supply current of the switch
    current = supply_current(time, records.column(record, "i(vswitch)"), pairs)

    print(f"switch_overstress = {peak / avdd:.3f}")
    print(f"switch_ron_ohm = {values.max():.1f}")
    print(f"switch_ron_spread_pct = {spread(levels, values):.2f}")
    if vgs is not None:
        print(f"switch_vgs_ratio = {vgs / avdd:.4f}")
    print(f"switch_current_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    records.run(main)
