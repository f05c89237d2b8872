#!/usr/bin/env python3
"""First conversion after a long idle, against the undisturbed one."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert_post  # noqa: E402
import decks  # noqa: E402
import records  # noqa: E402

# Top-plate levels that a long idle can leave, and the taps at the two ends of the range
TOP_STARTS = (0.0, 2.5)
TAPS = (0.125, 2.375)
START_TOLERANCE = 0.05  # the top plate starts within this of its set level
CONVERSIONS = 2


def case_name(top_start, tap):
    return f"top{round(top_start * 1000)}mv_tap{round(tap * 1000)}mv"


def case_deck(text, top_start, tap):
    """The idle deck with its top-plate start and tap set."""
    for name, value in (("top_start", top_start), ("idle_tap", tap)):
        pattern = rf"^\.param {name}=\S+$"
        if len(re.findall(pattern, text, re.MULTILINE)) != 1:
            raise records.RecordError(f"bench/idle.sp no longer holds one line '.param {name}=...'")
        text = re.sub(pattern, f".param {name}={value:g}", text, flags=re.MULTILINE)
    return text


def first_and_undisturbed(record, dvdd, top_start):
    """Codes of the first conversion after the idle and of the one after it, at one tap."""
    time, top = records.column(record, "time"), records.column(record, "top")
    if abs(top[0] - top_start) > START_TOLERANCE:
        raise records.RecordError(f"the top plate starts at {top[0]:.3f} V, not at {top_start:.3f} V")
    found = convert_post.conversions(record, dvdd)
    if len(found) != CONVERSIONS:
        raise records.RecordError(f"expected {CONVERSIONS} conversions, found {len(found)}")
    (first_tap, first), (second_tap, second) = found
    if abs(first_tap - second_tap) > convert_post.TAP_TOLERANCE:
        raise records.RecordError(f"the tap moved from {first_tap:.4f} V to {second_tap:.4f} V between the conversions")
    return first, second


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = Path(records.environment_text("SIGNOFF_DIR"))
    header, netlist = records.environment_text("SIGNOFF_HEADER"), records.environment_text("SIGNOFF_NETLIST")
    dvdd = records.environment_number("SIGNOFF_DVDD")
    text = decks.load("idle", header, netlist)

    # Convert each tap after an idle that left the top plate at each end
    distances = []
    for top_start in TOP_STARTS:
        for tap in TAPS:
            name = case_name(top_start, tap)
            run = folder / name
            run.mkdir(parents=True, exist_ok=True)
            decks.prepare(run)
            print(f"idle: top plate from {top_start:.3f} V, tap {tap:.3f} V", flush=True)
            decks.run_deck("idle", case_deck(text, top_start, tap), run)
            first, second = first_and_undisturbed(records.read(run / "idle.txt"), dvdd, top_start)
            distances.append(abs(first - second))
            print(f"{name}_first_code = {first}")
            print(f"{name}_undisturbed_code = {second}")
            print(f"{name}_lsb = {abs(first - second)}")
    print(f"after_idle_lsb = {max(distances)}")


if __name__ == "__main__":
    records.run(main)
