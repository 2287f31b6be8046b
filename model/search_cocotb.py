"""Stage search in cocotb around the averaged model."""

import math
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from model import search_bench
from model.chain_model import CHAINS, CLOCK_PERIOD_S, RAIL_FLOOR_V, Rail, fewest_holding_count, load_params, rail_table
from model.search_bench import StepResult

# The testbench's clock period, which the model steps by
STEP_S = CLOCK_PERIOD_S
PERIOD_PS = round(STEP_S * 1e12)

# The model runs ahead of the simulator by at most this many clocks between two wake-ups
LOOKAHEAD_STEPS = 3277
SETTLE_LIMIT_S = 40.0
HOLD_S = 0.5

# A search that holds four stages with its settled flag low for eight dwells has had eight chances to keep
# rail-good high for one, so it is taken as settled at four.
HELD_AT_FOUR_DWELLS = 8

# Each kind of failure is printed this many times at most, and counted every time
REPORTED = 10

# Stop the plan after this many failures. Each step of a search that cannot settle costs the whole
# settling limit of simulated time, and the rest of the plan adds nothing to a figure that already fails.
STOP_FAILURES = 20


class Cosim:
    """The rail of the averaged model, stepped each clock with the count that the search's enables select."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.rail = Rail(params, step_s=STEP_S)
        self.anchor = self.rail.snapshot()
        self.safe = search_bench.safe_words()
        self.edges = search_bench.edges()
        self.counts = {word: count for count, word in search_bench.count_words().items()}
        self.outputs = (dut.en_c, dut.en_g, dut.en_s, dut.stages)
        self.watched = (*self.outputs, dut.search.settled)
        self.p_dbm = None
        self.count = 4
        self.word = search_bench.count_words()[4]
        self.settled = False
        self.left_settled = False
        self.count_changed = 0
        self.flag_changed = 0
        self.dwell = int(dut.search.DWELL_CYCLES.value)
        self.retry = int(dut.search.RETRY_CYCLES.value)
        self.unsafe_words = 0
        self.unknown_outputs = 0
        self.wakes = 0

    def now_ps(self):
        return get_sim_time("step")

    def table(self):
        return rail_table(self.params, self.p_dbm, self.count, STEP_S)

    async def start(self, p_dbm):
        """Assert reset from unknown, so that the search sees a falling edge on por_n, and check the clock."""
        self.p_dbm = p_dbm
        await Timer(1, "ns")
        self.dut.por_n.value = 0
        self.dut.rail_good.value = 0
        await ReadOnly()
        self.read_outputs()

        # The model's steps must fall on the rising edges of the testbench's clock
        edges = []
        for _ in range(2):
            await RisingEdge(self.dut.clk)
            edges.append(self.now_ps())
        if edges != [PERIOD_PS, 2 * PERIOD_PS]:
            raise RuntimeError(f"the clock rose at {edges} ps, not every {PERIOD_PS} ps from 0")

    async def run(self, until_step, done=None):
        while self.now_ps() < until_step * PERIOD_PS and not (done and done()):
            await self.wake(until_step)

    async def wake(self, until_step):
        rail = self.rail

        # Run the model ahead to its next output edge, or to the end of the lookahead
        if not rail.edges and rail.step < until_step:
            rail.advance(self.table(), min(until_step, rail.step + LOOKAHEAD_STEPS), stop_at_edge=True)
        target = round(rail.edges[0][0] * 1e12) if rail.edges else rail.step * PERIOD_PS
        await First(Timer(max(target - self.now_ps(), 1), "step"), *(ValueChange(signal) for signal in self.watched))
        self.wakes += 1

        # Bring the model back to the clock that follows now, because the count may have changed
        now = self.now_ps()
        clock = -(-now // PERIOD_PS)
        if rail.step > clock:
            rail.restore(self.anchor)
            if rail.step > clock:
                raise RuntimeError(f"the model's anchor at step {rail.step} lies past the clock {clock}")
        rail.advance(self.table(), clock)

        # Drive the outputs whose time has come, then read the search
        while rail.edges and round(rail.edges[0][0] * 1e12) <= now:
            _, name, value = rail.take_edge()
            getattr(self.dut, name).value = int(value)
        await ReadOnly()
        self.read_outputs()
        self.anchor = rail.snapshot()

    def read_outputs(self):
        values = [signal.value for signal in self.outputs]
        settled = self.dut.search.settled.value
        if not all(value.is_resolvable for value in values) or not settled.is_resolvable:
            self.unknown_outputs += 1
            if self.unknown_outputs <= REPORTED:
                print(f"search: FAIL an output is unknown at {self.now_ps() * 1e-12:.6f} s "
                      f"(en_c {values[0]}, en_g {values[1]}, en_s {values[2]}, stages {values[3]})", flush=True)
            return
        word = search_bench.word_of(*(value.to_unsigned() for value in values[:3]))
        if word != self.word:
            problem = ""
            if word not in self.safe:
                problem = "is not a safe word"
            elif self.word in self.safe and frozenset((self.word, word)) not in self.edges:
                problem = f"follows {self.safe[self.word].name} but is no edge from it"
            if problem:
                self.unsafe_words += 1
                if self.unsafe_words <= REPORTED:
                    print(f"search: FAIL enable word {word:010b} at {self.now_ps() * 1e-12:.6f} s {problem}", flush=True)
            self.word = word
            if word in self.safe and self.safe[word].count != self.count:
                self.count = self.safe[word].count
                self.count_changed = self.rail.step
        if bool(settled) != self.settled:
            self.flag_changed = self.rail.step
        self.settled = bool(settled)
        if not self.settled:
            self.left_settled = True

    async def at_burst_offset(self, offset_s):
        """Run to the next clock at offset_s after the start of a burst."""
        origin = self.rail.burst_origin_s()
        if offset_s is None or origin is None:
            return
        period = self.params.load.period_s
        now_s = self.now_ps() * 1e-12
        target = origin + offset_s + period * max(0, math.ceil((now_s - origin - offset_s) / period))
        await self.run(math.ceil(target / STEP_S - 1e-9))

    async def settle(self, step, p_from):
        """Apply one power step and run until the search has settled at the new power, then hold."""
        await self.at_burst_offset(step.offset_s)
        rail = self.rail
        start = rail.step
        self.p_dbm = step.p_dbm
        rail.segment_min = math.inf
        self.anchor = rail.snapshot()
        unsafe, unknown = self.unsafe_words, self.unknown_outputs
        self.left_settled = not self.settled

        # Settled means the settled flag is high on a count's own word, after a search or a probe since the
        # step, or for a whole retry period at the fewest count, which has no probe. A search that holds four stages
        # with the flag low for eight dwells is taken as settled at four.
        def settled_by():
            if self.settled and self.word in self.counts:
                if self.left_settled or (self.count == search_bench.FEWEST_COUNT and rail.step - start >= self.retry):
                    return "flag"
            elif (self.count == 4 and not self.settled and self.word in self.counts
                  and rail.step - max(start, self.count_changed, self.flag_changed) >= HELD_AT_FOUR_DWELLS * self.dwell):
                return "held at four"
            return ""

        await self.run(start + round(SETTLE_LIMIT_S / STEP_S), settled_by)
        how = settled_by()
        settle_s = (rail.step - start) * STEP_S
        count = self.count
        await self.run(rail.step + round(HOLD_S / STEP_S))
        if self.count != count or (how == "flag" and not self.settled):
            how = ""
        rail_min = rail.v_min if step.label == "cold start" and rail.armed else rail.segment_min
        return StepResult(label=step.label, p_from_dbm=p_from, p_to_dbm=step.p_dbm, offset_s=step.offset_s,
                          start_s=start * STEP_S, settle_s=settle_s, settled_by=how, count=count,
                          fewest_count=fewest_holding_count(self.params, step.p_dbm), rail_min_v=rail_min,
                          unsafe_words=self.unsafe_words - unsafe, unknown_outputs=self.unknown_outputs - unknown)


def record(samples):
    """Columns of the rail's samples, rounded for the file."""
    return {"time_s": [round(sample[0], 4) for sample in samples],
            "p_dbm": [sample[1] for sample in samples],
            "count": [sample[2] for sample in samples],
            "rail_v": [round(sample[3], 5) for sample in samples]}


@cocotb.test()
async def search_around_model(dut):
    started = time.perf_counter()
    params = load_params(os.environ["SEARCH_PARAMS"])
    steps = search_bench.plan(os.environ.get("SEARCH_PLAN", "full"))
    powers = sorted({step.p_dbm for step in steps})

    # Tabulate the rail currents and the fewest holding counts
    for p_dbm in powers:
        for count in CHAINS:
            rail_table(params, p_dbm, count, STEP_S)
    print(f"search: rail tables of {len(powers)} powers built in {time.perf_counter() - started:.1f} s", flush=True)
    fewest = {p_dbm: fewest_holding_count(params, p_dbm) for p_dbm in powers}
    print("search: fewest holding counts " + ", ".join(f"{p_dbm} dBm {count}" for p_dbm, count in fewest.items())
          + f" ({time.perf_counter() - started:.1f} s)", flush=True)

    # Run the plan, with the span of rail that each table meets counted from here
    for key, table in params.cache.items():
        if key[0] != "fewest":
            table.visited = (math.inf, -math.inf)
    cosim = Cosim(dut, params)
    simulated = time.perf_counter()
    await cosim.start(steps[0].p_dbm)
    results, failures, p_from = [], [], steps[0].p_dbm
    for number, step in enumerate(steps, 1):
        result = await cosim.settle(step, p_from)
        results.append(result)
        problems = search_bench.step_failures(result, RAIL_FLOOR_V)
        failures += [f"step {number} ({search_bench.describe(result)}): {problem}" for problem in problems]
        print(f"search: step {number}/{len(steps)} at {cosim.now_ps() * 1e-12:.2f} s, {search_bench.describe(result)}"
              + ("" if not problems else " FAIL " + "; ".join(problems)), flush=True)
        p_from = step.p_dbm
        if len(failures) >= STOP_FAILURES:
            print(f"search: stopped after step {number} of {len(steps)} with {len(failures)} failures", flush=True)
            break

    # Figures and record
    rail = cosim.rail
    if not rail.armed:
        failures.append("rail-good never rose, so the search never ran")
    clips = {f"{table.p_dbm:g} dBm, {table.count} stages": table.clipped_while_visited()
             for key, table in params.cache.items() if key[0] != "fewest" and table.clipped_while_visited()}
    wall = time.perf_counter() - started
    extra = {"corner": params.corner, "params": str(params.path), "simulated_s": rail.step * STEP_S, "wall_s": wall,
             "cosim_s": time.perf_counter() - simulated, "wakes": cosim.wakes,
             "fewest_holding_count": {str(p_dbm): count for p_dbm, count in fewest.items()},
             "clipped_points": clips}
    data = search_bench.results(results, rail.v_min if rail.armed else 0.0, RAIL_FLOOR_V, failures,
                                record(rail.samples), extra)
    search_bench.write_results(Path(os.environ["SEARCH_RESULTS"]), data)
    for name, points in clips.items():
        print(f"search: {points} clipped table lookups or steep segments where the rail ran at {name}")
    print(f"search: search_rail_min_v {data['search_rail_min_v']:.4f} V, search_excess_stages "
          f"{data['search_excess_stages']}, search_failures {data['search_failures']}", flush=True)
    print(f"search: {rail.step * STEP_S:.1f} s simulated in {wall:.1f} s wall ({cosim.wakes} wake-ups)", flush=True)
