#!/usr/bin/env python3
"""Model against transistors at eight DC taps."""

import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent / "model")]
import convert_post  # noqa: E402
import decks  # noqa: E402
import model  # noqa: E402
import model_sim  # noqa: E402
import records  # noqa: E402

TAPS = 8
CONVERSIONS = ".param conversions=10"

# Each tap's code edges are searched within 2 LSB on either side, to 1/128 LSB
EDGE_SPAN = 2 * model_sim.LSB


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


def edge_distances(convert, taps, codes, span=EDGE_SPAN, resolution=model_sim.EDGE_RESOLUTION):
    """Distance of each tap from the nearer edge of its own code, in the units of the taps.

    convert is a deterministic converter of an array of taps. The lower edge of each code
    (where the code turns to it) and the upper one (where it turns to the next) are bisected
    for all taps at once, each inside span of the tap.
    """
    taps, codes = np.asarray(taps, dtype=float), np.asarray(codes)
    if len(taps) != len(codes) or not len(taps):
        raise records.RecordError(f"{len(taps)} taps and {len(codes)} codes")
    if list(convert(taps)) != list(codes):
        raise records.RecordError("the converter does not repeat its own codes at the taps")
    if np.any(np.asarray(convert(taps - span)) >= codes) or np.any(np.asarray(convert(taps + span)) <= codes):
        raise records.RecordError(f"a code reaches {span / model_sim.LSB:.1f} LSB beyond its tap, so its edges are not bracketed")

    # Bracket the lower edges below the taps and the upper ones above them, then halve
    below, above = np.concatenate((taps - span, taps)), np.concatenate((taps, taps + span))
    wanted = np.concatenate((codes, codes + 1))
    while np.max(above - below) > resolution * (1 + 1e-9):
        middle = 0.5 * (below + above)
        up = np.asarray(convert(middle)) >= wanted
        above, below = np.where(up, middle, above), np.where(up, below, middle)
    edges = 0.5 * (below + above)
    return np.minimum(taps - edges[:len(taps)], edges[len(taps):] - taps)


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
    work = folder / "model"
    vvp = model_sim.compile_model(work)
    run = model_sim.run_model("dc", params, seed, work, vvp=vvp, taps=taps, noiseless=True)

    # Find how far each tap lies from the model's nearest code edge
    def convert(levels):
        return model_sim.run_model("dc", params, seed, work / "edges", vvp=vvp, taps=list(levels), noiseless=True).codes

    distances = edge_distances(convert, taps, run.codes) / model_sim.LSB

    # Compare tap by tap
    steps = differences([code for _, code in found], run.codes)
    print("agree: edge_lsb is the distance of the tap from the nearer edge of the model's code, in LSB of vref/1024")
    for index, (tap, (_, expected), found_code, step, distance) in enumerate(zip(taps, found, run.codes, steps, distances), 1):
        print(f"tap {tap:.4f} V: transistors {expected}, model {int(found_code)}, {step:+d}, "
              f"{distance:.3f} LSB from the model's nearest code edge")
        print(f"model_code{index} = {int(found_code)}")
        print(f"transistor_code{index} = {expected}")
        print(f"edge_lsb{index} = {distance:.4f}")
    print(f"diff_lsb = {max(abs(step) for step in steps)}")


if __name__ == "__main__":
    records.run(main)
