#!/usr/bin/env python3
"""Settled vc of the loop model against the whole circuit on transistors, at 4, 30 and 224 mVpp."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homagc import model  # noqa: E402
from homagc.measure import MeasureError, mean_level  # noqa: E402
from homagc.spice import SpiceError, read_wrdata, run_deck  # noqa: E402

# level (Vpp) and the end of its segment (s), code 8 as in the model
LEVELS = [(0.004, 40e-6), (0.030, 90e-6), (0.224, 140e-6)]
AVERAGE = 2e-6

# a segment whose vc still moves by more than this over its last 10 us has not settled
DRIFT_LIMIT = 3e-3

LEVELS_BODY = """
vamp amp 0 pwl({points})

* start at the model's control voltage for 4 mVpp
.ic v(rssi)={preset}

.control
set num_threads=1
save v(rssi)
tran 10n {stop}
wrdata levels_vc.txt v(rssi)
.endc
"""


def schedule():
    """vamp's points: each level held to the end of its segment, then a 2 ns edge to the next."""
    points = [f"0 {LEVELS[0][0]:g}"]
    for (level, end), (following, _) in zip(LEVELS, LEVELS[1:]):
        points += [f"{end:g} {level:g}", f"{end + 2e-9:g} {following:g}"]
    return " ".join(points)


def fail(message):
    raise SystemExit(f"agreement: {message}")


def transistor_vc(folder, preset):
    (folder / "levels_vc.txt").unlink(missing_ok=True)
    includes = model.header_includes() + [ROOT / "spice/vga.spice", ROOT / "spice/homagc.spice",
                                          ROOT / "benches/fixture.spice"]
    try:
        run_deck(folder, "agreement_levels", "HOMAGC settled vc at 4, 30 and 224 mVpp", includes,
                 [LEVELS_BODY.format(points=schedule(), stop=f"{LEVELS[-1][1]:g}", preset=f"{preset:.4f}")])
        time, vc = read_wrdata(folder / "levels_vc.txt", 1)
    except (SpiceError, OSError) as error:
        fail(str(error))
    settled = []
    for level, end in LEVELS:
        try:
            value = mean_level(time, vc, end, AVERAGE)
            drift = value - mean_level(time, vc, end - 10e-6, AVERAGE)
        except MeasureError as error:
            fail(f"{level * 1e3:g} mVpp: {error}")
        print(f"vc_drift_{level * 1e3:g}mvpp_mv = {drift * 1e3:.3f}")
        if abs(drift) > DRIFT_LIMIT:
            fail(f"vc moves by {drift * 1e3:.2f} mV over the last 10 us at {level * 1e3:g} mVpp: not settled")
        settled.append(value)
    return settled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        law, control, detector, integrator = model.characterise(folder)
        cards = model.model_cards(law, control, detector, integrator)
        results = model.run_model(folder, cards, [level for level, _ in LEVELS], "agreement_model")
    except model.ModelError as error:
        fail(str(error))

    measured = transistor_vc(folder, results[0][2])
    for (level, _), result, vc in zip(LEVELS, results, measured):
        slope = float(model.local_slope(law, np.array(vc)))
        error_db = slope * (result[2] - vc)
        label = f"{level * 1e3:g}mvpp"
        print(f"vc_model_{label}_v = {result[2]:.4f}")
        print(f"vc_transistors_{label}_v = {vc:.4f}")
        print(f"slope_{label}_db_per_v = {slope:.1f}")
        print(f"vc_error_db = {error_db:.3f}")
        print(f"vc_error_{label}_db = {error_db:.3f}")


if __name__ == "__main__":
    main()
