"""Datasheet plot inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def write_sweep(folder, corner, values):
    for power, value in values:
        run = folder / corner / "sweep_pce" / "spec" / "sweep_pce" / f"{corner}_pin_{power:.1f}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"some line\npce_pct = {value}\n" if value is not None else "no figure\n")


def test_sweep_values_come_sorted_by_power(tmp_path):
    print("reading a sweep written out of order")
    write_sweep(tmp_path, "tt", [(-4, 30.5), (-20, 0.2), (-12, 12.0)])
    assert datasheet_plots.sweep_values(tmp_path, "sweep_pce", "tt", "pce_pct") == [(-20, 0.2), (-12, 12.0), (-4, 30.5)]


def test_sweep_without_runs_fails(tmp_path):
    with pytest.raises(PlotError, match="no runs of sweep_pce at tt"):
        datasheet_plots.sweep_values(tmp_path, "sweep_pce", "tt", "pce_pct")


def test_sweep_run_without_its_figure_fails(tmp_path):
    write_sweep(tmp_path, "tt", [(-4, 30.5), (-2, None)])
    with pytest.raises(PlotError, match="no line pce_pct"):
        datasheet_plots.sweep_values(tmp_path, "sweep_pce", "tt", "pce_pct")


def test_threshold_values_split_by_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "por_threshold_mismatch,tt sample 1,1.10,V,schematic\n"
                      "por_threshold_mismatch,ss_cold sample 1,1.08,V,schematic\n"
                      "por_threshold,tt,1.5,V,schematic\n"
                      "por_threshold_mismatch,ff_hot sample 2,1.13,V,schematic\n"
                      "por_threshold_mismatch,tt sample 2,1.11,V,schematic\n")
    found = datasheet_plots.threshold_values(values, "por_threshold_mismatch")
    assert found == {"tt": [1.10, 1.11], "ss_cold": [1.08], "ff_hot": [1.13]}


def test_threshold_values_missing_a_corner_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npor_threshold_mismatch,tt sample 1,1.10,V,schematic\n")
    with pytest.raises(PlotError, match="no por_threshold_mismatch values at ss_cold, ff_hot"):
        datasheet_plots.threshold_values(values, "por_threshold_mismatch")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no values file"):
        datasheet_plots.threshold_values(tmp_path / "values.csv", "por_threshold_mismatch")


def test_search_results_without_a_record_fail(tmp_path):
    results = tmp_path / "search_results.json"
    results.write_text('{"search_failures": 0}\n')
    with pytest.raises(PlotError, match="no record"):
        datasheet_plots.plot_search(results, tmp_path / "search.png")
