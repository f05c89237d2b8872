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
