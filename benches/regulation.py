#!/usr/bin/env python3
"""Regulation after the production trim: trim at 27 C and 1.8 V, then 4, 30 and 224 mVpp at the corner."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homagc.loop import BEAT_HZ  # noqa: E402
from homagc.measure import mean_level, settled_amplitude  # noqa: E402
from homagc.spice import SpiceError, read_wrdata, run_deck  # noqa: E402
from homagc.trim import NOMINAL_CODE, SETPOINT_VPP, STEP_DB, trim_code  # noqa: E402

TRIM_END = 40e-6

# level (mVpp) and the end of its segment (s); regulation.sp holds the same schedule
LEVELS = [(4, 60e-6), (30, 100e-6), (224, 140e-6)]
AVERAGE = 2e-6

# output offset 20 us after each level step, as well as settled
AFTER_STEP = 20e-6

# trim_load high around the clk edge at 1.5 us, after rst_n is released at 1 us
LOAD_PULSE = "0 0 1.2u 0 1.202u 1 1.8u 1 1.802u 0"


def load_wave(path, vectors):
    try:
        return read_wrdata(path, vectors)
    except (OSError, SpiceError) as error:
        raise SystemExit(f"regulation: {error}")


def write_code(wave, script):
    """Called from inside the ngspice run: trim code from the code-8 record, as ngspice commands."""
    time, vout = load_wave(wave, 1)
    amplitude = settled_amplitude(time, vout, BEAT_HZ, TRIM_END, AVERAGE)
    code = trim_code(float(amplitude))
    lines = ["*ng_script"]
    lines += [f"alter vtrim{bit} dc={(code >> bit) & 1}" for bit in range(4)]
    lines += [f"alter @vload[pwl] = [ {LOAD_PULSE} ]"]
    Path(script).write_text("\n".join(lines) + "\n")
    Path(script).with_suffix(".txt").write_text(f"{amplitude:.9g} {code}\n")


def run(folder):
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "corner.cmd").write_text(
        f"*ng_script\nset corner_temp = {temp:g}\nalter vsupply dc={vdd:g}\n")
    (folder / "trim.sh").write_text(
        f"'{sys.executable}' '{Path(__file__).resolve()}' code trim_wave.txt code.cmd\n")
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                ROOT / "spice/vga.spice", ROOT / "spice/homagc.spice",
                ROOT / "benches/fixture.spice", ROOT / "benches/regulation.sp"]
    for stale in ("code.cmd", "code.txt", "trim_wave.txt", "levels_wave.txt"):
        (folder / stale).unlink(missing_ok=True)
    try:
        text = run_deck(folder, "regulation", "HOMAGC regulation after the production trim", includes)
    except SpiceError as error:
        raise SystemExit(f"regulation: {error}")

    # the trim at 27 C, the levels at the corner's own temperature
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temps) != 2 or abs(temps[0] - 27) > 1e-6 or abs(temps[1] - temp) > 1e-6:
        raise SystemExit(f"regulation: analyses ran at {temps} C, not at 27 and {temp:g} C")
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

    # the trim
    trim = (folder / "code.txt")
    if not trim.exists():
        raise SystemExit("regulation: the trim step wrote no code")
    amplitude_27c, code = trim.read_text().split()
    code = int(code)
    print(f"trim_amplitude_mvpp = {float(amplitude_27c) * 1e3:.2f}")
    print(f"trim_code = {code}")
    loaded = loaded_code(text)
    if loaded != code:
        raise SystemExit(f"regulation: the register holds code {loaded}, the trim gave {code}")

    # the levels
    time, vout, vc = load_wave(folder / "levels_wave.txt", 2)
    errors = {}
    for level, end in LEVELS:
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

    # regulation budget: drift of the trimmed set-point from 27 C, and the spread between levels
    # The trimmed level at 27 C is taken as the code-8 amplitude moved by the code's nominal steps.
    trimmed_db = 20 * np.log10(float(amplitude_27c) / SETPOINT_VPP) + (code - NOMINAL_CODE) * STEP_DB
    print(f"setpoint_drift_db = {errors[30] - trimmed_db:.3f}")
    print(f"level_spread_db = {max(errors.values()) - min(errors.values()):.3f}")

    # the steps to 30 and 224 mVpp
    for (_, step), (level, _) in zip(LEVELS, LEVELS[1:]):
        offset = mean_level(time, vout, step + AFTER_STEP, AVERAGE)
        print(f"offset_step_{level}mvpp_mv = {offset * 1e3:.2f}")
        print(f"offset_mv = {offset * 1e3:.2f}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "code":
        write_code(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: regulation.py, or regulation.py code WAVE SCRIPT from inside the run")
