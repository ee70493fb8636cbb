#!/usr/bin/env python3
"""Start-up time, bandgap voltage and PTAT unit from the startup deck's two supply ramps."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.spice import SpiceError, read_wrdata  # noqa: E402

RAMPS = ["fast", "slow"]

# PTAT core: emitter ratio, and np carries twice the branch current
EMITTER_RATIO = 8
NP_COPIES = 2
BOLTZMANN_OVER_Q = 8.617333262e-5

# the ranges of the rows bandgap_voltage and ptat_unit in signoff/homagc.toml
VBG_RANGE_V = (0.869, 0.934)
NP_LAW_RANGE_PCT = (-10.0, 10.0)

# a block has started once it stays within its range and within 5 % of its final value
FINAL_BAND = 0.05
FINAL_SPAN = 2e-6
SETTLED_SPAN = 4e-6
SETTLED_DRIFT = 0.005

# A block that never starts reads the whole span after the ramp, so the span must exceed the
# 10 us row.
LEAST_SPAN = 15e-6


def supply_time(time, vdd):
    """Time at which the supply reaches its final value, within 0.1 %."""
    target = (1 - 1e-3) * vdd[-1]
    below = np.nonzero(vdd < target)[0]
    if below.size == 0 or vdd[-1] <= 0:
        raise SpiceError("the record holds no supply ramp")
    last = below[-1]
    if last == time.size - 1:
        raise SpiceError("the supply never reaches its final value")
    fraction = (target - vdd[last]) / (vdd[last + 1] - vdd[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def entry_time(time, value, low, high, start):
    """Time after start from which value stays within low to high, or None if it ends outside."""
    outside = (value < low) | (value > high)
    if outside[-1]:
        return None
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    return time[late[-1] + 1] - start


def final_value(time, value):
    """Mean over the record's last stretch, and whether the stretch before it has settled."""
    final = value[time >= time[-1] - FINAL_SPAN].mean()
    tail = value[time >= time[-1] - SETTLED_SPAN]
    settled = abs(final) > 0 and np.ptp(tail) <= SETTLED_DRIFT * abs(final)
    return final, settled


def start_time(name, time, value, low, high, start):
    """Start-up time of one block in seconds; the whole span after start if it never starts."""
    final, settled = final_value(time, value)
    span = time[-1] - start
    if not settled:
        print(f"{name}: not settled over the last {SETTLED_SPAN * 1e6:g} us")
        return span
    low = max(low, final - FINAL_BAND * abs(final))
    high = min(high, final + FINAL_BAND * abs(final))
    seconds = entry_time(time, value, low, high, start) if low < high else None
    if seconds is None:
        print(f"{name}: ends outside its range")
        return span
    return seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    thermal_v = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

    for ramp in RAMPS:
        try:
            time, vdd, vbg, np_current, poly_v, poly_current = read_wrdata(
                folder / f"startup_{ramp}.txt", 5)
            start = supply_time(time, vdd)
        except (OSError, SpiceError) as error:
            sys.exit(f"startup: {error}")
        if time[-1] - start < LEAST_SPAN:
            sys.exit(f"startup: the {ramp} record ends {(time[-1] - start) * 1e6:.1f} us after the "
                     f"ramp, less than {LEAST_SPAN * 1e6:g} us")

        # PTAT law: np = NP_COPIES * VT ln(ratio) / R, with R the core's poly at this corner
        poly_ohm = -poly_v[-1] / poly_current[-1]
        law_a = NP_COPIES * thermal_v * np.log(EMITTER_RATIO) / poly_ohm
        np_low = law_a * (1 + NP_LAW_RANGE_PCT[0] / 100)
        np_high = law_a * (1 + NP_LAW_RANGE_PCT[1] / 100)

        vbg_final, _ = final_value(time, vbg)
        np_final, _ = final_value(time, np_current)
        print(f"supply_{ramp}_us = {start * 1e6:.3f}")
        print(f"vbg_{ramp}_v = {vbg_final:.5f}")
        print(f"vbg_v = {vbg_final:.5f}")
        print(f"np_{ramp}_ua = {np_final * 1e6:.4f}")
        print(f"np_ua = {np_final * 1e6:.4f}")
        print(f"np_law_{ramp}_ua = {law_a * 1e6:.4f}")
        print(f"np_law_pct = {100 * (np_final / law_a - 1):.2f}")

        for block, value, low, high in [("vbg", vbg, *VBG_RANGE_V), ("np", np_current, np_low, np_high)]:
            seconds = start_time(f"{block} {ramp}", time, value, low, high, start)
            print(f"time_{block}_{ramp}_us = {seconds * 1e6:.2f}")
            print(f"time_us = {seconds * 1e6:.2f}")


if __name__ == "__main__":
    main()
