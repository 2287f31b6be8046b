#!/usr/bin/env python3
"""Plot of a whole-chain run: rail, rail-good and stage count."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure_chain  # noqa: E402


def main(table_path, image_path, title):
    print(f"plot_chain: reading {table_path}")
    table = measure_chain.read_table(table_path)
    counts = measure_chain.decode_counts(table)
    time_us = table["time"] * 1e6

    # rail and flag above, count below
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[2, 1])
    upper.plot(time_us, table["v(vrail)"], label="vrail")
    upper.plot(time_us, table["v(rail_good)"], label="rail_good", alpha=0.7)
    upper.axhline(1.2, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(title, fontsize=9)
    known = counts > 0
    lower.step(time_us[known], counts[known], where="post")
    lower.set_ylabel("stages")
    lower.set_yticks([1, 2, 3, 4])
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)
    print(f"plot_chain: wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_chain.py TABLE IMAGE TITLE")
    main(*sys.argv[1:])
