"""Stage fit."""

from pathlib import Path

import numpy as np
import pytest

from model import stage_fit
from model.stage_fit import StageFitError

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "stage_currents_synthetic.csv"
KNOWN = {"k": 0.9, "eta": 1.3, "i_st": 1e-6}
V_T = stage_fit.thermal_voltage(27.0)


def synthetic_text():
    """The committed synthetic case: exact currents of the known parameters on the default grid."""
    v_a, v_d = stage_fit.grid()
    current = stage_fit.stage_current(v_a, v_d, KNOWN["k"], KNOWN["eta"], KNOWN["i_st"], V_T)
    lines = ["# Synthetic stage currents, k 0.9, eta 1.3, I_ST 1 uA at 27 C, written by synthetic_text() "
             "in tests/test_stage_fit.py", stage_fit.CSV_HEADER]
    lines += [f"{a:.6g},{d:.6g},{i:.10e}" for a, d, i in zip(v_a, v_d, current)]
    return "\n".join(lines) + "\n"


def test_stage_current_has_the_known_value():
    print("checking one point of the stage equation by hand")
    v_d = 0.1 - V_T * np.log(2.0)
    assert stage_fit.stage_current(0.1, v_d, 1.0, 1.0, 2e-6, V_T) == pytest.approx(1e-6, rel=1e-9)
    assert stage_fit.stage_current(0.1, 0.1, 1.0, 1.0, 2e-6, V_T) == pytest.approx(0.0, abs=1e-18)
    assert stage_fit.stage_current(0.1, 0.5, 1.0, 1.0, 2e-6, V_T) < 0


def test_synthetic_case_is_current():
    assert SYNTHETIC.read_text() == synthetic_text()


def test_fit_recovers_known_parameters():
    print("fitting the synthetic case")
    fit = stage_fit.fit_stage(*stage_fit.read_currents(SYNTHETIC), V_T)
    assert fit.k == pytest.approx(KNOWN["k"], rel=1e-3)
    assert fit.eta == pytest.approx(KNOWN["eta"], rel=1e-3)
    assert fit.i_st == pytest.approx(KNOWN["i_st"], rel=1e-3)
    assert fit.residual < 1e-6
    assert fit.points == 12


@pytest.mark.parametrize("k, eta, i_st", [(0.8, 1.6, 5e-6), (0.95, 1.1, 3e-8)])
def test_fit_recovers_other_parameters_with_noise(k, eta, i_st):
    print(f"fitting k {k}, eta {eta}, I_ST {i_st} with 1% noise")
    v_a, v_d = stage_fit.grid()
    current = stage_fit.stage_current(v_a, v_d, k, eta, i_st, V_T)
    current *= 1.0 + 0.01 * np.random.default_rng(7).standard_normal(len(current))
    fit = stage_fit.fit_stage(v_a, v_d, current, V_T)
    assert fit.k == pytest.approx(k, rel=0.02)
    assert fit.eta == pytest.approx(eta, rel=0.03)
    assert fit.i_st == pytest.approx(i_st, rel=0.15)


def test_fit_follows_a_doubled_saturation_current():
    v_a, v_d, current = stage_fit.read_currents(SYNTHETIC)
    fit = stage_fit.fit_stage(v_a, v_d, 2.0 * current, V_T)
    assert fit.i_st == pytest.approx(2.0 * KNOWN["i_st"], rel=1e-3)
    assert fit.k == pytest.approx(KNOWN["k"], rel=1e-3)


def test_fit_rejects_currents_of_the_wrong_sign():
    v_a, v_d, current = stage_fit.read_currents(SYNTHETIC)
    with pytest.raises(StageFitError, match="no positive k and eta"):
        stage_fit.fit_stage(v_a, v_d, -current, V_T)
    with pytest.raises(StageFitError, match="no point delivers current"):
        stage_fit.fit_stage(v_a, v_d, -np.abs(current), V_T)


def test_fit_needs_two_amplitudes():
    v_a, v_d, current = stage_fit.read_currents(SYNTHETIC)
    with pytest.raises(StageFitError, match="two drive amplitudes"):
        stage_fit.fit_stage(np.full_like(v_a, 0.5), v_d, current, V_T)


def test_fit_rejects_a_value_that_is_not_finite():
    v_a, v_d, current = stage_fit.read_currents(SYNTHETIC)
    current[3] = np.nan
    with pytest.raises(StageFitError, match="not finite"):
        stage_fit.fit_stage(v_a, v_d, current, V_T)


def test_missing_currents_file_fails():
    with pytest.raises(StageFitError, match="no such file"):
        stage_fit.read_currents(CASES / "stage_currents_absent.csv")


def test_garbled_currents_file_fails():
    with pytest.raises(StageFitError, match="line 3: expected three numbers"):
        stage_fit.read_currents(CASES / "stage_currents_garbled.csv")


def test_headless_currents_file_fails():
    with pytest.raises(StageFitError, match="must be v_a_v,v_d_v,i_a"):
        stage_fit.read_currents(CASES / "stage_grid_settled.log")


def test_run_log_gives_the_late_window():
    current = stage_fit.read_run_log(CASES / "stage_grid_settled.log", 4)
    assert current == pytest.approx([2.0e-6, 1.0e-6, 4.0e-7, -1.0e-8])


def test_run_log_with_a_failed_measure_fails():
    with pytest.raises(StageFitError, match="failed"):
        stage_fit.read_run_log(CASES / "stage_grid_failed.log", 4)


def test_run_log_that_still_drifts_fails():
    with pytest.raises(StageFitError, match=r"points \[1\] still drift"):
        stage_fit.read_run_log(CASES / "stage_grid_drifting.log", 4)


def test_run_log_short_of_points_fails():
    with pytest.raises(StageFitError, match=r"no average current for points \[4\]"):
        stage_fit.read_run_log(CASES / "stage_grid_settled.log", 5)


def test_missing_run_log_fails():
    with pytest.raises(StageFitError, match="no such ngspice log"):
        stage_fit.read_run_log(CASES / "stage_grid_absent.log", 4)


def test_deck_has_a_stage_for_each_point():
    v_a, v_d = stage_fit.grid()
    deck = stage_fit.stage_deck(stage_fit.kit_header("tt", 27), Path("/tmp/rect_stage.spice"), v_a, v_d)
    assert deck.count(" rect_stage\n") == len(v_a)
    assert f".lib {stage_fit.KIT_LIBRARY} tt" in deck
    assert "vn5 rfn5 0 sin(0 -0.275 9.15e+08)" in deck
    assert "set num_threads=1" in deck


def test_run_without_a_netlist_fails(tmp_path, capsys):
    code = stage_fit.main(["--netlist", str(tmp_path / "rect_stage.spice"), "--folder", str(tmp_path)])
    assert code == 1
    assert "no rect_stage netlist" in capsys.readouterr().err


def test_report_states_the_fit_and_its_run(tmp_path):
    netlist = tmp_path / "rect_stage.spice"
    netlist.write_text(".subckt rect_stage rf_p rf_n bot top vss\n.ends\n")
    v_a, v_d, current = stage_fit.read_currents(SYNTHETIC)
    fit = stage_fit.fit_stage(v_a, v_d, current, V_T)
    text = stage_fit.report(fit, v_a, v_d, current, "tt", 27.0, netlist, tmp_path)
    assert "| k | 0.9000 |" in text
    assert "| eta | 1.3000 |" in text
    assert "| I_ST | 1 uA |" in text
    assert "within that at every point" in text
    assert text.count("\n| 0.") == 12
