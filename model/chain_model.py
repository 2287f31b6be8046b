"""Averaged chain model."""

import ast
import json
import math
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RF_SOURCE = ROOT / "benches" / "rf_source.inc"
SOURCE_SUBCKT = "rf_source_sensed"
GROUND = "vss"
PORTS = ("rf_p", "rf_n")

CLOCK_PERIOD_S = 30517578e-12
RAIL_FLOOR_V = 1.2

# chains of n stages that feed the rail in parallel, for each count n
CHAINS = {4: 1, 3: 1, 2: 2, 1: 4}
STAGES = 4

# The microcontroller load fades out below 0.3 V, as the transistor benches' load does.
LOAD_FADE_V = 0.3

RAIL_GRID_STEP_V = 0.002
RAIL_SOLVE_STEP_V = 0.01
EXPONENT_LIMIT = 700.0


class ModelError(ValueError):
    """Input or state that the model cannot use."""


# Tables

def _axis_position(axis, values):
    """Segment index, fraction within it and the outside mask of values on an increasing axis."""
    values = np.asarray(values, dtype=float)
    outside = (values < axis[0]) | (values > axis[-1])
    clipped = np.clip(values, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, clipped, side="right") - 1, 0, len(axis) - 2)
    fraction = (clipped - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction, outside


@dataclass
class Table1D:
    name: str
    x: np.ndarray
    y: np.ndarray

    def __call__(self, values):
        index, fraction, _ = _axis_position(self.x, values)
        return self.y[index] + fraction * (self.y[index + 1] - self.y[index])

    def outside(self, values):
        return _axis_position(self.x, values)[2]


@dataclass
class Table2D:
    name: str
    x: np.ndarray
    y: np.ndarray
    z: np.ndarray

    def __call__(self, x_values, y_values):
        row, row_fraction, _ = _axis_position(self.x, x_values)
        column, column_fraction, _ = _axis_position(self.y, y_values)
        low = self.z[row, column] + column_fraction * (self.z[row, column + 1] - self.z[row, column])
        high = self.z[row + 1, column] + column_fraction * (self.z[row + 1, column + 1] - self.z[row + 1, column])
        return low + row_fraction * (high - low)

    def outside(self, x_values, y_values):
        """Masks of the lookups that were clipped on each axis, as (low x, high x, low y, high y)."""
        x_values, y_values = np.asarray(x_values, dtype=float), np.asarray(y_values, dtype=float)
        return x_values < self.x[0], x_values > self.x[-1], y_values < self.y[0], y_values > self.y[-1]


# Parameter file

@dataclass(frozen=True)
class Stage:
    k: float
    eta: float
    i_st: float
    v_t: float


@dataclass(frozen=True)
class Thresholds:
    por_rise_v: float
    por_fall_v: float
    good_rise_v: float
    good_fall_v: float
    comparator_delay_s: float


@dataclass(frozen=True)
class Load:
    sleep_a: float
    burst_a: float
    burst_s: float
    period_s: float


@dataclass
class Params:
    path: Path
    corner: str
    temp_c: float
    stage: Stage
    stages: dict
    gamma: dict
    open_v: "Table1D | None"
    ratio: Table2D
    g_s: Table2D
    c_f: Table2D
    c_feed_f: float
    r_chain_ohm: dict
    clamp: Table1D
    iq: Table1D
    i_leak_a: float
    thresholds: Thresholds
    store_f: float
    load: Load
    source: "Source"
    clips: Counter = field(default_factory=Counter)
    cache: dict = field(default_factory=dict, repr=False)


def _entry(data, key, where):
    if not isinstance(data, dict):
        raise ModelError(f"{where or 'the file'} must be an object")
    if key not in data:
        raise ModelError(f"{where + '.' if where else ''}{key} is missing")
    return data[key]


def _number(data, key, where="", positive=False, nonnegative=False):
    value = _entry(data, key, where)
    name = f"{where + '.' if where else ''}{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{name} is {value}, but must be positive")
    if nonnegative and value < 0:
        raise ModelError(f"{name} is {value}, but must not be negative")
    return float(value)


def _array(value, name, dimensions):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a table of numbers") from None
    if array.ndim != dimensions:
        raise ModelError(f"{name} must have {dimensions} dimension(s), not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _axis(value, name):
    axis = _array(value, name, 1)
    if len(axis) < 2 or not np.all(np.diff(axis) > 0):
        raise ModelError(f"{name} must hold at least two values in increasing order")
    return axis


def _curve(data, key, x_key="v", y_key="i_a"):
    table = _entry(data, key, "")
    x = _axis(_entry(table, x_key, key), f"{key}.{x_key}")
    y = _array(_entry(table, y_key, key), f"{key}.{y_key}", 1)
    if len(y) != len(x):
        raise ModelError(f"{key}.{y_key} has {len(y)} values for {len(x)} points")
    return Table1D(key, x, y)


def read_json(path, kind, error=ModelError):
    """Contents of a JSON file, or error naming the kind of file that is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {kind} file")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a JSON {kind} file ({problem})") from None


def load_params(path, source=RF_SOURCE):
    """Read and check a parameter file of one corner; the bench network comes from source."""
    path = Path(path)
    data = read_json(path, "parameter")
    try:
        return _params(path, data, read_source(source))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _stage(data, where):
    return Stage(k=_number(data, "k", where, positive=True), eta=_number(data, "eta", where, positive=True),
                 i_st=_number(data, "i_st", where, positive=True), v_t=_number(data, "v_t", where, positive=True))


def _params(path, data, source):
    stage = _stage(_entry(data, "stage", ""), "stage")

    # Each count may carry its own fit of the stage law, over the stage voltages of its chains
    stages = {count: stage for count in CHAINS}
    if "stage_by_count" in data:
        by_count = _entry(data, "stage_by_count", "")
        stages = {count: _stage(_entry(by_count, str(count), "stage_by_count"), f"stage_by_count.{count}")
                  for count in CHAINS}

    # A parked stage floats where its current crosses zero, measured against the pin amplitude
    open_v = None
    if "open_v" in data:
        open_v = _curve(data, "open_v", "v_pin", "v_d")

    # With input_gamma, a stage's input conductance follows its output current, by a ratio for each count
    gamma = {}
    if "input_gamma" in data:
        ratios = _entry(data, "input_gamma", "")
        gamma = {count: _number(ratios, str(count), "input_gamma", positive=True) for count in CHAINS}

    drive = _entry(data, "drive", "")
    v_pin = _axis(_entry(drive, "v_pin", "drive"), "drive.v_pin")
    v_d = _axis(_entry(drive, "v_d", "drive"), "drive.v_d")
    grids = {}
    for key in ("ratio", "g_s", "c_f"):
        grid = _array(_entry(drive, key, "drive"), f"drive.{key}", 2)
        if grid.shape != (len(v_pin), len(v_d)):
            raise ModelError(f"drive.{key} has shape {grid.shape}, but the grid is "
                             f"{len(v_pin)} pin amplitudes by {len(v_d)} stage voltages")
        if np.any(grid < 0):
            raise ModelError(f"drive.{key} holds a negative value")
        grids[key] = Table2D(f"drive.{key}", v_pin, v_d, grid)

    chains = _entry(data, "r_chain_ohm", "")
    resistance = {count: _number(chains, str(count), "r_chain_ohm", nonnegative=True) for count in CHAINS}

    levels = _entry(data, "thresholds", "")
    thresholds = Thresholds(**{key: _number(levels, key, "thresholds", positive=True) for key in
                               ("por_rise_v", "por_fall_v", "good_rise_v", "good_fall_v", "comparator_delay_s")})
    if not thresholds.por_fall_v < thresholds.por_rise_v:
        raise ModelError("thresholds.por_fall_v must lie below por_rise_v")
    if not thresholds.good_fall_v < thresholds.good_rise_v:
        raise ModelError("thresholds.good_fall_v must lie below good_rise_v")
    if thresholds.comparator_delay_s >= CLOCK_PERIOD_S:
        raise ModelError("thresholds.comparator_delay_s must be shorter than a clock period")

    load_data = _entry(data, "load", "")
    load = Load(**{key: _number(load_data, key, "load", positive=True)
                   for key in ("sleep_a", "burst_a", "burst_s", "period_s")})
    if load.burst_s >= load.period_s:
        raise ModelError("load.burst_s must be shorter than load.period_s")

    clamp = _curve(data, "clamp")
    if clamp.x[-1] <= thresholds.good_rise_v:
        raise ModelError("the clamp table must reach above thresholds.good_rise_v")

    return Params(
        path=path,
        corner=str(data.get("corner", "")),
        temp_c=_number(data, "temp_c"),
        stage=stage,
        stages=stages,
        gamma=gamma,
        open_v=open_v,
        ratio=grids["ratio"], g_s=grids["g_s"], c_f=grids["c_f"],
        c_feed_f=_number(data, "c_feed_f", nonnegative=True),
        r_chain_ohm=resistance,
        clamp=clamp,
        iq=_curve(data, "iq"),
        i_leak_a=_number(data, "i_leak_a"),
        thresholds=thresholds,
        store_f=_number(data, "store_f", positive=True),
        load=load,
        source=source,
    )


# Bench network

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
EXPRESSION_FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow, "exp": math.exp, "log": math.log, "log10": math.log10}


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)


def evaluate(expression, names):
    """Value of a SPICE brace expression of numbers, the given names, + - * / and a few functions."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            return operations[type(node.op)]()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in EXPRESSION_FUNCTIONS
                and not node.keywords):
            return EXPRESSION_FUNCTIONS[node.func.id](*(value(argument) for argument in node.args))
        raise ModelError(f"cannot evaluate {ast.dump(node)} in {expression!r}")

    try:
        result = value(ast.parse(expression.replace("^", "**"), mode="eval"))
    except SyntaxError:
        raise ModelError(f"{expression!r} is not an expression") from None
    except (ArithmeticError, ValueError, TypeError) as error:
        raise ModelError(f"{expression!r} has no value ({error})") from None
    if not isinstance(result, float) or not math.isfinite(result):
        raise ModelError(f"{expression!r} gives {result!r}, not a finite number")
    return result


@dataclass(frozen=True)
class Source:
    """The bench network seen from the core's pins, as a Thevenin equivalent per volt of generator amplitude."""
    path: Path
    frequency_hz: float
    amplitude: str
    parameter: str
    open_voltage: complex
    impedance: complex

    def generator_amplitude(self, p_dbm):
        return evaluate(self.amplitude, {self.parameter: p_dbm})

    def pin_amplitude(self, p_dbm, admittance):
        """Peak differential amplitude at the pins with the core's admittance between them."""
        return np.abs(self.open_voltage * self.generator_amplitude(p_dbm) / (1.0 + self.impedance * admittance))


def _subckt_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    lines, inside, header = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == SOURCE_SUBCKT:
            inside, header = True, words
        elif inside and words[0].lower() == ".ends":
            return header, lines
        elif inside:
            lines.append(line.split(";")[0].strip())
    raise ModelError(f"{path}: no complete .subckt {SOURCE_SUBCKT}")


def read_source(path=RF_SOURCE):
    """Parse the bench network and reduce it, by nodal analysis, to its Thevenin equivalent at the core's pins."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such bench network")
    header, lines = _subckt_lines(path)
    defaults = dict(word.split("=", 1) for word in header[2:] if "=" in word)
    if len(defaults) != 1:
        raise ModelError(f"{path}: {SOURCE_SUBCKT} must take exactly one parameter, the available power")
    parameter = next(iter(defaults))

    # Sort the elements
    branches, shorts, generator = [], [], None
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rlc" and len(words) == 4:
            branches.append((kind, words[1], words[2], spice_number(words[3]), words[0]))
        elif kind == "v" and len(words) == 4 and spice_number(words[3]) == 0:
            shorts.append((words[1], words[2]))
        elif kind == "v" and re.search(r"sin\s*\(", line, re.IGNORECASE):
            wave = re.search(r"sin\s*\(\s*(\S+)\s+\{([^}]*)\}\s+(\S+)\s*\)", line, re.IGNORECASE)
            if generator is not None or not wave or spice_number(wave[1]) != 0:
                raise ModelError(f"{path}: cannot read the generator {line!r}")
            generator = (words[1], words[2], wave[2], spice_number(wave[3]))
        elif kind == "h":
            continue
        else:
            raise ModelError(f"{path}: cannot read {line!r}")
    if generator is None:
        raise ModelError(f"{path}: no sine generator in {SOURCE_SUBCKT}")
    plus, minus, amplitude, frequency = generator
    evaluate(amplitude, {parameter: spice_number(defaults[parameter])})

    # Merge the ammeters' shorts into their nodes
    merged = {}

    def node(name):
        while name in merged:
            name = merged[name]
        return name

    for first, second in shorts:
        first, second = node(first), node(second)
        if first != second:
            merged[second if second != GROUND else first] = first if second != GROUND else second
    names = sorted({node(name) for _, a, b, _, _ in branches for name in (a, b)} | {node(plus), node(minus)}
                   | {node(port) for port in PORTS})
    names.remove(GROUND)
    index = {name: position for position, name in enumerate(names)}
    size = len(names) + 1

    # Stamp the admittances and the generator's branch
    omega = 2 * math.pi * frequency
    matrix = np.zeros((size, size), dtype=complex)
    for kind, a, b, value, name in branches:
        if value <= 0:
            raise ModelError(f"{path}: {name} has no positive value")
        admittance = {"r": 1.0 / value, "l": 1.0 / (1j * omega * value), "c": 1j * omega * value}[kind]
        a, b = node(a), node(b)
        for first, second in ((a, b), (b, a)):
            if first != GROUND:
                matrix[index[first], index[first]] += admittance
                if second != GROUND:
                    matrix[index[first], index[second]] -= admittance
    for terminal, sign in ((node(plus), 1.0), (node(minus), -1.0)):
        if terminal != GROUND:
            matrix[index[terminal], -1] += sign
            matrix[-1, index[terminal]] += sign

    # Solve once with the generator and once with a test current at the pins
    pins = [node(port) for port in PORTS]
    drive = np.zeros(size, dtype=complex)
    drive[-1] = 1.0
    probe = np.zeros(size, dtype=complex)
    for pin, current in zip(pins, (1.0, -1.0)):
        if pin != GROUND:
            probe[index[pin]] += current
    try:
        solved = np.linalg.solve(matrix, np.column_stack((drive, probe)))
    except np.linalg.LinAlgError:
        raise ModelError(f"{path}: the network has a floating node") from None
    positive, negative = (np.zeros(2) if pin == GROUND else solved[index[pin]] for pin in pins)
    open_voltage, impedance = positive - negative
    return Source(path, frequency, amplitude, parameter, complex(open_voltage), complex(impedance))


# One stage and the chains

def stage_current(stage, v_a, v_d):
    """Average output current of one stage, I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1]."""
    exponent = (stage.k * np.asarray(v_a) - np.asarray(v_d)) / (stage.eta * stage.v_t)
    return 0.5 * stage.i_st * (np.exp(np.minimum(exponent, EXPONENT_LIMIT)) - 1.0)


def _solve(function, low, high, tolerance_v=1e-10, iterations=200):
    """Root of an increasing function between low and high, for every element (Illinois false position).
    Each function here is a residual in volts, so one tolerance serves the argument and the residual."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    f_low, f_high = function(low), function(high)
    if np.any(f_low > 0) or np.any(f_high < 0):
        raise ModelError("the operating point is not bracketed")
    side = np.zeros(low.shape, dtype=int)
    for _ in range(iterations):
        span = f_high - f_low
        middle = np.where(span > 0, (low * f_high - high * f_low) / np.where(span > 0, span, 1.0), 0.5 * (low + high))
        middle = np.clip(middle, low, high)
        f_middle = function(middle)
        upper = f_middle > 0
        high, f_high = np.where(upper, middle, high), np.where(upper, f_middle, f_high)
        low, f_low = np.where(upper, low, middle), np.where(upper, f_low, f_middle)
        f_low = np.where(upper & (side == 1), 0.5 * f_low, f_low)
        f_high = np.where(~upper & (side == -1), 0.5 * f_high, f_high)
        side = np.where(upper, 1, -1)
        if np.all((np.abs(f_middle) <= tolerance_v) | (high - low <= tolerance_v)):
            return middle
    raise ModelError("the operating point did not converge")


def stage_voltage(params, count, v_pin, v_rail):
    """Stage voltage of a chain, V_D = (V_rail + I_chain R_n)/n, solved at each pin amplitude and rail."""
    stage, resistance = params.stages[count], params.r_chain_ohm[count]
    v_pin, v_rail = np.broadcast_arrays(np.asarray(v_pin, dtype=float), np.asarray(v_rail, dtype=float))

    def current(v_d):
        return stage_current(stage, params.ratio(v_pin, v_d) * v_pin, v_d)

    def excess(v_d):
        return count * v_d - v_rail - resistance * current(v_d)

    low = (v_rail - resistance * 0.5 * stage.i_st) / count - 1e-9
    high = (v_rail + resistance * np.maximum(current(low), 0.0)) / count + 1e-9
    for _ in range(60):
        short = excess(high) < 0
        if not np.any(short):
            break
        high = np.where(short, 2.0 * high - low, high)
    return _solve(excess, low, high)


def open_voltage(params, v_pin, count=3):
    """Stage voltage at which one stage delivers no current: the measured table where the file has one,
    else k V_A = V_D with the law of a count."""
    v_pin = np.asarray(v_pin, dtype=float)
    if params.open_v is not None:
        return params.open_v(v_pin)
    k = params.stages[count].k
    top = k * params.ratio.z.max() * v_pin + 1e-9
    return _solve(lambda v_d: v_d - k * params.ratio(v_pin, v_d) * v_pin, np.zeros_like(v_pin), top)


def stage_conductance(params, count, v_pin, v_d):
    """Input conductance of one stage: gamma I_stage / V_pin where input_gamma is given, else the table's.

    The in-phase RF current of a stage is close to a fixed multiple of its output current, as the
    reference article's input-power relation has it (Section II), so gamma is read off the stage runs."""
    if not params.gamma:
        return params.g_s(v_pin, v_d)
    v_pin = np.asarray(v_pin, dtype=float)
    current = stage_current(params.stages[count], params.ratio(v_pin, v_d) * v_pin, v_d)
    return params.gamma[count] * np.maximum(current, 0.0) / np.maximum(v_pin, 1e-9)


def core_admittance(params, count, v_pin, v_d, v_parked=None):
    """Differential admittance of the four stages and the feed at each pin amplitude."""
    omega = 2 * math.pi * params.source.frequency_hz
    active = STAGES - (count == 3)
    admittance = active * (stage_conductance(params, count, v_pin, v_d) + 1j * omega * params.c_f(v_pin, v_d))
    if count == 3:
        admittance = admittance + stage_conductance(params, count, v_pin, v_parked) + 1j * omega * params.c_f(v_pin, v_parked)
    return admittance + 1j * omega * params.c_feed_f


def _pin_state(params, p_dbm, count, v_pin, v_rail):
    v_d = stage_voltage(params, count, v_pin, v_rail)
    v_parked = open_voltage(params, v_pin) if count == 3 else None
    admittance = core_admittance(params, count, v_pin, v_d, v_parked)
    return v_pin - params.source.pin_amplitude(p_dbm, admittance), v_d, v_parked


@dataclass
class OperatingPoint:
    v_pin: np.ndarray
    v_a: np.ndarray
    v_d: np.ndarray
    v_parked: np.ndarray
    i_chain: np.ndarray
    i_rect: np.ndarray
    admittance: np.ndarray
    clipped: np.ndarray


def operating_point(params, p_dbm, count, v_rail):
    """Solve the drive and the chains for a rail held at each of v_rail, counting table clips in params.clips."""
    if count not in CHAINS:
        raise ModelError(f"count {count} is not one of {sorted(CHAINS)}")
    v_rail = np.atleast_1d(np.asarray(v_rail, dtype=float))

    def excess(v_pin):
        return _pin_state(params, p_dbm, count, v_pin, v_rail)[0]

    # Bracket the lowest pin amplitude where the network and the core agree
    top = np.full(v_rail.shape, max(params.ratio.x[-1], 1.0))
    for _ in range(20):
        if np.all(excess(top) >= 0):
            break
        top *= 2.0
    else:
        raise ModelError(f"no pin amplitude found at {p_dbm} dBm")
    scan = np.linspace(0.0, 1.0, 33)[:, None] * top[None, :]
    first = np.argmax(excess(scan) >= 0, axis=0)
    columns = np.arange(v_rail.size)
    v_pin = _solve(excess, scan[first - 1, columns], scan[first, columns])

    # Evaluate once at the solution and count the clipped lookups there
    _, v_d, v_parked = _pin_state(params, p_dbm, count, v_pin, v_rail)
    ratio = params.ratio(v_pin, v_d)
    clipped = np.zeros(v_rail.shape, dtype=bool)
    lookups = [("", v_d)] + ([(" (parked stage)", v_parked)] if v_parked is not None else [])
    for label, voltages in lookups:
        for name, mask in zip(("v_pin low", "v_pin high", "v_d low", "v_d high"), params.ratio.outside(v_pin, voltages)):
            params.clips[f"drive {name}{label}"] += int(np.count_nonzero(mask))
            clipped |= mask
    i_chain = stage_current(params.stages[count], ratio * v_pin, v_d)
    return OperatingPoint(v_pin=v_pin, v_a=ratio * v_pin, v_d=v_d, v_parked=v_parked, i_chain=i_chain,
                          i_rect=CHAINS[count] * i_chain,
                          admittance=core_admittance(params, count, v_pin, v_d, v_parked), clipped=clipped)


def rail_current(params, p_dbm, count, v_rail):
    """Current (A) that the harvester delivers into a rail held at v_rail with the count fixed."""
    return float(operating_point(params, p_dbm, count, [v_rail]).i_rect[0])


# Rail

class RailTable:
    """Net static current into the store on a uniform rail grid from 0 V, piecewise linear, with the
    backward-Euler update of each segment precomputed for one step."""

    # A segment whose current rises with the rail faster than the store can follow in one step has no single
    # backward-Euler solution, so the rail takes an explicit step there and the segment is counted.
    STEEP_LIMIT = 0.5

    def __init__(self, params, p_dbm, count, net, step_v=RAIL_GRID_STEP_V, step_s=CLOCK_PERIOD_S):
        self.p_dbm, self.count, self.step_v = p_dbm, count, step_v
        self.v = np.arange(len(net)) * step_v
        self.net = np.asarray(net, dtype=float)
        self.gain = step_s / params.store_f
        slope = np.diff(self.net) / step_v
        self.steep = self.gain * slope > self.STEEP_LIMIT
        self.slope = slope.tolist()
        self.intercept = (self.net[:-1] - slope * self.v[:-1]).tolist()
        self.inverse = np.where(self.steep, 0.0, 1.0 / (1.0 - self.gain * np.where(self.steep, 0.0, slope))).tolist()
        self.segments = len(slope)
        self.solved_v = self.v
        self.clipped = np.zeros(len(self.v), dtype=bool)
        self.visited = (math.inf, -math.inf)

    def clipped_while_visited(self):
        """Solved points with a clipped drive or I_q lookup and steep segments inside the span of rail that a
        Rail has run over, and one more if the rail ran above the grid, where the last segment is extended."""
        low, high = self.visited
        margin = self.solved_v[1] - self.solved_v[0]
        near = (self.solved_v >= low - margin) & (self.solved_v <= high + margin)
        steep = (self.v[1:] >= low) & (self.v[:-1] <= high) & self.steep
        return int(np.count_nonzero(self.clipped & near)) + int(np.count_nonzero(steep)) + int(high > self.v[-1])


def rail_table(params, p_dbm, count, step_s=CLOCK_PERIOD_S):
    """RailTable of I_rect - I_q - I_clamp - I_leak up to the top of the clamp table, built once per params.
    I_rect is solved every 10 mV and interpolated between."""
    key = (float(p_dbm), count, step_s)
    if key not in params.cache:
        v = np.arange(0.0, params.clamp.x[-1] + 0.5 * RAIL_GRID_STEP_V, RAIL_GRID_STEP_V)
        solved = np.arange(0.0, v[-1] + RAIL_SOLVE_STEP_V, RAIL_SOLVE_STEP_V)
        point = operating_point(params, p_dbm, count, solved)
        i_rect = np.interp(v, solved, point.i_rect)
        table = RailTable(params, p_dbm, count, i_rect - params.iq(v) - params.clamp(v) - params.i_leak_a,
                          step_s=step_s)
        table.solved_v, table.clipped = solved, point.clipped | params.iq.outside(solved)
        params.cache[key] = table
    return params.cache[key]


class Rail:
    """The 1 uF store stepped one clock at a time, with the microcontroller load, POR and rail-good.

    Outputs change comparator_delay_s after the rail crosses a threshold, and each change is queued in edges
    as (time, name, value). The lowest rail (v_min) is tracked from the end of the first cold start, when
    rail-good first rises, and segment_min holds the lowest rail since the caller last reset it."""

    def __init__(self, params, step_s=CLOCK_PERIOD_S, burst_phase_s=0.0, volts=0.0, sample_s=1e-3):
        if not 0.0 <= burst_phase_s < params.load.period_s:
            raise ModelError(f"burst phase {burst_phase_s} s lies outside one burst period")
        self.params = params
        self.step_s = step_s
        self.burst_phase_s = burst_phase_s
        self.sample_steps = max(1, round(sample_s / step_s)) if sample_s else 0
        self.step = 0
        self.v = volts
        self.por = False
        self.good = False
        self.por_n = False
        self.rail_good = False
        self.released_s = None
        self.armed = False
        self.v_min = math.inf
        self.segment_min = math.inf
        self.edges = []
        self.samples = []

    @property
    def time_s(self):
        return self.step * self.step_s

    def burst_origin_s(self):
        """Start of the first burst, or None before POR has released."""
        return None if self.released_s is None else self.released_s + self.burst_phase_s

    def snapshot(self):
        return (self.step, self.v, self.por, self.good, self.por_n, self.rail_good, self.released_s, self.armed,
                self.v_min, self.segment_min, list(self.edges), len(self.samples))

    def restore(self, state):
        (self.step, self.v, self.por, self.good, self.por_n, self.rail_good, self.released_s, self.armed,
         self.v_min, self.segment_min, edges, samples) = state
        self.edges = list(edges)
        del self.samples[samples:]

    def advance(self, table, until_step, stop_at_edge=False):
        """Step to until_step with the table's power and count, or until an output edge is queued."""
        levels, load = self.params.thresholds, self.params.load
        dt, delay = self.step_s, levels.comparator_delay_s
        gain, intercept, inverse, last = table.gain, table.intercept, table.inverse, table.segments - 1
        slope, steep = table.slope, table.steep.tolist()
        step_v = table.step_v
        burst_extra = load.burst_a - load.sleep_a
        step, v, por, good = self.step, self.v, self.por, self.good
        por_n, rail_good, released, armed = self.por_n, self.rail_good, self.released_s, self.armed
        v_min, segment_min = self.v_min, self.segment_min
        origin = None if released is None else released + self.burst_phase_s
        samples, sample_steps, label = self.samples, self.sample_steps, (table.p_dbm, table.count)
        edges = self.edges
        low, high = table.visited

        while step < until_step and not (stop_at_edge and edges):
            start = step * dt

            # Load over this step, bursts only while POR is released
            i_load = load.sleep_a
            if por_n and origin is not None and start + dt > origin:
                position = (start - origin) % load.period_s
                overlap = min(position + dt, load.burst_s) - position if position < load.burst_s else 0.0
                overlap += max(0.0, min(position + dt - load.period_s, load.burst_s))
                i_load += burst_extra * max(0.0, overlap) / dt
            if v < LOAD_FADE_V:
                i_load *= max(v, 0.0) / LOAD_FADE_V

            # Backward Euler on the segment that holds the new rail
            start_segment = segment = min(max(int(v / step_v), 0), last)
            while True:
                if steep[segment]:
                    new = v + gain * (intercept[start_segment] + slope[start_segment] * v - i_load)
                    break
                new = (v + gain * (intercept[segment] - i_load)) * inverse[segment]
                if new < segment * step_v and segment > 0:
                    segment -= 1
                elif new > (segment + 1) * step_v and segment < last:
                    segment += 1
                else:
                    break
            if new < 0.0:
                new = 0.0

            # Comparators, each output delayed from its crossing
            crossed_por = crossed_good = None
            if (new >= levels.por_rise_v) if not por else (new < levels.por_fall_v):
                por = not por
                crossed_por = start + dt * _fraction(v, new, levels.por_rise_v if por else levels.por_fall_v) + delay
                por_n = por
                edges.append((crossed_por, "por_n", por_n))
                if por_n and released is None:
                    released = crossed_por
                    origin = released + self.burst_phase_s
            if (new >= levels.good_rise_v) if not good else (new < levels.good_fall_v):
                good = not good
                crossed_good = start + dt * _fraction(v, new, levels.good_rise_v if good else levels.good_fall_v) + delay
            if (good and por_n) != rail_good:
                rail_good = good and por_n
                times = [time for time in (crossed_por, crossed_good) if time is not None]
                edges.append((max(times) if rail_good else min(times), "rail_good", rail_good))

            # Rail minimum from the end of the cold start
            v = new
            step += 1
            if v < low:
                low = v
            if v > high:
                high = v
            if v < segment_min:
                segment_min = v
            if armed:
                if v < v_min:
                    v_min = v
            elif rail_good:
                armed = True
                v_min = v
            if sample_steps and step % sample_steps == 0:
                samples.append((step * dt, *label, v))

        self.step, self.v, self.por, self.good = step, v, por, good
        self.por_n, self.rail_good, self.released_s, self.armed = por_n, rail_good, released, armed
        self.v_min, self.segment_min = v_min, segment_min
        table.visited = (low, high)

    def take_edge(self):
        return self.edges.pop(0)


def _fraction(old, new, level):
    """Where in a step the rail crossed level, as a fraction of the step."""
    return min(max((level - old) / (new - old), 0.0), 1.0) if new != old else 0.0


# Fewest holding count

SETTLE_WINDOW_PERIODS = 10
SETTLE_TOLERANCE_V = 1e-3
SETTLE_LIMIT_S = 30.0


def settled_minimum(params, p_dbm, count):
    """Lowest settled rail with the count fixed, started cold with bursts on, or None if POR never releases.

    The rail is judged over windows of ten burst periods. It has settled once a window's lowest rail agrees
    within 1 mV with the lowest rail of the window before it, and POR had released before both windows
    began or had not released by the end of both. A rail that has not settled within 30 s is judged on
    its last window."""
    table = rail_table(params, p_dbm, count)
    rail = Rail(params, sample_s=None)
    window = round(SETTLE_WINDOW_PERIODS * params.load.period_s / rail.step_s)
    limit = round(SETTLE_LIMIT_S / rail.step_s)
    previous = None
    while rail.step < limit:
        released = rail.released_s is not None
        rail.segment_min = math.inf
        rail.advance(table, rail.step + window)
        rail.edges.clear()
        state = (released, rail.released_s is not None)
        if previous is not None and previous[0] == state and abs(rail.segment_min - previous[1]) < SETTLE_TOLERANCE_V:
            break
        previous = (state, rail.segment_min) if state[0] == state[1] else None
    return rail.segment_min if rail.released_s is not None else None


def fewest_holding_count(params, p_dbm):
    """Fewest fixed count whose rail, started cold with bursts on, never falls below RAIL_FLOOR_V once
    settled (as settled_minimum defines it), or None if no count holds."""
    key = ("fewest", float(p_dbm))
    if key not in params.cache:
        params.cache[key] = None
        for count in sorted(CHAINS):
            lowest = settled_minimum(params, p_dbm, count)
            if lowest is not None and lowest >= RAIL_FLOOR_V:
                params.cache[key] = count
                break
    return params.cache[key]
