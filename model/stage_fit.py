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
KIT_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27.0)}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

RF_HZ = 915e6
DRIVE_AMPLITUDES_V = (0.4, 0.55, 0.7)
STAGE_VOLTAGES_V = (0.1, 0.2, 0.3, 0.4)

# Points near a stage's open-circuit voltage carry almost no current. Weighting every point by its
# own current alone would let those points dominate, so each weight has a floor of 1% of the largest.
WEIGHT_FLOOR = 0.01

SETTLE_CYCLES = 1000
WINDOW_CYCLES = 40
STEPS_PER_CYCLE = 50
SETTLED_TOLERANCE = 0.01
MISS_LIMIT = 0.2

CSV_HEADER = "v_a_v,v_d_v,i_a"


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
    best = None
    for half in np.geomspace(lowest, largest * 1e3, 400):
        if np.any(current / half + 1.0 <= 0):
            continue
        target = np.log(current / half + 1.0)
        weight = (current + half) / scale
        matrix = np.column_stack((v_a, -v_d)) * weight[:, None]
        (slope_a, slope_d), *_ = np.linalg.lstsq(matrix, target * weight, rcond=None)
        params = np.array([np.log(half), slope_a, slope_d])
        cost = np.sum(((_model(params, v_a, v_d)[0] - current) / scale) ** 2)
        if best is None or cost < best[0]:
            best = (cost, params)
    if best is None:
        raise StageFitError("no starting point found for the fit")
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


# Input files

def read_currents(path):
    """Read a table of drive amplitude, stage voltage and average current."""
    path = Path(path)
    if not path.is_file():
        raise StageFitError(f"{path}: no such file of stage currents")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].replace(" ", "") != CSV_HEADER:
        raise StageFitError(f"{path}: the first line that is not a comment must be {CSV_HEADER}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise StageFitError(f"{path}, line {number}: expected three numbers, found {line!r}") from None
    if not rows:
        raise StageFitError(f"{path}: no points after the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StageFitError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1], table[:, 2]


def write_currents(path, v_a, v_d, current, comment=None):
    lines = ([f"# {comment}"] if comment else []) + [CSV_HEADER] + [f"{a:.6g},{d:.6g},{i:.8e}" for a, d, i in zip(v_a, v_d, current)]
    Path(path).write_text("\n".join(lines) + "\n")


# ngspice runs

def kit_header(process="tt", temp_c=27.0):
    return f".lib {KIT_LIBRARY} {process}\n.temp {temp_c:g}\n"


def grid(amplitudes=DRIVE_AMPLITUDES_V, voltages=STAGE_VOLTAGES_V):
    points = [(a, d) for a in amplitudes for d in voltages]
    return np.array([a for a, _ in points]), np.array([d for _, d in points])


def stage_deck(header, netlist, v_a, v_d, rf_hz=RF_HZ):
    """One deck with a rect_stage for each point, each driven differentially and held at its own V_D."""
    period = 1.0 / rf_hz
    stop = (SETTLE_CYCLES + 2 * WINDOW_CYCLES) * period
    middle = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    start = SETTLE_CYCLES * period
    lines = ["* rect_stage currents on a grid of drive amplitude and stage voltage", header.rstrip(),
             f".include {netlist}", ""]
    for index, (amplitude, voltage) in enumerate(zip(v_a, v_d)):
        lines += [
            f"* point {index}",
            f"vp{index} rfp{index} 0 sin(0 {amplitude / 2:.6g} {rf_hz:.6g})",
            f"vn{index} rfn{index} 0 sin(0 {-amplitude / 2:.6g} {rf_hz:.6g})",
            f"vd{index} top{index} 0 dc {voltage:.6g}",
            f"x{index} rfp{index} rfn{index} 0 top{index} 0 rect_stage",
        ]
    saves = " ".join(f"i(vd{index})" for index in range(len(v_a)))
    lines += ["", ".control", "set num_threads=1", f"save {saves}",
              f"tran {period / STEPS_PER_CYCLE:.6g} {stop:.6g} 0 {period / STEPS_PER_CYCLE:.6g}"]
    for index in range(len(v_a)):
        lines.append(f"meas tran early{index} avg i(vd{index}) from={start:.6g} to={middle:.6g}")
        lines.append(f"meas tran late{index} avg i(vd{index}) from={middle:.6g} to={stop:.6g}")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def read_run_log(path, points):
    """Average currents of a run's log, checked for errors, failed measures and settling."""
    path = Path(path)
    if not path.is_file():
        raise StageFitError(f"{path}: no such ngspice log")
    text = path.read_text(errors="replace")
    trouble = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!.*|.*timestep too small.*)$", text)
    if trouble:
        raise StageFitError(f"{path}: ngspice reported {trouble[0].strip()!r}")
    early, late = np.full(points, np.nan), np.full(points, np.nan)
    for kind, index, value in re.findall(r"(?m)^(early|late)(\d+)\s*=\s*(\S+)", text):
        index = int(index)
        if index >= points:
            raise StageFitError(f"{path}: a measure of point {index}, but the grid has {points} points")
        try:
            (early if kind == "early" else late)[index] = float(value)
        except ValueError:
            raise StageFitError(f"{path}: the measure {kind}{index} is {value!r}, not a number") from None
    missing = [index for index in range(points) if not (np.isfinite(early[index]) and np.isfinite(late[index]))]
    if missing:
        raise StageFitError(f"{path}: no average current for points {missing}")
    size = np.maximum(np.abs(late), WEIGHT_FLOOR * np.abs(late).max())
    unsettled = np.flatnonzero(np.abs(late - early) > SETTLED_TOLERANCE * size)
    if len(unsettled):
        raise StageFitError(f"{path}: points {unsettled.tolist()} still drift by more than "
                            f"{SETTLED_TOLERANCE:.0%} between the two windows")
    return late


def run_stage_currents(folder, header, netlist, v_a, v_d):
    """Write and run the grid deck in folder (one ngspice thread) and return the average currents."""
    folder = Path(folder)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StageFitError(f"{netlist}: no rect_stage netlist (run make netlists)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "stage_grid.sp"
    log = folder / "stage_grid.log"
    deck.write_text(stage_deck(header, netlist.resolve(), v_a, v_d))
    print(f"stage fit: running {len(v_a)} points in {deck}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise StageFitError(f"ngspice exited with {done.returncode}; see {log}")
    current = read_run_log(log, len(v_a))
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
    print(f"stage fit: ngspice analysis took {cpu[1] if cpu else 'an unknown number of'} s", flush=True)
    return current


# Report

def engineering(value, unit):
    for factor, prefix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= 0.99995 * factor or factor == 1e-15:
            return f"{value / factor:.4g} {prefix}{unit}"


def points_text(points):
    return ", ".join(f"V_A {a:.3g} V with V_D {d:.3g} V" for a, d in points)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(fit, v_a, v_d, current, corner, temp_c, netlist, folder):
    fitted = stage_current(v_a, v_d, fit.k, fit.eta, fit.i_st, fit.v_t)
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    lines = [
        "# Stage fit",
        "",
        "One rect_stage is fitted to the square-wave approximation of the reference article "
        "\"Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power "
        "Applications\" (Section II), I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1]. "
        "V_A is the differential drive amplitude and V_D the stage's output voltage.",
        "",
        "| parameter | value |",
        "|---|---|",
        f"| k | {fit.k:.4f} |",
        f"| eta | {fit.eta:.4f} |",
        f"| I_ST | {engineering(fit.i_st, 'A')} |",
        f"| V_t | {fit.v_t * 1e3:.3f} mV ({temp_c:g} C) |",
        f"| residual (rms, relative) | {fit.residual:.3g} |",
        f"| worst point error (of the largest current) | {fit.worst_error:.3g} |",
        "",
        "## Grid",
        "",
        f"Each point is a transient of {SETTLE_CYCLES + 2 * WINDOW_CYCLES} cycles at {RF_HZ / 1e6:g} MHz, "
        f"with the drive from ideal sources, bot and vss at 0 V and top held at V_D. The current is "
        f"averaged over the last {WINDOW_CYCLES} cycles, and the window before it must agree within "
        f"{SETTLED_TOLERANCE:.0%} (of at least {WEIGHT_FLOOR:.0%} of the largest current).",
        "",
        "| V_A (V) | V_D (V) | ngspice (uA) | fit (uA) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {a:.3g} | {d:.3g} | {i * 1e6:.4g} | {f * 1e6:.4g} |" for a, d, i, f in zip(v_a, v_d, current, fitted)]
    size = np.maximum(np.abs(current), WEIGHT_FLOOR * np.abs(current).max())
    misses = [(a, d) for a, d, miss in zip(v_a, v_d, np.abs(fitted - current) > MISS_LIMIT * size) if miss]
    flipped = [(a, d) for a, d, i, f in zip(v_a, v_d, current, fitted) if i * f < 0]
    lines += ["", f"Each point is held to {MISS_LIMIT:.0%} of its own current or of {WEIGHT_FLOOR:.0%} of the "
              "largest current, whichever is larger, because the fit weights its points the same way. "]
    if misses:
        lines[-1] += f"The fit misses {len(misses)} of {fit.points} points ({points_text(misses)})."
    else:
        lines[-1] += "The fit is within that at every point."
    if flipped:
        lines[-1] += (f" The fit and the simulation differ in sign at {points_text(flipped)}, "
                      "which lies near the stage's open-circuit voltage.")
    lines += [
        "",
        "## Run",
        "",
        f"This page was written by `make fit` (model/stage_fit.py) from an {version[0] if version else 'ngspice'} run "
        f"at the {corner} corner, with the PDK loaded by `.lib` and the netlist {shown(netlist)} "
        f"(SHA-256 {hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]}). "
        f"The deck and its log are in {shown(folder)}, and you regenerate the page with `make fit`.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit k, eta and I_ST of rect_stage from ngspice runs.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default="build/xschem/rect_stage.spice")
    parser.add_argument("--folder", help="run folder (default build/fit/CORNER)")
    parser.add_argument("--report", help="Markdown file to write")
    args = parser.parse_args(argv)

    process, temp_c = CORNERS[args.corner]
    folder = Path(args.folder or ROOT / "build" / "fit" / args.corner)
    netlist = Path(args.netlist)
    try:
        v_a, v_d = grid()
        current = run_stage_currents(folder, kit_header(process, temp_c), netlist, v_a, v_d)
        write_currents(folder / "stage_currents.csv", v_a, v_d, current)
        v_a, v_d, current = read_currents(folder / "stage_currents.csv")
        fit = fit_stage(v_a, v_d, current, thermal_voltage(temp_c))
    except StageFitError as error:
        print(f"stage fit: {error}", file=sys.stderr)
        return 1
    print(f"stage fit: k {fit.k:.4f}, eta {fit.eta:.4f}, I_ST {engineering(fit.i_st, 'A')}, "
          f"residual {fit.residual:.3g}", flush=True)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(fit, v_a, v_d, current, args.corner, temp_c, args.netlist, folder))
        print(f"stage fit: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
