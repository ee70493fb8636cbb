"""Beat frequency and bounds that the whole-loop benches judge their records against."""
import math

from homagc.measure import MeasureError, drift_db, regulated_settling_time
from homagc.trim import SETPOINT_VPP

BEAT_HZ = 2e6
SETTLE_BAND_DB = 0.5

# The slowest loop that the settling row allows has f_u = 23 kHz, a time constant of 6.9 us.
# Still settling with that time constant, a record moves e - 1 times its remaining error over
# one time constant, so a drift below this bound leaves it within 0.05 dB of where it is going,
# the static error that the set-point budget allows.
LOOP_TAU = 1 / (2 * math.pi * 23e3)
DRIFT_BOUND_DB = 0.05 * (math.e - 1)


def unsettled(ends, amplitude, end):
    """Drift (dB) over the loop time constant before end, and why it is not settled, or None."""
    try:
        drift = drift_db(ends, amplitude, end, LOOP_TAU)
    except MeasureError as error:
        return None, str(error)
    if drift > DRIFT_BOUND_DB:
        return drift, (f"drifts {drift:.3f} dB over the {LOOP_TAU * 1e6:.1f} us before "
                       f"{end * 1e6:.1f} us, more than {DRIFT_BOUND_DB:.3f} dB: not settled")
    return drift, None


def report_settled(ends, amplitude, end, label, context):
    """Print drift_LABEL_db and, when the record has not settled, the context and the reason.

    Returns whether the record has settled before end.
    """
    drift, reason = unsettled(ends, amplitude, end)
    if drift is not None:
        print(f"drift_{label}_db = {drift:.3f}")
    if reason:
        print(f"{context} {reason}")
        return False
    return True

# the function row's untrimmed bound; a record that ends outside it has not regulated
REGULATED_DB = 1.5


def regulated_time(ends, amplitude, start):
    """Settling time after start of a record that ends regulated, or None and the reason."""
    try:
        return regulated_settling_time(ends, amplitude, SETTLE_BAND_DB, start, SETPOINT_VPP,
                                       REGULATED_DB), None
    except MeasureError as error:
        return None, str(error)


# The settling decks' input schedules: (time in s, level in Vpp) from t = 0, the record's end, and
# the indices of the 6 dB steps that are judged. benches/settling.sp and
# benches/settling_low_supply.sp hold the same schedules in their source.
SETTLING_SCHEDULE = [(0, 0.004), (50e-6, 0.008), (90e-6, 0.004), (130e-6, 0.030), (170e-6, 0.060),
                     (210e-6, 0.030), (250e-6, 0.112), (280e-6, 0.224), (320e-6, 0.112)]
SETTLING_STOP = 360e-6
SETTLING_STEPS = [1, 2, 4, 5, 7, 8]

SCHEDULES = {
    "settling": (SETTLING_SCHEDULE, SETTLING_STOP, SETTLING_STEPS),
    "settling_low_supply": ([(0, 0.004), (50e-6, 0.008), (110e-6, 0.004), (170e-6, 0.112),
                             (240e-6, 0.224), (300e-6, 0.112)], 360e-6, [1, 2, 4, 5]),
}


def settling_steps(deck="settling"):
    """Each judged step of a settling deck as (start, window end, level before, level after) in s and Vpp."""
    schedule, stop, steps = SCHEDULES[deck]
    ends = [time for time, _ in schedule[1:]] + [stop]
    return [(schedule[k][0], ends[k], schedule[k - 1][1], schedule[k][1]) for k in steps]
