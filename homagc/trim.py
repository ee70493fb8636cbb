"""Production trim: a regulated amplitude at code 8 to a set-point code, then closed by measuring again."""
import math

SETPOINT_VPP = 0.250
STEP_DB = 0.25
NOMINAL_CODE = 8
CODES = 16

# closing steps of one code after the first code is loaded
CLOSING_STEPS = 2


class TrimError(ValueError):
    pass


def _error_db(amplitude_vpp):
    if not isinstance(amplitude_vpp, (int, float)) or not math.isfinite(amplitude_vpp) or amplitude_vpp <= 0:
        raise TrimError(f"regulated amplitude must be a positive number, got {amplitude_vpp!r}")
    return 20 * math.log10(amplitude_vpp / SETPOINT_VPP)


def trim_code(amplitude_vpp):
    """Code that brings the regulated amplitude measured at code 8 to the set-point."""
    code = round(NOMINAL_CODE - _error_db(amplitude_vpp) / STEP_DB)
    return min(max(code, 0), CODES - 1)


def closing_step(amplitude_vpp):
    """-1, 0 or +1: the step of code that an amplitude measured with the code loaded asks for.

    Within half a step of the set-point the code stays.
    """
    error = _error_db(amplitude_vpp)
    if abs(error) <= STEP_DB / 2:
        return 0
    return -1 if error > 0 else 1


def next_code(history):
    """Code to load after the measurements so far, and whether to measure with it again.

    history holds (code loaded, regulated amplitude) in the order measured, the first at code 8.
    The first code comes from the code-8 amplitude (and is measured unless it is 8); each later
    measurement may step it by one, at most CLOSING_STEPS times, and a step that would leave 0 to
    15 is not taken.
    """
    if not history or history[0][0] != NOMINAL_CODE:
        raise TrimError(f"the trim starts with a measurement at code {NOMINAL_CODE}")
    if len(history) > CLOSING_STEPS + 1:
        raise TrimError(f"{len(history)} measurements, at most {CLOSING_STEPS + 1} are taken")
    if len(history) == 1:
        # code 8 again needs no second look: the measurement at code 8 stands for it
        code = trim_code(history[0][1])
        return code, code != NOMINAL_CODE

    code, amplitude = history[-1]
    if code not in range(CODES):
        raise TrimError(f"code must be 0 to {CODES - 1}, got {code!r}")
    step = closing_step(amplitude)
    if step == 0 or code + step not in range(CODES):
        return code, False
    return code + step, len(history) - 1 < CLOSING_STEPS


def closed_trim(measure):
    """The whole trim with measure(code) giving the regulated amplitude with that code loaded.

    Returns the final code and the (code, amplitude) pairs measured.
    """
    history = [(NOMINAL_CODE, measure(NOMINAL_CODE))]
    while True:
        code, again = next_code(history)
        if not again:
            return code, history
        history.append((code, measure(code)))


def setpoint_vpp(code):
    """Set-point amplitude that a code selects."""
    if code not in range(CODES):
        raise TrimError(f"code must be 0 to {CODES - 1}, got {code!r}")
    return SETPOINT_VPP * 10 ** ((code - NOMINAL_CODE) * STEP_DB / 20)
