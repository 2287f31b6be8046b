#!/usr/bin/env python3
"""Comparator schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

# input pair: one two-finger native a side, so that each side has a single shared drain
pair = [
 ("M1", 4.2, 7.6, "n1", "inp", "inp side: two 2.1/7.6 um fingers, 32 um2 for about 1.5 mV of pair mismatch at the tap; the shared drain keeps n1 and o1 small"),
 ("M2", 4.2, 7.6, "o1", "inn", "inn side, matched to M1"),
]

comparator = [
 ("Hysteresis: three pair fingers in series join the inp side while out is high", [
  ("M3", "nn", 2.1, 7.6, "hd", "inp", "h1", G, "a third of a finger, a sixth of the inp side: lowers the falling threshold by about 7 mV, 33 mV of rail at the rail-good tap; fingers of the pair track it over the corners"),
  ("M4", "nn", 2.1, 7.6, "h1", "inp", "h2", G, "second finger of the stack"),
  ("M5", "nn", 2.1, 7.6, "h2", "inp", "tail", G, "third finger of the stack"),
  ("M6", "n", 0.42, 0.5, "n1", "out", "hd", G, "switch for the stack"),
 ]),
 ("Tail and load", [
  ("M7", "n", 0.42, 1, "tail", "nbias", G, G, "tail, six nbias units (about 170 nA at tt); the 0.42/1 unit has the W/L of the first cut's 0.84/2 at a quarter of its gate, so nbias settles within the reference's start-up"),
  ("M8", "n", 0.42, 1, "tail", "nbias", G, G, "tail unit"),
  ("M9", "n", 0.42, 1, "tail", "nbias", G, G, "tail unit"),
  ("M10", "n", 0.42, 1, "tail", "nbias", G, G, "tail unit"),
  ("M11", "n", 0.42, 1, "tail", "nbias", G, G, "tail unit"),
  ("M12", "n", 0.42, 1, "tail", "nbias", G, G, "tail unit"),
  ("M13", "pl", 0.42, 8, "n1", "n1", R, R, "load diode: its share of the offset falls as 1/L, but L = 10 um made the rail-good edge about 30 ns slower"),
  ("M14", "pl", 0.42, 8, "o1", "n1", R, R, "mirror half of the load"),
 ]),
 ("Second stage, enable and output", [
  ("M15", "pl", 0.42, 2, "o2", "o1", R, R, "lvt, so it still switches on a 1 V rail; L = 2 um puts the trip far enough below the rail that M14 stays saturated at ff_hot, where L = 1 um moved both thresholds up by 6 mV at the tap"),
  ("M16", "n", 0.42, 1, "o2", "nbias", G, G, "one nbias unit, so o2 falls within about 0.1 us"),
  ("M17", "pl", 0.42, 0.5, "enb", "en", R, R, "enable inverter, lvt pull-up for a 1 V rail at ss_cold"),
  ("M18", "n", 0.42, 0.5, "enb", "en", G, G, "enable inverter"),
  ("M19", "pl", 0.84, 0.5, "nm", "o2", R, R, "NOR: out is high only while o2 is low and en is high; lvt, because two regular PMOS in series barely conduct at 1.1 V, ss_cold"),
  ("M20", "pl", 0.84, 0.5, "out", "enb", "nm", R, "NOR series pull-up"),
  ("M21", "n", 0.42, 0.5, "out", "o2", G, G, "NOR pull-down"),
  ("M22", "n", 0.42, 0.5, "out", "enb", G, G, "NOR pull-down: holds out low while en is low or the rail is too low"),
 ]),
]


def main(folder):
    sheet = Sheet("Comparator with hysteresis", ["vrail", "vss", "inp", "inn", "nbias", "en", "out"], "comparator.py")
    sheet.groups(comparator)

    # place the two-finger pair beside the groups
    sheet.text(2200, 20, "Input pair: natives, so the 0.28 V common mode leaves the tail its headroom", 0.3)
    for index, (name, w, l, d, g, note) in enumerate(pair):
        sheet.mos("nn", name, 2300, 100 + index * 220, w, l, d, g, "tail", G, note, nf=2)

    sheet.write(Path(folder) / "comparator.sch")
    print("comparator.py: wrote comparator.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
