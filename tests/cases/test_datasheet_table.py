"""Datasheet table reader"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import datasheet_table  # noqa: E402


def write_run(folder, bench, run, text):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_corners_and_samples(tmp_path):
    write_run(tmp_path, "dac", "tt_temp_-20", "dac_step_mv = 1.14\n")
    write_run(tmp_path, "dac", "ss_cold_temp_105", "dac_step_mv = 1.02\n")
    write_run(tmp_path, "dac", "ff_hot", "noise line\ndac_step_mv = 2.5\n")
    write_run(tmp_path, "dac", "tt_sample_3", "dac_step_mv = 9.0\n")
    found = datasheet_table.collect(str(tmp_path), "dac", "dac_step_mv")
    assert found == {"tt": [("tt_temp_-20", 1.14)], "ss_cold": [("ss_cold_temp_105", 1.02)],
                     "ff_hot": [("ff_hot", 2.5)]}


def test_span_in_both_orders():
    assert datasheet_table.span([2.0, -1.0]) == "-1 to 2"
    assert datasheet_table.span([-1.0, 2.0]) == "-1 to 2"
    assert datasheet_table.span([3.0, 3.0]) == "3"


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "dac", "tt", "dac_step_mv = 1.1.4\n")
    with pytest.raises(ValueError):
        datasheet_table.collect(str(tmp_path), "dac", "dac_step_mv")


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "dac", "tt", "dac_span_mv = 16.2\n")
    with pytest.raises(ValueError):
        datasheet_table.collect(str(tmp_path), "dac", "dac_step_mv")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.collect(str(tmp_path), "dac", "dac_step_mv")


def test_post_script_figures(tmp_path):
    write_run(tmp_path, "stab", "tt", "loop_dc_db = 92.6\n")
    (tmp_path / "stab" / "tt" / "post.log").write_text("pm_deg = 84.5\n")
    found = datasheet_table.collect(str(tmp_path), "stab", "pm_deg")
    assert found == {"tt": [("tt", 84.5)]}


def test_other_clock_left_out(tmp_path):
    write_run(tmp_path, "main", "ss_cold", "t_reg_us = 56.1\n")
    write_run(tmp_path, "main", "ss_cold_fclk_800k", "t_reg_us = 69.0\n")
    write_run(tmp_path, "main", "tt_fclk_800k", "t_reg_us = 66.6\n")
    found = datasheet_table.collect(str(tmp_path), "main", "t_reg_us")
    assert found == {"ss_cold": [("ss_cold", 56.1)]}
