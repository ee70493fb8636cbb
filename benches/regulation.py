#!/usr/bin/env python3
"""Regulation after the production trim: trim at 27 C and 1.8 V, then 4, 30 and 224 mVpp at the corner."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homagc.loop import BEAT_HZ, DRIFT_BOUND_DB, report_settled, unsettled  # noqa: E402
from homagc.measure import MeasureError, amplitude_per_cycle, mean_level, settled_amplitude  # noqa: E402
from homagc.spice import SpiceError, read_wrdata, run_deck  # noqa: E402
from homagc.trim import NOMINAL_CODE, SETPOINT_VPP, STEP_DB, TrimError, next_code  # noqa: E402

TRIM_END = 35e-6

# level (mVpp) and the end of its segment (s); regulation.sp holds the same schedule
LEVELS = [(4, 40e-6), (30, 75e-6), (224, 110e-6)]
AVERAGE = 2e-6

# output offset 20 us after each level step, as well as settled
AFTER_STEP = 20e-6

# trim_load high around the clk edge at 1.5 us, after rst_n is released at 1 us
LOAD_PULSE = "0 0 1.2u 0 1.202u 1 1.8u 1 1.802u 0"

# the trim's records: each measurement (code loaded, amplitude, drift), the code to load next,
# and the reason where a measurement could not be taken
HISTORY = "trim_history.txt"
NEXT = "trim_next.txt"
FAILED = "trim_failed.txt"


def load_wave(path, vectors):
    try:
        return read_wrdata(path, vectors)
    except (OSError, SpiceError) as error:
        raise SystemExit(f"regulation: {error}")


def read_history(folder):
    path = folder / HISTORY
    if not path.exists():
        return []
    history = []
    for line in path.read_text().splitlines():
        code, amplitude, drift = line.split()
        history.append((int(code), float(amplitude), float(drift)))
    return history


def write_code(index, wave, script):
    """Called from inside the ngspice run after trim measurement index: the next code, as commands.

    A record that has not settled stops the trim; the bench then fails on the reason left in
    trim_failed.txt.
    """
    folder = Path(script).resolve().parent
    lines = ["*ng_script"]
    try:
        history = read_history(folder)
        if len(history) != index:
            raise TrimError(f"trim measurement {index} follows {len(history)} others")
        loaded = NOMINAL_CODE if index == 0 else int((folder / NEXT).read_text())
        time, vout = load_wave(wave, 1)
        ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)
        drift, reason = unsettled(ends, amplitude, TRIM_END)
        if reason:
            raise TrimError(f"trim record {index} at code {loaded} {reason}")
        value = float(settled_amplitude(time, vout, BEAT_HZ, TRIM_END, AVERAGE))
        history.append((loaded, value, drift))
        code, again = next_code([(code, amplitude) for code, amplitude, _ in history])
    except (TrimError, MeasureError, SystemExit, OSError, ValueError) as error:
        (folder / FAILED).write_text(f"{error}\n")
        Path(script).write_text("*ng_script\nlet trim_again = 0\n")
        raise SystemExit(str(error))
    lines += [f"alter vtrim{bit} dc={(code >> bit) & 1}" for bit in range(4)]
    lines += [f"alter @vload[pwl] = [ {LOAD_PULSE} ]", f"let trim_again = {int(again)}"]
    (folder / HISTORY).write_text("".join(f"{c} {a:.9g} {d:.6g}\n" for c, a, d in history))
    (folder / NEXT).write_text(f"{code}\n")
    Path(script).write_text("\n".join(lines) + "\n")


def run(folder):
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "corner.cmd").write_text(
        f"*ng_script\nset corner_temp = {temp:g}\nalter vsupply dc={vdd:g}\n")
    (folder / "trim.sh").write_text(
        f"'{sys.executable}' '{Path(__file__).resolve()}' code \"$1\" trim_wave$1.txt code.cmd\n")
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                ROOT / "spice/vga.spice", ROOT / "spice/homagc.spice",
                ROOT / "benches/fixture.spice", ROOT / "benches/regulation.sp"]
    for stale in ["code.cmd", HISTORY, NEXT, FAILED, "levels_wave.txt"] + [f"trim_wave{k}.txt" for k in range(3)]:
        (folder / stale).unlink(missing_ok=True)
    try:
        text = run_deck(folder, "regulation", "HOMAGC regulation after the production trim", includes)
    except SpiceError as error:
        raise SystemExit(f"regulation: {error}")
    if (folder / FAILED).exists():
        raise SystemExit(f"regulation: {(folder / FAILED).read_text().strip()}")

    # the trim at 27 C, the levels at the corner's own temperature
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    trims = len(read_history(folder))
    if (len(temps) != trims + 1 or any(abs(value - 27) > 1e-6 for value in temps[:-1])
            or abs(temps[-1] - temp) > 1e-6):
        raise SystemExit(f"regulation: analyses ran at {temps} C, not {trims} at 27 C and one at {temp:g} C")
    return text


def loaded_code(text):
    levels = {}
    for match in re.finditer(r"^sel(\d+)\s*=\s*(\S+)", text, re.MULTILINE):
        levels[int(match.group(1))] = float(match.group(2))
    if sorted(levels) != list(range(16)):
        raise SystemExit("regulation: the log lacks the sel outputs")
    high = [index for index, value in levels.items() if value > 0.5 * float(os.environ["SIGNOFF_VDD"])]
    if len(high) != 1:
        raise SystemExit(f"regulation: sel outputs are not one-hot ({high})")
    return high[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = run(folder)
    history = read_history(folder)
    if not history or not (folder / NEXT).exists():
        raise SystemExit("regulation: the trim wrote no code")
    print(f"drift_bound_db = {DRIFT_BOUND_DB:.4f}")
    for index, (measured, amplitude, drift) in enumerate(history):
        print(f"trim_{index}_code = {measured}")
        print(f"trim_{index}_error_db = {20 * np.log10(amplitude / SETPOINT_VPP):.3f}")
        print(f"trim_{index}_drift_db = {drift:.3f}")
    code = int((folder / NEXT).read_text())
    print(f"trim_amplitude_mvpp = {history[0][1] * 1e3:.2f}")
    print(f"trim_code = {code}")
    print(f"trim_measurements = {len(history)}")
    loaded = loaded_code(text)
    if loaded != code:
        raise SystemExit(f"regulation: the register holds code {loaded}, the trim gave {code}")

    # the levels
    time, vout, vc = load_wave(folder / "levels_wave.txt", 2)
    ends, amplitudes = amplitude_per_cycle(time, vout, BEAT_HZ)
    errors = {}
    unsettled_levels = []
    for level, end in LEVELS:
        if not report_settled(ends, amplitudes, end, f"{level}mvpp", f"level {level} mVpp: the record"):
            unsettled_levels.append(level)
            continue
        amplitude = settled_amplitude(time, vout, BEAT_HZ, end, AVERAGE)
        error = 20 * np.log10(amplitude / SETPOINT_VPP)
        errors[level] = error
        rssi = mean_level(time, vc, end, AVERAGE)
        rssi_before = mean_level(time, vc, end - 10e-6, AVERAGE)
        print(f"error_db = {error:.3f}")
        print(f"error_{level}mvpp_db = {error:.3f}")
        print(f"rssi_{level}mvpp_v = {rssi:.4f}")
        print(f"rssi_drift_{level}mvpp_mv = {(rssi - rssi_before) * 1e3:.2f}")
        offset = mean_level(time, vout, end, AVERAGE)
        print(f"offset_{level}mvpp_mv = {offset * 1e3:.2f}")
        print(f"offset_mv = {offset * 1e3:.2f}")

    if unsettled_levels:
        raise SystemExit(f"regulation: not settled at {unsettled_levels} mVpp")

    # regulation budget: drift of the trimmed set-point from 27 C, and the spread between levels
    # The trimmed level at 27 C is the last amplitude measured, moved by the code's nominal step
    # where the trim took a last step without measuring.
    last_code, last_amplitude, _ = history[-1]
    trimmed_db = 20 * np.log10(last_amplitude / SETPOINT_VPP) + (code - last_code) * STEP_DB
    print(f"trimmed_error_27c_db = {trimmed_db:.3f}")
    print(f"setpoint_drift_db = {errors[30] - trimmed_db:.3f}")
    print(f"level_spread_db = {max(errors.values()) - min(errors.values()):.3f}")

    # the steps to 30 and 224 mVpp
    for (_, step), (level, _) in zip(LEVELS, LEVELS[1:]):
        offset = mean_level(time, vout, step + AFTER_STEP, AVERAGE)
        print(f"offset_step_{level}mvpp_mv = {offset * 1e3:.2f}")
        print(f"offset_mv = {offset * 1e3:.2f}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "code":
        write_code(int(sys.argv[2]), sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: regulation.py, or regulation.py code INDEX WAVE SCRIPT from inside the run")
