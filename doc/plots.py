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
import records  # noqa: E402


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--convert", default="build/signoff/adc.sim.convert/spec", help="spec folder of a convert run")
    parser.add_argument("--startup", default="build/signoff/adc.sim.startup/spec", help="spec folder of a startup run")
    parser.add_argument("--name", default="signoff sim --corner tt", help="the run, for the titles")
    args = parser.parse_args()
    transfer(Path(args.convert) / "convert" / "tt" / "convert.txt", 1.2, HERE / "transfer_tt.png", f"convert bench, tt, driver extracted ({args.name})")
    startup(Path(args.startup) / "startup" / "tt" / "startup.txt", HERE / "startup_tt.png", f"startup bench, tt, driver extracted ({args.name})")


if __name__ == "__main__":
    records.run(main)
