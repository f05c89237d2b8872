#!/usr/bin/env python3
"""Datasheet plots from the records of signoff sim runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
import convert_post  # noqa: E402
import loop_post  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402


def transfer(record_path, dvdd, output, label):
    """Codes against the tap, with the line through the end codes and the distance from it."""
    found = convert_post.conversions(records.read(record_path), dvdd)
    ladder, extras = found[:8], found[8:]
    taps = np.array([tap for tap, _ in ladder])
    codes = np.array([code for _, code in ladder], dtype=float)
    slope = (codes[-1] - codes[0]) / (taps[-1] - taps[0])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(0, 2.5, 2)
    upper.plot(line, line * 1024 / 2.5 - 0.5, color="0.7", label="ideal")
    upper.plot(taps, codes, "o", label="ladder")
    if extras:
        upper.plot([tap for tap, _ in extras], [code for _, code in extras], "s", label="beside 256 and 768")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title(label, fontsize=9)
    everything = np.array(found, dtype=float)
    lower.plot(everything[:, 0], everything[:, 1] - (codes[0] + slope * (everything[:, 0] - taps[0])), "o")
    lower.axhline(0, color="0.7")
    lower.set_ylabel("from line (LSB)")
    lower.set_xlabel("tap (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def startup(record_path, output, label):
    """Supply current and driver output through the supply ramp and the power-down pulse."""
    record = records.read(record_path)
    time = records.column(record, "time") * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4), sharex=True)
    upper.plot(time, records.column(record, "iavdd") * 1e6)
    upper.set_ylabel("avdd current (uA)")
    upper.set_title(label, fontsize=9)
    lower.plot(time, records.column(record, "out"), label="driver output")
    lower.plot(time, records.column(record, "pd"), label="pd")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def sine_spectrum(codes_path, output, label):
    """Spectrum of the model's coherent sine, in dB below the signal."""
    _, codes = spectrum.read_codes(codes_path, spectrum.SINE_SAMPLES)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[0] = power[1] * 1e-12 + 1e-30
    level = 10 * np.log10(power / power.max())
    frequency = np.arange(len(power)) / spectrum.SINE_SAMPLES * 1e3
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(frequency[1:], level[1:], linewidth=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB below the signal")
    axis.set_ylim(-130, 5)
    sndr = spectrum.sndr_db(codes)
    axis.set_title(f"{label}: SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def dnl(levels_path, output, label):
    """DNL of the noiseless model from its code-transition levels."""
    if not Path(levels_path).is_file():
        raise SystemExit(f"error: {levels_path} is missing")
    pairs = [line.split() for line in Path(levels_path).read_text().splitlines() if line.strip()]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise SystemExit(f"error: {levels_path} does not hold one code and one level a line")
    inside, widths = spectrum.dnl_from_levels([int(code) for code, _ in pairs], [float(level) for _, level in pairs])
    figure, axis = plt.subplots(figsize=(5.5, 2.8))
    axis.plot(inside, widths, linewidth=0.7)
    axis.axhline(0, color="0.7")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"{label}: largest {np.max(np.abs(widths)):.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def step(record_path, output, label):
    """Driver output and top plate through the settle bench's 2 V steps."""
    record = records.read(record_path, ("time", "mon", "out", "top"))
    time = records.column(record, "time") * 1e9
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(time, records.column(record, "out"), label="driver output")
    axis.plot(time, records.column(record, "top"), label="top plate", linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="best", fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def bode(folder, output, label):
    """Loop gain of the driver at its three output levels."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    for name, level in loop_post.LEVELS:
        data = records.table(records.read(Path(folder) / f"loop_{name}.txt", ("frequency", "real", "imaginary")))
        frequency, loop = loop_post.loop_gain(data)
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360.0 * np.round(phase[0] / 360.0)
        upper.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"out {level} V")
        lower.semilogx(frequency, phase)
    upper.axhline(0, color="0.7")
    upper.set_ylabel("loop gain (dB)")
    upper.legend(loc="lower left", fontsize=8)
    upper.set_title(label, fontsize=9)
    lower.axhline(-180, color="0.7")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/adc.toml, for example build/signoff/adc/spec")
    parser.add_argument("--name", required=True, help="the run, for the titles")
    args = parser.parse_args()
    spec = Path(args.spec)
    transfer(spec / "convert" / "tt" / "convert.txt", 1.2, HERE / "transfer_tt.png", f"convert bench, tt, driver extracted ({args.name})")
    startup(spec / "startup" / "tt" / "startup.txt", HERE / "startup_tt.png", f"startup bench, tt, driver extracted ({args.name})")
    model = spec / "model" / "tt_sample_1" / "model"
    sine_spectrum(model / "sine_codes.txt", HERE / "spectrum_tt.png", f"model sine, tt, sample 1 ({args.name})")
    dnl(model / "transition_levels.txt", HERE / "dnl_tt.png", f"model transition levels, tt, sample 1 ({args.name})")
    step(spec / "settle" / "tt" / "settle.txt", HERE / "step_tt.png", f"settle bench, tt, driver extracted ({args.name})")
    bode(spec / "loop" / "tt", HERE / "bode_tt.png", f"loop bench, tt, driver extracted ({args.name})")


if __name__ == "__main__":
    records.run(main)
