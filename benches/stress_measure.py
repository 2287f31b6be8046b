"""Stress measurements."""

import re
from dataclasses import dataclass

import numpy as np

MOS_ROLES = ("drain", "gate", "source", "body")
MIM_ROLES = ("top plate", "bottom plate")


class StressError(ValueError):
    """Input or result that the stress measurements cannot use."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple  # (role, net) pairs

    @property
    def nets(self):
        return tuple(net for _, net in self.terminals)


# Netlist

def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Ports and body lines of each subcircuit of a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1] if len(words) > 1 else '?'} starts inside {current}")
            if len(words) < 3:
                raise StressError(f"the line {line!r} names no ports")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError("an .ends line outside any subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found


def instance_parts(line):
    """Nodes and subcircuit name of an X line: the name is the last word before the first parameter."""
    words = line.split()
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise StressError(f"the instance line {line!r} has no nodes")
    return plain[:-1], plain[-1]


def roles_of(model, count, line):
    if "fet" in model:
        if count != 4:
            raise StressError(f"the MOS line {line!r} has {count} nodes, not 4")
        return MOS_ROLES
    if "cap_mim" in model:
        if count != 2:
            raise StressError(f"the MIM line {line!r} has {count} nodes, not 2")
        return MIM_ROLES
    return tuple(f"pin {index + 1}" for index in range(count))


def flat_devices(text, cell, instance, nets):
    """Every kit device inside one instance of a subcircuit, with each terminal on the net that the deck names.

    nets maps the subcircuit's ports to the deck's nets, and inner nets take the instance path that
    ngspice gives them (xcore.xstage3_a for a flat extraction, xcore.xstage3.a for a hierarchy).
    Plain capacitors are the extraction's parasitics and are not devices of the block."""
    cells = subcircuits(text)
    if cell not in cells:
        raise StressError(f"the netlist holds no subcircuit {cell}")
    devices = []

    def expand(name, prefix, mapping, depth):
        if depth > 20:
            raise StressError(f"subcircuit {name} nests too deep")
        ports, body = cells[name]
        if len(ports) != len(mapping):
            raise StressError(f"subcircuit {name} has {len(ports)} ports, but its instance gives {len(mapping)}")
        local = dict(zip(ports, mapping))

        def net(node):
            if node in local:
                return local[node]
            if node in ("0", "gnd"):
                return "0"
            return f"{prefix}{node}"

        for line in body:
            letter = line[0]
            if letter == "x":
                nodes, model = instance_parts(line)
                instance = line.split()[0]
                if model in cells:
                    expand(model, f"{prefix}{instance}.", [net(node) for node in nodes], depth + 1)
                else:
                    roles = roles_of(model, len(nodes), line)
                    devices.append(Device(f"{prefix}{instance}", model,
                                          tuple(zip(roles, (net(node) for node in nodes)))))
            elif letter == "m":
                words = line.split()
                if len(words) < 6:
                    raise StressError(f"the MOS line {line!r} is cut short")
                devices.append(Device(f"{prefix}{words[0]}", words[5],
                                      tuple(zip(MOS_ROLES, (net(node) for node in words[1:5])))))
            elif letter == "c":
                continue
            elif letter == ".":
                continue
            else:
                raise StressError(f"subcircuit {name} holds the element {line.split()[0]!r}, which the judge cannot read")

    expand(cell, f"{instance.lower()}.", [net.lower() for net in nets], 0)
    if not devices:
        raise StressError(f"subcircuit {cell} holds no devices")
    return devices


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by lower-case name without v()."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            reading = False
        if line.startswith("Variables:"):
            reading = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: a complex plot, not a transient")
    if len(names) != count:
        raise StressError(f"{path}: {count} variables declared, {len(names)} listed")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: {points} points declared, {len(body) // (8 * count)} present")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        plain = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[plain] = values[:, index].copy()
    if "time" not in vectors:
        raise StressError(f"{path}: no time vector")
    return vectors


# Judge

def spread(waves, nets):
    """Largest minus smallest of the nets' voltages at each point, and which net was which."""
    stack = np.vstack([waves[net] for net in nets])
    high = np.argmax(stack, axis=0)
    low = np.argmin(stack, axis=0)
    columns = np.arange(stack.shape[1])
    return stack[high, columns] - stack[low, columns], high, low


def device_peaks(devices, waves, windows):
    """For each window (name, first index, last index) and each device, the largest voltage between
    any two of its terminals, with the pair and the point where it occurred."""
    missing = sorted({net for device in devices for net in device.nets if net not in waves})
    if missing:
        raise StressError(f"no waveform for the nets {', '.join(missing)}")
    results = {name: [] for name, _, _ in windows}
    cache = {}
    for device in devices:
        key = device.nets
        if key not in cache:
            cache[key] = spread(waves, key)
        values, high, low = cache[key]
        for name, first, last in windows:
            if last <= first:
                raise StressError(f"the window {name} holds no points")
            index = first + int(np.argmax(values[first:last]))
            pair = (device.terminals[high[index]], device.terminals[low[index]])
            results[name].append((float(values[index]), device, pair, index))
    return results


def worst(entries):
    """The entry with the largest first value, the first such on a tie."""
    if not entries:
        raise StressError("nothing to pick a worst from")
    best = entries[0]
    for entry in entries[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


def excursions(waves, nets, rail, first, last):
    """Largest rise of any net above the rail and largest fall below vss, with the net of each."""
    above = max(((float(np.max(waves[net][first:last] - waves[rail][first:last])), net) for net in nets),
                key=lambda item: item[0])
    below = max(((float(np.max(-waves[net][first:last])), net) for net in nets), key=lambda item: item[0])
    return above, below


# Settling

def period_means(time, values, start, stop, period):
    """Mean of a signal over each whole period from start to stop, by the trapezoid rule."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise StressError(f"no whole period between {start:g} and {stop:g} s")
    slack = 1e-3 * period
    if start < time[0] - slack or start + count * period > time[-1] + slack:
        raise StressError(f"the span {start:g} to {start + count * period:g} s lies outside the run")
    edges = start + period * np.arange(count + 1)
    fine = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    level = np.interp(fine, time, values)
    area = np.concatenate([[0.0], np.cumsum(np.diff(fine) * (level[1:] + level[:-1]) / 2)])
    at_edges = np.interp(edges, fine, area)
    return np.diff(at_edges) / period


def settling_change(time, values, start, stop, period, tail_periods):
    """Change of a signal's period mean over the last tail_periods of a hold: the mean of its last
    period less the mean of the period that starts the tail."""
    if tail_periods < 2:
        raise StressError("the settling tail needs at least two periods")
    means = period_means(time, values, stop - tail_periods * period, stop, period)
    return float(means[-1] - means[0]), float(means[-1])


# Crossing

def crossing(rect_v, rect_a, clamp_v, clamp_a, load_a):
    """Rail where the rectifier's current equals the clamp's plus the load, and the current there.

    The rectifier's current is interpolated linearly between its held rails, and the clamp's curve
    is taken as measured. The crossing must lie within the rectifier's held rails."""
    rect_v, rect_a = np.asarray(rect_v, dtype=float), np.asarray(rect_a, dtype=float)
    clamp_v, clamp_a = np.asarray(clamp_v, dtype=float), np.asarray(clamp_a, dtype=float)
    if len(rect_v) < 2 or len(clamp_v) < 2:
        raise StressError("the crossing needs two rectifier points and two clamp points at least")
    if np.any(np.diff(rect_v) <= 0) or np.any(np.diff(clamp_v) <= 0):
        raise StressError("the rails of the crossing must rise")
    if not (np.all(np.isfinite(rect_a)) and np.all(np.isfinite(clamp_a))):
        raise StressError("a current of the crossing is not a number")
    inside = (clamp_v >= rect_v[0]) & (clamp_v <= rect_v[-1])
    volts = np.union1d(clamp_v[inside], rect_v)
    volts = volts[(volts >= max(rect_v[0], clamp_v[0])) & (volts <= min(rect_v[-1], clamp_v[-1]))]
    if len(volts) < 2:
        raise StressError("the clamp's curve does not span the rectifier's held rails")
    surplus = np.interp(volts, rect_v, rect_a) - np.interp(volts, clamp_v, clamp_a) - load_a
    if surplus[0] <= 0:
        raise StressError(f"the clamp and load already take more than the rectifier gives at {volts[0]:.4g} V")
    falls = np.flatnonzero((surplus[:-1] > 0) & (surplus[1:] <= 0))
    if not len(falls):
        raise StressError(f"the rectifier still gives more than the clamp and load take at {volts[-1]:.4g} V")
    first = falls[0]
    share = surplus[first] / (surplus[first] - surplus[first + 1])
    volt = volts[first] + share * (volts[first + 1] - volts[first])
    return float(volt), float(np.interp(volt, rect_v, rect_a))
