"""Production trim: one regulated amplitude at code 8 to a set-point trim code."""
import math

SETPOINT_VPP = 0.250
STEP_DB = 0.25
NOMINAL_CODE = 8
CODES = 16


class TrimError(ValueError):
    pass


def trim_code(amplitude_vpp):
    """Code that brings the regulated amplitude measured at code 8 to the set-point."""
    if not isinstance(amplitude_vpp, (int, float)) or not math.isfinite(amplitude_vpp) or amplitude_vpp <= 0:
        raise TrimError(f"regulated amplitude must be a positive number, got {amplitude_vpp!r}")
    correction_db = 20 * math.log10(SETPOINT_VPP / amplitude_vpp)
    code = round(NOMINAL_CODE + correction_db / STEP_DB)
    return min(max(code, 0), CODES - 1)


def setpoint_vpp(code):
    """Set-point amplitude that a code selects."""
    if code not in range(CODES):
        raise TrimError(f"code must be 0 to {CODES - 1}, got {code!r}")
    return SETPOINT_VPP * 10 ** ((code - NOMINAL_CODE) * STEP_DB / 20)
