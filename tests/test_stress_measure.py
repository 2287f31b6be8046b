"""Stress bench measurements."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import stress_measure as measure  # noqa: E402

SPEC = importlib.util.spec_from_file_location("stress_bench", ROOT / "benches" / "stress.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PORTS = ["rf_p", "rf_n", "vrail", "0", "out4", "gs4"]


def write_raw(path, vectors, points=None):
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    head = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points or len(values)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + values.tobytes())


# Netlist

def test_flat_core_lists_every_device_on_deck_nets():
    print("flat core: two MIMs and two MOS, parasitics left out, ports on the deck's nets")
    devices = measure.flat_devices((CASES / "stress_core_flat.spice").read_text(), "core", "xcore", PORTS)
    assert [device.name for device in devices] == ["xcore.x0", "xcore.x1", "xcore.x2", "xcore.x3"]
    nfet, coupling, tap, storage = devices
    assert nfet.terminals == (("drain", "xcore.xstage4_b"), ("gate", "xcore.xstage4_a"),
                              ("source", "xcore.bot4"), ("body", "xcore.bot4"))
    assert coupling.terminals == (("top plate", "xcore.xstage4_a"), ("bottom plate", "rf_p"))
    assert tap.model == "sky130_fd_pr__pfet_01v8"
    assert tap.terminals == (("drain", "out4"), ("gate", "gs4"), ("source", "vrail"), ("body", "vrail"))
    assert storage.nets == ("out4", "xcore.bot4")


def test_nested_core_takes_the_instance_path():
    devices = measure.flat_devices((CASES / "stress_core_nested.spice").read_text(), "core", "xcore", PORTS)
    assert [device.name for device in devices] == ["xcore.xstage4.xc1", "xcore.xstage4.xm1", "xcore.xms4"]
    assert devices[0].nets == ("xcore.xstage4.a", "rf_p")
    assert devices[1].nets == ("xcore.xstage4.a", "xcore.xstage4.b", "xcore.bot4", "xcore.bot4")
    assert devices[2].nets == ("vrail", "gs4", "out4", "vrail")


@pytest.mark.parametrize("case, message", [
    ("stress_core_short_mos.spice", "3 nodes, not 4"),
    ("stress_core_unended.spice", "has no .ends"),
    ("stress_core_resistor.spice", "cannot read"),
])
def test_garbled_core_fails(case, message):
    with pytest.raises(measure.StressError, match=message):
        measure.flat_devices((CASES / case).read_text(), "core", "xcore", PORTS)


def test_missing_core_fails():
    with pytest.raises(measure.StressError, match="no subcircuit core"):
        measure.flat_devices("* nothing\n", "core", "xcore", PORTS)
    with pytest.raises(measure.StressError, match="6 ports, but its instance gives 5"):
        measure.flat_devices((CASES / "stress_core_flat.spice").read_text(), "core", "xcore", PORTS[:5])


# Raw files

def test_raw_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "walk.raw", {"time": time, "v(xcore.out1)": 2 * time, "V(OUT4)": -time})
    waves = measure.read_raw(tmp_path / "walk.raw")
    assert sorted(waves) == ["out4", "time", "xcore.out1"]
    assert waves["xcore.out1"][-1] == pytest.approx(2e-9)
    assert waves["out4"][5] == pytest.approx(-0.5e-9)


def test_cut_raw_file_fails(tmp_path):
    write_raw(tmp_path / "cut.raw", {"time": [0.0, 1e-9, 2e-9], "v(out4)": [0.0, 1.0, 2.0]}, points=1000)
    with pytest.raises(measure.StressError, match="1000 points declared"):
        measure.read_raw(tmp_path / "cut.raw")
    write_raw(tmp_path / "plain.raw", {"v(out4)": [1.0, 2.0]})
    with pytest.raises(measure.StressError, match="no time vector"):
        measure.read_raw(tmp_path / "plain.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(measure.StressError, match="no binary section"):
        measure.read_raw(tmp_path / "text.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "absent.raw")


# Judge

def mos(name, drain, gate, source, body):
    return measure.Device(name, "sky130_fd_pr__nfet_01v8", tuple(zip(measure.MOS_ROLES, (drain, gate, source, body))))


def test_peak_takes_the_widest_pair_with_its_sign():
    print("drain 1 + 0.5 sin, gate at -0.3 V: the peak is 1.8 V, drain high against gate low")
    time = np.linspace(0, 1e-9, 1001)
    waves = {"d": 1 + 0.5 * np.sin(2 * np.pi * 1e9 * time), "g": np.full_like(time, -0.3),
             "s": np.full_like(time, 0.2), "0": np.zeros_like(time)}
    found = measure.device_peaks([mos("m1", "d", "g", "s", "0")], waves, [("all", 0, len(time))])
    value, device, pair, index = found["all"][0]
    assert value == pytest.approx(1.8, abs=1e-5)
    assert pair == (("drain", "d"), ("gate", "g"))
    assert time[index] == pytest.approx(0.25e-9, abs=2e-12)


def test_peak_keeps_to_its_window():
    time = np.arange(10.0)
    waves = {"a": np.array([0, 0, 3, 0, 0, 1, 0, 0, 0, 0.5]), "0": np.zeros(10)}
    node = measure.Device("n", "node", (("node", "a"), ("vss", "0")))
    found = measure.device_peaks([node], waves, [("first", 0, 5), ("second", 5, 10)])
    assert found["first"][0][0] == 3
    assert found["second"][0][0] == 1
    assert found["second"][0][3] == 5


def test_peak_of_a_missing_net_fails():
    with pytest.raises(measure.StressError, match="no waveform for the nets g"):
        measure.device_peaks([mos("m1", "d", "g", "d", "d")], {"d": np.zeros(3)}, [("all", 0, 3)])


def test_worst_in_both_orders():
    low, high = (1.2, "low"), (1.7, "high")
    assert measure.worst([low, high]) == high
    assert measure.worst([high, low]) == high
    with pytest.raises(measure.StressError):
        measure.worst([])


def test_excursions_in_both_orders():
    rail = np.full(4, 1.7)
    waves = {"vrail": rail, "a": np.array([0.1, 1.9, 0.2, 0.3]), "b": np.array([-0.25, 0.0, 1.75, 0.1])}
    for nets in (["a", "b"], ["b", "a"]):
        above, below = measure.excursions(waves, nets, "vrail", 0, 4)
        assert above == (pytest.approx(0.2), "a")
        assert below == (pytest.approx(0.25), "b")


# Settling

def test_period_means_of_a_sine_on_a_ramp():
    print("0.5 + 2 t / us plus a sine: each period's mean is the ramp at its middle")
    period = 1e-9
    time = np.linspace(0, 10e-9, 4001)
    values = 0.5 + 2e6 * time + 0.3 * np.sin(2 * np.pi * time / period)
    means = measure.period_means(time, values, 2e-9, 6e-9, period)
    assert means == pytest.approx(0.5 + 2e6 * np.array([2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9]), abs=1e-6)


def test_settling_change_of_an_exponential():
    print("1.2 V less 0.4 V e^(-t/20 ns): over the last 10 periods of 1 ns up to 100 ns it rises by a known step")
    period, tau = 1e-9, 20e-9
    time = np.linspace(0, 100e-9, 20001)
    values = 1.2 - 0.4 * np.exp(-time / tau)

    def mean(start):
        return 1.2 - 0.4 * tau / period * (np.exp(-start / tau) - np.exp(-(start + period) / tau))

    change, level = measure.settling_change(time, values, 0, 100e-9, period, 10)
    assert change == pytest.approx(mean(99e-9) - mean(90e-9), rel=1e-3)
    assert change > 0
    assert level == pytest.approx(mean(99e-9), abs=1e-6)


def test_settling_change_of_a_falling_signal_is_negative():
    time = np.linspace(0, 20e-9, 2001)
    change, _ = measure.settling_change(time, 1 - 1e7 * time, 0, 20e-9, 1e-9, 4)
    assert change == pytest.approx(-0.03, rel=1e-6)


def test_settling_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.StressError, match="outside the run"):
        measure.settling_change(time, np.zeros_like(time), 0, 12e-9, 1e-9, 4)
    with pytest.raises(measure.StressError, match="two periods"):
        measure.settling_change(time, np.zeros_like(time), 0, 10e-9, 1e-9, 1)


# Crossing

def test_crossing_of_a_line_and_an_exponential():
    print("rectifier 300 uA less 200 uA/V above 1.6 V, clamp 1 uA e^((V - 1.6)/30 mV), load 1 uA")
    clamp_v = np.arange(1.4, 2.0, 0.001)
    clamp_a = 1e-6 * np.exp((clamp_v - 1.6) / 0.03)
    rect_v = [1.6, 1.9]
    rect_a = [300e-6, 300e-6 - 200e-6 * 0.3]
    volts, amps = measure.crossing(rect_v, rect_a, clamp_v, clamp_a, 1e-6)
    expected = np.linspace(1.6, 1.9, 300001)
    surplus = 300e-6 - 200e-6 * (expected - 1.6) - 1e-6 * np.exp((expected - 1.6) / 0.03) - 1e-6
    truth = expected[np.argmin(np.abs(surplus))]
    assert volts == pytest.approx(truth, abs=2e-4)
    assert amps == pytest.approx(300e-6 - 200e-6 * (truth - 1.6), rel=1e-3)


def test_crossing_takes_the_load():
    clamp_v = np.array([1.0, 2.0])
    clamp_a = np.array([0.0, 100e-6])
    without = measure.crossing([1.0, 2.0], [50e-6, 50e-6], clamp_v, clamp_a, 0)[0]
    with_load = measure.crossing([1.0, 2.0], [50e-6, 50e-6], clamp_v, clamp_a, 10e-6)[0]
    assert without == pytest.approx(1.5)
    assert with_load == pytest.approx(1.4)


def test_crossing_outside_the_held_rails_fails():
    clamp_v = np.linspace(1.4, 2.0, 61)
    with pytest.raises(measure.StressError, match="still gives more"):
        measure.crossing([1.5, 1.7], [300e-6, 290e-6], clamp_v, np.full(61, 1e-6), 1e-6)
    with pytest.raises(measure.StressError, match="already take more"):
        measure.crossing([1.5, 1.7], [300e-6, 290e-6], clamp_v, np.full(61, 1e-3), 1e-6)


def test_garbled_crossing_fails():
    clamp_v = np.linspace(1.4, 2.0, 61)
    with pytest.raises(measure.StressError, match="not a number"):
        measure.crossing([1.5, 1.7], [np.nan, 290e-6], clamp_v, np.zeros(61), 1e-6)
    with pytest.raises(measure.StressError, match="must rise"):
        measure.crossing([1.7, 1.5], [300e-6, 290e-6], clamp_v, np.zeros(61), 1e-6)
    with pytest.raises(measure.StressError, match="two rectifier points"):
        measure.crossing([1.5], [300e-6], clamp_v, np.zeros(61), 1e-6)


# Words of the walk

WORD_CODES = {  # en_c[4:2] en_g[4:2] en_s[4:1], as the search's table gives them
    "p0": "101 010 1010", "p1": "001 010 1010", "p2": "001 010 0010", "p3": "001 110 0010",
    "p4": "001 100 0010", "p5": "001 100 0110", "p6": "011 100 0110", "p7": "011 100 0100",
    "p8": "011 000 0100", "p9": "011 000 1100", "p10": "111 000 1100", "p11": "111 000 1000",
    "r1": "001 000 1010", "r2": "001 000 1110", "r3": "011 000 1110", "r4": "111 000 1110",
}


def switches_on(code):
    chain, ground, taps = code.split()
    on = set()
    for letter, bits in (("C", chain), ("G", ground), ("S", taps)):
        on |= {f"{letter}{4 - index}" for index, bit in enumerate(bits) if bit == "1"}
    return on


def test_words_match_the_search_codes():
    assert set(bench.WORDS) == set(WORD_CODES)
    for word, code in WORD_CODES.items():
        assert set(bench.WORDS[word].split()) == switches_on(code), word


def test_walk_moves_one_switch_at_a_time():
    words = [word for word, _ in bench.WALK]
    assert words[0] == bench.COUNT_WORDS[3]
    for before, after in zip(words, words[1:]):
        changed = [name for name in bench.SWITCHES
                   if bench.word_bits(before)[name] != bench.word_bits(after)[name]]
        assert len(changed) == 1, f"{before} to {after} changes {changed}"
    assert set(words) == set(bench.WORDS)


def test_walk_passes_every_count():
    words = [word for word, _ in bench.WALK]
    visits = [words.index(bench.COUNT_WORDS[count]) for count in (3, 4, 2)]
    assert visits == sorted(visits)
    assert words[-1] == bench.COUNT_WORDS[4]
    assert all(periods > bench.SETTLE_TAIL_PERIODS for _, periods in bench.WALK)


OLD_CODES = {"n1": "000 111 1111", "b32": "011 100 1110", "b21": "101 010 1111"}


def alone_across_the_rail(on):
    """Stages whose bottom is on vss while their top is tapped to the rail."""
    return [stage for stage in range(1, 5)
            if (stage == 1 or f"G{stage}" in on) and f"S{stage}" in on]


def test_old_words_match_the_earlier_search():
    for word, code in OLD_CODES.items():
        assert set(bench.OLD_WORDS[word].split()) == switches_on(code), word


def test_no_search_word_leaves_a_stage_alone_across_the_rail():
    print("every word of the search keeps each stage off a lone vss-to-rail span; each old word breaks it")
    for word, switches in bench.WORDS.items():
        assert alone_across_the_rail(switches.split()) == [], word
    assert alone_across_the_rail(bench.OLD_WORDS["b32"].split()) == [4]
    assert alone_across_the_rail(bench.OLD_WORDS["n1"].split()) == [1, 2, 3, 4]
    assert alone_across_the_rail(bench.OLD_WORDS["b21"].split()) == [1, 3]
