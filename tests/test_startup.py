import numpy as np
import pytest

from benches import startup


def ramp_record(settle_at, final=0.9, stop=20e-6):
    time = np.linspace(0, stop, 2001)
    vdd = np.clip(time / 2e-6, 0, 1) * 1.8
    value = np.where(time >= settle_at, final, 0.0)
    return time, vdd, value


def test_supply_reaches_its_value_at_the_ramp_end():
    time, vdd, _ = ramp_record(5e-6)
    assert startup.supply_time(time, vdd) == pytest.approx(2e-6, abs=5e-9)


def test_supply_that_never_rises_is_refused():
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(startup.SpiceError):
        startup.supply_time(time, np.full(time.size, 1.8))


def test_time_counts_from_the_supply():
    time, vdd, value = ramp_record(5e-6)
    seconds = startup.start_time("vbg", time, value, 0.869, 0.934, startup.supply_time(time, vdd))
    assert seconds == pytest.approx(3e-6, abs=2e-8)


def test_block_already_up_reads_zero():
    time, vdd, value = ramp_record(1e-6)
    assert startup.start_time("vbg", time, value, 0.869, 0.934, 2e-6) == 0.0


@pytest.mark.parametrize("final", [0.0, 1e-6, 0.5, 1.2])
def test_dead_or_stuck_block_reads_the_whole_span(final):
    time, vdd, value = ramp_record(5e-6, final=final)
    assert startup.start_time("vbg", time, value, 0.869, 0.934, 2e-6) == pytest.approx(18e-6)


def test_unsettled_block_reads_the_whole_span():
    time, vdd, value = ramp_record(5e-6)
    value = value * (1 + 0.03 * time / time[-1])
    assert startup.start_time("vbg", time, value, 0.869, 0.934, 2e-6) == pytest.approx(18e-6)


def test_excursion_after_entry_restarts_the_count():
    time, vdd, value = ramp_record(3e-6)
    value = np.where((time > 8e-6) & (time < 9e-6), 0.7, value)
    seconds = startup.start_time("vbg", time, value, 0.869, 0.934, 2e-6)
    assert seconds == pytest.approx(7e-6, abs=2e-8)
