#!/usr/bin/env python3
"""Averaged chain model bench."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import stage_fit  # noqa: E402
from ngspice_deck import BenchError, environment, measures, run_deck  # noqa: E402

RF_HZ = stage_fit.RF_HZ
CORE_PIN_V = 0.8
CORE_RAIL_V = 1.2
AGREEMENT_DBM = -10
AGREEMENT_RAIL_V = 1.2
DROP_CURRENT_A = 20e-6

# Enable words of each count, as in the search's table: C2 C3 C4, G2 G3 G4, S1 S2 S3 S4
COUNT_WORDS = {
    4: "111" "000" "0001",
    3: "110" "001" "0010",
    2: "101" "010" "0101",
    1: "000" "111" "1111",
}
ENABLES = ["en_c2", "en_c3", "en_c4", "en_g2", "en_g3", "en_g4", "en_s1", "en_s2", "en_s3", "en_s4"]

CORE_PORTS = "rf_p rf_n vrail 0 out4 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 rect_core"
DRIVE_PORTS = "vrail 0 out4 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_drive"


def deck_head(title, env):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", ""]


def inner(netlist_text, stage, node):
    """Name of a stage's inner node in the core, flat in the extracted netlist and nested in the schematic."""
    flat = f"xstage{stage}_{node}"
    return f"xcore.{flat}" if re.search(rf"\b{flat}\b", netlist_text) else f"xcore.xstage{stage}.{node}"


def stack_ic(netlist_text, rail):
    """Initial levels of a settled four-stage stack at the given rail."""
    share = rail / 4
    levels = [f"v(xcore.out1)={share:.4g}", f"v(xcore.bot2)={share:.4g}", f"v(xcore.out2)={2 * share:.4g}",
              f"v(xcore.bot3)={2 * share:.4g}", f"v(xcore.out3)={3 * share:.4g}", f"v(xcore.bot4)={3 * share:.4g}",
              f"v(out4)={rail:.4g}"]
    for stage in range(1, 5):
        for node in ("a", "b"):
            levels.append(f"v({inner(netlist_text, stage, node)})={stage * share - 0.03:.4g}")
    return ".ic " + " ".join(levels)


def enable_sources(count, rail):
    return [f"ven{index} {name} 0 {rail if bit == '1' else 0}"
            for index, (name, bit) in enumerate(zip(ENABLES, COUNT_WORDS[count]))]


# Block runs

def core_admittance(folder, env, netlist_text):
    """The drawn core at four stages, driven at its pins with the rail held, for its input admittance."""
    period = 1 / RF_HZ
    start, stop = 150e-9, 150e-9 + 80 * period
    lines = deck_head("* rect_core at four stages, ideal differential drive", env) + [
        f"vp rf_p 0 sin(0 {CORE_PIN_V / 2} {RF_HZ:g})",
        f"vn rf_n 0 sin(0 {-CORE_PIN_V / 2} {RF_HZ:g})",
        f"xcore {CORE_PORTS}",
        f"xdrive {' '.join(ENABLES)} {DRIVE_PORTS}",
        f"vrail vrail 0 {CORE_RAIL_V}",
        *enable_sources(4, CORE_RAIL_V),
        stack_ic(netlist_text, CORE_RAIL_V),
        ".control", "set num_threads=1",
        "save i(vrail) i(vp) i(vn) " + " ".join(f"v({inner(netlist_text, stage, node)})"
                                                for stage in range(1, 5) for node in ("a", "b")),
        f"tran 10p {stop:.6g} 0 10p",
        f"let sine = sin(2*pi*{RF_HZ:g}*time)", f"let cosine = cos(2*pi*{RF_HZ:g}*time)",
        "let drive = (i(vn) - i(vp))/2",
        "let product = drive*sine", f"meas tran isin avg product from={start:.6g} to={stop:.6g}",
        "let product = drive*cosine", f"meas tran icos avg product from={start:.6g} to={stop:.6g}",
        f"meas tran irail avg i(vrail) from={start:.6g} to={stop:.6g}"]

    # Take the drive at each stage's devices, behind its coupling capacitors
    names = ["isin", "icos", "irail"]
    for stage in range(1, 5):
        lines += [f"let device = v({inner(netlist_text, stage, 'a')}) - v({inner(netlist_text, stage, 'b')})",
                  "let product = device*sine", f"meas tran asin{stage} avg product from={start:.6g} to={stop:.6g}",
                  "let product = device*cosine", f"meas tran acos{stage} avg product from={start:.6g} to={stop:.6g}"]
        names += [f"asin{stage}", f"acos{stage}"]
    lines += [".endc", ".end", ""]
    found = measures(run_deck(folder, "core", "\n".join(lines)), names, "core")
    omega = 2 * np.pi * RF_HZ
    devices = [2 * np.hypot(found[f"asin{stage}"], found[f"acos{stage}"]) for stage in range(1, 5)]
    return {"g_s": 2 * found["isin"] / CORE_PIN_V, "c_f": 2 * found["icos"] / CORE_PIN_V / omega,
            "current_a": found["irail"], "v_a": devices}


def chain_resistance(folder, env):
    """Series resistance of one chain's switches at each count, from operating points with 20 uA a chain."""
    rail = 1.5
    lines = deck_head("* stage_select on-resistance of a chain at each count", env) + [
        f"xselect out1 out2 out3 out4 bot2 bot3 bot4 vrail 0 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_select",
        f"xdrive {' '.join(ENABLES)} {DRIVE_PORTS}",
        f"vrail vrail 0 {rail}",
        ".param " + " ".join(f"e{index}=0" for index in range(10)),
        *[f"ven{index} {name} 0 {{e{index}*{rail}}}" for index, name in enumerate(ENABLES)],
        f"i1 0 out1 {DROP_CURRENT_A}", "r1 out1 0 10meg",
        f"i2 bot2 out2 {DROP_CURRENT_A}", "r2 out2 bot2 10meg",
        f"i3 bot3 out3 {DROP_CURRENT_A}", "r3 out3 bot3 10meg",
        f"i4 bot4 out4 {DROP_CURRENT_A}", "r4 out4 bot4 10meg",
        ".control", "set num_threads=1"]

    # Sum the drops along the worst chain of each count
    paths = {4: ["v(out1)-v(bot2)", "v(out2)-v(bot3)", "v(out3)-v(bot4)", "v(out4)-v(vrail)"],
             3: ["v(out1)-v(bot2)", "v(out2)-v(bot3)", "v(out3)-v(vrail)"],
             2: ["-v(bot3)", "v(out3)-v(bot4)", "v(out4)-v(vrail)"],
             1: ["-v(bot4)", "v(out4)-v(vrail)"]}
    for count, path in paths.items():
        lines += [f"alterparam e{index} = {bit}" for index, bit in enumerate(COUNT_WORDS[count])]
        lines += ["reset", "op", f"let drop = {' + '.join(f'({term})' for term in path)}", f'echo "drop{count} = $&drop"']
    lines += [".endc", ".end", ""]
    found = measures(run_deck(folder, "drops", "\n".join(lines)), [f"drop{count}" for count in paths], "drops")
    return {str(count): found[f"drop{count}"] / DROP_CURRENT_A for count in paths}


SENSE_BLOCKS = [
    "vm_clamp vrail r_clamp 0", "vm_rest vrail r_rest 0",
    "xref r_rest 0 vref nbias pbias ref_ok bias_ref",
    "xsense r_rest 0 tap_por tap_good rail_sense",
    "xpor r_rest 0 tap_por vref nbias ref_ok por_n comparator",
    "xgood r_rest 0 tap_good vref nbias ref_ok rail_good comparator",
    "xclamp r_clamp 0 pbias clamp",
    "xlpor vrail 0 por_n por_in rail_inv", "xlgood vrail 0 rail_good good_in rail_inv",
    *[f"cw_{net} {net} 0 5f" for net in ("vref", "nbias", "pbias", "ref_ok", "tap_por", "tap_good", "por_n",
                                          "rail_good")],
]
SWEEP_LOW_V = 0.6
SWEEP_HIGH_V = 1.85
SWEEP_V_PER_S = 1e3


def sense_run(folder, env):
    """Thresholds of both comparators, and the current of the clamp and of the rest against the rail."""
    # Ramp fast to 0.6 V, then sweep at 1 mV/us to 1.85 V and back. Below about 0.4 V the outputs float
    # near half the rail, so each rising edge is the last one on the way up.
    ramp = 10e-6
    top = ramp + (SWEEP_HIGH_V - SWEEP_LOW_V) / SWEEP_V_PER_S
    turn = top + 10e-6
    stop = turn + (SWEEP_HIGH_V - SWEEP_LOW_V) / SWEEP_V_PER_S
    up, down = f"from={ramp:.6g} to={top:.6g}", f"from={turn:.6g} to={stop:.6g}"
    lines = deck_head("* reference, taps, comparators and clamp against a slow rail sweep", env) + [
        f"vsup vrail 0 pwl(0 0 {ramp:.6g} {SWEEP_LOW_V} {top:.6g} {SWEEP_HIGH_V} {turn:.6g} {SWEEP_HIGH_V} "
        f"{stop:.6g} {SWEEP_LOW_V})",
        *SENSE_BLOCKS,
        ".control", "set num_threads=1", "save v(vrail) v(por_n) v(rail_good) i(vm_clamp) i(vm_rest)",
        f"tran 100n {stop:.6g}",
        "let dpor = v(por_n) - 0.5*v(vrail)", "let dgood = v(rail_good) - 0.5*v(vrail)",
        f"meas tran por_rise find v(vrail) when dpor=0 rise=last {up}",
        f"meas tran por_fall find v(vrail) when dpor=0 fall=1 {down}",
        f"meas tran good_rise find v(vrail) when dgood=0 rise=last {up}",
        f"meas tran good_fall find v(vrail) when dgood=0 fall=1 {down}"]
    names = ["por_rise", "por_fall", "good_rise", "good_fall"]

    # Take both currents on the way up, where the sweep is slow enough to be static
    volts = np.round(np.arange(0.95, 1.851, 0.05), 3)
    for index, volt in enumerate(volts):
        lines += [f"meas tran at{index} when v(vrail)={volt} rise=1 {up}",
                  f"meas tran iclamp{index} find i(vm_clamp) at=at{index}",
                  f"meas tran irest{index} find i(vm_rest) at=at{index}"]
        names += [f"iclamp{index}", f"irest{index}"]
    lines += [".endc", ".end", ""]
    found = measures(run_deck(folder, "sense", "\n".join(lines)), names, "sense")
    return {
        "thresholds": {"por_rise_v": found["por_rise"], "por_fall_v": found["por_fall"],
                       "good_rise_v": found["good_rise"], "good_fall_v": found["good_fall"]},
        "clamp": {"v": volts.tolist(), "i_a": [found[f"iclamp{index}"] for index in range(len(volts))]},
        "iq": {"v": volts.tolist(), "i_a": [found[f"irest{index}"] for index in range(len(volts))]},
    }


def comparator_delay(folder, env, thresholds):
    """Delay of the POR comparator after a 10 ns rail step 0.1 V past each of its thresholds, the longer of
    the two. Rail-good's comparator is the same circuit, and the step stays clear of rail-good's own edges."""
    high = max(thresholds["por_rise_v"], thresholds["good_rise_v"]) + 0.1
    low = thresholds["por_fall_v"] - 0.1
    lines = deck_head("* comparator delay after rail steps across the POR thresholds", env) + [
        f"vsup vrail 0 pwl(0 0 10u {high:.4g} 40u {high:.4g} 40.01u {low:.4g} 70u {low:.4g} 70.01u {high:.4g} 100u {high:.4g})",
        *SENSE_BLOCKS,
        ".control", "set num_threads=1", "save v(vrail) v(por_n)", "tran 10n 100u",
        "let dpor = v(por_n) - 0.5*v(vrail)",
        "meas tran fall_at when dpor=0 fall=1 from=40u to=70u",
        "meas tran rise_at when dpor=0 rise=1 from=70u to=100u", ".endc", ".end", ""]
    found = measures(run_deck(folder, "delay", "\n".join(lines)), ["fall_at", "rise_at"], "delay")
    delay = max(found["fall_at"] - 40.01e-6, found["rise_at"] - 70.01e-6)
    if not delay > 0:
        raise BenchError(f"delay: the comparator delay came out as {delay:g} s")
    return delay


def driver_leakage(folder, env):
    """Current of the switch drivers at 1.2 V, holding the four-stage word, from a transient."""
    rail = 1.2
    lines = deck_head("* stage_drive idle current at 1.2 V", env) + [
        f"xdrive {' '.join(ENABLES)} {DRIVE_PORTS}",
        f"vrail vrail 0 pwl(0 0 1u {rail})", "vout4 out4 0 1.2",
        *enable_sources(4, rail),
        ".control", "set num_threads=1", "save i(vrail)", "tran 10n 10u",
        "meas tran ileak avg i(vrail) from=8u to=10u", ".endc", ".end", ""]
    found = measures(run_deck(folder, "leakage", "\n".join(lines)), ["ileak"], "leakage")
    return -found["ileak"]


# The Liberty of each process whose temperature lies nearest the corner's without running cooler, where
# the kit has one. ss has no library between -40 and 100 C, and its leakage at 0 C is negligible.
LOGIC_LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v28", "ff": "ff_100C_1v65"}


def read_cell_counts(text):
    """Cell counts of a Yosys stat report."""
    counts = {name: int(number) for number, name in re.findall(r"(?m)^\s+(\d+)\s+(sky130_fd_sc_hd__\w+)\s*$", text)}
    if not counts:
        raise BenchError("the synthesis report lists no cells of the kit")
    return counts


def liberty_leakage(text, counts):
    """Total cell leakage (W) of the counted cells from a Liberty file's cell_leakage_power."""
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w)W"', text)
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(unit[1] if unit else "")
    if scale is None:
        raise BenchError("the Liberty file gives no leakage_power_unit of mW, uW, nW or pW")
    total = 0.0
    for name, number in counts.items():
        match = re.search(rf'cell \("{name}"\)(?:(?!\n    cell \().)*?cell_leakage_power\s*:\s*([\d.eE+-]+)', text, re.S)
        if not match:
            raise BenchError(f"the Liberty file has no leakage for {name}")
        total += number * float(match[1]) * scale
    return total


def logic_leakage(folder, process):
    """Leakage of the synthesised search from the kit's Liberty, as a current at the library's voltage."""
    library = LOGIC_LIBERTY.get(process)
    if library is None:
        raise BenchError(f"no Liberty is chosen for the process {process!r}")
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{library}.lib"
    if not liberty.is_file():
        raise BenchError(f"{liberty}: no such Liberty file")
    script = folder / "logic.ys"
    script.write_text(f"read_slang {ROOT}/rtl/stage_search.sv\nsynth -top stage_search\n"
                      f"dfflibmap -liberty {liberty}\nabc -liberty {liberty}\nopt_clean\ntee -o logic_stat.txt stat\n")
    done = subprocess.run(["yosys", "-q", str(script)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode != 0 or not (folder / "logic_stat.txt").is_file():
        raise BenchError(f"yosys failed on the search: {done.stderr.strip()[-300:]}")
    counts = read_cell_counts((folder / "logic_stat.txt").read_text())
    volts = float(re.search(r"_(\d)v(\d+)$", library).expand(r"\1.\2"))
    watts = liberty_leakage(liberty.read_text(errors="replace"), counts)
    print(f"model: the search maps to {sum(counts.values())} cells, leaking {watts * 1e9:.3g} nW in {library}", flush=True)
    return watts / volts


def agreement_run(folder, env, netlist_text):
    """The irail10 deck itself, at the model's corner: the drawn core at -10 dBm into 1.2 V, four stages."""
    deck = (ROOT / "benches" / "irail10.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in deck[1:] if "spice/rect_core.spice" not in line]

    # Name the stages' inner nodes as the netlist does, which the sign-off does for its own decks
    body = [re.sub(r"xcore\.xstage(\d)\.([ab])", lambda match: inner(netlist_text, int(match[1]), match[2]), line)
            for line in body]
    found = measures(run_deck(folder, "agreement", "\n".join(deck_head(f"* {deck[0]}", env) + body)), ["i_ua"],
                     "agreement")
    return found["i_ua"] * 1e-6


# Parameters of the model

def input_gamma(grid, count):
    """In-phase RF current over output current of a stage, the median over the points of a count's fit."""
    chosen = stage_fit.count_points(grid, count)
    if not chosen.any():
        raise BenchError(f"count {count} has no fit points for its input ratio")
    return float(np.median(grid.conductance[chosen] * grid.v_pin[chosen] / grid.current[chosen]))


def open_voltage(grid, amplitude):
    """Stage voltage where the current first crosses zero going up, at one pin amplitude of the grid.
    A row that never crosses gives its last stage voltage if it still delivers there, else its first."""
    row = np.isclose(grid.v_pin, amplitude)
    if row.sum() < 2:
        raise BenchError(f"the stage grid has fewer than two points at V_pin {amplitude} V")
    order = np.argsort(grid.v_d[row])
    voltages, current = grid.v_d[row][order], grid.current[row][order]
    crossing = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
    if len(crossing):
        first = crossing[0]
        return float(np.interp(0.0, current[[first + 1, first]], voltages[[first + 1, first]]))
    return float(voltages[-1] if current[-1] > 0 else voltages[0])


def parameters(env, fits, grid, fine, core, resistance, sense, leakage):
    temp_c = float(env["SIGNOFF_TEMP"])
    v_pin = np.array(stage_fit.PIN_AMPLITUDES_V)
    v_d = np.array(sorted({round(rail / count, 6) for rail in stage_fit.RAILS_V for count in stage_fit.COUNTS}))

    # Rectangular tables from the coarse grid, which holds every pair
    def table(values):
        rows = []
        for amplitude in v_pin:
            row = []
            for voltage in v_d:
                match = np.flatnonzero(np.isclose(grid.v_pin, amplitude) & np.isclose(grid.v_d, voltage))
                if not len(match):
                    raise BenchError(f"the stage grid has no point at V_pin {amplitude} V, V_D {voltage} V")
                row.append(float(values[match[0]]))
            rows.append(row)
        return rows

    ratio = np.array(table(grid.v_a / grid.v_pin))

    # A stage held far above its open-circuit voltage conducts from top to bot through both
    # devices and can return RF power, which the model's source cannot take, so its input
    # conductance is taken as zero there
    conductance = np.array(table(grid.conductance))
    negative = int(np.sum(conductance < 0))
    if negative:
        print(f"model: {negative} points of the drive table return RF power and are taken as 0 S", flush=True)
    conductance = np.maximum(conductance, 0.0).tolist()
    capacitance = table(grid.capacitance)

    # The drawn core loads each stage's drains more than the stage's schematic does, so scale the
    # drive at the devices by the core's own ratio at its run
    share = CORE_RAIL_V / 4
    stage_ratio = np.interp(share, v_d, [np.interp(CORE_PIN_V, v_pin, ratio[:, column]) for column in range(len(v_d))])
    core_ratio = float(np.mean(core["v_a"])) / CORE_PIN_V
    ratio = (ratio * core_ratio / stage_ratio).tolist()

    # The drawn core's feed is what its admittance holds beyond four stages at the same drive
    stage_capacitance = np.interp(share, v_d, [np.interp(CORE_PIN_V, v_pin, np.array(capacitance)[:, column])
                                              for column in range(len(v_d))])
    stage_conductance = np.interp(share, v_d, [np.interp(CORE_PIN_V, v_pin, np.array(conductance)[:, column])
                                              for column in range(len(v_d))])
    gamma = {str(count): input_gamma(fine, count) for count in fits}
    core_conductance = 4 * gamma["4"] * core["current_a"] / CORE_PIN_V

    open_v = [open_voltage(grid, amplitude) for amplitude in v_pin]

    fit_of = lambda fit: {"k": fit.k, "eta": fit.eta, "i_st": fit.i_st, "v_t": fit.v_t,
                          "residual": fit.residual, "points": fit.points}
    return {
        "corner": env["SIGNOFF_CORNER"], "temp_c": temp_c,
        "stage": fit_of(fits[4]),
        "stage_by_count": {str(count): fit_of(fit) for count, fit in fits.items()},
        "drive": {"v_pin": v_pin.tolist(), "v_d": v_d.tolist(), "ratio": ratio, "g_s": conductance,
                  "c_f": capacitance},
        "input_gamma": gamma,
        "open_v": {"v_pin": v_pin.tolist(), "v_d": open_v},
        "c_feed_f": core["c_f"] - 4 * stage_capacitance,
        "core_check": {"v_pin": CORE_PIN_V, "v_rail": CORE_RAIL_V, "stage_ratio": stage_ratio,
                       "core_ratio": core_ratio, "g_from_gamma_s": core_conductance,
                       "g_from_table_s": 4 * stage_conductance, **core},
        "r_chain_ohm": resistance,
        "clamp": sense["clamp"],
        "iq": sense["iq"],
        "i_leak_a": leakage,
        "thresholds": sense["thresholds"],
        "store_f": 1e-6,
        "load": {"sleep_a": 1e-6, "burst_a": 100e-6, "burst_s": 1e-3, "period_s": 0.1},
    }


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")

        # Fit the stage law of each count
        grid = stage_fit.run_stage_grid(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                        *stage_fit.grid_points(), name="stage_grid")
        coarse = grid
        for number in range(1, stage_fit.BAND_PASSES + 1):
            v_pin, v_d = stage_fit.band_points(grid)
            if not len(v_pin):
                break
            grid = stage_fit.merged(grid, stage_fit.run_stage_grid(
                folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], v_pin, v_d, name=f"stage_band{number}"))
        stage_fit.write_grid(folder / "stage_grid.csv", grid, f"rect_stage at {env['SIGNOFF_CORNER']}")
        fits = stage_fit.fit_counts(grid, stage_fit.thermal_voltage(float(env["SIGNOFF_TEMP"])))
        for count, fit in sorted(fits.items(), reverse=True):
            print(f"fit_count{count}_k = {fit.k:.5g}")
            print(f"fit_count{count}_eta = {fit.eta:.5g}")
            print(f"fit_count{count}_ist_a = {fit.i_st:.5g}")
            print(f"fit_count{count}_residual = {fit.residual:.4g}")

        # Take the other blocks at the same corner
        core = core_admittance(folder, env, netlist_text)
        resistance = chain_resistance(folder, env)
        sense = sense_run(folder, env)
        sense["thresholds"]["comparator_delay_s"] = comparator_delay(folder, env, sense["thresholds"])
        drivers = driver_leakage(folder, env)
        logic = logic_leakage(folder, os.environ.get("SIGNOFF_PROCESS", ""))
        print(f"leak_drivers_na = {drivers * 1e9:.4g}")
        print(f"leak_logic_na = {logic * 1e9:.4g}")
        leakage = drivers + logic
        params = parameters(env, fits, coarse, grid, core, resistance, sense, leakage)
        (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
        print(f"model: parameters in {folder / 'model_params.json'}", flush=True)

        # Compare the model with the transistors at -10 dBm
        transistors = agreement_run(folder, env, netlist_text)
        from model import chain_model
        predicted = chain_model.rail_current(chain_model.load_params(folder / "model_params.json"),
                                             AGREEMENT_DBM, 4, AGREEMENT_RAIL_V)
        print(f"agreement_transistor_ua = {transistors * 1e6:.5g}")
        print(f"agreement_model_ua = {predicted * 1e6:.5g}")
        print(f"agreement_pct = {100 * abs(predicted - transistors) / transistors:.4g}")

        # Run the search in cocotb around the model
        started = time.monotonic()
        done = subprocess.run([sys.executable, "-m", "model.search_bench", "--params", str(folder / "model_params.json"),
                               "--out", str(folder / "search")], cwd=ROOT)
        if done.returncode != 0:
            raise BenchError(f"the search bench exited with {done.returncode}")
        results = json.loads((folder / "search" / "search_results.json").read_text())
        for name in ("search_rail_min_v", "search_excess_stages", "search_failures"):
            if name not in results:
                raise BenchError(f"the search bench gave no {name}")
            print(f"{name} = {results[name]}")
        print(f"model: the search bench ran in {time.monotonic() - started:.0f} s", flush=True)
    except (BenchError, stage_fit.StageFitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
