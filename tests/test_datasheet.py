from pathlib import Path

import pytest

from scripts import datasheet_plots, datasheet_rows
from scripts.datasheet_rows import RowsError, margin, worst

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def lines(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = datasheet_rows.read_config(CASES / "config.toml")
    pending = datasheet_rows.read_pending(CASES / "pending")
    lines, verdicts, drawn = datasheet_rows.table([(config, CASES / "run")], pending)
    assert verdicts == [("case", "run", "OPEN")]
    assert drawn == ["core"]
    return {(line.row, line.where.split(",")[0]): line for line in lines}


# margin and worst value
def test_margin_of_a_two_sided_row_is_to_the_nearer_limit():
    assert margin(0.3, -1, 1) == pytest.approx(0.7)
    assert margin(-0.8, -1, 1) == pytest.approx(0.2)
    assert margin(1.25, -1, 1) == pytest.approx(-0.25)


def test_margin_of_one_sided_rows():
    assert margin(41, 40, None) == pytest.approx(1)
    assert margin(39.5, 40, None) == pytest.approx(-0.5)
    assert margin(20, None, 25) == pytest.approx(5)
    assert margin(26, None, 25) == pytest.approx(-1)
    with pytest.raises(RowsError):
        margin(1, None, None)


def test_worst_does_not_depend_on_order():
    assert worst([0.3, -0.8], -1, 1) == -0.8
    assert worst([-0.8, 0.3], -1, 1) == -0.8
    assert worst([42, 41], 40, None) == 41
    assert worst([41, 42], 40, None) == 41
    assert worst([20, 26], None, 25) == 26
    assert worst([26, 20], None, 25) == 26


# rows of a run
def test_two_sided_row_gives_the_worst_in_both_orders(lines):
    for corner in ("tt", "ss_cold"):
        line = lines[("two_sided", corner)]
        assert line.where == f"{corner}, worst"
        assert line.value == "-0.8 dB"
        assert line.margin == "0.2 dB"
        assert line.limit == "-1 to 1 dB"
        assert line.result == "met"


def test_min_only_row(lines):
    assert lines[("min_only", "tt")].value == "41 dB"
    assert lines[("min_only", "tt")].margin == "1 dB"
    missed = lines[("min_only", "ss_cold")]
    assert (missed.where, missed.margin, missed.result) == ("ss_cold", "-0.5 dB", "missed")
    assert missed.limit == "at least 40 dB"
    assert missed.source == "extracted"


def test_max_only_row_and_its_stretch(lines):
    missed = lines[("max_only", "tt")]
    assert (missed.value, missed.margin, missed.result) == ("26 nV/rtHz", "-1 nV/rtHz", "missed")
    assert missed.limit == "at most 25 nV/rtHz"
    assert lines[("max_only", "ss_cold")].margin == "1 nV/rtHz"
    assert lines[("max_only_stretch (stretch)", "tt")].result == "missed (stretch)"
    assert lines[("max_only_stretch (stretch)", "ss_cold")].result == "met (stretch)"


def test_sampled_row_gives_the_worst_sample_and_the_count(lines):
    line = lines[("sampled", "tt sample 3")]
    assert line.where == "tt sample 3, worst of 2 samples, 1 without a value"
    assert line.value == "-12.5 mV"
    assert line.margin == "7.5 mV"


def test_rows_without_a_value_stay_in_the_table(lines):
    for corner in ("tt", "ss_cold"):
        line = lines[("model_row", corner)]
        assert line.value == "not run"
        assert line.source == "model"
        assert line.result == "not run: the model is not built yet"
    assert lines[("absent", "tt")].result == "not run: no value in this run"
    own = lines[("own_row", "tt")]
    assert (own.value, own.margin, own.source, own.result) == ("0", "0", "configured", "met")


# malformed input
def test_garbled_values_line_fails():
    with pytest.raises(RowsError, match=r"values.csv:3: 4 fields"):
        datasheet_rows.read_values(CASES / "garbled_run" / "spec" / "values.csv")


def test_garbled_run_stops_the_table(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="values.csv:3"):
        datasheet_rows.main(["--run", str(CASES / "config.toml"), str(CASES / "garbled_run"),
                             "--pending", str(CASES / "pending"), "--output", str(tmp_path / "rows.rst")])
    assert not (tmp_path / "rows.rst").exists()


def test_value_of_an_unknown_row_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text((CASES / "run" / "report.json").read_text())
    (run / "spec" / "values.csv").write_text(
        (CASES / "run" / "spec" / "values.csv").read_text() + "renamed,tt,1,dB,schematic\n")
    config = datasheet_rows.read_config(CASES / "config.toml")
    with pytest.raises(RowsError, match="renamed at tt"):
        datasheet_rows.table([(config, run)], [])


def test_table_file_starts_with_its_origin(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "rows.rst"
    datasheet_rows.main(["--run", str(CASES / "config.toml"), str(CASES / "run"),
                         "--pending", str(CASES / "pending"), "--output", str(output)])
    first = output.read_text().splitlines()[0]
    assert first.startswith(".. Generated by scripts/datasheet_rows.py from the signoff runs run")
    assert "Do not edit by hand" in first


# regulation plot and the model sweep
def test_regulation_plot_needs_the_model_unless_left_out(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "regulation").symlink_to(CASES / "run" / "spec" / "regulation")
    with pytest.raises(datasheet_plots.PlotError, match="model bench has not run"):
        datasheet_plots.plot_regulation(run, tmp_path / "regulation.png", with_model=True)
    datasheet_plots.plot_regulation(run, tmp_path / "regulation.png", with_model=False)
    assert (tmp_path / "regulation.png").stat().st_size > 0


def test_regulation_plot_with_the_model_sweep(tmp_path):
    datasheet_plots.plot_regulation(CASES / "run", tmp_path / "regulation.png", with_model=True)
    assert (tmp_path / "regulation.png").stat().st_size > 0


def at_config():
    from types import SimpleNamespace
    return SimpleNamespace(path="config.toml", corners=[{"name": "tt", "process": "tt"},
                                                        {"name": "ss_cold", "process": "ss"}])


def test_at_settings_of_one_value_and_of_lists():
    scalar = datasheet_rows.places({"at": {"vdd": 1.62, "temp": 85}}, at_config())
    assert scalar == [("tt", ["tt temp=85 vdd=1.62"]), ("ss_cold", ["ss_cold temp=85 vdd=1.62"])]
    listed = datasheet_rows.places({"at": {"level": [0.224, 0.004]}, "corners": ["ss_cold"]}, at_config())
    assert listed == [("ss_cold", ["ss_cold level=0.224", "ss_cold level=0.004"])]
