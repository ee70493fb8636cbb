#!/usr/bin/env python3
"""Settling time of each 6 dB step in the settling deck's record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.loop import (BEAT_HZ, DRIFT_BOUND_DB, SCHEDULES, regulated_time, report_settled,  # noqa: E402
                         settling_steps)
from homagc.measure import MeasureError, amplitude_per_cycle, mean_level  # noqa: E402
from homagc.spice import SpiceError, read_wrdata  # noqa: E402


def main():
    deck = sys.argv[1] if len(sys.argv) > 1 else "settling"
    if deck not in SCHEDULES:
        sys.exit(f"settling: no schedule for {deck}")
    try:
        time, vout, vc, out_cm = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "settling_wave.txt", 3)
    except (OSError, SpiceError) as error:
        sys.exit(f"settling: {error}")
    ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)

    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    failed = []
    levels_cm = []
    for start, end, before, after in settling_steps(deck):
        name = f"{before * 1e3:g}_to_{after * 1e3:g}"
        window = (ends > start) & (ends <= end)

        # the level before the step must have settled, or the time means little
        if not report_settled(ends, amplitude, start, f"before_{name}",
                              f"step {before * 1e3:g} to {after * 1e3:g} mVpp: the level before it"):
            failed.append(name)
            continue
        # the output common mode that the detector sees at the level before the step, over 1 us
        try:
            levels_cm.append(mean_level(time, out_cm, start, 1e-6))
        except MeasureError as error:
            sys.exit(f"settling: output common mode before {name}: {error}")
        print(f"out_cm_before_{name}_v = {levels_cm[-1]:.4f}")

        final = amplitude[window][-1]
        print(f"final_{name}_mvpp = {final * 1e3:.1f}")
        seconds, reason = regulated_time(ends[window], amplitude[window], start)
        if reason:
            print(f"step {before * 1e3:g} to {after * 1e3:g} mVpp: {reason} (window {(end - start) * 1e6:.0f} us)")
            failed.append(name)
            continue
        print(f"time_{name}_us = {seconds * 1e6:.2f}")
        print(f"time_us = {seconds * 1e6:.2f}")

    if levels_cm:
        print(f"out_cm_span_mv = {(max(levels_cm) - min(levels_cm)) * 1e3:.1f}")
    vc_end = vc[-1]
    print(f"vc_end_v = {vc_end:.4f}")
    if failed:
        sys.exit("settling: no settling time for " + ", ".join(failed))


if __name__ == "__main__":
    main()
