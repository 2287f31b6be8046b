"""Stage fit."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

RF_HZ = 915e6
PIN_AMPLITUDES_V = (0.4, 0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.75, 2.1, 2.5, 2.9)
# The rail runs from 1.2 V to the clamp's knee
RAILS_V = (1.2, 1.45, 1.7)
COUNTS = (1, 2, 3, 4)

# A count holds the rail or not where its chains carry a few microamps against the
# microcontroller's 2 uA average, so each count is fitted where a chain carries 0.5 to 60 uA.
FIT_CURRENT_A = (0.5e-6, 60e-6)

BAND_POINTS = 5

# Points near a stage's open-circuit voltage carry almost no current. Weighting every point by its
# own current alone would let those points dominate, so each weight has a floor of 1% of the largest.
WEIGHT_FLOOR = 0.01

SETTLE_CYCLES = 140
WINDOW_CYCLES = 24
BAND_PASSES = 3
STEPS_PER_CYCLE = 50
SETTLED_TOLERANCE = 0.01

# The smallest currents of the window settle slowest, because the drains' levels move on
# subthreshold currents, so their settling is judged against 3 uA
SETTLED_FLOOR_A = 3e-6
MISS_LIMIT = 0.2

GRID_HEADER = "v_pin_v,v_d_v,v_a_v,i_a,g_s,c_f,settled"


class StageFitError(ValueError):
    """Input or result that the fit cannot use."""


@dataclass(frozen=True)
class StageFit:
    k: float
    eta: float
    i_st: float
    v_t: float
    residual: float
    worst_error: float
    points: int


@dataclass(frozen=True)
class StageGrid:
    """Average behaviour of one stage at each point of a grid of drive and stage voltage."""
    v_pin: np.ndarray
    v_d: np.ndarray
    v_a: np.ndarray
    current: np.ndarray
    conductance: np.ndarray
    capacitance: np.ndarray
    settled: np.ndarray


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def stage_current(v_a, v_d, k, eta, i_st, v_t):
    """Average output current of one stage, square-wave approximation."""
    return 0.5 * i_st * (np.exp((k * np.asarray(v_a) - np.asarray(v_d)) / (eta * v_t)) - 1.0)


# Fit

def _checked(v_a, v_d, current, v_t):
    arrays = []
    for name, values in (("v_a", v_a), ("v_d", v_d), ("current", current)):
        array = np.asarray(values, dtype=float)
        if array.ndim != 1:
            raise StageFitError(f"{name} must be one-dimensional, not of shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise StageFitError(f"{name} holds a value that is not finite")
        arrays.append(array)
    v_a, v_d, current = arrays
    if not len(v_a) == len(v_d) == len(current):
        raise StageFitError(f"v_a, v_d and current differ in length ({len(v_a)}, {len(v_d)}, {len(current)})")
    if len(np.unique(v_a)) < 2 or len(np.unique(v_d)) < 2:
        raise StageFitError("the grid needs at least two drive amplitudes and two stage voltages")
    if len(current) < 4:
        raise StageFitError(f"three parameters need at least four points, not {len(current)}")
    if not current.max() > 0:
        raise StageFitError("no point delivers current, so the stage does not rectify on this grid")
    if not (np.isfinite(v_t) and v_t > 0):
        raise StageFitError(f"thermal voltage {v_t} is not positive")
    return v_a, v_d, current


def _model(params, v_a, v_d):
    half = np.exp(params[0])
    growth = np.exp(np.clip(params[1] * v_a - params[2] * v_d, -700.0, 700.0))
    return half * (growth - 1.0), half, growth


def _start(v_a, v_d, current, scale):
    """Scan the saturation current, solving the exponent linearly at each value."""
    largest = np.abs(current).max()
    lowest = max(-current.min() * 1.0001, largest * 1e-12)

    # Far above threshold the exponent's intercept lies far above the currents, so reach the
    # saturation current that a plain fit of log I gives
    delivering = current > 0
    highest = largest * 1e3
    if delivering.sum() >= 3:
        matrix = np.column_stack((np.ones(delivering.sum()), v_a[delivering], -v_d[delivering]))
        intercept = np.linalg.lstsq(matrix, np.log(current[delivering]), rcond=None)[0][0]
        highest = max(highest, 10.0 * np.exp(min(intercept, 50.0)))
    best = None
    for half in np.geomspace(lowest, highest, 400):
        if np.any(current / half + 1.0 <= 0):
            continue
        target = np.log(current / half + 1.0)
        weight = (current + half) / scale
        matrix = np.column_stack((v_a, -v_d)) * weight[:, None]
        (slope_a, slope_d), *_ = np.linalg.lstsq(matrix, target * weight, rcond=None)
        if slope_a <= 0 or slope_d <= 0:
            continue
        params = np.array([np.log(half), slope_a, slope_d])
        cost = np.sum(((_model(params, v_a, v_d)[0] - current) / scale) ** 2)
        if best is None or cost < best[0]:
            best = (cost, params)
    if best is None:
        raise StageFitError("no starting point with a current that rises with the drive and falls with the stage voltage")
    return best[1]


def _refine(params, v_a, v_d, current, scale, iterations=200):
    """Levenberg-Marquardt on the log of I_ST/2 and the two exponent slopes."""
    damping = 1e-3
    residual = (_model(params, v_a, v_d)[0] - current) / scale
    cost = residual @ residual
    for _ in range(iterations):
        model, half, growth = _model(params, v_a, v_d)
        jacobian = np.column_stack((model, half * growth * v_a, -half * growth * v_d)) / scale[:, None]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        for _ in range(30):
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10.0
                continue
            trial = params + step
            if trial[1] <= 0 or trial[2] <= 0:
                damping *= 10.0
                continue
            trial_residual = (_model(trial, v_a, v_d)[0] - current) / scale
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-14 * max(cost, 1e-30)
                params, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 10.0, 1e-12)
                improved = True
                break
            damping *= 10.0
        if not improved or converged:
            break
    return params


def fit_stage(v_a, v_d, current, v_t):
    """Fit k, eta and I_ST of I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1] to average stage currents."""
    v_a, v_d, current = _checked(v_a, v_d, current, v_t)
    largest = np.abs(current).max()
    scale = np.sqrt(current ** 2 + (WEIGHT_FLOOR * largest) ** 2)
    params = _refine(_start(v_a, v_d, current, scale), v_a, v_d, current, scale)
    log_half, slope_a, slope_d = params
    if not (np.all(np.isfinite(params)) and slope_a > 0 and slope_d > 0):
        raise StageFitError(f"the fit found no positive k and eta (slopes {slope_a:.4g} and {slope_d:.4g} per volt)")
    fitted = _model(params, v_a, v_d)[0]
    return StageFit(
        k=slope_a / slope_d,
        eta=1.0 / (slope_d * v_t),
        i_st=2.0 * np.exp(log_half),
        v_t=v_t,
        residual=float(np.sqrt(np.mean(((fitted - current) / scale) ** 2))),
        worst_error=float(np.max(np.abs(fitted - current)) / largest),
        points=len(current),
    )


def count_points(grid, count):
    """Points of the grid that a chain of count stages runs at: V_D a rail's share, current in the fit window."""
    shares = np.array([rail / count for rail in RAILS_V])
    on_share = np.isclose(grid.v_d[:, None], shares[None, :], rtol=0, atol=1e-6).any(axis=1)
    low, high = FIT_CURRENT_A
    return on_share & grid.settled & (grid.current >= low) & (grid.current <= high)


def fit_counts(grid, v_t, counts=COUNTS):
    """One fit of the stage law for each count, over the points that its chains run at."""
    fits = {}
    for count in counts:
        chosen = count_points(grid, count)
        if chosen.sum() < 4:
            raise StageFitError(f"count {count}: only {chosen.sum()} grid points carry "
                                f"{FIT_CURRENT_A[0] * 1e6:g} to {FIT_CURRENT_A[1] * 1e6:g} uA at its stage voltages")
        fits[count] = fit_stage(grid.v_a[chosen], grid.v_d[chosen], grid.current[chosen], v_t)
    return fits


# Grid files

def read_grid(path):
    """Read a stage grid: pin amplitude, stage voltage, device amplitude, current, conductance, capacitance."""
    path = Path(path)
    if not path.is_file():
        raise StageFitError(f"{path}: no such stage grid file")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].replace(" ", "") != GRID_HEADER:
        raise StageFitError(f"{path}: the first line that is not a comment must be {GRID_HEADER}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 7 or fields[6].strip() not in ("0", "1"):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise StageFitError(f"{path}, line {number}: expected six numbers and a 0 or 1, found {line!r}") from None
    if not rows:
        raise StageFitError(f"{path}: no points after the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StageFitError(f"{path}: a value is not finite")
    return StageGrid(*table[:, :6].T, table[:, 6] == 1)


def write_grid(path, grid, comment=None):
    lines = ([f"# {comment}"] if comment else []) + [GRID_HEADER]
    lines += [f"{p:.6g},{d:.6g},{a:.6g},{i:.8e},{g:.6e},{c:.6e},{int(s)}" for p, d, a, i, g, c, s in
              zip(grid.v_pin, grid.v_d, grid.v_a, grid.current, grid.conductance, grid.capacitance, grid.settled)]
    Path(path).write_text("\n".join(lines) + "\n")


# ngspice runs

def grid_points(amplitudes=PIN_AMPLITUDES_V, rails=RAILS_V, counts=COUNTS):
    voltages = sorted({round(rail / count, 6) for rail in rails for count in counts})
    points = [(a, d) for a in amplitudes for d in voltages]
    return np.array([a for a, _ in points]), np.array([d for _, d in points])


def band_points(grid, rails=RAILS_V, counts=COUNTS, points=BAND_POINTS):
    """Drive amplitudes that span the fit window at each stage voltage that has fewer than three points in it."""
    low, high = FIT_CURRENT_A
    amplitudes, voltages = [], []
    for voltage in sorted({round(rail / count, 6) for rail in rails for count in counts}):
        row = np.isclose(grid.v_d, voltage, rtol=0, atol=1e-6)
        if np.sum(row & grid.settled & (grid.current >= low) & (grid.current <= high)) >= 3:
            continue
        order = np.argsort(grid.v_pin[row])
        v_pin, current = grid.v_pin[row][order], grid.current[row][order]
        above = np.flatnonzero(current >= high)
        top = above[0] if len(above) else len(current) - 1
        below = np.flatnonzero(current[:top] <= low)
        if not len(below) or top == 0:
            raise StageFitError(f"the coarse grid does not cross {low * 1e6:g} uA at V_D {voltage:g} V")

        # Interpolate each end of the window on the rising part of the curve
        first = below[-1]
        start = np.interp(low, current[first:first + 2], v_pin[first:first + 2])
        end = np.interp(high, current[top - 1:top + 1], v_pin[top - 1:top + 1]) if len(above) else v_pin[-1]
        ends = (start, max(end, start + 0.02))
        amplitudes += list(np.linspace(*ends, points))
        voltages += [voltage] * points
    return np.array(amplitudes), np.array(voltages)


def merged(first, second):
    return StageGrid(*(np.concatenate((a, b)) for a, b in zip(
        (first.v_pin, first.v_d, first.v_a, first.current, first.conductance, first.capacitance, first.settled),
        (second.v_pin, second.v_d, second.v_a, second.current, second.conductance, second.capacitance,
         second.settled))))


def stage_deck(header, netlist, v_pin, v_d, rf_hz=RF_HZ):
    """One deck with a rect_stage for each point, each driven differentially and held at its own V_D."""
    period = 1.0 / rf_hz
    stop = (SETTLE_CYCLES + 2 * WINDOW_CYCLES) * period
    middle = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    start = SETTLE_CYCLES * period
    lines = ["* rect_stage on a grid of drive amplitude and stage voltage", f".include {header}",
             f".include {netlist}", ""]
    for index, (amplitude, voltage) in enumerate(zip(v_pin, v_d)):
        lines += [
            f"vp{index} rfp{index} 0 sin(0 {amplitude / 2:.6g} {rf_hz:.6g})",
            f"vn{index} rfn{index} 0 sin(0 {-amplitude / 2:.6g} {rf_hz:.6g})",
            f"vd{index} top{index} 0 dc {voltage:.6g}",
            f"x{index} rfp{index} rfn{index} 0 top{index} 0 rect_stage",
        ]

    # Start the devices' drains near top, where they settle, to shorten the run
    lines += [f".ic v(x{index}.a)={voltage - 0.03:.4g} v(x{index}.b)={voltage - 0.03:.4g}"
              for index, voltage in enumerate(v_d)]

    saves = " ".join(f"i(vd{index}) i(vp{index}) i(vn{index}) v(x{index}.a) v(x{index}.b)" for index in range(len(v_pin)))
    lines += ["", ".control", "set num_threads=1", f"save {saves}",
              f"tran {period / STEPS_PER_CYCLE:.6g} {stop:.6g} 0 {period / STEPS_PER_CYCLE:.6g}",
              "rusage trantime tranpoints",
              f"let sine = sin(2*pi*{rf_hz:.6g}*time)",
              f"let cosine = cos(2*pi*{rf_hz:.6g}*time)"]

    # Take the current in two windows, and the fundamentals of the drive current and the devices' drive
    window = f"from={middle:.6g} to={stop:.6g}"
    for index in range(len(v_pin)):
        lines += [
            f"meas tran early{index} avg i(vd{index}) from={start:.6g} to={middle:.6g}",
            f"meas tran late{index} avg i(vd{index}) {window}",
            f"let drive{index} = (i(vn{index}) - i(vp{index}))/2",
            f"let device{index} = v(x{index}.a) - v(x{index}.b)",
            f"let product{index} = drive{index}*sine",
            f"meas tran isin{index} avg product{index} {window}",
            f"let product{index} = drive{index}*cosine",
            f"meas tran icos{index} avg product{index} {window}",
            f"let product{index} = device{index}*sine",
            f"meas tran asin{index} avg product{index} {window}",
            f"let product{index} = device{index}*cosine",
            f"meas tran acos{index} avg product{index} {window}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MEASURES = ("early", "late", "isin", "icos", "asin", "acos")


def read_run_log(path, v_pin, rf_hz=RF_HZ):
    """Grid results of a run's log, checked for errors, failed measures and settling."""
    path = Path(path)
    if not path.is_file():
        raise StageFitError(f"{path}: no such ngspice log")
    text = path.read_text(errors="replace")
    trouble = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!.*|.*timestep too small.*)$", text)
    if trouble:
        raise StageFitError(f"{path}: ngspice reported {trouble[0].strip()!r}")
    points = len(v_pin)
    found = {name: np.full(points, np.nan) for name in MEASURES}
    for name, index, value in re.findall(rf"(?m)^({'|'.join(MEASURES)})(\d+)\s*=\s*(\S+)", text):
        index = int(index)
        if index >= points:
            raise StageFitError(f"{path}: a measure of point {index}, but the grid has {points} points")
        try:
            found[name][index] = float(value)
        except ValueError:
            raise StageFitError(f"{path}: the measure {name}{index} is {value!r}, not a number") from None
    missing = sorted({int(index) for values in found.values() for index in np.flatnonzero(~np.isfinite(values))})
    if missing:
        raise StageFitError(f"{path}: no result for points {missing}")
    early, late = found["early"], found["late"]

    settled = np.abs(late - early) <= SETTLED_TOLERANCE * np.maximum(np.abs(late), SETTLED_FLOOR_A)

    # Fundamentals: the averages of x sin and x cos are half the quadrature parts
    v_pin = np.asarray(v_pin, dtype=float)
    omega = 2 * np.pi * rf_hz
    conductance = 2 * found["isin"] / v_pin
    capacitance = 2 * found["icos"] / v_pin / omega
    device = 2 * np.hypot(found["asin"], found["acos"])
    return late, conductance, capacitance, device, settled


def run_stage_grid(folder, header, netlist, v_pin, v_d, name="stage_grid"):
    """Write and run a grid deck in folder (one ngspice thread) and return its StageGrid."""
    folder = Path(folder)
    for path, what in ((Path(header), "kit header"), (Path(netlist), "netlist")):
        if not path.is_file():
            raise StageFitError(f"{path}: no {what}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(stage_deck(Path(header).resolve(), Path(netlist).resolve(), v_pin, v_d))
    print(f"stage fit: running {len(v_pin)} points in {deck}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise StageFitError(f"ngspice exited with {done.returncode}; see {log}")
    current, conductance, capacitance, device, settled = read_run_log(log, v_pin)
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
    print(f"stage fit: ngspice analysis took {cpu[1] if cpu else 'an unknown number of'} s", flush=True)
    drifting = np.flatnonzero(~settled & (current > 0))
    if len(drifting):
        print(f"stage fit: {len(drifting)} points that deliver current still drift by more than "
              f"{SETTLED_TOLERANCE:.0%}, and are left out of the fits", flush=True)
    return StageGrid(np.asarray(v_pin, float), np.asarray(v_d, float), device, current, conductance, capacitance,
                     settled)


# Report

def engineering(value, unit):
    for factor, prefix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= 0.99995 * factor or factor == 1e-15:
            return f"{value / factor:.4g} {prefix}{unit}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def count_errors(grid, fit, count):
    chosen = count_points(grid, count)
    fitted = stage_current(grid.v_a[chosen], grid.v_d[chosen], fit.k, fit.eta, fit.i_st, fit.v_t)
    return fitted / grid.current[chosen] - 1.0


def report(fits, grid, corner, temp_c, netlist, folder):
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    low, high = FIT_CURRENT_A
    lines = [
        "# Stage fit",
        "",
        "Each rect_stage is described by the square-wave approximation of the reference article "
        "\"Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power "
        "Applications\" (Section II), I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1]. V_A is the "
        "differential drive amplitude at the devices (the fundamental of the voltage between the two drains, "
        "behind the coupling capacitors) and V_D the stage's output voltage.",
        "",
        f"A chain of n stages runs each stage at V_D = V_rail/n, so the stage is fitted once for each count, "
        f"over the grid points at the stage voltages 1.2/n, 1.45/n and 1.7/n V where a chain carries "
        f"{low * 1e6:g} to {high * 1e6:g} uA. That is where a count holds the rail or loses it against the "
        "microcontroller's load. Above that the clamp takes the surplus, and below it the count cannot hold.",
        "",
        "| count | k | eta | I_ST | points | rms error | worst error |",
        "|---|---|---|---|---|---|---|",
    ]
    for count, fit in sorted(fits.items(), reverse=True):
        errors = count_errors(grid, fit, count)
        lines.append(f"| {count} | {fit.k:.3f} | {fit.eta:.2f} | {engineering(fit.i_st, 'A')} | {fit.points} | "
                     f"{np.sqrt(np.mean(errors ** 2)):.0%} | {np.abs(errors).max():.0%} |")
    lines += [
        "",
        "## What the values mean",
        "",
        "In the article's analysis, k is the amplitude of the square wave that delivers the sine's power, "
        "so it lies a little below 1, and eta is the subthreshold slope factor, 1.2 to 1.6 for these devices. "
        "The fitted values are far from that. The stage's devices are driven above threshold over most of the "
        "range that the chain uses, so the current grows more slowly than an exponential with the drive, and "
        "it falls almost linearly with the stage voltage, as from a source with an internal resistance. "
        "The form can follow that only with a large eta, which makes the exponent shallow in V_D, and a "
        "large k, which restores its slope in V_A. The form is kept, with the parameters that the article "
        "names, and its values are local to each count. Do not read k and eta as device properties.",
        "",
        "Count 1 fits worst. Its stages sit at 1.2 to 1.7 V, and a stage's open-circuit voltage there lies "
        "about 0.3 V above a line through the origin in V_A, which the form cannot give, because its "
        "open-circuit voltage is k V_A. The fit then trades the points of one stage voltage against another. "
        "At some corners it runs to its linear limit (k and eta both very large, with the current almost "
        "independent of V_D), which the model bench prints as it is. The model's count 1 is therefore "
        "the least reliable of the four, and a count-1 figure of the model should be read with that in mind.",
        "",
        "The same runs give each stage's input conductance. Its in-phase RF current is close to a fixed "
        "multiple of its output current (about 1.85 to 1.95 at tt for counts 2 to 4), in line with the "
        "article's input-power relation, so the model takes the conductance from the fitted current and that "
        "ratio rather than from the coarse table.",
        "",
        "## Grid",
        "",
        f"Each point is a transient of {SETTLE_CYCLES + 2 * WINDOW_CYCLES} cycles at {RF_HZ / 1e6:g} MHz, "
        "with the drive from ideal sources at the stage's pins, bot and vss at 0 V and top held at V_D. "
        f"The current is averaged over the last {WINDOW_CYCLES} cycles, and the window before it must agree "
        f"within {SETTLED_TOLERANCE:.0%} of the larger of the current and {SETTLED_FLOOR_A * 1e6:g} uA. A point "
        "that has not settled is left out of the fits. The same "
        "window gives the stage's input conductance and capacitance, which the model uses to find the drive "
        f"from the source. A coarse grid comes first, and up to {BAND_PASSES} more runs place "
        f"{BAND_POINTS} points across the fit window at each stage voltage that has fewer than three.",
        "",
        "| V_pin (V) | V_D (V) | V_A (V) | current (uA) | G (uS) | C (fF) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {p:.3g} | {d:.3g} | {a:.3f} | {i * 1e6:.4g} | {g * 1e6:.4g} | {c * 1e15:.3g} |"
              for p, d, a, i, g, c, settled in zip(grid.v_pin, grid.v_d, grid.v_a, grid.current, grid.conductance,
                                                   grid.capacitance, grid.settled) if i > 0 and settled]
    lines += [
        "",
        "Points where the stage delivers no current (its open-circuit voltage lies below V_D) and points "
        "that had not settled are left out of the table.",
        "",
        "## Run",
        "",
        f"This page was written by `make fit` from an {version[0] if version else 'ngspice'} run at the "
        f"{corner} corner ({temp_c:g} C), with the PDK and the netlist {shown(netlist)} "
        f"(SHA-256 {hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]}) as the sign-off gives them "
        f"to the model bench. The deck and its log are in {shown(folder)}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit k, eta and I_ST of rect_stage for each count from ngspice runs.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="kit header from the sign-off (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding rect_stage (default $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")),
                        help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--report", help="Markdown file to write")
    parser.add_argument("--grid", help="refit the stage grid of an earlier run (its stage_grid.csv) instead of running one")
    args = parser.parse_args(argv)

    try:
        if args.grid:
            grid = read_grid(args.grid)
            args.netlist = args.netlist or str(Path(args.grid).parent / "cells.spice")
            args.folder = args.folder or str(Path(args.grid).parent)
            if not np.isfinite(args.temp):
                raise StageFitError("no temperature given ($SIGNOFF_TEMP or --temp)")
            fits = fit_counts(grid, thermal_voltage(args.temp))
            return finish(args, fits, grid)
        if not args.header or not args.netlist or not args.folder:
            raise StageFitError("the kit header, the netlist and the run folder must be given "
                                "(run through signoff, or pass --header, --netlist and --folder)")
        if not np.isfinite(args.temp):
            raise StageFitError("no temperature given ($SIGNOFF_TEMP or --temp)")
        grid = run_stage_grid(args.folder, args.header, args.netlist, *grid_points(), name="stage_grid")
        for number in range(1, BAND_PASSES + 1):
            v_pin, v_d = band_points(grid)
            if not len(v_pin):
                break
            grid = merged(grid, run_stage_grid(args.folder, args.header, args.netlist, v_pin, v_d,
                                               name=f"stage_band{number}"))
        write_grid(Path(args.folder) / "stage_grid.csv", grid, f"rect_stage at {args.corner}")
        grid = read_grid(Path(args.folder) / "stage_grid.csv")
        fits = fit_counts(grid, thermal_voltage(args.temp))
        return finish(args, fits, grid)
    except StageFitError as error:
        print(f"stage fit: {error}", file=sys.stderr)
        return 1


def finish(args, fits, grid):
    for count, fit in sorted(fits.items(), reverse=True):
        print(f"stage fit: count {count}: k {fit.k:.4f}, eta {fit.eta:.4f}, I_ST {engineering(fit.i_st, 'A')}, "
              f"residual {fit.residual:.3g} over {fit.points} points", flush=True)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(fits, grid, args.corner, args.temp, args.netlist, args.folder))
        print(f"stage fit: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
