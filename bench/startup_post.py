#!/usr/bin/env python3
"""Start-up and wake-up times of the startup bench."""

import argparse
import os
from pathlib import Path

import records

CURRENT_BAND = 0.05  # of the settled supply current
OUTPUT_BAND = 2.5 / 1024  # one LSB at the driver output
FINAL_WINDOW = 2e-6
NEVER = 1000.0  # printed for a bias that never starts, so the row fails rather than the bench
BIAS_ON = 0.4  # NMOS gate of the beta multiplier; it sits near 0 V in the zero-current state


def start_time(time, current, bias, since, until, asleep, running=None):
    """Time from since until the supply current last enters its band, judged against its mean before until.

    A bias whose NMOS gate ends below BIAS_ON, or whose supply current stays within ten times its
    powered-down current, never started. The rest of the converter can draw current with the
    bias dead, so the current alone does not tell. After power-down the bias must come back to
    the current that it reached after the ramp (running), not merely settle somewhere.
    """
    final = records.average(time, current, until - FINAL_WINDOW, until)
    if records.average(time, bias, until - FINAL_WINDOW, until) < BIAS_ON:
        return NEVER, final
    if final <= 10 * abs(asleep) or final <= 0:
        return NEVER, final
    if running is not None and abs(final - running) > CURRENT_BAND * running:
        return NEVER, final
    window = time <= until
    settled = records.settled_at(time[window], current[window], final, CURRENT_BAND * final, since)
    return (NEVER if settled is None else (settled - since) * 1e6), final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--dvdd", type=float, help="logic supply (default: $SIGNOFF_DVDD)")
    args = parser.parse_args()
    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
    dvdd = args.dvdd if args.dvdd is not None else records.environment_number("SIGNOFF_DVDD")

    record = records.read(path)
    time, avdd, current, pd, out, bias = (records.column(record, name) for name in ("time", "supply", "iavdd", "pd", "out", "bias"))
    supply = avdd.max()
    ramp = records.crossings(time, avdd, 0.9 * supply)
    pd_rise = records.crossings(time, pd, dvdd / 2)
    pd_fall = records.crossings(time, pd, dvdd / 2, rising=False)
    if len(ramp) != 1 or len(pd_rise) != 1 or len(pd_fall) != 1 or not ramp[0] < pd_rise[0] < pd_fall[0]:
        raise records.RecordError("the record needs one supply ramp, then one power-down pulse")

    asleep = records.average(time, current, pd_rise[0] + 1e-6, pd_fall[0])
    after_ramp, running = start_time(time, current, bias, ramp[0], pd_rise[0], asleep)
    after_pd, _ = start_time(time, current, bias, pd_fall[0], time[-1], asleep, running)
    final_out = records.average(time, out, time[-1] - FINAL_WINDOW, time[-1])
    woken = records.settled_at(time, out, final_out, OUTPUT_BAND, pd_fall[0])

    print(f"start_ramp_us = {after_ramp:.4g}")
    print(f"start_pd_us = {after_pd:.4g}")
    print(f"start_us = {max(after_ramp, after_pd):.4g}")
    print(f"wake_us = {NEVER if woken is None or after_pd == NEVER else (woken - pd_fall[0]) * 1e6:.4g}")
    print(f"running_ua = {running * 1e6:.4g}")
    print(f"powerdown_ua = {asleep * 1e6:.4g}")
    print(f"bias_gate_v = {records.average(time, bias, time[-1] - FINAL_WINDOW, time[-1]):.4g}")


if __name__ == "__main__":
    records.run(main)
