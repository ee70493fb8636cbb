#!/usr/bin/env python3
"""Regulated amplitude, control voltage ripple and gain modulation of one edges run."""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.loop import BEAT_HZ, DRIFT_BOUND_DB, SETPOINT_VPP, report_settled  # noqa: E402
from homagc.measure import (MeasureError, amplitude_per_cycle, mean_level, ripple_pp,  # noqa: E402
                            settled_amplitude)
from homagc.spice import SpiceError, read_wrdata  # noqa: E402

END = 40e-6



def parameter(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        sys.exit(f"edges: the run does not set {name}")


def record(figures, failure=None):
    """Keeps the run's conditions and figures, or its failure, for make edges."""
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures, "failure": failure}
    summary.update({name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("beat_hz", "level", "cm_shift")})
    (Path(os.environ["SIGNOFF_DIR"]) / "edges.json").write_text(json.dumps(summary))


def fail(message, figures):
    record(figures, message)
    sys.exit(f"edges: {message}")


def deck_slope():
    """The gain law's local slope at the settled vc, as the deck printed it from its two AC runs."""
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        lines = [line for line in log.read_text().splitlines() if line.startswith("local_slope_db_per_v = ")]
        return float(lines[-1].split("=")[1])
    except (OSError, IndexError, ValueError):
        sys.exit("edges: the deck printed no local slope")


def main():
    beat = parameter("beat_hz")
    level = parameter("level")
    shift = parameter("cm_shift")
    figures = {}
    try:
        time, vout, vc, vcm = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "edges_wave.txt", 3)
    except (OSError, SpiceError) as error:
        fail(str(error), figures)

    # whole periods, at least 2 us
    periods = max(4, int(np.ceil(2e-6 * beat)))
    span = periods / beat
    label = f"{level * 1e3:.0f}mvpp_{beat / 1e3:.0f}khz_cm{shift * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")
    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    ends, amplitude = amplitude_per_cycle(time, vout, beat)
    if not report_settled(ends, amplitude, END, label, "edges: the record"):
        fail("the record has not settled", figures)

    try:
        out = settled_amplitude(time, vout, beat, END, span)
        vc_end = mean_level(time, vc, END, span)
        ripple = ripple_pp(time, vc, beat, END, periods)
    except MeasureError as error:
        fail(str(error), figures)

    slope = deck_slope()
    figures = {"vc_v": vc_end, "vcm_v": mean_level(time, vcm, END, span), "vc_ripple_mv": ripple * 1e3,
               "local_slope_db_per_v": slope, "gain_mod_db": ripple * abs(slope),
               "error_db": 20 * np.log10(out / SETPOINT_VPP)}
    for name, value in figures.items():
        if name != "local_slope_db_per_v":
            print(f"{name} = {value:.4f}")

    # each row's figure, under a name of its own so that a row judges only its own runs
    if shift != 0:
        print(f"cm_error_db = {figures['error_db']:.4f}")
    if beat != BEAT_HZ:
        print(f"beat_error_db = {figures['error_db']:.4f}")
    if beat < BEAT_HZ:
        print(f"low_beat_gain_mod_db = {figures['gain_mod_db']:.4f}")
    record(figures)


if __name__ == "__main__":
    main()
