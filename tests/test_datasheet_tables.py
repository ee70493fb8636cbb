import numpy as np
import pytest

from scripts import datasheet_tables


def test_line_fit_of_an_exact_line():
    levels = [4, 30, 224]
    vc = [1.5 - 0.0233 * 20 * np.log10(level) for level in levels]
    slope, intercept, conformance = datasheet_tables.line_fit(levels, vc)
    assert slope == pytest.approx(-23.3)
    assert 20 * np.log10(intercept) == pytest.approx(1.5 / 0.0233)
    assert conformance == pytest.approx(0, abs=1e-9)


def test_conformance_is_in_db_of_input():
    levels = [4, 30, 224]
    vc = [1.5 - 0.02 * 20 * np.log10(level) for level in levels]
    vc[1] += 0.003
    _, _, conformance = datasheet_tables.line_fit(levels, vc)
    assert 0.05 < conformance < 0.15


def test_line_fit_refuses_a_rising_rssi():
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.line_fit([4, 30, 224], [0.4, 0.8, 1.2])


def test_transistor_points_refuse_a_log_without_a_level(tmp_path):
    (tmp_path / "command.log").write_text("rssi_4mvpp_v = 1.19\nrssi_30mvpp_v = 0.79\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.transistor_points(tmp_path)


def test_model_points_refuse_a_garbled_sweep(tmp_path):
    (tmp_path / "model_sweep.csv").write_text("level_mvpp,vc_v\n4,x\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.model_points(tmp_path)


def test_model_table_reads_each_corner(tmp_path):
    names = [name for name, _, _ in datasheet_tables.PARAMETERS]
    for number, corner in enumerate(datasheet_tables.CORNERS):
        folder = tmp_path / "spec/model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {number + 1}.5\n" for name in names))
    text = datasheet_tables.model_table(tmp_path, "case")
    assert "     - 1.500" in text and "     - 3.500" in text


def test_model_table_refuses_a_missing_figure(tmp_path):
    for corner in datasheet_tables.CORNERS:
        folder = tmp_path / "spec/model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("law_width_mv = 52.2\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.model_table(tmp_path, "case")
