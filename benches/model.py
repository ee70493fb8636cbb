#!/usr/bin/env python3
"""AGC loop model: blocks characterised on transistors at the corner, the Verilog-A loop fitted and run."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homagc import model  # noqa: E402
from homagc.loop import settling_steps  # noqa: E402
from homagc.loopgain import LoopGainError, margin  # noqa: E402
from homagc.trim import SETPOINT_VPP, STEP_DB, NOMINAL_CODE, TrimError, trim_code  # noqa: E402


def fail(message):
    raise SystemExit(f"model: {message}")


# The model's loop integrates, with the op-amp's finite gain putting its pole near 1 Hz, so its
# phase at the sweep's 10 Hz is close to -90 degrees.
LOW_PHASE = -90


def crossing(result):
    level, aout, vc, frequency, gain = result
    try:
        return margin(frequency, gain, LOW_PHASE)
    except LoopGainError as error:
        fail(f"loop gain at {level * 1e3:.2f} mVpp: {error}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        law, control, detector, integrator = model.characterise(folder)

        # trim on the model's own regulated amplitude at 30 mVpp
        cards = model.model_cards(law, control, detector, integrator)
        (_, trimmed, *_), = model.run_model(folder, cards, [model.LEVEL_VPP], "model_trim")
        code = trim_code(float(trimmed))
        scale = 10 ** ((code - NOMINAL_CODE) * STEP_DB / 20)
        print(f"trim_amplitude_mvpp = {trimmed * 1e3:.2f}")
        print(f"trim_code = {code}")

        # the sweep, then 30 mVpp and the levels of lowest and highest local slope inside it
        cards = model.model_cards(law, control, detector, integrator, scale)
        levels = model.sweep_levels()
        sweep = model.run_model(folder, cards, levels, "model_sweep")
        vcs = np.array([result[2] for result in sweep])
        dense = np.linspace(vcs.min(), vcs.max(), 400)
        slopes = model.local_slope(law, dense)
        extremes = []
        for vc in (dense[np.argmin(slopes)], dense[np.argmax(slopes)]):
            gain = model.gain_law([law[name] for name in model.LAW_NAMES], vc)
            extremes.append(float(detector["aref"] * scale / 10 ** (gain / 20)))
        points = model.run_model(folder, cards, [model.LEVEL_VPP] + extremes, "model_points")
    except (model.ModelError, TrimError) as error:
        fail(str(error))

    # figures at every level
    table = ["level_mvpp,out_mvpp,vc_v,error_db,fu_khz,pm_deg"]
    print("level_mvpp  out_mvpp  vc_v    error_db  slope_db_per_v  fu_khz  pm_deg")
    fu_all = []
    for result in sweep:
        level, aout, vc = result[:3]
        fu, pm = crossing(result)
        error = 20 * np.log10(aout / SETPOINT_VPP)
        slope = float(model.local_slope(law, np.array(vc)))
        fu_all.append(fu)
        table.append(f"{level * 1e3:.4f},{aout * 1e3:.4f},{vc:.5f},{error:.4f},{fu / 1e3:.3f},{pm:.3f}")
        print(f"{level * 1e3:9.2f} {aout * 1e3:9.2f} {vc:7.4f} {error:9.4f} {slope:12.1f} {fu / 1e3:9.1f} {pm:7.2f}")
        print(f"regulation_error_db = {error:.4f}")
        print(f"pm_deg = {pm:.2f}")
    (folder / "model_sweep.csv").write_text("\n".join(table) + "\n")

    # the gains for 4, 30 and 224 mVpp, and the flattest and steepest local slope
    named = [("4mvpp", sweep[0], False), ("224mvpp", sweep[-1], False)]
    named += [(label, result, True) for label, result in zip(("30mvpp", "slope_min", "slope_max"), points)]
    for label, result, added in named:
        fu, pm = crossing(result)
        if added:
            print(f"pm_deg = {pm:.2f}")
        print(f"pm_{label}_deg = {pm:.2f}")
        print(f"fu_{label}_khz = {fu / 1e3:.2f}")
        print(f"vc_{label}_v = {result[2]:.4f}")
    print(f"fu_lowest_khz = {min(fu_all) / 1e3:.2f}")
    print(f"fu_highest_khz = {max(fu_all) / 1e3:.2f}")

    # the settling bench's steps on the model, for comparison with the transistors
    # A loop with too little margin may not settle in a window; that is printed, and the phase
    # margin rows judge it.
    try:
        results = model.run_steps(folder, cards)
    except model.ModelError as error:
        fail(str(error))
    for (_, _, before, after), (seconds, reason) in zip(settling_steps(), results):
        name = f"{before * 1e3:g}_to_{after * 1e3:g}mvpp"
        if reason:
            print(f"model step {name}: no settling time, {reason}")
        else:
            print(f"settling_{name}_us = {seconds * 1e6:.2f}")


if __name__ == "__main__":
    main()
