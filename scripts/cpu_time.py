#!/usr/bin/env python3
"""CPU time of each bench of a sign-off run, from its run folders.

Every run is one ngspice thread, so a run's CPU time is taken as the time from the first file
written in its folder to the last. Faults are counted under their own name.
"""
import sys
from pathlib import Path


class CpuTimeError(RuntimeError):
    pass


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise CpuTimeError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_seconds(out):
    """Seconds per bench (and per fault and bench) over every run folder of a sign-off run."""
    out = Path(out)
    if not (out / "report.json").exists():
        raise CpuTimeError(f"{out} holds no report.json: not a finished sign-off run")
    totals = {}
    for folder in sorted(out.glob("**/spec/*/*/")):
        if not folder.is_dir():
            continue
        bench = folder.parent.name
        relative = folder.relative_to(out).parts
        key = f"{relative[1]}: {bench}" if relative[0] == "faults" else bench
        count, seconds = totals.get(key, (0, 0.0))
        totals[key] = (count + 1, seconds + run_seconds(folder))
    if not totals:
        raise CpuTimeError(f"{out} holds no bench runs")
    return totals


def main(out):
    try:
        totals = bench_seconds(out)
    except CpuTimeError as error:
        sys.exit(f"cpu_time: {error}")
    for key, (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"cpu: {Path(out).name} {key}: {count} runs, {seconds / 60:.1f} CPU-minutes")
    print(f"cpu: {Path(out).name} benches in all: {sum(s for _, s in totals.values()) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_time.py build/signoff/NAME")
    main(sys.argv[1])
