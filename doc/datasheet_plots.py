#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
GENERATED = "written by doc/datasheet_plots.py (make datasheet)"


class PlotError(Exception):
    pass


def save(figure, out, dpi):
    figure.tight_layout()
    figure.savefig(out, dpi=dpi, metadata={"Description": GENERATED})
    plt.close(figure)


def sweep_values(folder, bench, corner, figure):
    """Input power and one printed figure of every run of a sweep."""
    runs = sorted((Path(folder) / corner / bench / "spec" / bench).glob(f"{corner}_pin_*"))
    if not runs:
        raise PlotError(f"no runs of {bench} at {corner} under {folder} (run make sweeps)")
    points = []
    for run in runs:
        power = float(re.search(r"_pin_(-?[\d.]+)$", run.name)[1])
        log = run / "run.log"
        match = re.search(rf"(?m)^{figure} = (\S+)", log.read_text(errors="replace")) if log.is_file() else None
        if not match:
            raise PlotError(f"{log}: no line {figure} = number")
        points.append((power, float(match[1])))
    return sorted(points)


def plot_sweeps(folder, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        pce = sweep_values(folder, "sweep_pce", corner, "pce_pct")
        current = sweep_values(folder, "sweep_irail", corner, "i_ua")
        left.plot(*zip(*pce), "o-", color=COLOURS[corner], label=corner, markersize=3)
        right.semilogy(*zip(*[(p, max(i, 1e-3)) for p, i in current]), "o-", color=COLOURS[corner], label=corner,
                       markersize=3)
    left.set(xlabel="input power (dBm)", ylabel="PCE (%)", title="PCE into 20 kohm, four stages")
    right.axhline(2.6, color="grey", linestyle="--", linewidth=0.8)
    right.set(xlabel="input power (dBm)", ylabel="current (uA)", title="current into 1.2 V, four stages")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("extracted rect_core, make sweeps", fontsize=9)
    save(figure, out, 90)


def threshold_values(values_csv, row):
    """Values of one row, by corner, from a sign-off values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise PlotError(f"{path}: no values file (run the sign-off or signoff sim thresholds)")
    found = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") != row:
                continue
            corner = entry["where"].split()[0]
            if corner in found:
                found[corner].append(float(entry["value"]))
    missing = [corner for corner, values in found.items() if not values]
    if missing:
        raise PlotError(f"{path}: no {row} values at {', '.join(missing)}")
    return found


def plot_thresholds(values_csv, out):
    figure, axes = plt.subplots(figsize=(6.5, 3.4))
    rows = (("por_threshold_mismatch", "POR rising", (1.0, 1.2)),
            ("rail_good_threshold_mismatch", "rail-good falling", (1.30, 1.45)))
    for position, (row, label, limits) in enumerate(rows):
        found = threshold_values(values_csv, row)
        for offset, corner in enumerate(CORNERS):
            x = position + (offset - 1) * 0.22
            axes.plot([x] * len(found[corner]), found[corner], "_", color=COLOURS[corner], markersize=12,
                      label=corner if position == 0 else None)
        axes.hlines(limits, position - 0.4, position + 0.4, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks([0, 1], [row[1] for row in rows])
    axes.set(ylabel="rail (V)", title="thresholds, 30 mismatch samples at each corner (schematic)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, 90)


def plot_search(results_json, out):
    path = Path(results_json)
    if not path.is_file():
        raise PlotError(f"{path}: no search results (run the model bench)")
    record = json.loads(path.read_text()).get("record")
    if not isinstance(record, dict) or not all(record.get(key) for key in ("time_s", "p_dbm", "rail_v", "count")):
        raise PlotError(f"{path}: no record of time, power, rail and count")
    figure, axes = plt.subplots(3, 2, figsize=(10, 5.5), sharex="col", gridspec_kw={"width_ratios": [3, 1]})
    time_s = record["time_s"]
    start = [index for index, value in enumerate(time_s) if value <= 3.0]
    for column, (title, chosen) in enumerate((("search around the averaged model, tt", range(len(time_s))),
                                              ("cold start at -12 dBm", start))):
        top, middle, bottom = axes[:, column]
        times = [time_s[index] for index in chosen]
        top.plot(times, [record["p_dbm"][index] for index in chosen], color="black", linewidth=0.8)
        middle.plot(times, [record["rail_v"][index] for index in chosen], color="tab:blue", linewidth=0.5)
        middle.axhline(1.2, color="grey", linestyle="--", linewidth=0.8)
        bottom.step(times, [record["count"][index] for index in chosen], where="post", color="tab:red", linewidth=0.8)
        top.set(title=title)
        bottom.set(xlabel="time (s)", yticks=[1, 2, 3, 4])
        for panel in (top, middle, bottom):
            panel.grid(True, alpha=0.3)
    axes[0, 0].set(ylabel="input (dBm)")
    axes[1, 0].set(ylabel="rail (V)")
    axes[2, 0].set(ylabel="stages")
    save(figure, out, 80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from sign-off and sweep runs.")
    parser.add_argument("--sweeps", required=True, help="folder of make sweeps")
    parser.add_argument("--values", required=True, help="values.csv of a run that holds the threshold mismatch rows")
    parser.add_argument("--search", required=True, help="search_results.json of a model bench run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        print("datasheet: drawing the power sweeps", flush=True)
        plot_sweeps(args.sweeps, out / "sweeps.png")
        print("datasheet: drawing the thresholds", flush=True)
        plot_thresholds(args.values, out / "thresholds.png")
        print("datasheet: drawing the search on the model", flush=True)
        plot_search(args.search, out / "search_model.png")
    except (PlotError, OSError, ValueError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote sweeps.png, thresholds.png and search_model.png in {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
