#!/usr/bin/env python3
"""The datasheet's plots, from the wave files and logs of a finished sign-off run."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from homagc.loop import BEAT_HZ, SETPOINT_VPP
from homagc.measure import amplitude_per_cycle
from homagc.spice import SpiceError, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}
LEVELS_MVPP = (4, 30, 224)
MODEL_HEADER = "level_mvpp,out_mvpp,vc_v,error_db,fu_khz,pm_deg"
KIT_CELL_PREFIX = "sky130_fd_sc_"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

# the 30 to 60 mVpp step of the settling deck, and the span plotted around it
STEP_S = 160e-6
STEP_SPAN_S = (-5e-6, 40e-6)

NOISE_ROW_LIMIT_NV = 25
NOISE_ROW_HZ = 1e6


class PlotError(RuntimeError):
    pass


# run folders and labels
def run_name(run):
    run = Path(run).resolve()
    if (run / "report.json").exists():
        return f"signoff run {run.name}"
    return f"signoff sim {run.name}"


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the {bench} bench has no run at {corner} here")
    return folder


def netlist_label(folder):
    """schematic, extracted, or schematic with the drawn cells named, from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    extracted, drawn = [], []
    for match in re.finditer(r"^\* (\w+)(, extracted by Magic)?\s*$", text, re.MULTILINE):
        name, by_magic = match.groups()
        if name.startswith(KIT_CELL_PREFIX):
            continue
        (extracted if by_magic else drawn).append(name)
    if not extracted and not drawn:
        raise PlotError(f"{path} names no cell")
    if not drawn:
        return "extracted"
    if extracted:
        return f"schematic, {', '.join(extracted)} extracted"
    return "schematic"


def one_label(labels):
    labels = set(labels)
    if len(labels) != 1:
        raise PlotError(f"the corners were simulated on different netlists: {', '.join(sorted(labels))}")
    return labels.pop()


def printed(text, name):
    """Every value printed as 'name = number' in a log."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None


def legend(corner, label):
    return f"{corner}, {label.split(',')[0]}"


def title(axis, what, source, run):
    axis.set_title(f"{what}\n{source}; {run_name(run)}", fontsize=9)


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE, squeeze=False)
    return plt, figure, axes[:, 0]


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# gain against vc
def gain_table(log_path):
    lines = read_text(log_path).splitlines()
    for index, line in enumerate(lines):
        if line.split()[:4] == ["Index", "vcs", "gain", "dev"]:
            break
    else:
        raise PlotError(f"{log_path} holds no 'vcs gain dev' table")
    rows = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            if rows:
                break
            continue
        if len(fields) != 4 or not fields[0].isdigit():
            break
        rows.append([float(field) for field in fields[1:]])
    if len(rows) < 2:
        raise PlotError(f"{log_path}: the 'vcs gain dev' table has fewer than two rows")
    return np.array(rows)


def plot_gain(run, out):
    plt, figure, (top, bottom) = new_figure(2)
    labels = []
    for corner in CORNERS:
        folder = corner_folder(run, "vga_gain", corner)
        vc, gain, deviation = gain_table(folder / "run.log").T
        label = netlist_label(folder)
        labels.append(label)
        top.plot(vc, gain, "o-", ms=3, color=COLORS[corner], label=legend(corner, label))
        bottom.plot(vc, deviation, "o-", ms=3, color=COLORS[corner])
    for limit in (-1, 1):
        bottom.axhline(limit, color="0.4", ls="--", lw=0.8)
    top.set_ylabel("gain at 2 MHz, dB")
    bottom.set_ylabel("from line, dB")
    bottom.set_xlabel("vc, V")
    top.legend(fontsize=7, loc="upper left")
    title(top, "VGA gain at 2 MHz against vc", one_label(labels), run)
    save(plt, figure, out)


# regulation against input level
def read_model_sweep(path):
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].strip() != MODEL_HEADER:
        raise PlotError(f"{path}: header is not {MODEL_HEADER}")
    try:
        data = np.array([[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 6:
        raise PlotError(f"{path} holds fewer than two rows of six numbers")
    return data


def regulation_points(folder):
    log = folder / "command.log"
    text = read_text(log)
    errors = []
    for level in LEVELS_MVPP:
        values = printed(text, f"error_{level}mvpp_db")
        if len(values) != 1:
            raise PlotError(f"{log} prints error_{level}mvpp_db {len(values)} times, not once")
        errors.append(values[0])
    return np.array(errors)


def plot_regulation(run, out, with_model):
    plt, figure, (axis,) = new_figure()
    labels = []
    for corner in CORNERS:
        folder = corner_folder(run, "regulation", corner)
        label = netlist_label(folder)
        labels.append(label)
        axis.plot(LEVELS_MVPP, regulation_points(folder), "o", ms=6, color=COLORS[corner],
                  label=legend(corner, label))
        if with_model:
            path = Path(run) / "spec" / "model" / corner / "model_sweep.csv"
            if not path.exists():
                raise PlotError(f"{path} is missing: the model bench has not run here "
                                "(--without-model leaves the model curve out)")
            sweep = read_model_sweep(path)
            axis.plot(sweep[:, 0], sweep[:, 3], "-", color=COLORS[corner], lw=1,
                      label=legend(corner, "model"))
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="0.4", ls="--", lw=0.8)
    axis.set_xscale("log")
    axis.set_xticks(LEVELS_MVPP, [str(level) for level in LEVELS_MVPP])
    axis.set_xlabel("input level at 2 MHz, mVpp differential")
    axis.set_ylabel("output error after trim, dB re 250 mVpp")
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, -0.6), max(high, 0.6))
    axis.legend(fontsize=7, ncol=2 if with_model else 1, loc="lower right")
    sources = one_label(labels) + (", and model" if with_model else ", model curve left out")
    title(axis, "Regulated output after trim against input level", sources, run)
    save(plt, figure, out)


# one settling step
def read_settling(path):
    try:
        time, vout, vc, _ = read_wrdata(path, 3)
    except (OSError, SpiceError) as error:
        raise PlotError(f"{path}: {error}") from None
    if time[-1] < STEP_S + STEP_SPAN_S[1]:
        raise PlotError(f"{path} does not hold vout and vc to {(STEP_S + STEP_SPAN_S[1]) * 1e6:.0f} us")
    return time, vout, vc


def plot_settling(run, out):
    plt, figure, (top, bottom) = new_figure(2)
    labels = []
    for corner in CORNERS:
        folder = corner_folder(run, "settling", corner)
        labels.append(netlist_label(folder))
        time, vout, vc = read_settling(folder / "settling_wave.txt")
        ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)
        shown = (ends >= STEP_S + STEP_SPAN_S[0]) & (ends <= STEP_S + STEP_SPAN_S[1])
        inside = (time >= STEP_S + STEP_SPAN_S[0]) & (time <= STEP_S + STEP_SPAN_S[1])
        top.plot((ends[shown] - STEP_S) * 1e6, 20 * np.log10(amplitude[shown] / SETPOINT_VPP),
                 color=COLORS[corner], label=legend(corner, labels[-1]))
        bottom.plot((time[inside] - STEP_S) * 1e6, vc[inside], color=COLORS[corner])
    for limit in (-0.5, 0.5):
        top.axhline(limit, color="0.4", ls="--", lw=0.8)
    top.set_ylabel("output, dB re 250 mVpp")
    bottom.set_ylabel("vc (rssi), V")
    bottom.set_xlabel("time after the 30 to 60 mVpp step, us")
    top.legend(fontsize=7, loc="upper right")
    title(top, "Settling after a 6 dB step up, 30 to 60 mVpp", one_label(labels), run)
    save(plt, figure, out)


# input-referred noise at maximum gain
def read_spectrum(folder):
    path = folder / "noise_spectrum.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing: this vga_ac run predates the noise sweep "
                        "(--noise-run names a run that has it)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise PlotError(f"{path} does not hold one wrdata vector")

    # The spectrum must meet the judged 1 MHz point, or its gain is not the bench's.
    judged = printed(read_text(folder / "run.log"), "noise_nv")
    at_row = np.interp(np.log10(NOISE_ROW_HZ), np.log10(data[:, 0]), data[:, 1])
    if len(judged) != 1 or abs(at_row / judged[0] - 1) > 5e-3:
        raise PlotError(f"{path}: {at_row:.3f} nV/rtHz at 1 MHz, but the run printed noise_nv = {judged}")
    return data[:, 0], data[:, 1]


def plot_noise(run, out):
    plt, figure, (axis,) = new_figure()
    labels = []
    for corner in CORNERS:
        folder = corner_folder(run, "vga_ac", corner)
        labels.append(netlist_label(folder))
        frequency, density = read_spectrum(folder)
        axis.loglog(frequency, density, color=COLORS[corner], label=legend(corner, labels[-1]))
    axis.plot([NOISE_ROW_HZ], [NOISE_ROW_LIMIT_NV], "kv", ms=6, label="noise row limit at 1 MHz")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input-referred noise, nV/rtHz")
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="upper right")
    title(axis, "Input-referred noise at maximum gain, vc = 1.3 V", one_label(labels), run)
    save(plt, figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished signoff run, holding spec/BENCH/CORNER")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--without-model", action="store_true",
                        help="plot the regulation points without the model curve, and say so")
    parser.add_argument("--noise-run", help="run folder for the noise plot, if not the main run")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = [
        ("gain_vs_vc.png", lambda path: plot_gain(args.run, path)),
        ("regulation.png", lambda path: plot_regulation(args.run, path, not args.without_model)),
        ("settling.png", lambda path: plot_settling(args.run, path)),
        ("noise.png", lambda path: plot_noise(args.noise_run or args.run, path)),
    ]
    failed = []
    for name, plot in plots:
        try:
            plot(out / name)
        except PlotError as error:
            failed.append(f"{name}: {error}")
    if failed:
        sys.exit("datasheet_plots: " + "\ndatasheet_plots: ".join(failed))


if __name__ == "__main__":
    main()
