#!/usr/bin/env python3
"""Loop gain of every feedback amplifier in the whole macro, at its in-loop operating point."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homagc.loopgain import LoopGainError, margin, middlebrook, worst  # noqa: E402
from homagc.breaks import EVERY_GATE, HELD_FIXTURE, BreakError, break_gates  # noqa: E402
from homagc.spice import SpiceError, run_deck  # noqa: E402
from homagc.spice import read_complex as spice_complex  # noqa: E402

CONTROL = [("low", 0.4), ("mid", 0.85), ("high", 1.3)]

# The vc clamps, each held on its limit by a target beyond it: loop, instance path, output device,
# its gate node, target vc, the window end that it guards. Each loop is broken at its output
# device's gate and run at its limit alone, since away from it the clamp has no loop gain.
CLAMPS = [
    ("clamp_top", "xdut.xinteg", "XCTO", "kg", 1.7, 1.3),
    ("clamp_bottom", "xdut.xinteg", "XCBO", "kb", 0.0, 0.3),
]

# A clamp holds vc beyond its window end by no more than this (V).
CLAMP_REACH = 0.15

# Each clamp's output current at the window ends is printed, and fails above this (A). A clamp
# still turning on there varies steeply with vc, and its gm on o1 divides the integrator's DC gain.
WINDOW_ENDS = [("window_low", 0.3), ("window_high", 1.3)]
CLAMP_CURRENT_MAX = 10e-9
CLAMP_CURRENTS = {"top": "@m.xdut.xinteg.xcto.msky130_fd_pr__pfet_01v8[id]",
                  "bottom": "@m.xdut.xinteg.xcbo.msky130_fd_pr__nfet_01v8[id]"}

SWEEP = "dec 20 0.1 10g"

# single-ended breaks: loop, cell, instance path, devices, gate node
# A drawn cell is simulated from its extraction, whose devices are numbered afresh and split into
# fingers. Its loop is broken at every MOS gate on the node, which in the set-point's buffer is the
# input device alone, in the schematic and in the layout.
LOOPS = [
    ("bandgap", "bias", "xdut.xbias", ["XPA", "XPB"], "pg"),
    ("vcm", "bias", "xdut.xbias", ["XB1"], "bfb"),
    ("ptat", "bias", "xdut.xbias", ["XQPA", "XQPB"], "qg"),
    ("buffer", "setpoint", "xdut.xsetpoint", EVERY_GATE, "vref"),
    ("ctrl", "vga_ctrl", "xdut.xvga.xctrl", ["XM1"], "sum"),
    ("ctrl_cm", "vga_ctrl", "xdut.xvga.xctrl", ["XSP", "XSN"], "cg"),
    ("integ", "integ", "xdut.xinteg", ["XM2"], "nm"),
    ("cmfb", "vga_amp", "xdut.xvga.xamp", ["XC1"], "cmx"),
]

# differential break of the offset servo: both correction-pair gates
SERVO = ("servo", "vga_amp", "xdut.xvga.xamp", {"XS2p": "x", "XS2n": "dr"})

# Phase of each loop gain at the sweep's lowest frequency, where the margin's unwrapping is
# anchored: every loop has gain at DC, except the integrator's, which the DC servo below holds
# at vc and so turns into a high-pass (+90 deg at 0.1 Hz).
LOW_PHASE = {"integ": 90}


def fail(message):
    raise SystemExit(f"stability: {message}")


def probes():
    """Top-level probe elements, all 0 V DC with AC off."""
    lines = ["* loop probes: driver node, sense source, injection node, series source, broken gates"]
    breaks = [(name, path, node) for name, _, path, _, node in LOOPS]
    breaks += [(name, path, node) for name, path, _, node, *_ in CLAMPS]
    for name, path, node in breaks:
        lines += [f"vsense_{name} m_{name} {path}.{node} 0",
                  f"vinj_{name} {path}.{node}_brk m_{name} dc 0 ac 0",
                  f"iinj_{name} 0 m_{name} dc 0 ac 0"]
    name, _, path, nodes = SERVO
    plus, minus = nodes.values()
    lines += ["* servo, opposite halves of a differential injection",
              f"vservo_p {path}.{plus}_brk {path}.{plus} dc 0 ac 0",
              f"vservo_n {path}.{minus}_brk {path}.{minus} dc 0 ac 0 180"]
    return "\n".join(lines) + "\n"


def control():
    """Control section: at each control voltage, the operating point and the AC runs of every loop.

    Each ac solves its own operating point from scratch; the op before them records vc and the
    set-point code for the checks.
    """
    saves = ["v(rssi)", "v(xdut.xinteg.np)"] + [f"v(xdut.sel{bit})" for bit in range(16)]
    for name, _, path, _, node in LOOPS:
        saves += [f"v({path}.{node})", f"v({path}.{node}_brk)", f"i(vsense_{name})", f"i(vinj_{name})"]
    name, _, path, nodes = SERVO
    saves += [f"v({path}.{node})" for node in nodes.values()]
    saves += [f"v({path}.{node}_brk)" for node in nodes.values()]
    for name, path, _, node, *_ in CLAMPS:
        saves += [f"v({path}.{node})", f"v({path}.{node}_brk)", f"i(vsense_{name})", f"i(vinj_{name})"]

    selects = " ".join(f"v(xdut.sel{bit})" for bit in range(16))
    lines = [".control", "set num_threads=1", "save " + " ".join(saves)]
    for label, vc in CONTROL:
        lines += ["", f"* vc {vc} V", f"alter vtarget dc={vc}", "op",
                  f"print v(rssi) {selects} > op_{label}.txt"]
        for name, _, path, _, node in LOOPS:
            extra = " v(rssi) v(xdut.xinteg.np)" if name == "integ" else ""
            lines += [f"alter vinj_{name} acmag=1", f"ac {SWEEP}",
                      f"wrdata v_{name}_{label}.txt v({path}.{node}) v({path}.{node}_brk){extra}",
                      f"alter vinj_{name} acmag=0", "destroy all",
                      f"alter iinj_{name} acmag=1", f"ac {SWEEP}",
                      f"wrdata i_{name}_{label}.txt i(vsense_{name}) i(vinj_{name})",
                      f"alter iinj_{name} acmag=0", "destroy all"]
        name, _, path, nodes = SERVO
        columns = " ".join(f"v({path}.{node})" for node in nodes.values())
        columns += " " + " ".join(f"v({path}.{node}_brk)" for node in nodes.values())
        lines += ["alter vservo_p acmag=0.5", "alter vservo_n acmag=0.5", f"ac {SWEEP}",
                  f"wrdata v_{name}_{label}.txt {columns}",
                  "alter vservo_p acmag=0", "alter vservo_n acmag=0", "destroy all"]

    # clamp currents at the window ends, then each clamp's loop on its limit
    currents = " ".join(CLAMP_CURRENTS.values())
    for label, vc in WINDOW_ENDS:
        lines += ["", f"* window end {vc} V", f"alter vtarget dc={vc}", "op",
                  f"print v(rssi) {currents} > op_{label}.txt"]
    for name, path, _, node, target, _ in CLAMPS:
        lines += ["", f"* {name}, target {target} V", f"alter vtarget dc={target}", "op",
                  f"print v(rssi) > op_{name}.txt",
                  f"alter vinj_{name} acmag=1", f"ac {SWEEP}",
                  f"wrdata v_{name}_{name}.txt v({path}.{node}) v({path}.{node}_brk)",
                  f"alter vinj_{name} acmag=0", "destroy all",
                  f"alter iinj_{name} acmag=1", f"ac {SWEEP}",
                  f"wrdata i_{name}_{name}.txt i(vsense_{name}) i(vinj_{name})",
                  f"alter iinj_{name} acmag=0", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def read_complex(path, columns):
    """wrdata of complex vectors: frequency, real, imaginary for each vector."""
    try:
        return spice_complex(path, columns, least=100)
    except SpiceError as error:
        fail(str(error))


def read_point(path):
    if not path.exists():
        fail(f"{path.name} was not written")
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    try:
        return {key: float(value) for key, value in values.items()}
    except ValueError:
        fail(f"{path.name} holds a value that is not a number")


def simulate(folder):
    breaks = {}
    for _, cell, _, devices, node in LOOPS:
        for device in [devices] if devices == EVERY_GATE else devices:
            breaks[(cell, device)] = node
    breaks.update({(SERVO[1], device): node for device, node in SERVO[3].items()})
    breaks.update({("integ", device): node for _, _, device, node, *_ in CLAMPS})
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        (folder / "cells_broken.spice").write_text(break_gates(netlist, breaks))
    except BreakError as error:
        fail(str(error))
    for stale in list(folder.glob("v_*.txt")) + list(folder.glob("i_*.txt")) + list(folder.glob("op_*.txt")):
        stale.unlink()

    includes = [os.environ["SIGNOFF_HEADER"], folder / "cells_broken.spice",
                ROOT / "spice/vga.spice", ROOT / "spice/homagc.spice", ROOT / "benches/fixture.spice"]
    try:
        run_deck(folder, "stability", "HOMAGC loop gains at the in-loop operating point", includes,
                 [HELD_FIXTURE, probes(), control()])
    except SpiceError as error:
        fail(str(error))


def loop_gain(folder, name, label):
    """Frequency and complex loop gain of one loop at one control voltage."""
    if name == SERVO[0]:
        # differential voltage injection is enough here: both sides are MOS gates, crossover in kHz
        frequency, (plus, minus, plus_break, minus_break) = read_complex(folder / f"v_{name}_{label}.txt", 4)
        return frequency, -(plus - minus) / (plus_break - minus_break)
    columns = 4 if name == "integ" else 2
    frequency, (driver, load, *_) = read_complex(folder / f"v_{name}_{label}.txt", columns)
    current_frequency, (sense, injected) = read_complex(folder / f"i_{name}_{label}.txt", 2)
    if not np.allclose(frequency, current_frequency):
        fail(f"the two runs of {name} at vc {label} differ in frequency")
    return frequency, middlebrook(-driver / load, sense / -injected)


def integrator_gain_db(folder, label):
    """Open-loop gain of the integrator's op-amp at the sweep's lowest frequency, from vc over its input."""
    _, (_, load, vc, plus) = read_complex(folder / f"v_integ_{label}.txt", 4)
    return 20 * np.log10(abs(vc[0] / (load[0] - plus[0])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate(folder)
    problems = []

    # operating points
    reached = {}
    for label, vc in CONTROL:
        point = read_point(folder / f"op_{label}.txt")
        high = [bit for bit in range(16) if point.get(f"v(xdut.sel{bit})", 0) > vdd / 2]
        if len(point) != 17 or high != [8]:
            fail(f"set-point selects {high} at vc {vc} V, expected code 8 alone")
        reached[label] = point["v(rssi)"]
        if abs(reached[label] - vc) > 0.01:
            problems.append(f"vc {vc} V is not held: the integrator stops at {reached[label]:.3f} V")
    held = [label for label, vc in CONTROL if abs(reached[label] - vc) <= 0.01]

    # the points held are measured and printed, but any point or loop missing fails the run

    # loop gains
    results = {}
    gain_db = []
    for label in held:
        for name, *_ in LOOPS + [SERVO]:
            try:
                frequency, gain = loop_gain(folder, name, label)
                crossover, phase_margin = margin(frequency, gain, LOW_PHASE.get(name, 0))
            except LoopGainError as error:
                problems.append(f"{name} at vc {reached[label]:.3f} V: {error}")
                continue
            results.setdefault(name, []).append((phase_margin, crossover, reached[label]))
        gain_db.append(integrator_gain_db(folder, label))

    # figures
    for label, _ in CONTROL:
        print(f"vc_{label}_v = {reached[label]:.4f}")
    for name, *_ in LOOPS + [SERVO]:
        if name in results:
            pm, fc, vc = worst(results[name])
            print(f"pm_deg = {pm:.2f}")
            print(f"pm_{name}_deg = {pm:.2f}")
            print(f"fc_{name}_khz = {fc / 1e3:.4g}")
            print(f"worst_vc_{name}_v = {vc:.3f}")
    for value in gain_db:
        print(f"dc_gain_db = {value:.2f}")

    # clamps: output current at each window end, level and loop on each limit
    for label, vc in WINDOW_ENDS:
        point = read_point(folder / f"op_{label}.txt")
        columns = ["v(rssi)"] + list(CLAMP_CURRENTS.values())
        if sorted(point) != sorted(columns):
            fail(f"op_{label}.txt does not hold {', '.join(columns)}")
        if abs(point["v(rssi)"] - vc) > 0.01:
            problems.append(f"the window end {vc} V is not held: the integrator stops at {point['v(rssi)']:.3f} V")
        for side, vector in CLAMP_CURRENTS.items():
            current = abs(point[vector])
            print(f"clamp_{side}_at_{vc:g}_v_na = {current * 1e9:.4g}")
            if current > CLAMP_CURRENT_MAX:
                problems.append(f"the {side} clamp carries {current * 1e9:.3g} nA at vc {vc} V")
    for name, _, _, _, target, end in CLAMPS:
        level = read_point(folder / f"op_{name}.txt").get("v(rssi)")
        if level is None:
            fail(f"op_{name}.txt holds no v(rssi)")
        print(f"vc_{name}_v = {level:.4f}")
        beyond = (level - end) if target > end else (end - level)
        if not 0 < beyond <= CLAMP_REACH:
            problems.append(f"{name}: vc stops at {level:.3f} V, not within {CLAMP_REACH} V beyond {end} V")
            continue
        try:
            frequency, gain = loop_gain(folder, name, name)
            crossover, phase_margin = margin(frequency, gain, 0)
        except LoopGainError as error:
            problems.append(f"{name} at vc {level:.3f} V: {error}")
            continue
        print(f"pm_deg = {phase_margin:.2f}")
        print(f"pm_{name}_deg = {phase_margin:.2f}")
        print(f"fc_{name}_khz = {crossover / 1e3:.4g}")
    if problems:
        fail("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except LoopGainError as error:
        fail(str(error))
