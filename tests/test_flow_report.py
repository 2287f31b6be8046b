"""Stage search flow reports."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path):
    """A finished run folder made of the clean cases."""
    shutil.copy(CASES / "flow_timing_slow.log", tmp_path / "timing_slow.log")
    shutil.copy(CASES / "flow_timing_fast.log", tmp_path / "timing_fast.log")
    (tmp_path / flow_run.ROUTE_LOG).parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_clean.log", tmp_path / flow_run.ROUTE_LOG)
    return tmp_path


def test_timing_log_gives_setup_and_hold():
    assert flow_run.read_timing(case("flow_timing_slow.log"), "slow") == {"setup": 4.3967, "hold": 0.4535}


def test_negative_slack_keeps_its_sign():
    assert flow_run.read_timing(case("flow_timing_setup_worst.log"), "slow")["setup"] == -0.125


def test_worst_is_the_same_in_either_corner_order():
    slow = flow_run.read_timing(case("flow_timing_slow.log"), "slow")
    fast = flow_run.read_timing(case("flow_timing_fast.log"), "fast")
    assert flow_run.worst({"slow": slow, "fast": fast}) == 0.2092
    assert flow_run.worst({"slow": fast, "fast": slow}) == 0.2092


def test_worst_picks_hold_or_setup_whichever_is_lower():
    hold_worst = flow_run.read_timing(case("flow_timing_fast.log"), "fast")
    setup_worst = flow_run.read_timing(case("flow_timing_setup_worst.log"), "slow")
    assert flow_run.worst({"fast": hold_worst}) == 0.2092
    assert flow_run.worst({"slow": setup_worst}) == -0.125
    assert flow_run.worst({"slow": setup_worst, "fast": hold_worst}) == -0.125


def test_garbled_timing_log_fails():
    with pytest.raises(flow_run.FlowError, match="setup slack 0 times"):
        flow_run.read_timing(case("flow_timing_garbled.log"), "slow")


def test_slack_that_is_no_number_fails():
    text = case("flow_timing_fast.log").replace("worst slack min 0.2092", "worst slack min INF")
    with pytest.raises(flow_run.FlowError, match="hold slack of INF"):
        flow_run.read_timing(text, "fast")


def test_unconstrained_paths_fail():
    with pytest.raises(flow_run.FlowError, match="incomplete constraints"):
        flow_run.read_timing(case("flow_timing_unconstrained.log"), "fast")


def test_size_is_read():
    assert flow_run.read_size(case("flow_timing_slow.log")) == (231, 5172.46)


def test_last_pass_of_the_router_counts():
    assert flow_run.read_violations(case("flow_route_clean.log")) == 0
    assert flow_run.read_violations(case("flow_route_violations.log")) == 3


def test_unfinished_routing_fails():
    with pytest.raises(flow_run.FlowError, match="did not finish"):
        flow_run.read_violations(case("flow_route_unfinished.log"))


def test_unfinished_second_routing_pass_fails():
    text = case("flow_route_clean.log") + case("flow_route_unfinished.log")
    with pytest.raises(flow_run.FlowError, match="a pass of the detailed router did not finish"):
        flow_run.read_violations(text)


def test_garbled_last_violation_count_fails():
    text = case("flow_route_violations.log").replace("= 3.", "= 3O.")
    with pytest.raises(flow_run.FlowError, match="last count reads"):
        flow_run.read_violations(text)


def test_log_without_a_violation_count_fails():
    text = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow_run.FlowError, match="no count of violations"):
        flow_run.read_violations(text)


def test_run_folder_gives_every_figure(tmp_path):
    figures = flow_run.read_figures(run_folder(tmp_path))
    assert figures == {
        "setup_slack_slow_ns": 4.3967, "hold_slack_slow_ns": 0.4535,
        "setup_slack_fast_ns": 4.8121, "hold_slack_fast_ns": 0.2092,
        "worst_slack_ns": 0.2092, "drc_violations": 0, "cells": 231, "core_area_um2": 5172.46,
    }


@pytest.mark.parametrize("missing", ["timing_fast.log", str(flow_run.ROUTE_LOG)])
def test_missing_report_fails(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(flow_run.FlowError, match="is missing"):
        flow_run.read_figures(folder)


def test_missing_tools_print_no_figure(tmp_path):
    print("running the flow script with an empty PATH")
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "make not found" in done.stderr
    assert "worst_slack_ns" not in done.stdout
    assert "drc_violations" not in done.stdout
