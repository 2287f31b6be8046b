"""Stage fit."""

from pathlib import Path

import numpy as np
import pytest

from model import stage_fit
from model.stage_fit import StageFitError

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "stage_grid_synthetic.csv"
KNOWN = {"k": 0.9, "eta": 1.3, "i_st": 1e-9}
V_T = stage_fit.thermal_voltage(27.0)

# Four grid points: late and early current, then the sine and cosine averages of drive current and device voltage
LOG_POINTS = [(2.0e-6, 2.01e-6, 5.0e-6, 1.0e-6, 0.30, 0.40),
              (1.0e-6, 1.005e-6, 2.0e-6, 2.0e-6, 0.0, 0.5),
              (4.0e-7, 4.01e-7, 1.0e-6, -1.0e-6, 0.3, 0.0),
              (-1.0e-8, -1.0e-8, 0.0, 1.0e-6, 0.25, 0.0)]
LOG_PIN_V = [0.5, 1.0, 0.5, 0.25]


def grid_log_text(points, failed=None):
    """Text of the committed run logs, written as ngspice prints its measures."""
    text = ("Circuit: * rect_stage on a grid of drive amplitude and stage voltage\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    for index, values in enumerate(points):
        for name, value in zip(("late", "early", "isin", "icos", "asin", "acos"), values):
            if failed == (name, index):
                text += f" meas tran {name}{index} avg product{index} from=2.185792e-07 to=2.513661e-07 failed!\n"
            else:
                text += f"{name + str(index):<20}=  {value:.6e} from=  2.185792e-07 to=  2.513661e-07\n"
    return text + "Total analysis time (seconds) = 12.5\n"


def drifting_points():
    points = list(LOG_POINTS)
    points[1] = (1.0e-6, 1.5e-6, 2.0e-6, 2.0e-6, 0.0, 0.5)
    return points


def known_points(v_pin, v_d):
    """Exact currents of the known parameters, with the device drive at 0.95 of the pin."""
    v_a = 0.95 * v_pin
    current = stage_fit.stage_current(v_a, v_d, KNOWN["k"], KNOWN["eta"], KNOWN["i_st"], V_T)
    ones = np.ones_like(v_pin)
    return stage_fit.StageGrid(v_pin, v_d, v_a, current, 2e-5 * ones, 2e-14 * ones, ones == 1)


def synthetic_grid():
    """The coarse grid and its bands, as the model bench runs them."""
    grid = known_points(*stage_fit.grid_points())
    for _ in range(stage_fit.BAND_PASSES):
        v_pin, v_d = stage_fit.band_points(grid)
        if not len(v_pin):
            break
        grid = stage_fit.merged(grid, known_points(v_pin, v_d))
    return grid


def synthetic_text():
    """The committed synthetic grid, written by this function."""
    grid = synthetic_grid()
    lines = ["# Synthetic stage grid, k 0.9, eta 1.3, I_ST 1 nA at 27 C, written by synthetic_text() "
             "in tests/test_stage_fit.py", stage_fit.GRID_HEADER]
    lines += [f"{p:.6g},{d:.6g},{a:.6g},{i:.10e},{g:.6e},{c:.6e},1" for p, d, a, i, g, c in
              zip(grid.v_pin, grid.v_d, grid.v_a, grid.current, grid.conductance, grid.capacitance)]
    return "\n".join(lines) + "\n"


# Committed cases

def test_cases_are_current():
    assert SYNTHETIC.read_text() == synthetic_text()
    assert (CASES / "stage_grid_settled.log").read_text() == grid_log_text(LOG_POINTS)
    assert (CASES / "stage_grid_failed.log").read_text() == grid_log_text(LOG_POINTS, failed=("icos", 2))
    assert (CASES / "stage_grid_drifting.log").read_text() == grid_log_text(drifting_points())


# Stage law and fit

def test_stage_current_has_the_known_value():
    print("checking one point of the stage equation by hand")
    v_d = 0.1 - V_T * np.log(2.0)
    assert stage_fit.stage_current(0.1, v_d, 1.0, 1.0, 2e-6, V_T) == pytest.approx(1e-6, rel=1e-9)
    assert stage_fit.stage_current(0.1, 0.1, 1.0, 1.0, 2e-6, V_T) == pytest.approx(0.0, abs=1e-18)
    assert stage_fit.stage_current(0.1, 0.5, 1.0, 1.0, 2e-6, V_T) < 0


def test_fit_recovers_known_parameters():
    print("fitting the synthetic grid at every count")
    grid = stage_fit.read_grid(SYNTHETIC)
    fits = stage_fit.fit_counts(grid, V_T)
    assert sorted(fits) == [1, 2, 3, 4]
    for count, fit in fits.items():
        assert fit.k == pytest.approx(KNOWN["k"], rel=1e-3), count
        assert fit.eta == pytest.approx(KNOWN["eta"], rel=1e-3), count
        assert fit.i_st == pytest.approx(KNOWN["i_st"], rel=1e-3), count
        assert fit.residual < 1e-3


@pytest.mark.parametrize("k, eta, i_st", [(0.8, 1.6, 5e-6), (0.95, 1.1, 3e-8)])
def test_fit_recovers_other_parameters_with_noise(k, eta, i_st):
    print(f"fitting k {k}, eta {eta}, I_ST {i_st} with 1% noise")
    v_a = np.repeat([0.4, 0.55, 0.7], 4)
    v_d = np.tile([0.1, 0.2, 0.3, 0.4], 3)
    current = stage_fit.stage_current(v_a, v_d, k, eta, i_st, V_T)
    current *= 1.0 + 0.01 * np.random.default_rng(7).standard_normal(len(current))
    fit = stage_fit.fit_stage(v_a, v_d, current, V_T)
    assert fit.k == pytest.approx(k, rel=0.02)
    assert fit.eta == pytest.approx(eta, rel=0.03)
    assert fit.i_st == pytest.approx(i_st, rel=0.15)


def test_fit_follows_a_doubled_saturation_current():
    grid = synthetic_grid()
    chosen = stage_fit.count_points(grid, 4)
    fit = stage_fit.fit_stage(grid.v_a[chosen], grid.v_d[chosen], 2.0 * grid.current[chosen], V_T)
    assert fit.i_st == pytest.approx(2.0 * KNOWN["i_st"], rel=1e-3)
    assert fit.k == pytest.approx(KNOWN["k"], rel=1e-3)


def test_fit_rejects_currents_of_the_wrong_sign():
    grid = synthetic_grid()
    chosen = stage_fit.count_points(grid, 4)
    v_a, v_d, current = grid.v_a[chosen], grid.v_d[chosen], grid.current[chosen]
    rising = stage_fit.stage_current(v_a, 0.8 - v_d, KNOWN["k"], KNOWN["eta"], KNOWN["i_st"], V_T)
    with pytest.raises(StageFitError, match="falls with the stage voltage"):
        stage_fit.fit_stage(v_a, v_d, rising, V_T)
    with pytest.raises(StageFitError, match="no point delivers current"):
        stage_fit.fit_stage(v_a, v_d, -np.abs(current), V_T)


def test_fit_needs_two_amplitudes():
    grid = synthetic_grid()
    chosen = stage_fit.count_points(grid, 4)
    with pytest.raises(StageFitError, match="two drive amplitudes"):
        stage_fit.fit_stage(np.full(chosen.sum(), 0.5), grid.v_d[chosen], grid.current[chosen], V_T)


def test_fit_rejects_a_value_that_is_not_finite():
    grid = synthetic_grid()
    chosen = stage_fit.count_points(grid, 4)
    current = grid.current[chosen].copy()
    current[3] = np.nan
    with pytest.raises(StageFitError, match="not finite"):
        stage_fit.fit_stage(grid.v_a[chosen], grid.v_d[chosen], current, V_T)


# Points of each count

def test_count_points_take_the_rail_shares_in_the_window():
    v_d = np.array([0.3, 0.3, 0.3, 0.6, 1.2, 0.425])
    current = np.array([1e-6, 1e-7, 1e-4, 1e-6, 1e-6, 1e-6])
    ones = np.ones(6)
    grid = stage_fit.StageGrid(ones, v_d, ones, current, ones, ones, ones == 1)
    assert stage_fit.count_points(grid, 4).tolist() == [True, False, False, False, False, True]
    assert stage_fit.count_points(grid, 2).tolist() == [False, False, False, True, False, False]
    assert stage_fit.count_points(grid, 1).tolist() == [False, False, False, False, True, False]


def test_count_points_leave_out_a_drifting_point():
    ones = np.ones(2)
    grid = stage_fit.StageGrid(ones, np.array([0.3, 0.3]), ones, np.array([1e-6, 2e-6]), ones, ones,
                               np.array([True, False]))
    assert stage_fit.count_points(grid, 4).tolist() == [True, False]


def test_band_spans_the_window_on_a_known_curve():
    print("locating the window on a current with one point in it")
    v_pin = np.array([0.4, 0.6, 0.8, 1.0])
    current = np.array([-1e-6, 0.1e-6, 40e-6, 100e-6])
    voltages = sorted({round(rail / count, 6) for rail in stage_fit.RAILS_V for count in stage_fit.COUNTS})
    rows = [(a, d, i) for d in voltages for a, i in zip(v_pin, current)]
    v_pin_all, v_d_all, current_all = (np.array(column) for column in zip(*rows))
    ones = np.ones(len(rows))
    grid = stage_fit.StageGrid(v_pin_all, v_d_all, v_pin_all, current_all, ones, ones, ones == 1)
    amplitudes, stage_voltages = stage_fit.band_points(grid)
    assert len(amplitudes) == stage_fit.BAND_POINTS * len(voltages)
    assert amplitudes[0] == pytest.approx(0.6 + 0.2 * 0.4 / 39.9)
    assert amplitudes[stage_fit.BAND_POINTS - 1] == pytest.approx(0.8 + 0.2 / 3)


def test_band_is_empty_where_the_window_holds_three_points():
    grid = synthetic_grid()
    dense = stage_fit.merged(grid, grid)
    dense = stage_fit.merged(dense, grid)
    amplitudes, _ = stage_fit.band_points(dense)
    assert len(amplitudes) < len(stage_fit.grid_points()[0])


# Grid files and run logs

def test_missing_grid_file_fails():
    with pytest.raises(StageFitError, match="no such stage grid file"):
        stage_fit.read_grid(CASES / "stage_grid_absent.csv")


def test_garbled_grid_file_fails():
    with pytest.raises(StageFitError, match="line 3: expected six numbers and a 0 or 1"):
        stage_fit.read_grid(CASES / "stage_grid_garbled.csv")


def test_headless_grid_file_fails():
    with pytest.raises(StageFitError, match="must be v_pin_v"):
        stage_fit.read_grid(CASES / "stage_grid_settled.log")


def test_run_log_gives_the_late_window_and_the_fundamentals():
    current, conductance, capacitance, device, settled = stage_fit.read_run_log(
        CASES / "stage_grid_settled.log", LOG_PIN_V)
    omega = 2 * np.pi * stage_fit.RF_HZ
    assert current == pytest.approx([2.0e-6, 1.0e-6, 4.0e-7, -1.0e-8])
    assert conductance == pytest.approx([2e-5, 4e-6, 4e-6, 0.0])
    assert capacitance == pytest.approx([4e-6 / omega, 4e-6 / omega, -4e-6 / omega, 8e-6 / omega])
    assert device == pytest.approx([1.0, 1.0, 0.6, 0.5])
    assert settled.tolist() == [True, True, True, True]


def test_run_log_with_a_failed_measure_fails():
    with pytest.raises(StageFitError, match="failed"):
        stage_fit.read_run_log(CASES / "stage_grid_failed.log", LOG_PIN_V)


def test_run_log_marks_a_point_that_still_drifts():
    *_, settled = stage_fit.read_run_log(CASES / "stage_grid_drifting.log", LOG_PIN_V)
    assert settled.tolist() == [True, False, True, True]


def test_run_log_short_of_points_fails():
    with pytest.raises(StageFitError, match=r"no result for points \[4\]"):
        stage_fit.read_run_log(CASES / "stage_grid_settled.log", LOG_PIN_V + [0.5])


def test_missing_run_log_fails():
    with pytest.raises(StageFitError, match="no such ngspice log"):
        stage_fit.read_run_log(CASES / "stage_grid_absent.log", LOG_PIN_V)


def test_deck_has_a_stage_for_each_point():
    v_pin, v_d = stage_fit.grid_points()
    deck = stage_fit.stage_deck(Path("/tmp/header.spice"), Path("/tmp/cells.spice"), v_pin, v_d)
    assert deck.count(" rect_stage\n") == len(v_pin)
    assert ".include /tmp/header.spice" in deck
    assert "vn12 rfn12 0 sin(0 -0.275 9.15e+08)" in deck
    assert "set num_threads=1" in deck
    assert "/opt/pdk" not in deck


def test_run_without_a_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = stage_fit.main(["--netlist", str(tmp_path / "cells.spice"), "--folder", str(tmp_path), "--temp", "27"])
    assert code == 1
    assert "kit header" in capsys.readouterr().err


def test_run_with_a_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    code = stage_fit.main(["--header", str(header), "--netlist", str(tmp_path / "cells.spice"),
                           "--folder", str(tmp_path), "--temp", "27"])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_report_states_each_count_and_its_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rect_stage rf_p rf_n bot top vss\n.ends\n")
    grid = stage_fit.read_grid(SYNTHETIC)
    fits = stage_fit.fit_counts(grid, V_T)
    text = stage_fit.report(fits, grid, "tt", 27.0, netlist, tmp_path)
    for count in (1, 2, 3, 4):
        assert f"| {count} | 0.900 | 1.30 | 1 nA |" in text
    assert "Do not read k and eta as device properties" in text
