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
