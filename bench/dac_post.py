#!/usr/bin/env python3
"""DAC bit capacitances, top-plate load, DNL and INL."""

import os

import numpy as np

from records import RecordError, read_ac, run

BITS = 10
CODES = 2 ** BITS


def capacitance(currents, name, omega, sign):
    # Take C from the quadrature current, and refuse a source that is not a capacitor's
    try:
        current = sign * currents[name]
    except KeyError:
        raise RecordError(f"the record has no current {name}") from None
    if current.imag <= 0 or abs(current.real) > 0.01 * current.imag:
        raise RecordError(f"{name} = {current:.4g} A is not the current of a capacitor")
    return current.imag / omega


def levels(weights, total):
    """Top-plate step of every code, as a share of vref, for bit weights from bit 0 up."""
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ np.asarray(weights, dtype=float) / total


def linearity(weights, total):
    """DNL and INL in LSB, with the codes where they peak, against the end-point line."""
    transitions = levels(weights, total)[1:]
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if lsb <= 0:
        raise RecordError("the DAC's end points do not rise")
    widths = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(len(transitions))
    dnl_code = int(np.argmax(np.abs(widths))) + 1
    inl_code = int(np.argmax(np.abs(inl))) + 1
    return abs(widths[dnl_code - 1]), dnl_code, abs(inl[inl_code - 1]), inl_code


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    currents, frequency = read_ac(os.path.join(directory, "dac.txt"))
    omega = 2 * np.pi * frequency

    # Read each bit, the dummy and everything else on the top plate
    bits = [capacitance(currents, f"i(vb{bit})", omega, 1) for bit in range(BITS)]
    dummy = capacitance(currents, "i(vbd)", omega, 1)
    top = capacitance(currents, "i(vtop)", omega, -1)
    array = sum(bits) + dummy
    parasitic = top - array
    if parasitic < -1e-6 * array:
        raise RecordError(f"the top plate holds {top * 1e15:.3f} fF, less than its bits ({array * 1e15:.3f} fF)")

    for bit in reversed(range(BITS)):
        print(f"bit{bit}_ff = {bits[bit] * 1e15:.4f}")
        print(f"dac: bit {bit} is {bits[bit] / (2 ** bit * array / CODES):.5f} times its ideal share of the array")
    print(f"dummy_ff = {dummy * 1e15:.4f}")
    print(f"array_ff = {array * 1e15:.3f}")
    print(f"parasitic_ff = {parasitic * 1e15:.3f}")
    print(f"parasitic_pct = {100 * parasitic / array:.3f}")

    dnl, dnl_code, inl, inl_code = linearity(bits, top)
    print(f"dac: worst code width at code {dnl_code}, worst INL at code {inl_code} (DAC code)")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    run(main)
