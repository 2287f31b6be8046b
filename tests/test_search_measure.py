"""Stage search bench around the averaged model."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import search_bench
from model.search_bench import BenchError, StepResult

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "chain_params_synthetic.json"
RESULTS = CASES / "search_results_small.json"

# {en_c, en_g, en_s} of each count, as architecture.md's stage select table gives them
COUNT_WORDS = {1: 0b000_111_1111, 2: 0b101_010_1010, 3: 0b011_100_0100, 4: 0b111_000_1000}


def step(count, fewest, rail_min_v=1.3, settled_by="flag", unsafe=0, unknown=0):
    return StepResult(label="", p_from_dbm=-6, p_to_dbm=-7, offset_s=None, start_s=0.0, settle_s=1.0,
                      settled_by=settled_by, count=count, fewest_count=fewest, rail_min_v=rail_min_v,
                      unsafe_words=unsafe, unknown_outputs=unknown)


# Enable words

def test_count_words_match_the_stage_select_table():
    assert search_bench.count_words() == {count: COUNT_WORDS[count] for count in (2, 3, 4)}


def test_fields_of_a_word_are_in_port_order():
    assert search_bench.word_of(0b111, 0b000, 0b1000) == COUNT_WORDS[4]
    assert search_bench.word_of(0b000, 0b111, 0b1111) == COUNT_WORDS[1]


def test_sixteen_safe_words_without_count_one_or_the_old_bridges():
    safe = search_bench.safe_words()
    print("safe words: " + ", ".join(f"{word.name} {value:010b}" for value, word in safe.items()))
    assert len(safe) == 16
    assert COUNT_WORDS[1] not in safe
    # the old bridge words of 3 to 2 (stage 4 alone between G4 and S4), 2 to 1, 3 to 4 and 4 to 2
    for bridge in (0b011_100_1110, 0b101_010_1111, 0b011_100_1100, 0b111_000_1010):
        assert bridge not in safe
    # C2 is on in every word, G2 and S1 never
    assert all(value & (1 << 7) and not value & (1 << 4) and not value & 1 for value in safe)


def test_every_edge_changes_one_switch_and_joins_the_paths():
    edges = search_bench.edges()
    assert len(edges) == 16
    assert all(bin(a ^ b).count("1") == 1 for a, b in map(tuple, edges))
    named = {word.name: value for value, word in search_bench.safe_words().items()}
    assert frozenset((named["p1"], named["r1"])) in edges
    assert frozenset((named["r4"], named["p10"])) in edges
    # one switch apart but no edge: S2 added to p9 is r3
    assert bin(named["p9"] ^ named["r3"]).count("1") == 1
    assert frozenset((named["p9"], named["r3"])) not in edges


def test_words_between_counts_run_the_model_at_the_lower_count():
    counts = {word.name: word.count for word in search_bench.WORDS}
    assert (counts["p11"], counts["p7"], counts["p0"]) == (4, 3, 2)
    assert counts["p8"] == counts["p9"] == 3
    assert {counts[name] for name in ("p1", "p2", "p3", "p4", "p5", "p6", "p10", "r1", "r2", "r3", "r4")} == {2}


# Plan

def test_full_plan_steps_down_at_every_burst_offset():
    steps = search_bench.plan()
    assert steps[0] == search_bench.Step(-12, None, "cold start")
    assert {step.p_dbm for step in steps} == set(range(-12, 1))
    moves = list(zip(steps, steps[1:]))
    downs = [(old.p_dbm, new.p_dbm, new.offset_s) for old, new in moves if new.p_dbm < old.p_dbm]
    ups = [new.offset_s for old, new in moves if new.p_dbm > old.p_dbm]
    assert len(search_bench.OFFSETS_S) >= 3
    for offset in search_bench.OFFSETS_S:
        for p_dbm in range(0, -12, -1):
            assert (p_dbm, p_dbm - 1, offset) in downs
        assert (0, -12, offset) in downs
    assert all(offset is not None for _, _, offset in downs)
    assert all(offset is None for offset in ups)
    print(f"{len(steps)} steps, {len(downs)} of them down")


def test_unknown_plan_fails():
    with pytest.raises(BenchError, match="no plan named"):
        search_bench.plan("long")


# Step checks and figures

def test_step_within_every_check_passes():
    assert search_bench.step_failures(step(3, 2, rail_min_v=1.21), 1.2) == []


@pytest.mark.parametrize("result, message", [
    (step(3, 2, rail_min_v=1.19), "rail fell to 1.1900 V"),
    (step(4, 2), "settled at 4, but 2 stages hold"),
    (step(2, 2, settled_by=""), "did not settle"),
    (step(2, 2, unsafe=2), "2 enable words outside the safe set"),
    (step(2, 2, unknown=1), "unknown 1 times"),
])
def test_each_failed_check_is_one_failure(result, message):
    failures = search_bench.step_failures(result, 1.2)
    assert len(failures) == 1
    assert message in failures[0]


def test_excess_is_the_largest_in_either_order():
    steps = [step(3, 1), step(2, 2), step(4, 3)]
    assert search_bench.excess_stages(steps) == 2
    assert search_bench.excess_stages(steps[::-1]) == 2
    assert search_bench.excess_stages([step(1, 2), step(2, 2)]) == 0


def test_excess_where_no_count_holds_is_taken_against_four():
    assert search_bench.excess_stages([step(4, None)]) == 0
    assert search_bench.step_failures(step(4, None), 1.2) == []


def test_excess_of_no_steps_fails():
    with pytest.raises(BenchError, match="no steps"):
        search_bench.excess_stages([])


# Results file

def test_results_round_trip(tmp_path):
    steps = [step(3, 2, rail_min_v=1.25), step(2, 2, rail_min_v=1.31)]
    record = {"time_s": [0.001, 0.002], "p_dbm": [-12, -12], "rail_v": [0.03, 0.06], "count": [4, 4]}
    data = search_bench.results(steps, 1.25, 1.2, [], record, {"simulated_s": 1.0})
    search_bench.write_results(tmp_path / "results.json", data)
    read = search_bench.read_results(tmp_path / "results.json")
    assert (read["search_rail_min_v"], read["search_excess_stages"], read["search_failures"]) == (1.25, 1, 0)
    assert read["record"] == record


def test_committed_results_case_reads():
    data = search_bench.read_results(RESULTS)
    assert data["search_failures"] == 1
    assert len(data["record"]["time_s"]) == 3


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("search_rail_min_v"), "search_rail_min_v is None"),
    (lambda data: data.update(search_excess_stages=1.5), "whole numbers"),
    (lambda data: data["record"]["rail_v"].pop(), "differ in length"),
    (lambda data: data.update(failures=[]), "does not match the list of failures"),
    (lambda data: data.pop("record"), "the record must hold"),
])
def test_results_with_a_bad_entry_fail(tmp_path, change, message):
    data = json.loads(RESULTS.read_text())
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match=message):
        search_bench.read_results(path)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError, match="no such results file"):
        search_bench.read_results(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(RESULTS.read_text()[:80])
    with pytest.raises(BenchError, match="not a JSON results file"):
        search_bench.read_results(garbled)


# Whole bench

def bench(*arguments):
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    return subprocess.run([sys.executable, "-m", "model.search_bench", *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_short_plan_runs_the_search_around_the_model(tmp_path):
    print("running the short plan in cocotb on the synthetic parameters")
    done = bench("--params", str(SYNTHETIC), "--out", str(tmp_path), "--plan", "short")
    print("\n".join(line for line in done.stdout.splitlines() if line.startswith("search")))
    assert done.returncode == 0, done.stderr[-2000:]
    data = search_bench.read_results(tmp_path / "search_results.json")
    assert [row["count"] for row in data["steps"]] == [4, 2, 2, 4]
    assert data["search_failures"] == 0
    # at 0 dBm one stage holds, and the search stops at its floor of two
    assert [row["fewest_count"] for row in data["steps"]][2] == 1
    assert data["search_excess_stages"] == 1
    assert 1.25 < data["search_rail_min_v"] < 1.35
    assert data["simulated_s"] > 15


def test_missing_or_garbled_parameters_stop_the_bench(tmp_path):
    done = bench("--params", str(tmp_path / "absent.json"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no such parameter file" in done.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SYNTHETIC.read_text()[:300])
    done = bench("--params", str(garbled), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "not a JSON parameter file" in done.stderr
    assert not (tmp_path / "search_results.json").exists()


def test_search_that_does_not_compile_stops_the_bench(tmp_path, monkeypatch):
    broken = tmp_path / "stage_search.sv"
    broken.write_text((ROOT / "rtl" / "stage_search.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(search_bench, "RTL", broken)
    with pytest.raises(BenchError, match="did not compile"):
        search_bench.run_cocotb(SYNTHETIC, tmp_path / "run", "short")
