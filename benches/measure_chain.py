#!/usr/bin/env python3
"""Whole-chain figures from a chain run's table."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vrail)", "v(rail_good)", "v(en_s1)", "v(en_s2)", "v(en_s3)", "v(en_s4)")
SETTLED = "v(settled)"

# Tap enables of each count (S1 S2 S3 S4), from the stage-select table. A word between two counts decodes
# to the count whose taps alone it has on (p8 as three, p1 and r1 as two) or to none, so a step down is
# counted once, when the lower count's taps come on.
COUNTS = {
    (0, 0, 0, 1): 4,
    (0, 0, 1, 0): 3,
    (0, 1, 0, 1): 2,
    (1, 1, 1, 1): 1,
}


class ChainError(Exception):
    pass


def read_table(path):
    """Read a wrdata table with a header of vector names, one scale column first."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise ChainError(f"{path}: empty table")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ChainError(f"{path}: columns missing: {' '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ChainError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ChainError(f"{path}: expected rows of {len(names)} numbers")
    return {name: rows[:, names.index(name)] for name in (*COLUMNS, SETTLED) if name in names}


def decode_counts(table, rail_floor=0.5):
    """Stage count at each point, 0 where the taps match no count (mid-switching or no rail)."""
    rail = table["v(vrail)"]
    taps = np.stack([table[f"v(en_s{k})"] > rail / 2 for k in range(1, 5)], axis=1).astype(int)
    counts = np.array([COUNTS.get(tuple(row), 0) for row in taps])

    # Read no count below the rail floor, where the enables carry no logic level.
    counts[rail < rail_floor] = 0
    return counts


def chain_figures(table, good_share=0.5, good_floor=0.6):
    """Lowest rail once rail_good has first risen, and the steps that the count took down."""
    time = table["time"]
    rail = table["v(vrail)"]

    # first rise of rail_good above half the rail, where the rail can carry a logic level
    flag = table["v(rail_good)"]
    good = (flag > good_share * rail) & (flag > good_floor)
    rises = np.flatnonzero(good[1:] & ~good[:-1]) + 1
    if good[0]:
        raise ChainError("rail_good is high at the start of the run")
    if rises.size == 0:
        raise ChainError("rail_good never rose")
    first = rises[0]

    # count steps, read only where a count is decoded
    counts = decode_counts(table)
    known = counts[counts > 0]
    if known.size == 0:
        raise ChainError("no stage count could be decoded")
    steps_down = int(np.sum(known[1:] < known[:-1]))

    figures = {
        "rail_min_v": float(rail[first:].min()),
        "steps_down": steps_down,
        "final_stages": int(known[-1]),
        "good_rise_us": float(time[first] * 1e6),
        "end_us": float(time[-1] * 1e6),
    }

    # first rise of the search's settled flag, where the run records it
    if SETTLED in table:
        settled = np.flatnonzero(table[SETTLED] > 0.9)
        figures["search_settled"] = int(settled.size > 0)
        if settled.size:
            figures["settled_us"] = float(time[settled[0]] * 1e6)
    return figures


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "chain.dat"
    print(f"measure_chain: reading {path}")
    try:
        figures = chain_figures(read_table(path))
    except ChainError as error:
        print(f"measure_chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
