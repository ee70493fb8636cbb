#!/usr/bin/env python3
"""Acquisition time and final error of the four runs in the acquisition deck's records."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.loop import BEAT_HZ, DRIFT_BOUND_DB, SETPOINT_VPP, regulated_time, report_settled  # noqa: E402
from homagc.measure import amplitude_per_cycle  # noqa: E402
from homagc.spice import SpiceError, read_wrdata  # noqa: E402

# record, event time (s) from which the acquisition time counts, time (s) from which the supply
# is up; the deck's schedule
RUNS = [
    ("ramp4", 6e-6, 6e-6),
    ("ramp224", 6e-6, 6e-6),
    ("overload", 5e-6, 0),
    ("bottom", 8e-6, 0),
]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    failed = []
    highest, lowest = [], []
    for name, event, powered in RUNS:
        try:
            time, vout, vc = read_wrdata(folder / f"acquisition_{name}.txt", 2)
        except (OSError, SpiceError) as error:
            sys.exit(f"acquisition: {error}")
        ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)
        after = ends > event

        # vc's extremes with the supply up, where the clamps hold it
        up = vc[time >= powered]
        highest.append(up.max())
        lowest.append(up.min())
        print(f"vc_high_{name}_v = {up.max():.4f}")
        print(f"vc_low_{name}_v = {up.min():.4f}")
        print(f"vc_event_{name}_v = {np.interp(event, time, vc):.4f}")

        if not report_settled(ends, amplitude, ends[-1], f"end_{name}", f"run {name}: the end of the record"):
            failed.append(name)
            continue
        final = amplitude[after][-1]
        print(f"final_error_{name}_db = {20 * np.log10(final / SETPOINT_VPP):.3f}")
        print(f"final_error_db = {20 * np.log10(final / SETPOINT_VPP):.3f}")
        print(f"vc_end_{name}_v = {vc[-1]:.4f}")
        seconds, reason = regulated_time(ends[after], amplitude[after], event)
        if reason:
            print(f"run {name}: {reason}")
            failed.append(name)
            continue
        print(f"time_{name}_us = {seconds * 1e6:.2f}")
        print(f"time_us = {seconds * 1e6:.2f}")

    print(f"vc_highest_v = {max(highest):.4f}")
    print(f"vc_lowest_v = {min(lowest):.4f}")
    if failed:
        sys.exit("acquisition: no acquisition time for " + ", ".join(failed))


if __name__ == "__main__":
    main()
