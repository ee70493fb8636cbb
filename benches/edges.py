#!/usr/bin/env python3
"""Regulated amplitude, control voltage ripple and gain modulation of one run of the edges body."""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.loop import DRIFT_BOUND_DB, SETPOINT_VPP, report_settled  # noqa: E402
from homagc.measure import (MeasureError, amplitude_per_cycle, mean_level, ripple_pp,  # noqa: E402
                            settled_amplitude)
from homagc.spice import SpiceError, read_wrdata  # noqa: E402

END = 30e-6


def printed(folder, names, optional=()):
    """Values that the deck printed as "name = number", the last of each; optional ones may be missing."""
    try:
        lines = (folder / "run.log").read_text().splitlines()
    except OSError as error:
        sys.exit(f"edges: {error}")
    values = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if name in names or name in optional:
            try:
                values[name] = float(value)
            except ValueError:
                sys.exit(f"edges: the deck printed {line!r}")
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit("edges: the deck printed no " + ", ".join(missing))
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = printed(folder, ["beat_hz", "level_vpp", "cm_shift_v", "local_slope_db_per_v"],
                   optional=["steepest_slope_db_per_v"])
    beat, level, shift = deck["beat_hz"], deck["level_vpp"], deck["cm_shift_v"]
    figures = {}

    # conditions, figures and any failure, for make edges
    def record(failure=None):
        summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "beat_hz": beat, "level": level,
                   "cm_shift": shift, "figures": figures, "failure": failure}
        (folder / "edges.json").write_text(json.dumps(summary))

    def fail(message):
        record(message)
        sys.exit(f"edges: {message}")

    try:
        time, vout, vc, vcm = read_wrdata(folder / "edges_wave.txt", 3)
    except (OSError, SpiceError) as error:
        fail(str(error))

    # whole periods, at least 2 us
    periods = max(4, int(np.ceil(2e-6 * beat)))
    span = periods / beat
    label = f"{level * 1e3:.0f}mvpp_{beat / 1e3:.0f}khz_cm{shift * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")
    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    ends, amplitude = amplitude_per_cycle(time, vout, beat)
    figures["last_error_db"] = 20 * np.log10(amplitude[-1] / SETPOINT_VPP)
    if not report_settled(ends, amplitude, END, label, "edges: the record"):
        print(f"last_error_db = {figures['last_error_db']:.4f}")
        fail("the record has not settled")

    try:
        out = settled_amplitude(time, vout, beat, END, span)
        vc_end = mean_level(time, vc, END, span)
        ripple = ripple_pp(time, vc, beat, END, periods)
        vcm_end = mean_level(time, vcm, END, span)
    except MeasureError as error:
        fail(str(error))

    slope = deck["local_slope_db_per_v"]
    figures.update({"vc_v": vc_end, "vcm_v": vcm_end, "vc_ripple_mv": ripple * 1e3,
                    "local_slope_db_per_v": slope, "gain_mod_db": ripple * abs(slope),
                    "error_db": 20 * np.log10(out / SETPOINT_VPP)})
    for name in ("vc_v", "vcm_v", "vc_ripple_mv", "gain_mod_db", "error_db"):
        print(f"{name} = {figures[name]:.4f}")

    # the same ripple at the steepest local slope of the window, where the deck sweeps the law
    if "steepest_slope_db_per_v" in deck:
        steepest = deck["steepest_slope_db_per_v"]
        figures["steepest_slope_db_per_v"] = steepest
        figures["gain_mod_steepest_db"] = ripple * steepest
        print(f"gain_mod_steepest_db = {figures['gain_mod_steepest_db']:.4f}")
    record()


if __name__ == "__main__":
    main()
