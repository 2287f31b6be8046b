"""Model bench measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import stage_fit

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def grid_of(v_pin, v_d, current, conductance=None):
    v_pin, v_d, current = (np.asarray(values, dtype=float) for values in (v_pin, v_d, current))
    conductance = np.ones_like(v_pin) if conductance is None else np.asarray(conductance, dtype=float)
    ones = np.ones_like(v_pin)
    return stage_fit.StageGrid(v_pin, v_d, v_pin, current, conductance, ones, ones == 1)


def test_open_voltage_on_a_known_line():
    print("current 10 uA at 0.3 V falling to -10 uA at 0.7 V crosses zero at 0.5 V")
    grid = grid_of([1.0] * 3, [0.7, 0.3, 0.5 + 1e-9], [-10e-6, 10e-6, 0.0])
    assert bench.open_voltage(grid, 1.0) == pytest.approx(0.5, abs=1e-6)
    grid = grid_of([1.0] * 2, [0.3, 0.7], [30e-6, -10e-6])
    assert bench.open_voltage(grid, 1.0) == pytest.approx(0.6)


def test_open_voltage_takes_the_first_crossing():
    grid = grid_of([1.0] * 4, [0.3, 0.5, 0.7, 0.9], [10e-6, -10e-6, 10e-6, -10e-6])
    assert bench.open_voltage(grid, 1.0) == pytest.approx(0.4)


def test_open_voltage_without_a_crossing_takes_an_end():
    assert bench.open_voltage(grid_of([1.0] * 2, [0.3, 0.7], [5e-6, 1e-6]), 1.0) == pytest.approx(0.7)
    assert bench.open_voltage(grid_of([1.0] * 2, [0.3, 0.7], [-5e-6, -1e-6]), 1.0) == pytest.approx(0.3)


def test_open_voltage_needs_a_row():
    with pytest.raises(bench.BenchError, match="fewer than two points"):
        bench.open_voltage(grid_of([1.0] * 2, [0.3, 0.7], [5e-6, 1e-6]), 2.0)


def test_input_gamma_is_the_median_ratio():
    print("conductance times pin amplitude over current: 1.8, 2.0 and 5.0 at count 4")
    v_pin = [0.8, 0.9, 1.0]
    current = [10e-6, 20e-6, 4e-6]
    conductance = [1.8 * 10e-6 / 0.8, 2.0 * 20e-6 / 0.9, 5.0 * 4e-6 / 1.0]
    grid = grid_of(v_pin, [0.3] * 3, current, conductance)
    assert bench.input_gamma(grid, 4) == pytest.approx(2.0)


def test_input_gamma_without_points_fails():
    grid = grid_of([0.8], [0.3], [1e-3])
    with pytest.raises(bench.BenchError, match="no fit points"):
        bench.input_gamma(grid, 4)


def test_measures_read_each_name():
    text = "isin  =  1.5e-06 from= 1e-07 to= 2e-07\nirail = -2.47e-05\n"
    assert bench.measures(text, ["isin", "irail"], "core") == {"isin": 1.5e-6, "irail": -2.47e-5}


def test_missing_measure_fails():
    with pytest.raises(bench.BenchError, match="core: no measure icos"):
        bench.measures("isin = 1e-6\n", ["isin", "icos"], "core")


def test_garbled_measure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.measures("isin = failed\n", ["isin"], "core")


def test_inner_node_names_follow_the_netlist():
    assert bench.inner("X1 xstage1_b rf_n cap\n", 1, "b") == "xcore.xstage1_b"
    assert bench.inner("xstage1 rf_p rf_n 0 out1 0 rect_stage\n", 1, "b") == "xcore.xstage1.b"


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "run this bench through signoff" in capsys.readouterr().err


LIBERTY = (Path(__file__).resolve().parent / "cases" / "liberty_leakage.lib").read_text()


def test_cell_counts_of_a_stat_report():
    text = "   Number of cells:   12\n       10   sky130_fd_sc_hd__inv_1\n        2   sky130_fd_sc_hd__dfrtp_1\n"
    assert bench.read_cell_counts(text) == {"sky130_fd_sc_hd__inv_1": 10, "sky130_fd_sc_hd__dfrtp_1": 2}


def test_stat_report_without_cells_fails():
    with pytest.raises(bench.BenchError, match="no cells"):
        bench.read_cell_counts("Number of cells: 0\n")


def test_liberty_leakage_sums_each_cell_in_its_unit():
    print("10 inverters at 2 nW and 2 flops at 30 nW leak 80 nW")
    counts = {"sky130_fd_sc_hd__inv_1": 10, "sky130_fd_sc_hd__dfrtp_1": 2}
    assert bench.liberty_leakage(LIBERTY, counts) == pytest.approx(80e-9)
    assert bench.liberty_leakage(LIBERTY.replace('"1nW"', '"1pW"'), counts) == pytest.approx(80e-12)


def test_liberty_without_a_cell_leakage_fails():
    with pytest.raises(bench.BenchError, match="no leakage for sky130_fd_sc_hd__nand2_1"):
        bench.liberty_leakage(LIBERTY, {"sky130_fd_sc_hd__nand2_1": 1})


def test_liberty_without_a_unit_fails():
    with pytest.raises(bench.BenchError, match="leakage_power_unit"):
        bench.liberty_leakage(LIBERTY.replace("leakage_power_unit", "other_unit"), {"sky130_fd_sc_hd__inv_1": 1})
