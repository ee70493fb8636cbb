import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from cpu_time import CpuTimeError, bench_seconds  # noqa: E402


def run_folder(root, parts, seconds):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, when in (("run.sp", 1000.0), ("command.log", 1000.0 + seconds)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_runs_add_up_per_bench_and_fault(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    run_folder(tmp_path, ["spec", "loop", "tt"], 75)
    run_folder(tmp_path, ["spec", "loop", "ss_cold"], 90)
    run_folder(tmp_path, ["spec", "regulation", "tt_sample_1"], 400)
    run_folder(tmp_path, ["faults", "startup_gone", "run", "spec", "startup", "tt"], 30)
    totals = bench_seconds(tmp_path)
    assert totals["loop"] == (2, pytest.approx(165))
    assert totals["regulation"] == (1, pytest.approx(400))
    assert totals["startup_gone: startup"] == (1, pytest.approx(30))


def test_an_unfinished_or_empty_run_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        bench_seconds(tmp_path)
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(CpuTimeError):
        bench_seconds(tmp_path)
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("x")
    with pytest.raises(CpuTimeError):
        bench_seconds(tmp_path)
