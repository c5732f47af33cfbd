# ============================================================================
# test_datasheet.py -- figures gathered for the datasheet
# ============================================================================

import pytest

from ribit import datasheet


def test_span_over_corners():
    assert datasheet.span({"tt": 2.0, "slow": 3.0, "fast": 1.0}) == (1.0, 2.0, 3.0)


def test_span_needs_a_value():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.span({"tt": None})


def test_log_figures_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f_t0_mhz = 64.4149\nnot a figure\nlsb_c = -0.2733\n")
    assert datasheet.read_log(path) == {"f_t0_mhz": 64.4149, "lsb_c": -0.2733}


def test_row_worst_takes_the_largest_magnitude():
    data = {"rows": {"coarse_error": {"tt": {"value": 4.9}, "tt sample 1": {"value": -5.2},
                                      "slow": {"value": 4.7}}}}
    assert datasheet.row_worst(data, "coarse_error", "tt") == -5.2
    assert datasheet.row_worst(data, "coarse_error", "fast") is None


def test_row_at_one_point_of_a_sweep():
    data = {"rows": {"code_range": {"tt temp=0": {"value": 31.4}, "tt temp=100": {"value": 40.4}}}}
    assert datasheet.row_worst(data, "code_range", "tt", "temp=100") == 40.4


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.collect([tmp_path / "none"], ["run"])


def test_datasheet_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("Ribit\n=====\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_tables({"rows": {}, "benches": {}}, path)


def test_garbled_values_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
