#!/usr/bin/env python3
"""Regulated amplitude and control voltage of a whole-loop run, printed and plotted."""
import sys

import numpy as np

from homagc.measure import amplitude_per_cycle
from homagc.spice import SpiceError, read_wrdata

BEAT_HZ = 2e6


def main(wave_path, png_path):
    try:
        time, vout, vc = read_wrdata(wave_path, 2)
    except (OSError, SpiceError) as error:
        sys.exit(f"plot_loop: {error}")
    ends, amplitude = amplitude_per_cycle(time, vout, BEAT_HZ)
    print(f"regulated amplitude = {amplitude[-1] * 1e3:.1f} mVpp "
          f"({20 * np.log10(amplitude[-1] / 0.25):+.2f} dB against 250 mVpp), vc = {vc[-1]:.3f} V")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time * 1e6, vout * 1e3, lw=0.4, color="0.6", label="outp - outn")
    top.plot(ends * 1e6, amplitude / 2 * 1e3, color="C0", label="amplitude / 2, per cycle")
    top.axhline(125, color="C3", ls="--", lw=0.8, label="set-point, 250 mVpp")
    top.set_ylabel("mV")
    top.legend(loc="lower right", fontsize=7)
    bottom.plot(time * 1e6, vc, color="C2")
    bottom.set_ylabel("vc (rssi), V")
    bottom.set_xlabel("time, us")
    figure.suptitle("Whole loop, 30 mVpp at 2 MHz, code 8, schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py WAVE.txt OUT.png")
    main(*sys.argv[1:])
