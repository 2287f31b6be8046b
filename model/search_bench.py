"""Stage search bench around the averaged model."""

import argparse
import json
import math
import shutil
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from model.chain_model import ModelError, load_params, read_json

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "stage_search.sv"
TOP = ROOT / "tests" / "cocotb" / "search_top.sv"
RESULTS = "search_results.json"

MAX_EXCESS = 1
FEWEST_COUNT = 2

# Burst phases against each step down: at a burst's start, halfway through it, and halfway between bursts
OFFSETS_S = (0.0, 0.0005, 0.05)


class BenchError(Exception):
    """A bench input or result that cannot be used."""


# Enable words

@dataclass(frozen=True)
class Word:
    name: str
    word: int
    count: int


# Every word that the search may issue, {en_c[4:2], en_g[4:2], en_s[4:1]}, with the count that the model runs
# it at: its own for p0, p7 and p11, otherwise the lowest count of any move that passes through it.
WORDS = (
    Word("p0", 0b101_010_1010, 2), Word("p1", 0b001_010_1010, 2), Word("p2", 0b001_010_0010, 2),
    Word("p3", 0b001_110_0010, 2), Word("p4", 0b001_100_0010, 2), Word("p5", 0b001_100_0110, 2),
    Word("p6", 0b011_100_0110, 2), Word("p7", 0b011_100_0100, 3), Word("p8", 0b011_000_0100, 3),
    Word("p9", 0b011_000_1100, 3), Word("p10", 0b111_000_1100, 2), Word("p11", 0b111_000_1000, 4),
    Word("r1", 0b001_000_1010, 2), Word("r2", 0b001_000_1110, 2), Word("r3", 0b011_000_1110, 2),
    Word("r4", 0b111_000_1110, 2),
)
COUNT_NAMES = {4: "p11", 3: "p7", 2: "p0"}

# Changes between words that the search may make, one switch each, safe in both directions
EDGES = ("p11 p10", "p10 p9", "p9 p8", "p8 p7", "p7 p6", "p6 p5", "p5 p4", "p4 p3", "p3 p2", "p2 p1", "p1 p0",
         "p1 r1", "r1 r2", "r2 r3", "r3 r4", "r4 p10")


def safe_words():
    """Each safe word's Word, by its value."""
    return {word.word: word for word in WORDS}


def count_words():
    """Word of each count that the search settles at."""
    named = {word.name: word.word for word in WORDS}
    return {count: named[name] for count, name in COUNT_NAMES.items()}


def edges():
    """Each edge as a frozen pair of word values."""
    named = {word.name: word.word for word in WORDS}
    return {frozenset(named[name] for name in edge.split()) for edge in EDGES}


def word_of(en_c, en_g, en_s):
    return (en_c << 7) | (en_g << 4) | en_s


# Plan

@dataclass(frozen=True)
class Step:
    p_dbm: int
    offset_s: float = None
    label: str = ""


def plan(name="full"):
    """Input powers in the order the bench applies them, each step down at a burst offset."""
    if name == "short":
        return [Step(-12, None, "cold start"), Step(-6), Step(0), Step(-12, OFFSETS_S[1])]
    if name != "full":
        raise BenchError(f"no plan named {name!r}")
    steps = [Step(-12, None, "cold start")] + [Step(p_dbm) for p_dbm in range(-11, 1)]
    for offset in OFFSETS_S:
        steps += [Step(p_dbm, offset) for p_dbm in range(-1, -13, -1)]
        steps += [Step(0), Step(-12, offset), Step(0)]
    return steps


# Step results

@dataclass
class StepResult:
    label: str
    p_from_dbm: float
    p_to_dbm: float
    offset_s: float
    start_s: float
    settle_s: float
    settled_by: str
    count: int
    fewest_count: int
    rail_min_v: float
    unsafe_words: int
    unknown_outputs: int


def reference_count(fewest):
    """The count that a settled search is held against: the fewest holding count, or four where none holds."""
    return 4 if fewest is None else fewest


def step_failures(step, floor_v):
    """Each check that a step fails, as one message."""
    failures = []
    if not step.settled_by:
        failures.append("the search did not settle, or left its count within the hold")
    if step.rail_min_v < floor_v:
        failures.append(f"the rail fell to {step.rail_min_v:.4f} V")
    if step.count - reference_count(step.fewest_count) > MAX_EXCESS:
        failures.append(f"the search settled at {step.count}, but {step.fewest_count} stages hold the rail")
    if step.unsafe_words:
        failures.append(f"the search issued {step.unsafe_words} enable words outside the safe set or changes "
                        "that are no edge between them")
    if step.unknown_outputs:
        failures.append(f"an output was unknown {step.unknown_outputs} times")
    return failures


def excess_stages(steps):
    """Largest settled count above the reference count, over all steps."""
    if not steps:
        raise BenchError("no steps to judge")
    return max(step.count - reference_count(step.fewest_count) for step in steps)


def describe(step):
    change = (f"cold start at {step.p_to_dbm:g} dBm" if step.label == "cold start"
              else f"{step.p_from_dbm:g} -> {step.p_to_dbm:g} dBm")
    if step.offset_s is not None:
        change += f" at burst offset {step.offset_s * 1e3:g} ms"
    if step.settled_by == "held at four":
        state = f"held at {step.count} after {step.settle_s:.2f} s"
    elif step.settled_by:
        state = f"settled at {step.count} after {step.settle_s:.2f} s"
    else:
        state = f"not settled, at {step.count}"
    return f"{change}: {state} (fewest {step.fewest_count}), rail min {step.rail_min_v:.4f} V"


# Results file

FIGURES = ("search_rail_min_v", "search_excess_stages", "search_failures")
RECORD_KEYS = ("time_s", "p_dbm", "rail_v", "count")


def results(steps, rail_min_v, floor_v, failures, record, extra):
    figures = {"search_rail_min_v": rail_min_v, "search_excess_stages": excess_stages(steps),
               "search_failures": len(failures)}
    return {**figures, **extra, "failures": failures, "steps": [asdict(step) for step in steps],
            "floor_v": floor_v, "record": record}


def write_results(path, data):
    text = json.dumps(data, separators=(",", ":"), allow_nan=False)
    Path(path).write_text(text + "\n")


def read_results(path):
    """Read a results file and check its figures and record."""
    path = Path(path)
    data = read_json(path, "results", BenchError)
    if not isinstance(data, dict):
        raise BenchError(f"{path}: the results are not an object")
    for name in FIGURES:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {name} is {value!r}, not a number")
    if not isinstance(data["search_failures"], int) or not isinstance(data["search_excess_stages"], int):
        raise BenchError(f"{path}: search_failures and search_excess_stages must be whole numbers")
    record = data.get("record")
    if not isinstance(record, dict) or any(not isinstance(record.get(key), list) for key in RECORD_KEYS):
        raise BenchError(f"{path}: the record must hold the lists {', '.join(RECORD_KEYS)}")
    lengths = {len(record[key]) for key in RECORD_KEYS}
    if len(lengths) != 1 or not lengths.pop():
        raise BenchError(f"{path}: the record's lists are empty or differ in length")
    if not isinstance(data.get("failures"), list) or len(data["failures"]) != data["search_failures"]:
        raise BenchError(f"{path}: search_failures does not match the list of failures")
    return data


# Run

def run_cocotb(params_path, out, plan_name):
    """Build the search with its wrapper and run the cocotb test in Icarus. Returns the results file."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    build = out / "build"
    results_path = out / RESULTS
    results_path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL, TOP], hdl_toplevel="search_top", build_dir=build, build_args=["-g2012", "-Wall"],
                     always=True)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the search did not compile ({error})") from None
    environment = {
        "SEARCH_PARAMS": str(Path(params_path).resolve()),
        "SEARCH_RESULTS": str(results_path.resolve()),
        "SEARCH_PLAN": plan_name,
        "COCOTB_RANDOM_SEED": "1",
    }

    # The runner hands its own sys.path to the simulator as PYTHONPATH, so the model must be importable here.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    xml = (out / "results.xml").resolve()
    try:
        runner.test(test_module="model.search_cocotb", hdl_toplevel="search_top", build_dir=build, test_dir=out,
                    extra_env=environment, results_xml=str(xml))
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulation failed ({error})") from None
    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    if tests != 1 or failed:
        raise BenchError(f"the cocotb test did not pass ({failed} of {tests} failed)")
    return results_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stage search in cocotb around the averaged chain model.")
    parser.add_argument("--params", required=True, help="parameter file of one corner (JSON)")
    parser.add_argument("--out", required=True, help="folder for the build, the log and search_results.json")
    parser.add_argument("--plan", default="full", choices=("full", "short"))
    args = parser.parse_args(argv)

    started = time.perf_counter()
    out = Path(args.out)
    try:
        load_params(args.params)
        print(f"search bench: {args.plan} plan on {args.params}, results in {out / RESULTS}", flush=True)
        data = read_results(run_cocotb(args.params, out, args.plan))
    except (BenchError, ModelError) as error:
        print(f"search bench: {error}", file=sys.stderr)
        return 1

    for failure in data["failures"]:
        print(f"search bench: FAIL {failure}")
    print(f"search bench: search_rail_min_v = {data['search_rail_min_v']:.4f}")
    print(f"search bench: search_excess_stages = {data['search_excess_stages']}")
    print(f"search bench: search_failures = {data['search_failures']}")
    print(f"search bench: {data.get('simulated_s', 0):.1f} s simulated, {time.perf_counter() - started:.1f} s wall "
          f"in all ({data.get('wall_s', 0):.1f} s in the simulation)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
