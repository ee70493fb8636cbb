"""Beat frequency and bounds that the whole-loop benches judge their records against."""
from homagc.trim import SETPOINT_VPP

BEAT_HZ = 2e6
SETTLE_BAND_DB = 0.5

# the function row's untrimmed bound; a record that ends outside it has not regulated
REGULATED_DB = 1.5

__all__ = ["BEAT_HZ", "SETTLE_BAND_DB", "REGULATED_DB", "SETPOINT_VPP"]
