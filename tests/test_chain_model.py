"""Averaged chain model."""

import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import chain_model
from model.chain_model import ModelError, Rail, RailTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "chain_params_synthetic.json"
PLAIN_SOURCE = CASES / "rf_source_plain.inc"
OMEGA = 2 * math.pi * 915e6


def rounded(value):
    return float(f"{value:.6g}")


def synthetic_params():
    """The committed synthetic parameter file. The drive tables take each stage's input power as 0.6 of the
    square-wave estimate k V_A (I + I_ST/2) plus 27.8 uS of loss, which puts the core near 0.14 mS + j0.88 mS
    at 0.8 V on the pins with the rail at 1.25 V."""
    k, eta, i_st, v_t = 0.87, 2.0, 1e-7, 0.025865
    v_pin = [round(0.1 * n, 1) for n in range(41)]
    v_d = [round(0.1 * n, 1) for n in range(23)]
    ratio, g_s, c_f = [], [], []
    for pin in v_pin:
        ratio.append([]), g_s.append([]), c_f.append([])
        for stage in v_d:
            share = 0.83 - 0.04 * pin + 0.02 * stage
            forward = 0.5 * i_st * math.exp((k * share * pin - stage) / (eta * v_t))
            conduction = 2 * 0.6 * k * share * pin * forward / pin ** 2 if pin > 0 else 0.0
            ratio[-1].append(rounded(share))
            g_s[-1].append(rounded(27.8e-6 + conduction))
            c_f[-1].append(rounded(max(13.45e-15 + 4e-15 * (stage - 0.3125), 5e-15)))
    clamp_v = [0.0, 0.5, 1.0, 1.2, 1.3] + [round(1.35 + 0.025 * n, 3) for n in range(21)] + [1.9, 2.0, 2.2]
    clamp_i = [rounded(1e-6 * math.exp((min(v, 1.8) - 1.45) / 0.0469) * (1 + max(v - 1.8, 0.0) / 0.0469))
               for v in clamp_v]
    return {
        "about": "synthetic parameters for the model's tests, written by synthetic_text() in tests/test_chain_model.py",
        "corner": "synthetic", "temp_c": 27.0,
        "stage": {"k": k, "eta": eta, "i_st": i_st, "v_t": v_t},
        "drive": {"v_pin": v_pin, "v_d": v_d, "ratio": ratio, "g_s": g_s, "c_f": c_f},
        "c_feed_f": 1e-13,
        "r_chain_ohm": {"1": 300, "2": 500, "3": 700, "4": 900},
        "clamp": {"v": clamp_v, "i_a": clamp_i},
        "iq": {"v": [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.2],
               "i_a": [0.0, 0.1e-6, 0.3e-6, 0.5e-6, 0.65e-6, 0.72e-6, 0.8e-6, 0.9e-6]},
        "i_leak_a": 1e-7,
        "thresholds": {"por_rise_v": 1.10, "por_fall_v": 1.05, "good_rise_v": 1.38, "good_fall_v": 1.35,
                       "comparator_delay_s": 5e-7},
        "store_f": 1e-6,
        "load": {"sleep_a": 1e-6, "burst_a": 1e-4, "burst_s": 1e-3, "period_s": 0.1},
    }


def synthetic_text():
    return json.dumps(synthetic_params(), indent=1) + "\n"


def flat_params(tmp_path, ratio=1.0, g_s=0.0, c_f=0.0, c_feed_f=0.0, resistance=0.0, source=PLAIN_SOURCE,
                extra=None):
    """Synthetic parameters with flat drive tables on the plain 50 ohm source, for answers by hand."""
    data = synthetic_params()
    data.update(extra or {})
    rows, columns = len(data["drive"]["v_pin"]), len(data["drive"]["v_d"])
    for key, value in (("ratio", ratio), ("g_s", g_s), ("c_f", c_f)):
        data["drive"][key] = [[value] * columns for _ in range(rows)]
    data["c_feed_f"] = c_feed_f
    data["r_chain_ohm"] = {str(count): resistance for count in (1, 2, 3, 4)}
    path = tmp_path / "flat.json"
    path.write_text(json.dumps(data))
    return chain_model.load_params(path, source=source)


@pytest.fixture(scope="module")
def params():
    return chain_model.load_params(SYNTHETIC)


def stage_by_hand(params, v_a, v_d):
    stage = params.stage
    return 0.5 * stage.i_st * (math.exp((stage.k * v_a - v_d) / (stage.eta * stage.v_t)) - 1.0)


# Parameter file

def test_synthetic_case_is_current():
    assert SYNTHETIC.read_text() == synthetic_text()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        chain_model.load_params(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(synthetic_text()[:500])
    with pytest.raises(ModelError, match="not a JSON parameter file"):
        chain_model.load_params(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["stage"].pop("eta"), r"stage\.eta is missing"),
    (lambda data: data["drive"]["g_s"].pop(), r"drive\.g_s has shape \(40, 23\)"),
    (lambda data: data["thresholds"].update(good_fall_v=1.40), "good_fall_v must lie below good_rise_v"),
    (lambda data: data["r_chain_ohm"].update({"3": "700"}), r"r_chain_ohm\.3 is '700', not a finite number"),
    (lambda data: data["clamp"].update(v=data["clamp"]["v"][::-1]), "increasing order"),
])
def test_parameter_file_with_a_bad_entry_fails(tmp_path, change, message):
    data = synthetic_params()
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        chain_model.load_params(path)


# Bench network

def test_spice_numbers_and_expressions():
    assert chain_model.spice_number("11.475n") == pytest.approx(11.475e-9, rel=1e-12)
    assert chain_model.spice_number("915meg") == pytest.approx(915e6, rel=1e-12)
    assert chain_model.spice_number("200f") == pytest.approx(200e-15, rel=1e-12)
    assert chain_model.spice_number("2.1991") == pytest.approx(2.1991, rel=1e-12)
    assert chain_model.evaluate("sqrt(8*50*1e-3*pow(10, pin_dbm/10))", {"pin_dbm": 0}) == pytest.approx(0.632456, rel=1e-6)
    for text in ("ohm", "1.2.3"):
        with pytest.raises(ModelError):
            chain_model.spice_number(text)
    with pytest.raises(ModelError):
        chain_model.evaluate("__import__('os')", {})
    with pytest.raises(ModelError):
        chain_model.evaluate("1/(pin_dbm-3)", {"pin_dbm": 3})


def test_plain_source_is_its_own_thevenin_equivalent():
    source = chain_model.read_source(PLAIN_SOURCE)
    assert source.open_voltage == pytest.approx(1.0, abs=1e-12)
    assert source.impedance == pytest.approx(50.0, abs=1e-9)
    print("a matched 20 mS load takes the available 1 mW at 0 dBm")
    v_pin = source.pin_amplitude(0.0, 1 / 50.0)
    assert v_pin == pytest.approx(math.sqrt(8 * 50 * 1e-3) / 2, rel=1e-9)
    assert v_pin ** 2 / (2 * 50.0) == pytest.approx(1e-3, rel=1e-9)


def test_series_inductor_and_shunt_capacitor_have_their_signs():
    source = chain_model.read_source(CASES / "rf_source_lc.inc")
    series = 50.0 + 1j * OMEGA * 10e-9
    shunt = 1 / (1j * OMEGA * 1e-12)
    assert source.open_voltage == pytest.approx(shunt / (series + shunt), rel=1e-9)
    assert source.impedance == pytest.approx(series * shunt / (series + shunt), rel=1e-9)


def test_bench_network_delivers_its_design_share_at_the_match():
    print("the network of benches/rf_source.inc at -12 dBm into 0.14 mS + j0.884 mS")
    source = chain_model.read_source()
    admittance = 0.14e-3 + 0.884e-3j
    v_pin = source.pin_amplitude(-12.0, admittance)
    share = 0.5 * admittance.real * v_pin ** 2 / (1e-3 * 10 ** -1.2)
    assert v_pin == pytest.approx(0.803, abs=0.005)
    assert 0.68 < share < 0.75


def test_missing_or_garbled_network_fails(tmp_path):
    with pytest.raises(ModelError, match="no such bench network"):
        chain_model.read_source(tmp_path / "absent.inc")
    with pytest.raises(ModelError, match="cannot read 'xbalun"):
        chain_model.read_source(CASES / "rf_source_garbled.inc")
    empty = tmp_path / "empty.inc"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(ModelError, match="no complete .subckt"):
        chain_model.read_source(empty)


# Stage, chains and drive

def test_stage_current_has_the_known_value(params):
    stage = params.stage
    v_d = 0.5 - stage.eta * stage.v_t * math.log(3.0)
    assert chain_model.stage_current(stage, 0.5 / stage.k, v_d) == pytest.approx(stage.i_st, rel=1e-9)
    assert chain_model.stage_current(stage, 0.5 / stage.k, 0.5) == pytest.approx(0.0, abs=1e-20)
    assert chain_model.stage_current(stage, 0.5 / stage.k, 0.6) < 0


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_chains_of_each_count_add_into_the_rail(tmp_path, count):
    params = flat_params(tmp_path)
    v_pin = math.sqrt(8 * 50 * 1e-3)
    expected = chain_model.CHAINS[count] * stage_by_hand(params, v_pin, 1.2 / count)
    print(f"count {count}: {expected * 1e6:.4g} uA into 1.2 V with no drops and no load on the source")
    assert chain_model.rail_current(params, 0.0, count, 1.2) == pytest.approx(expected, rel=1e-6)


def test_switch_drop_raises_the_stage_voltage(tmp_path):
    params = flat_params(tmp_path, resistance=2000.0)
    v_pin = math.sqrt(8 * 50 * 1e-3)
    v_d = 0.35
    current = stage_by_hand(params, v_pin, v_d)
    v_rail = 4 * v_d - current * 2000.0
    print(f"a chain at V_D {v_d} V carries {current * 1e6:.4g} uA, so the rail is {v_rail:.4f} V")
    point = chain_model.operating_point(params, 0.0, 4, [v_rail])
    assert point.v_d[0] == pytest.approx(v_d, abs=1e-8)
    assert point.i_rect[0] == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("count", [3, 4])
def test_core_loads_the_source_with_every_stage(tmp_path, count):
    params = flat_params(tmp_path, g_s=5e-3)
    print(f"four stages of 5 mS load 50 ohm to half the open-circuit amplitude at count {count}")
    point = chain_model.operating_point(params, 0.0, count, [1.2])
    assert point.v_pin[0] == pytest.approx(math.sqrt(8 * 50 * 1e-3) / 2, rel=1e-7)
    assert point.admittance[0] == pytest.approx(20e-3, rel=1e-9)


def test_core_capacitance_and_feed_add_susceptance(tmp_path):
    params = flat_params(tmp_path, c_f=0.5e-12, c_feed_f=1e-12)
    susceptance = OMEGA * (4 * 0.5e-12 + 1e-12)
    point = chain_model.operating_point(params, 0.0, 2, [1.2])
    assert point.admittance[0] == pytest.approx(1j * susceptance, rel=1e-9)
    assert point.v_pin[0] == pytest.approx(math.sqrt(8 * 50 * 1e-3) / abs(1 + 50 * 1j * susceptance), rel=1e-7)


def test_parked_stage_sits_at_its_open_circuit_voltage(tmp_path):
    params = flat_params(tmp_path, ratio=0.8)
    point = chain_model.operating_point(params, 0.0, 3, [1.2])
    assert point.v_parked[0] == pytest.approx(params.stage.k * 0.8 * point.v_pin[0], rel=1e-8)


def test_each_count_takes_its_own_stage_law(tmp_path):
    base = synthetic_params()["stage"]
    doubled = dict(base, i_st=2 * base["i_st"])
    params = flat_params(tmp_path, extra={"stage_by_count": {"1": base, "2": doubled, "3": base, "4": base}})
    v_pin = math.sqrt(8 * 50 * 1e-3)
    print("count 2 with twice the saturation current delivers twice as much as the shared law")
    expected = 2 * chain_model.CHAINS[2] * stage_by_hand(params, v_pin, 0.6)
    assert chain_model.rail_current(params, 0.0, 2, 1.2) == pytest.approx(expected, rel=1e-6)
    assert chain_model.rail_current(params, 0.0, 4, 1.2) == pytest.approx(stage_by_hand(params, v_pin, 0.3), rel=1e-6)


def test_missing_count_law_fails(tmp_path):
    base = synthetic_params()["stage"]
    with pytest.raises(chain_model.ModelError, match="stage_by_count"):
        flat_params(tmp_path, extra={"stage_by_count": {"1": base, "2": base, "3": base}})


def test_gamma_sets_the_conductance_from_the_current(tmp_path):
    gamma = {str(count): 2.0 for count in (1, 2, 3, 4)}
    params = flat_params(tmp_path, g_s=1.0, extra={"input_gamma": gamma})
    point = chain_model.operating_point(params, 0.0, 4, [1.2])
    print("four stages each take 2 x I_chain / V_pin, and the 1 S table is not read")
    expected = 4 * 2.0 * point.i_chain[0] / point.v_pin[0]
    assert point.admittance[0].real == pytest.approx(expected, rel=1e-6)


def test_parked_stage_takes_the_measured_open_voltage(tmp_path):
    params = flat_params(tmp_path, ratio=0.8, extra={"open_v": {"v_pin": [0.0, 4.0], "v_d": [0.0, 2.0]}})
    point = chain_model.operating_point(params, 0.0, 3, [1.2])
    assert point.v_parked[0] == pytest.approx(0.5 * point.v_pin[0], rel=1e-8)


def test_drive_solution_matches_the_network(params):
    point = chain_model.operating_point(params, -12.0, 4, [1.25])
    assert point.v_pin[0] == pytest.approx(params.source.pin_amplitude(-12.0, point.admittance[0]), abs=1e-8)
    assert point.v_a[0] == pytest.approx(params.ratio(point.v_pin, point.v_d)[0] * point.v_pin[0], rel=1e-12)
    print(f"synthetic core at -12 dBm into 1.25 V: {point.v_pin[0]:.3f} V on the pins, {point.i_rect[0] * 1e6:.2f} uA")
    assert 4e-6 < point.i_rect[0] < 10e-6


def test_clipped_lookups_are_counted(tmp_path):
    params = flat_params(tmp_path)
    before = sum(params.clips.values())
    chain_model.operating_point(params, 0.0, 1, [3.0])
    assert sum(params.clips.values()) == before + 1
    assert params.clips["drive v_d high"] == 1


def test_unknown_count_fails(params):
    with pytest.raises(ModelError, match="count 5"):
        chain_model.rail_current(params, -10.0, 5, 1.2)


# Rail

def constant_table(params, current, step_v=0.002, top=2.2):
    return RailTable(params, 0.0, 4, np.full(round(top / step_v) + 1, current), step_v=step_v)


def source_table(params, open_v, resistance, step_v=0.002, top=2.2):
    """Net current of a Thevenin source into the store, (V_oc - V)/R, with the sleep current given back."""
    v = np.arange(round(top / step_v) + 1) * step_v
    return RailTable(params, 0.0, 4, (open_v - v) / resistance, step_v=step_v)


def test_rail_ramp_releases_por_at_its_rising_threshold(params):
    rail = Rail(params, volts=0.5)
    rail.advance(constant_table(params, 10e-6), 10 ** 6, stop_at_edge=True)
    time_s, name, value = rail.take_edge()
    expected = (1.10 - 0.5) / 9.0 + 5e-7
    print(f"9 uA net on 1 uF from 0.5 V: POR releases at {time_s * 1e3:.4f} ms, {expected * 1e3:.4f} ms by hand")
    assert (name, value) == ("por_n", True)
    assert time_s == pytest.approx(expected, abs=1e-8)


def test_burst_droops_the_rail_and_rail_good_falls_at_its_falling_threshold(params):
    rail = Rail(params, volts=1.40, burst_phase_s=0.01)
    table = constant_table(params, params.load.sleep_a)
    rail.advance(table, 10, stop_at_edge=False)
    assert [(name, value) for _, name, value in rail.edges] == [("por_n", True), ("rail_good", True)]
    rail.edges.clear()

    # Run through the first burst
    origin = rail.burst_origin_s()
    rail.advance(table, math.ceil((origin + 0.002) / rail.step_s))
    droop = (params.load.burst_a - params.load.sleep_a) * params.load.burst_s / params.store_f
    assert rail.v == pytest.approx(1.40 - droop, abs=1e-9)
    time_s, name, value = rail.edges[0]
    assert (name, value) == ("rail_good", False)
    assert time_s == pytest.approx(origin + (1.40 - 1.35) / droop * 1e-3 + 5e-7, abs=1e-8)


def test_rail_good_rises_at_its_rising_threshold(params):
    rail = Rail(params, volts=1.2, burst_phase_s=0.05)
    table = constant_table(params, 21e-6)
    rail.advance(table, 1)
    assert [(name, value) for _, name, value in rail.edges] == [("por_n", True)]
    rail.edges.clear()
    rail.advance(table, 10 ** 5, stop_at_edge=True)
    time_s, name, value = rail.take_edge()
    assert (name, value) == ("rail_good", True)
    assert time_s == pytest.approx((1.38 - 1.2) / 20.0 + 5e-7, abs=1e-8)


def test_load_sleeps_once_por_falls(params):
    rail = Rail(params, volts=1.40, burst_phase_s=0.01)
    table = constant_table(params, params.load.sleep_a)
    rail.advance(table, round(0.6 / rail.step_s))
    names = [(name, value) for _, name, value in rail.edges]
    print(f"edges over 0.6 s of bursts with no harvest: {names}")
    assert names == [("por_n", True), ("rail_good", True), ("rail_good", False), ("por_n", False)]
    print(f"the fourth burst stops one step after the rail passes 1.05 V, at {rail.v:.4f} V")
    assert 1.05 - 0.0031 < rail.v < 1.05
    assert rail.v_min == rail.v


def test_clamp_settles_without_ringing(params):
    v = np.arange(1101) * 0.002
    table = RailTable(params, 0.0, 4, 1e-3 - 0.5 * (v - 1.7))
    rail = Rail(params, volts=1.9, burst_phase_s=0.09)
    settled = 1.7 + (1e-3 - params.load.sleep_a) / 0.5
    trace = []
    for step in range(1, 8):
        rail.advance(table, step)
        trace.append(rail.v)
    print(f"rail from 1.9 V onto a 2 ohm clamp knee: {[round(value, 6) for value in trace]}")
    assert all(later <= earlier for earlier, later in zip(trace, trace[1:]))
    assert min(trace) >= settled - 1e-9
    assert trace[-1] == pytest.approx(settled, abs=1e-6)


def test_steep_rise_of_net_current_takes_an_explicit_step_and_is_counted(params):
    v = np.arange(1101) * 0.002
    table = RailTable(params, 0.0, 4, params.load.sleep_a + 0.05 * (v - 1.0))
    assert table.steep.all()
    rail = Rail(params, volts=1.001, burst_phase_s=0.09)
    rail.advance(table, 1)
    explicit = table.gain * 0.05 * 0.001
    print(f"a 50 mS rise moves the rail {(rail.v - 1.001) * 1e3:.3f} mV in one step, {explicit * 1e3:.3f} mV explicitly")
    assert rail.v - 1.001 == pytest.approx(explicit, rel=1e-6)
    assert table.clipped_while_visited() >= 1


def run_dips(params, tables):
    rail = Rail(params, volts=1.6, burst_phase_s=0.01)
    for table in tables:
        rail.advance(table, rail.step + round(0.3 / rail.step_s))
    return rail.v_min


def test_rail_minimum_is_the_deeper_dip_in_either_order(params):
    print("1.6 V behind 10 kohm dips 94 mV in a burst, behind 1 kohm 63 mV")
    weak = source_table(params, 1.6 + 1e4 * params.load.sleep_a, 1e4)
    strong = source_table(params, 1.6 + 1e3 * params.load.sleep_a, 1e3)
    deep_first, deep_last = run_dips(params, [weak, strong]), run_dips(params, [strong, weak])
    shallow = run_dips(params, [strong])
    print(f"rail minimum {deep_first:.4f} V weak first, {deep_last:.4f} V weak last, {shallow:.4f} V strong alone")
    assert deep_first == pytest.approx(deep_last, abs=5e-4)
    assert deep_first == pytest.approx(1.6 - 0.99 * (1 - math.exp(-0.1)), abs=0.001)
    assert shallow == pytest.approx(1.6 - 0.099 * (1 - math.exp(-1.0)), abs=0.001)


# Fewest holding count

def with_tables(params, tables, p_dbm=99.0):
    params = dataclasses.replace(params, cache={}, clips=copy.copy(params.clips))
    for count, table in tables.items():
        params.cache[(p_dbm, count, chain_model.CLOCK_PERIOD_S)] = table
    return params


def test_settled_minimum_of_a_source_has_the_known_sawtooth(params):
    print("1.7 V behind 100 kohm: the rail sawtooths down to about 1.444 V")
    table = source_table(params, 1.7, 1e5)
    lowest = chain_model.settled_minimum(with_tables(params, {4: table}), 99.0, 4)
    assert lowest == pytest.approx(1.444, abs=0.003)


@pytest.mark.parametrize("holding, fewest", [((3, 4), 3), ((2, 4), 2), ((1, 3), 1), ((), None)])
def test_fewest_holding_count_is_the_lowest_that_holds(params, holding, fewest):
    tables = {count: source_table(params, 1.7 if count in holding else 1.3, 1e5) for count in (2, 3, 4)}
    tables[1] = source_table(params, 1.7, 1e5) if 1 in holding else source_table(params, 0.9, 1e5)
    assert chain_model.fewest_holding_count(with_tables(params, tables), 99.0) == fewest


def test_rail_that_never_releases_por_has_no_settled_minimum(params):
    table = source_table(params, 0.9, 1e5)
    assert chain_model.settled_minimum(with_tables(params, {1: table}), 99.0, 1) is None
