import math

import numpy as np
import pytest

from homagc.loop import DRIFT_BOUND_DB, LOOP_TAU, report_settled, unsettled


def test_bound_follows_the_slowest_time_constant():
    assert LOOP_TAU == pytest.approx(6.92e-6, rel=1e-3)
    assert DRIFT_BOUND_DB == pytest.approx(0.0859, rel=1e-3)


def settling_record(remaining_db, tau=LOOP_TAU):
    """Per-period amplitudes of a loop that is remaining_db from its final value at 40 us."""
    ends = np.arange(1, 81) * 0.5e-6
    error_db = remaining_db * np.exp(-(ends - 40e-6) / tau)
    return ends, 0.25 * 10 ** (error_db / 20)


# the first whole period inside the span ends at 33.5 us
SPREAD = math.exp(6.5e-6 / LOOP_TAU) - 1


def test_a_record_within_0p05_db_of_its_end_is_settled():
    drift, reason = unsettled(*settling_record(0.045), 40e-6)
    assert reason is None
    assert drift == pytest.approx(0.045 * SPREAD, rel=0.01)


def test_a_record_0p1_db_from_its_end_is_not():
    drift, reason = unsettled(*settling_record(0.1), 40e-6)
    assert drift == pytest.approx(0.1 * SPREAD, rel=0.01)
    assert "not settled" in reason


def test_a_span_outside_the_record_gives_a_reason():
    drift, reason = unsettled(*settling_record(0.0), 3e-6)
    assert drift is None and reason


def test_report_settled_prints_the_drift_and_the_reason(capsys):
    assert report_settled(*settling_record(0.045), 40e-6, "30mvpp", "level 30 mVpp:")
    assert capsys.readouterr().out.startswith("drift_30mvpp_db = 0.07")
    assert not report_settled(*settling_record(0.1), 40e-6, "30mvpp", "level 30 mVpp:")
    assert "level 30 mVpp: drifts" in capsys.readouterr().out
