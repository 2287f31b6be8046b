"""Whole-chain figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure_chain  # noqa: E402
from measure_chain import ChainError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAPS = {4: (0, 0, 0, 1), 3: (0, 0, 1, 0), 2: (0, 1, 0, 1), 1: (1, 1, 1, 1)}


def make_table(rail, good_rise_us, counts, dt_us=0.01):
    """A chain table: rail(t) in volts, rail_good rising once, counts as (start_us, count) pairs."""
    time = np.arange(0.0, 10.0, dt_us)
    table = {"time": time * 1e-6, "v(vrail)": rail(time)}
    table["v(rail_good)"] = np.where(time >= good_rise_us, table["v(vrail)"], 0.0)
    count = np.zeros_like(time, dtype=int)
    for start, value in counts:
        count[time >= start] = value
    for k in range(4):
        level = np.array([TAPS[c][k] if c else 0 for c in count])
        table[f"v(en_s{k + 1})"] = level * table["v(vrail)"]
    return table


def write_table(path, table):
    names = measure_chain.COLUMNS
    rows = np.stack([table[name] for name in names], axis=1)
    lines = [" ".join(names)] + [" ".join(f"{x:.7e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def dipping_rail(dips):
    """Ramp to 1.5 V by 2 us, with (centre_us, depth_v) dips 0.2 us wide."""
    def rail(time):
        value = np.minimum(time / 2.0, 1.0) * 1.5
        for centre, depth in dips:
            value = value - depth * np.clip(1 - abs(time - centre) / 0.1, 0, None)
        return value
    return rail


def test_known_chain():
    print("measuring a chain with three steps down and one return")
    table = make_table(dipping_rail([(6.0, 0.19)]), 3.0, [(0, 4), (5, 3), (7, 2), (8, 4), (9, 3)])
    figures = measure_chain.chain_figures(table)
    assert figures["rail_min_v"] == pytest.approx(1.31, abs=1e-6)
    assert figures["steps_down"] == 3
    assert figures["final_stages"] == 3
    assert figures["good_rise_us"] == pytest.approx(3.0, abs=0.011)


def test_rail_before_rail_good_is_ignored():
    print("a deep dip before rail_good rises must not count")
    table = make_table(dipping_rail([(2.5, 0.6), (6.0, 0.1)]), 3.0, [(0, 4)])
    assert measure_chain.chain_figures(table)["rail_min_v"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("dips", [[(5.0, 0.25), (7.0, 0.2)], [(5.0, 0.2), (7.0, 0.25)]])
def test_lowest_dip_in_either_order(dips):
    print(f"dips {dips}")
    table = make_table(dipping_rail(dips), 3.0, [(0, 4)])
    assert measure_chain.chain_figures(table)["rail_min_v"] == pytest.approx(1.25, abs=1e-6)


def test_flag_near_zero_at_start_is_not_a_rise():
    print("rail_good a few mV above half of a rail near 0 V must not count as risen")
    table = make_table(dipping_rail([(0.5, 0.02), (6.0, 0.1)]), 3.0, [(0, 4)])
    early = table["time"] < 0.2e-6
    table["v(rail_good)"][early] = table["v(vrail)"][early] + 0.001
    table["v(rail_good)"][0] = 0.0
    figures = measure_chain.chain_figures(table)
    assert figures["good_rise_us"] == pytest.approx(3.0, abs=0.011)
    assert figures["rail_min_v"] == pytest.approx(1.4, abs=1e-6)


def test_steps_up_are_not_counted():
    table = make_table(dipping_rail([]), 3.0, [(0, 1), (4, 4), (6, 2)])
    figures = measure_chain.chain_figures(table)
    assert figures["steps_down"] == 1
    assert figures["final_stages"] == 2


def test_rail_good_that_never_rises_fails():
    table = make_table(dipping_rail([]), 99.0, [(0, 4)])
    with pytest.raises(ChainError, match="never rose"):
        measure_chain.chain_figures(table)


def test_rail_good_high_at_start_fails():
    table = make_table(dipping_rail([]), 3.0, [(0, 4)])
    table["v(rail_good)"][0] = 1.0
    with pytest.raises(ChainError, match="high at the start"):
        measure_chain.chain_figures(table)


def test_round_trip_through_a_file(tmp_path):
    table = make_table(dipping_rail([(6.0, 0.19)]), 3.0, [(0, 4), (5, 3)])
    path = tmp_path / "chain.dat"
    write_table(path, table)
    figures = measure_chain.chain_figures(measure_chain.read_table(path))
    assert figures["rail_min_v"] == pytest.approx(1.31, abs=1e-5)
    assert figures["steps_down"] == 1


# Taps S1 to S4 of each word that the search issues
WORD_TAPS = {"p0": (0, 1, 0, 1), "p1": (0, 1, 0, 1), "p2": (0, 1, 0, 0), "p3": (0, 1, 0, 0), "p4": (0, 1, 0, 0),
             "p5": (0, 1, 1, 0), "p6": (0, 1, 1, 0), "p7": (0, 0, 1, 0), "p8": (0, 0, 1, 0), "p9": (0, 0, 1, 1),
             "p10": (0, 0, 1, 1), "p11": (0, 0, 0, 1), "r1": (0, 1, 0, 1), "r2": (0, 1, 1, 1), "r3": (0, 1, 1, 1),
             "r4": (0, 1, 1, 1)}


def paths_table(clock_us=0.05, rail_v=1.5):
    """A chain table from tests/cases/chain_paths.txt, one word a clock, with rail_good high from the third clock."""
    words = (CASES / "chain_paths.txt").read_text().split()
    time = np.arange(len(words)) * clock_us
    table = {"time": time * 1e-6, "v(vrail)": np.full(len(words), rail_v)}
    table["v(rail_good)"] = np.where(np.arange(len(words)) >= 2, rail_v, 0.0)
    for k in range(4):
        table[f"v(en_s{k + 1})"] = np.array([WORD_TAPS[word][k] for word in words]) * rail_v
    return words, table


def test_steps_down_along_the_paths_of_the_search():
    print("walking the paths 4 to 3 to 2 to 4, and moves cut short at p4, p8 and p1")
    words, table = paths_table()
    counts = measure_chain.decode_counts(table)
    decoded = {word: set(counts[[i for i, name in enumerate(words) if name == word]]) for word in set(words)}
    print("decoded counts: " + ", ".join(f"{word} {sorted(values)}" for word, values in sorted(decoded.items())))
    assert decoded["p11"] == {4} and decoded["p7"] == {3} and decoded["p0"] == {2}
    assert decoded["p8"] == {3} and decoded["p1"] == decoded["r1"] == {2}
    for word in ("p2", "p3", "p4", "p5", "p6", "p9", "p10", "r2", "r3", "r4"):
        assert decoded[word] == {0}

    # Four full steps down, none for the return from two or the cut at p4, and one each for the cuts at p8
    # and p1, where the lower count's taps alone had come on
    figures = measure_chain.chain_figures(table)
    assert figures["steps_down"] == 7
    assert figures["final_stages"] == 3


def test_return_from_two_is_no_step():
    words, table = paths_table()
    end = words.index("r4") + 3
    figures = measure_chain.chain_figures({name: column[:end] for name, column in table.items()})
    assert figures["steps_down"] == 2
    assert figures["final_stages"] == 4


def test_missing_table_fails(tmp_path):
    with pytest.raises(ChainError, match="no such table"):
        measure_chain.read_table(tmp_path / "absent.dat")


def test_garbled_table_fails():
    with pytest.raises(ChainError, match="unreadable number"):
        measure_chain.read_table(CASES / "chain_garbled.dat")


def test_table_without_a_column_fails():
    with pytest.raises(ChainError, match="columns missing: v\\(rail_good\\)"):
        measure_chain.read_table(CASES / "chain_no_rail_good.dat")


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert measure_chain.main(["measure_chain.py", str(tmp_path / "absent.dat")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_settled_flag_known_answer_and_round_trip(tmp_path):
    print("settled flag rising at 8.5 us, recorded through a file")
    table = make_table(dipping_rail([(6.0, 0.19)]), 3.0, [(0, 4), (5, 3), (7, 2)])
    table["v(settled)"] = np.where(table["time"] >= 8.5e-6, 1.8, 0.0)
    path = tmp_path / "chain.dat"
    names = (*measure_chain.COLUMNS, "v(settled)")
    rows = np.stack([table[name] for name in names], axis=1)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{x:.7e}" for x in row) for row in rows]) + "\n")
    figures = measure_chain.chain_figures(measure_chain.read_table(path))
    assert figures["search_settled"] == 1
    assert figures["settled_us"] == pytest.approx(8.5, abs=0.011)
    assert figures["end_us"] == pytest.approx(9.99, abs=0.011)


def test_settled_flag_that_never_rises():
    table = make_table(dipping_rail([]), 3.0, [(0, 4)])
    table["v(settled)"] = np.zeros_like(table["time"])
    figures = measure_chain.chain_figures(table)
    assert figures["search_settled"] == 0
    assert "settled_us" not in figures


def test_table_without_the_settled_flag_has_no_settled_figures():
    figures = measure_chain.chain_figures(make_table(dipping_rail([]), 3.0, [(0, 4)]))
    assert "search_settled" not in figures


def test_taps_on_a_rail_near_zero_are_no_count():
    print("every enable a few uV above half of a rail near 0 V must not read as one stage")
    table = make_table(dipping_rail([]), 3.0, [(0, 4), (5, 3)])
    first = table["time"] < 0.1e-6
    early = table["time"] < 0.3e-6
    for k in range(1, 5):
        table[f"v(en_s{k})"][early] = table["v(vrail)"][early] + 1e-6
        if k < 4:
            table[f"v(en_s{k})"][first] = 0.0
    figures = measure_chain.chain_figures(table)
    assert figures["steps_down"] == 1
    assert figures["final_stages"] == 3
