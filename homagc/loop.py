"""Beat frequency and bounds that the whole-loop benches judge their records against."""
from homagc.measure import MeasureError, regulated_settling_time
from homagc.trim import SETPOINT_VPP

BEAT_HZ = 2e6
SETTLE_BAND_DB = 0.5

# the function row's untrimmed bound; a record that ends outside it has not regulated
REGULATED_DB = 1.5


def regulated_time(ends, amplitude, start):
    """Settling time after start of a record that ends regulated, or None and the reason."""
    try:
        return regulated_settling_time(ends, amplitude, SETTLE_BAND_DB, start, SETPOINT_VPP,
                                       REGULATED_DB), None
    except MeasureError as error:
        return None, str(error)


# The settling deck's input schedule: (time in s, level in Vpp) from t = 0, and the indices of
# the 6 dB steps that are judged. benches/settling.sp holds the same schedule in its source.
SETTLING_SCHEDULE = [(0, 0.004), (50e-6, 0.008), (90e-6, 0.004), (130e-6, 0.030), (160e-6, 0.060),
                     (200e-6, 0.030), (240e-6, 0.112), (270e-6, 0.224), (310e-6, 0.112)]
SETTLING_STOP = 350e-6
SETTLING_STEPS = [1, 2, 4, 5, 7, 8]


def settling_steps():
    """Each judged step as (start, window end, level before, level after) in s and Vpp."""
    ends = [time for time, _ in SETTLING_SCHEDULE[1:]] + [SETTLING_STOP]
    return [(SETTLING_SCHEDULE[k][0], ends[k], SETTLING_SCHEDULE[k - 1][1], SETTLING_SCHEDULE[k][1])
            for k in SETTLING_STEPS]

