#!/usr/bin/env python3
"""Device stress at 0 dBm."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stress_measure as measure  # noqa: E402
from ngspice_deck import BenchError, environment, measures, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

RF_HZ = 915e6
PERIOD_S = 1 / RF_HZ
STEP_S = 20e-12
PIN_DBM = 0
SLEEP_A = 1e-6

# Enable words that the search issues, as the switches that each turns on
WORDS = {
    "p0": "C2 G3 C4 S2 S4",
    "p1": "C2 G3 S2 S4",
    "p2": "C2 G3 S2",
    "p3": "C2 G3 G4 S2",
    "p4": "C2 G4 S2",
    "p5": "C2 G4 S2 S3",
    "p6": "C2 C3 G4 S2 S3",
    "p7": "C2 C3 G4 S3",
    "p8": "C2 C3 S3",
    "p9": "C2 C3 S3 S4",
    "p10": "C2 C3 C4 S3 S4",
    "p11": "C2 C3 C4 S4",
    "r1": "C2 S2 S4",
    "r2": "C2 S2 S3 S4",
    "r3": "C2 C3 S2 S3 S4",
    "r4": "C2 C3 C4 S2 S3 S4",
}
COUNT_WORDS = {4: "p11", 3: "p7", 2: "p0"}

# The walk from count 3 up to 4, back to 3, down to 2 and from 2 back to 4, with each hold in RF
# periods. Count 4 shares the rail among its four stages through the stages' own currents, with a
# time constant of about 30 periods, so the holds that form or leave it are long.
WALK = [("p7", 60), ("p8", 35), ("p9", 35), ("p10", 45), ("p11", 110),
        ("p10", 100), ("p9", 60), ("p8", 35), ("p7", 45),
        ("p6", 45), ("p5", 45), ("p4", 45), ("p3", 45), ("p2", 35), ("p1", 35), ("p0", 35),
        ("p1", 35), ("r1", 35), ("r2", 35), ("r3", 45), ("r4", 45), ("p10", 100), ("p11", 110)]

# Words of the earlier search, which issued count 1 and bridged a change by adding the new
# count's taps to the old count's word. `--walk old` holds them to show the stress that they gave.
OLD_WORDS = {
    "n1": "G2 G3 G4 S1 S2 S3 S4",
    "b32": "C2 C3 G4 S2 S3 S4",
    "b21": "C2 G3 C4 S1 S2 S3 S4",
}
OLD_WALK = [("p7", 60), ("b32", 60), ("p0", 45), ("b21", 60), ("n1", 60)]

SWITCHES = ["C2", "C3", "C4", "G2", "G3", "G4", "S1", "S2", "S3", "S4"]

SETTLE_TAIL_PERIODS = 8
SETTLE_LIMIT_V = 3e-3

# Logic levels into the enables' inverters, as the search's output bridge gives them
LOGIC_HIGH_V = 1.8
EDGE_S = 200e-12

CORE_PORTS = ["rf_p", "rf_n", "vrail", "0", "out4", "gs1", "gs2", "gs3", "gs4", "gcn2", "gcn3", "gcn4",
              "gcp2", "gcp3", "gcp4", "gg2", "gg3", "gg4"]
DRIVE_PORTS = [f"en_{name.lower()}" for name in SWITCHES] + [
    "vrail", "0", "out4", "gs1", "gs2", "gs3", "gs4", "gcn2", "gcn3", "gcn4", "gcp2", "gcp3", "gcp4",
    "gg2", "gg3", "gg4"]

# Rectifier runs: settle, then two windows of whole RF periods at each held rail
RECT_SETTLE_PERIODS = 50
RECT_STEP_PERIODS = 25
RECT_WINDOW_PERIODS = 8
RECT_DRIFT = 0.01
RECT_DRIFT_FLOOR_A = 10e-6

# The rectifier is held at the rails where the clamp carries these currents, which bracket any
# current that 0 dBm can give
CLAMP_BRACKET_A = (20e-6, 1.5e-3)

CLAMP_LOW_V = 1.2
CLAMP_HIGH_V = 2.1
CLAMP_V_PER_S = 1e3


def deck_head(title, env):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'benches' / 'rf_source.inc'}", ""]


def word_bits(word):
    on = (WORDS | OLD_WORDS)[word].split()
    unknown = [name for name in on if name not in SWITCHES]
    if unknown:
        raise BenchError(f"word {word} names unknown switches {unknown}")
    return {name: name in on for name in SWITCHES}


def inner(netlist_text, stage, node):
    """Deck name of a stage's inner node, flat in the extracted core and nested in the schematic."""
    flat = f"xstage{stage}_{node}"
    return f"xcore.{flat}" if re.search(rf"(?m)^\s*x\S*\s.*\b{flat}\b", netlist_text, re.I) else f"xcore.xstage{stage}.{node}"


def stage_nets(stage):
    bottom = "0" if stage == 1 else f"xcore.bot{stage}"
    top = "out4" if stage == 4 else f"xcore.out{stage}"
    return bottom, top


def count_levels(count, rail):
    """Settled levels of the stack's nodes at a count, bottom and top of each stage."""
    share = {4: rail / 4, 3: rail / 3, 2: rail / 2}[count]
    levels = {4: [(0, share), (share, 2 * share), (2 * share, 3 * share), (3 * share, rail)],
              3: [(0, share), (share, 2 * share), (2 * share, rail), (0, share)],
              2: [(0, share), (share, rail), (0, share), (share, rail)]}[count]
    return levels


def stack_ic(netlist_text, count, rail):
    levels = []
    for stage, (bottom, top) in enumerate(count_levels(count, rail), start=1):
        bottom_net, top_net = stage_nets(stage)
        if bottom_net != "0":
            levels.append(f"v({bottom_net})={bottom:.4g}")
        levels.append(f"v({top_net})={top:.4g}")
        for node in ("a", "b"):
            levels.append(f"v({inner(netlist_text, stage, node)})={max(top - 0.03, 0):.4g}")
    return ".ic " + " ".join(levels)


def circuit():
    """The core, its drivers and the RF source at 0 dBm."""
    return [f"xsource rf_p rf_n 0 rf_source pin_dbm={PIN_DBM}",
            f"xcore {' '.join(CORE_PORTS)} rect_core",
            f"xdrive {' '.join(DRIVE_PORTS)} stage_drive"]


# Rail

def clamp_curve(folder, env):
    """The clamp's current against the rail, biased from bias_ref, on a slow rising sweep."""
    ramp = 2e-6
    hold = ramp + 10e-6
    stop = hold + (CLAMP_HIGH_V - CLAMP_LOW_V) / CLAMP_V_PER_S
    lines = deck_head("* clamp against a slow rail sweep, biased from the reference", env) + [
        f"vsup vrail 0 pwl(0 0 {ramp:.6g} {CLAMP_LOW_V} {hold:.6g} {CLAMP_LOW_V} {stop:.6g} {CLAMP_HIGH_V})",
        "vm_clamp vrail r_clamp 0",
        "xref vrail 0 vref nbias pbias ref_ok bias_ref",
        "xclamp r_clamp 0 pbias clamp",
        *[f"cw_{net} {net} 0 5f" for net in ("vref", "nbias", "pbias", "ref_ok")],
        ".control", "set num_threads=1", "set filetype=binary", "save v(vrail) i(vm_clamp)",
        f"tran 200n {stop:.6g}", "write clamp.raw", ".endc", ".end", ""]
    run_deck(folder, "clamp", "\n".join(lines))
    waves = measure.read_raw(folder / "clamp.raw")
    if "i(vm_clamp)" not in waves and "vm_clamp#branch" not in waves:
        raise BenchError("clamp: the run saved no clamp current")
    current = waves.get("i(vm_clamp)", waves.get("vm_clamp#branch"))
    sweep = waves["time"] >= hold
    volts = np.round(np.arange(CLAMP_LOW_V + 0.01, CLAMP_HIGH_V - 0.005, 0.005), 4)
    rail = waves["vrail"][sweep]
    if np.any(np.diff(rail) <= 0):
        raise BenchError("clamp: the swept rail does not rise")
    return volts, np.interp(volts, rail, current[sweep])


def rail_at(volts, current, target):
    """Lowest rail of the clamp's curve at which it carries the target current."""
    above = np.flatnonzero(current >= target)
    if not len(above) or above[0] == 0:
        raise BenchError(f"the clamp's curve from {volts[0]:.3g} to {volts[-1]:.3g} V does not reach "
                         f"{target * 1e6:.4g} uA within its span")
    index = above[0]
    return float(np.interp(target, current[index - 1:index + 1], volts[index - 1:index + 1]))


def rectifier_current(folder, env, netlist_text, count, rails):
    """Current of the drawn core into a held rail at one count, at each of the rails in turn, from the
    later of two windows, each of whole RF periods. A current that still drifts between them fails."""
    windows, points, start = [], [(0, rails[0])], 0.0
    for index, rail in enumerate(rails):
        if index:
            points += [(start, rails[index - 1]), (start + EDGE_S, rail)]
        first = start + (RECT_SETTLE_PERIODS if index == 0 else RECT_STEP_PERIODS) * PERIOD_S
        middle = first + RECT_WINDOW_PERIODS * PERIOD_S
        start = middle + RECT_WINDOW_PERIODS * PERIOD_S
        windows.append((first, middle, start))
    pwl = " ".join(f"{at:.9g} {level:.6g}" for at, level in points)
    bits = word_bits(COUNT_WORDS[count])
    lines = deck_head(f"* drawn core at count {count}, 0 dBm, into held rails", env) + circuit() + [
        f"vrail vrail 0 pwl({pwl})",
        *[f"ven_{name.lower()} en_{name.lower()} 0 {rails[0] if bits[name] else 0}" for name in SWITCHES],
        stack_ic(netlist_text, count, rails[0]),
        ".control", "set num_threads=1", "save i(vrail)",
        f"tran {STEP_S:.6g} {start:.9g} 0 {STEP_S:.6g}", "rusage trantime tranpoints"]
    for index, (first, middle, last) in enumerate(windows):
        lines += [f"meas tran early{index} avg i(vrail) from={first:.9g} to={middle:.9g}",
                  f"meas tran late{index} avg i(vrail) from={middle:.9g} to={last:.9g}"]
    lines += [".endc", ".end", ""]
    names = [f"{when}{index}" for index in range(len(rails)) for when in ("early", "late")]
    found = measures(run_deck(folder, f"rect{count}", "\n".join(lines)), names, f"rect{count}")
    currents = []
    for index, rail in enumerate(rails):
        early, late = found[f"early{index}"], found[f"late{index}"]
        if abs(late - early) > RECT_DRIFT * max(abs(late), RECT_DRIFT_FLOOR_A):
            raise BenchError(f"rect{count}: the current into {rail:.4g} V still drifts from {early * 1e6:.4g} "
                             f"to {late * 1e6:.4g} uA")
        currents.append(late)
    return currents


def find_rail(folder, env, netlist_text):
    volts, clamp = clamp_curve(folder, env)
    rails = [rail_at(volts, clamp, target) for target in CLAMP_BRACKET_A]
    print(f"stress: the rectifier is held at {rails[0]:.4g} and {rails[1]:.4g} V, where the clamp "
          f"carries {CLAMP_BRACKET_A[0] * 1e6:.4g} and {CLAMP_BRACKET_A[1] * 1e6:.4g} uA", flush=True)
    found = {}
    for count in sorted(COUNT_WORDS, reverse=True):
        current = rectifier_current(folder, env, netlist_text, count, rails)
        for rail, amps in zip(rails, current):
            print(f"stress: count {count} gives {amps * 1e6:.4g} uA into {rail:.4g} V", flush=True)
        found[count] = measure.crossing(rails, current, volts, clamp, SLEEP_A)
        print(f"rail_count{count}_v = {found[count][0]:.5g}")
        print(f"rail_count{count}_ua = {found[count][1] * 1e6:.5g}")
    count = max(found, key=lambda key: found[key][0])
    return count, found[count]


# Walk

def enable_sources(holds):
    """A logic source into each enable's inverter: high while the switch is off, edges at each move."""
    lines = []
    for name in SWITCHES:
        points = []
        for start, word in holds:
            level = 0.0 if word_bits(word)[name] else LOGIC_HIGH_V
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE_S, level)]
        pwl = " ".join(f"{at:.9g} {level:g}" for at, level in points)
        pin = name.lower()
        lines += [f"vin_{pin} in_{pin} 0 pwl({pwl})", f"xinv_{pin} vrail 0 in_{pin} en_{pin} rail_inv",
                  f"cwire_{pin} en_{pin} 0 5f"]
    return lines


def hold_plan(plan):
    holds, start = [], 0.0
    for word, periods in plan:
        holds.append((start, word))
        start += periods * PERIOD_S
    return holds, start


def walk(folder, env, netlist_text, rail, nets, plan):
    holds, stop = hold_plan(plan)
    lines = deck_head(f"* drawn core at 0 dBm, rail held at {rail:.4g} V, through the search's words", env) + \
        circuit() + [f"vrail vrail 0 {rail:.6g}", *enable_sources(holds), stack_ic(netlist_text, 3, rail)]
    saved = " ".join(f"v({net})" for net in nets if net != "0")
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save {saved}",
              f"tran {STEP_S:.6g} {stop:.9g} 0 {STEP_S:.6g}", "rusage trantime tranpoints", "write walk.raw",
              ".endc", ".end", ""]
    run_deck(folder, "walk", "\n".join(lines))
    return holds, stop, measure.read_raw(folder / "walk.raw")


def stage_label(device):
    stages = sorted({match[1] for net in device.nets for match in [re.search(r"xstage(\d)", net)] if match})
    if stages:
        return "stage " + " and ".join(stages)
    match = re.search(r"xstage(\d)", device.name)
    return f"stage {match[1]}" if match else "the switches"


def describe(entry):
    value, device, pair, _ = entry
    return (f"{value:.3f} V {device.name} ({device.model.replace('sky130_fd_pr__', '')}, {stage_label(device)}) "
            f"{pair[0][0]} {pair[0][1]} to {pair[1][0]} {pair[1][1]}")


def judge(holds, stop, waves, devices, nets):
    waves = dict(waves)
    waves["0"] = np.zeros_like(waves["time"])
    times = waves["time"]

    # Each word from its edge to the next, so that every change falls in the word it makes
    windows = []
    for index, (start, word) in enumerate(holds):
        end = holds[index + 1][0] if index + 1 < len(holds) else stop
        first = int(np.searchsorted(times, start, side="left"))
        last = int(np.searchsorted(times, end, side="left")) if index + 1 < len(holds) else len(times)
        windows.append((f"{index}", first, last, start, end, word))

    # Stage outputs and the rail against vss, as devices of two terminals
    judged = list(devices) + [measure.Device(f"{net} to vss", "node", (("node", net), ("vss", "0")))
                              for net in ["vrail", "xcore.out1", "xcore.out2", "xcore.out3", "out4"]]
    tails = [(f"{name}s", int(np.searchsorted(times, end - SETTLE_TAIL_PERIODS * PERIOD_S, side="left")), last)
             for name, first, last, start, end, word in windows]
    peaks = measure.device_peaks(judged, waves, [(name, first, last) for name, first, last, *_ in windows] + tails)

    # Settling of each stage's top-to-bottom voltage at the end of every hold
    unsettled = []
    largest = 0.0
    print("stress: hold, word, each stage's top-to-bottom voltage at the end of the hold (V), settling (mV)")
    for name, first, last, start, end, word in windows:
        levels, changes = [], []
        for stage in range(1, 5):
            bottom, top = stage_nets(stage)
            change, level = measure.settling_change(times, waves[top] - waves[bottom], start, end, PERIOD_S,
                                                    SETTLE_TAIL_PERIODS)
            levels.append(level)
            changes.append(abs(change))
        largest = max(largest, max(changes))
        print(f"stress: hold {int(name) + 1:2d} {word:>3}  " + "  ".join(f"{level:6.3f}" for level in levels) +
              "   " + " ".join(f"{change * 1e3:5.1f}" for change in changes), flush=True)
        if max(changes) > SETTLE_LIMIT_V:
            unsettled.append(f"hold {int(name) + 1} ({word}) moved {max(changes) * 1e3:.1f} mV")
    print(f"settle_mv = {largest * 1e3:.4g}")

    # Worst device of each hold, through its change and at its end
    per_word = {}
    overall = None
    print("stress: hold, word, worst device through the change, worst device at the end of the hold")
    for name, first, last, start, end, word in windows:
        entry = measure.worst(peaks[name])
        steady = measure.worst(peaks[f"{name}s"])
        print(f"stress: hold {int(name) + 1:2d} {word:>3}  {describe(entry)}  |  {describe(steady)}")
        per_word[word] = max(per_word.get(word, 0.0), entry[0])
        if overall is None or entry[0] > overall[0][0]:
            overall = (entry, word, start)
    (value, device, pair, index), word, start = overall
    print(f"stress: worst {describe(overall[0])} in {word}, {(times[index] - start) * 1e9:.2f} ns after its edge")
    # The RF pins swing about vss by design, so the excursions are taken on the other nets
    core = [net for net in nets if net not in ("0", "vrail", "rf_p", "rf_n")]
    above, below = measure.excursions(waves, core, "vrail", 0, len(times))
    print(f"above_rail_v = {above[0]:.4g}")
    print(f"stress: highest above the rail: {above[1]}")
    print(f"below_vss_v = {below[0]:.4g}")
    print(f"stress: lowest below vss: {below[1]}")
    for word, peak in per_word.items():
        print(f"vmax_{word}_v = {peak:.5g}")
    return value, unsettled


def main():
    parser = argparse.ArgumentParser(description="Device stress at 0 dBm")
    parser.add_argument("--walk", choices=("search", "old"), default="search",
                        help="the search's words, or the earlier search's count 1 and bridge words")
    parser.add_argument("--rail", type=float, help="hold the rail here instead of finding it (V)")
    options = parser.parse_args()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
        started = time.monotonic()

        devices = measure.flat_devices(netlist_text, "rect_core", "xcore", CORE_PORTS)
        nets = sorted({net for device in devices for net in device.nets})
        print(f"stress: judging {len(devices)} devices of rect_core on {len(nets)} nets", flush=True)

        if options.rail is None:
            count, (rail, current) = find_rail(folder, env, netlist_text)
            print(f"rail_v = {rail:.5g}")
            print(f"rail_ua = {current * 1e6:.5g}")
            print(f"stress: the rail settles at {rail:.4g} V with count {count}", flush=True)
        else:
            rail = options.rail
            print(f"stress: the rail is held at {rail:.4g} V as given, not where the clamp holds it", flush=True)

        plan = WALK if options.walk == "search" else OLD_WALK
        holds, stop, waves = walk(folder, env, netlist_text, rail, nets, plan)
        vmax, unsettled = judge(holds, stop, waves, devices, nets)
        if unsettled:
            raise BenchError("holds that did not settle: " + "; ".join(unsettled))
        print(f"vmax_v = {vmax:.5g}")
        print(f"stress: the bench took {time.monotonic() - started:.0f} s", flush=True)
    except (BenchError, measure.StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
