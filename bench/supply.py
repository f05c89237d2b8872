#!/usr/bin/env python3
"""Supply current of the whole converter at 1 MS/s."""

from pathlib import Path

import decks
import records

EDGE = 0.1e-9  # replayed comparator edges
DECKS = ("supply_analog", "supply_logic")


def replay_source(time, values, level, name="vcmp", node="cmp_replay"):
    """PWL source that repeats a digital record: rails at 0 and 2 level, edges of EDGE at its crossings."""
    high = 2 * level
    rises, falls = records.crossings(time, values, level), records.crossings(time, values, level, rising=False)
    edges = sorted([(instant, high) for instant in rises] + [(instant, 0.0) for instant in falls])
    state = high if values[0] > level else 0.0
    points = [(0.0, state)]
    for instant, target in edges:
        points += [(instant - EDGE / 2, state), (instant + EDGE / 2, target)]
        state = target
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise records.RecordError("the comparator record has edges closer than the replayed edge")
    text = " ".join(f"{instant:.6e} {value:.4g}" for instant, value in points)
    return f"{name} {node} 0 pwl({text})\n"


def main():
    folder = Path(records.environment_text("SIGNOFF_DIR"))
    header, netlist = records.environment_text("SIGNOFF_HEADER"), records.environment_text("SIGNOFF_NETLIST")
    dvdd = records.environment_number("SIGNOFF_DVDD")
    decks.prepare(folder)
    texts = {name: decks.load(name, header, netlist) for name in DECKS}

    # Run the converter with the controller in Icarus
    print("supply: analog path", flush=True)
    analog = decks.figures(decks.run_deck("supply_analog", texts["supply_analog"], folder))

    # Replay its comparator decisions into the controller's transistor cells
    print("supply: controller as transistor cells", flush=True)
    record = records.read(folder / "cmp.txt")
    (folder / "cmp_source.spice").write_text(replay_source(records.column(record, "time"), records.column(record, "cmp"), dvdd / 2))
    logic = decks.figures(decks.run_deck("supply_logic", texts["supply_logic"], folder))
    analog_done, logic_done = decks.figure(analog, "done_ns", 2), decks.figure(logic, "done_ns", 2)
    if max(abs(a - b) for a, b in zip(analog_done, logic_done)) > 2e-9:
        raise records.RecordError(f"the two decks raised done at different times: {analog_done} and {logic_done}")

    avdd, dvdd_analog, vref, dvdd_logic = (decks.figure(analog, "avdd_ma"), decks.figure(analog, "dvdd_ma"),
                                            decks.figure(analog, "vref_ma"), decks.figure(logic, "logic_ma"))
    print(f"avdd_ma = {avdd:.4f}")
    print(f"dvdd_ma = {dvdd_analog + dvdd_logic:.4f}")
    print(f"logic_ma = {dvdd_logic:.4f}")
    print(f"vref_ma = {vref:.4f}")
    print(f"current_ma = {avdd + dvdd_analog + dvdd_logic + vref:.4f}")


if __name__ == "__main__":
    records.run(main)
