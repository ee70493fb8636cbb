#!/usr/bin/env python3
"""Regulated amplitude of the loop deck's record, judged once it has settled."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.loop import BEAT_HZ, DRIFT_BOUND_DB, SETPOINT_VPP, report_settled  # noqa: E402
from homagc.measure import amplitude_per_cycle, settled_amplitude  # noqa: E402
from homagc.spice import SpiceError, read_wrdata  # noqa: E402

END = 40e-6
AVERAGE = 2e-6


def main():
    try:
        time, vout, _ = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "loop_wave.txt", 2)
    except (OSError, SpiceError) as error:
        sys.exit(f"loop: {error}")
    ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)
    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    if not report_settled(ends, amplitude, END, "30mvpp", "loop: the record"):
        sys.exit("loop: the record has not settled")
    out = settled_amplitude(time, vout, BEAT_HZ, END, AVERAGE)
    print(f"out_error_db = {20 * np.log10(out / SETPOINT_VPP):.4f}")


if __name__ == "__main__":
    main()
