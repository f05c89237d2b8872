#!/usr/bin/env python3
"""Model against transistors at eight DC taps."""

import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent / "model")]
import convert_post  # noqa: E402
import decks  # noqa: E402
import model  # noqa: E402
import model_sim  # noqa: E402
import records  # noqa: E402

TAPS = 8
CONVERSIONS = ".param conversions=10"


def transistor_deck(header, netlist):
    """The convert deck, stopped after its eight-tap ladder."""
    text = decks.load("convert", header, netlist)
    if text.count(CONVERSIONS) != 1:
        raise records.RecordError(f"bench/convert.sp no longer holds one line '{CONVERSIONS}'")
    return text.replace(CONVERSIONS, f".param conversions={TAPS}")


def differences(transistor_codes, model_codes):
    """Code differences, model minus transistors, tap by tap."""
    if len(transistor_codes) != TAPS or len(model_codes) != TAPS:
        raise records.RecordError(f"expected {TAPS} codes from each, got {len(transistor_codes)} and {len(model_codes)}")
    return [int(found) - int(expected) for expected, found in zip(transistor_codes, model_codes)]


def main():
    folder = Path(records.environment_text("SIGNOFF_DIR"))
    header, netlist = records.environment_text("SIGNOFF_HEADER"), records.environment_text("SIGNOFF_NETLIST")
    dvdd = records.environment_number("SIGNOFF_DVDD")
    seed = model.noise_seed()

    # Convert the ladder on transistors
    transistors = folder / "transistors"
    transistors.mkdir(parents=True, exist_ok=True)
    decks.prepare(transistors)
    print("agree: converting the eight taps on transistors", flush=True)
    decks.run_deck("convert", transistor_deck(header, netlist), transistors)
    found = convert_post.conversions(records.read(transistors / "convert.txt"), dvdd)
    if len(found) != TAPS:
        raise records.RecordError(f"the transistor converter finished {len(found)} conversions, not {TAPS}")
    taps = [tap for tap, _ in found]

    # Convert the same taps in the model, without noise, because a transient run of the
    # transistors has none
    params = model.parameters(folder)
    run = model_sim.run_model("dc", params, seed, folder / "model", taps=taps, noiseless=True)

    # Compare tap by tap
    steps = differences([code for _, code in found], run.codes)
    for index, (tap, (_, expected), found_code, step) in enumerate(zip(taps, found, run.codes, steps), 1):
        print(f"tap {tap:.4f} V: transistors {expected}, model {int(found_code)}, {step:+d}")
        print(f"model_code{index} = {int(found_code)}")
        print(f"transistor_code{index} = {expected}")
    print(f"diff_lsb = {max(abs(step) for step in steps)}")


if __name__ == "__main__":
    records.run(main)
