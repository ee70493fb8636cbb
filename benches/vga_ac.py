#!/usr/bin/env python3
"""Input-referred noise contributors at maximum gain, from the vga_ac deck's noise plot."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from homagc.noise import NoiseError, contributors, read_print  # noqa: E402


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "noise_contrib.txt"
    try:
        values = read_print(path.read_text())
        groups = contributors(values)
        gain = values["gain"]
    except (OSError, KeyError, NoiseError) as error:
        sys.exit(f"vga_ac: {error}")
    for group, noise in groups.items():
        print(f"noise_{group}_nv = {noise / gain * 1e9:.3f}")


if __name__ == "__main__":
    main()
