"""Stage search bench driver."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl_bench)


def test_finished_log_gives_both_counts():
    text = (CASES / "rtl_log_finished.txt").read_text()
    assert rtl_bench.read_log(text, "case") == {"unknown_outputs": 2, "failures": 5}


def test_unfinished_log_fails():
    text = (CASES / "rtl_log_unfinished.txt").read_text()
    with pytest.raises(rtl_bench.BenchError, match="did not finish"):
        rtl_bench.read_log(text, "case")


def test_log_without_a_count_fails():
    text = (CASES / "rtl_log_finished.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("failures"))
    with pytest.raises(rtl_bench.BenchError, match="failures 0 times"):
        rtl_bench.read_log(text, "case")


def test_missing_simulator_fails(tmp_path):
    print("running the bench with an empty PATH")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rtl.py")], capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "iverilog not found" in done.stderr
    assert "failures =" not in done.stdout


def test_search_that_skips_its_dwell_is_caught(tmp_path):
    print("running the short bench on a copy of the search with the planted dwell fault")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "stage_search.sv").write_text((ROOT / "rtl" / "stage_search.sv").read_text())
    patch = ROOT / "tests" / "faults" / "search_skips_dwell.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True, capture_output=True)
    counts = rtl_bench.run(tmp_path, "short", rtl_bench.RUNS["short"],
                           [copy / "rtl" / "stage_search.sv", ROOT / "tests" / "rtl" / "tb_stage_search.sv"])
    assert counts["failures"] > 0


def test_bench_passes_on_the_search():
    print("running the whole bench")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rtl.py")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["unknown_outputs = 0", "failures = 0"]
