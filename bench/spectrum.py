#!/usr/bin/env python3
"""SNDR, ENOB and DNL of the model's output codes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from records import RecordError  # noqa: E402

SINE_SAMPLES = 4096
SINE_CYCLES = 409
CODES = 1024


def read_codes(path, count=None):
    """Taps and codes of a `tap code` file, one conversion a line, in conversion order.

    Raises RecordError when the file is missing, a line is not a number and an integer,
    a code lies outside 0..1023, or count is given and the file holds another number of lines.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    taps, codes = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            tap, code = float(fields[0]), int(fields[1])
        except ValueError:
            raise RecordError(f"{path} line {number} is not a tap and a code: {line!r}") from None
        if not math.isfinite(tap):
            raise RecordError(f"{path} line {number} has a tap that is not a number: {line!r}")
        if not 0 <= code < CODES:
            raise RecordError(f"{path} line {number} has code {code}, outside 0 to {CODES - 1}")
        taps.append(tap)
        codes.append(code)
    if count is not None and len(codes) != count:
        raise RecordError(f"{path} holds {len(codes)} conversions, not {count}")
    if not codes:
        raise RecordError(f"{path} holds no conversion")
    return np.array(taps), np.array(codes, dtype=int)


def checked_codes(codes, count=None):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise RecordError("the codes must be a flat list of integers")
    if count is not None and len(codes) != count:
        raise RecordError(f"{len(codes)} codes given, not {count}")
    if len(codes) and (codes.min() < 0 or codes.max() >= CODES):
        raise RecordError(f"a code lies outside 0 to {CODES - 1}")
    return codes


def sndr_db(codes):
    """SNDR in dB of a coherent sine, 409 cycles in 4096 codes, with no window.

    The signal is bin 409 of the FFT. Noise and distortion are every other bin except DC.
    """
    codes = checked_codes(codes, SINE_SAMPLES)
    power = np.abs(np.fft.fft(codes.astype(float))) ** 2
    signal = power[SINE_CYCLES] + power[SINE_SAMPLES - SINE_CYCLES]
    rest = power[1:].sum() - signal
    if rest <= 0 or signal <= 0:
        raise RecordError("the codes hold no noise or no signal, so the SNDR is undefined")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02


def dnl_per_code(codes):
    """Codes strictly between the first and last code hit, and the DNL of each in LSB.

    The DNL of a code is its count in the ramp's histogram over the mean count of those codes,
    minus 1. A missing code inside the range counts as -1.
    """
    codes = checked_codes(codes)
    if not len(codes):
        raise RecordError("no code given")
    histogram = np.bincount(codes, minlength=CODES)
    hit = np.flatnonzero(histogram)
    inside = np.arange(hit[0] + 1, hit[-1])
    if len(inside) < 2:
        raise RecordError(f"the ramp hits codes {hit[0]} to {hit[-1]}, too few for a DNL")
    counts = histogram[inside]
    return inside, counts / counts.mean() - 1


def dnl_lsb(codes):
    """Largest |DNL| in LSB over the codes strictly between the first and last code hit."""
    return float(np.max(np.abs(dnl_per_code(codes)[1])))


def transition_levels(convert, low, high, step, resolution):
    """Code-transition levels of a deterministic, monotonic converter between low and high.

    convert takes an array of inputs and returns their codes. Level k is the input at which the
    code changes from below k to k or above (IEEE Std 1241). A ramp of the given step brackets
    every transition inside the span, and all brackets are then halved together until each is
    at most resolution wide. Returns the codes k and their levels, the middles of the brackets.
    """
    if not (high > low and 0 < resolution < step < high - low):
        raise RecordError(f"a search from {low} to {high} in steps of {step} to {resolution} is not possible")
    taps = np.linspace(low, high, int(math.ceil((high - low) / step)) + 1)
    codes = checked_codes(np.asarray(convert(taps)), len(taps))
    if np.any(np.diff(codes) < 0):
        place = np.flatnonzero(np.diff(codes) < 0)[0]
        raise RecordError(f"the code falls from {codes[place]} to {codes[place + 1]} at {taps[place + 1]:.6f}, so it is not monotonic")
    edges = np.arange(codes[0] + 1, codes[-1] + 1)
    if len(edges) < 3:
        raise RecordError(f"the ramp holds codes {codes[0]} to {codes[-1]} only, too few for a DNL")

    # Bracket each transition between the last input below it and the first at or above it
    above_index = np.searchsorted(codes, edges, side="left")
    below, above = taps[above_index - 1], taps[above_index]
    below_code, above_code = codes[above_index - 1], codes[above_index]

    # Halve every bracket until the widest fits the resolution, allowing for rounding so that
    # a step of exactly 2^n resolutions takes n halvings
    while np.max(above - below) > resolution * (1 + 1e-9):
        middle = 0.5 * (below + above)
        found = checked_codes(np.asarray(convert(middle)), len(middle))
        if np.any((found < below_code) | (found > above_code)):
            place = np.flatnonzero((found < below_code) | (found > above_code))[0]
            raise RecordError(f"input {middle[place]:.6f} gives code {found[place]}, outside its bracket's codes "
                              f"{below_code[place]} and {above_code[place]}, so the converter is not monotonic")
        up = found >= edges
        above, above_code = np.where(up, middle, above), np.where(up, found, above_code)
        below, below_code = np.where(up, below, middle), np.where(up, below_code, found)
    return edges, 0.5 * (below + above)


def dnl_from_levels(edges, levels):
    """Codes between the first and last transition level, and the DNL of each in LSB.

    The DNL of code k is its width T[k+1] - T[k] over the mean width of those codes, minus 1.
    A missing code has width 0 and DNL -1.
    """
    edges, levels = np.asarray(edges), np.asarray(levels, dtype=float)
    if edges.ndim != 1 or edges.shape != levels.shape or len(edges) < 3:
        raise RecordError("the DNL needs three transition levels or more, one for each code")
    if np.any(np.diff(edges) != 1):
        raise RecordError("the transition levels must be of consecutive codes")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) < 0):
        raise RecordError("the transition levels must be numbers that never fall")
    widths = np.diff(levels)
    mean = (levels[-1] - levels[0]) / len(widths)
    if mean <= 0:
        raise RecordError("every transition level is the same")
    return edges[:-1], widths / mean - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["sine", "ramp"])
    parser.add_argument("codes", help="file of `tap code` lines written by the model's run bench")
    args = parser.parse_args()

    print(f"spectrum: reading {args.codes}")
    if args.mode == "sine":
        _, codes = read_codes(args.codes, SINE_SAMPLES)
        sndr = sndr_db(codes)
        print(f"sndr_db = {sndr:.3f}")
        print(f"enob = {enob(sndr):.3f}")
    else:
        _, codes = read_codes(args.codes)
        print(f"dnl_lsb = {dnl_lsb(codes):.4f}")


if __name__ == "__main__":
    records.run(main)
