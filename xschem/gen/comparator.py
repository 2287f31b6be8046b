#!/usr/bin/env python3
"""Comparator schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

comparator = [
 ("Input pair: natives, so the 0.28 V common mode leaves the tail its headroom", [
  ("M1", "nn", 2, 2, "n1", "inp", "tail", G, "inp side, two 4 um2 natives: small, because the pair's drain and gate charge set the delay on a slow input ramp"),
  ("M2", "nn", 2, 2, "n1", "inp", "tail", G, "inp side"),
  ("M3", "nn", 2, 2, "o1", "inn", "tail", G, "inn side, matched to M1 and M2"),
  ("M4", "nn", 2, 2, "o1", "inn", "tail", G, "inn side"),
 ]),
 ("Hysteresis: three pair units in series join the inp side while out is high", [
  ("M5", "nn", 2, 2, "hd", "inp", "h1", G, "a third of a unit, a sixth of the inp side: lowers the falling threshold by about 6 mV, 30 mV of rail at the rail-good tap; whole units hold it within 4 mV over the corners, where a narrow device did not"),
  ("M6", "nn", 2, 2, "h1", "inp", "h2", G, "second unit of the stack"),
  ("M7", "nn", 2, 2, "h2", "inp", "tail", G, "third unit of the stack"),
  ("M8", "n", 0.42, 0.5, "n1", "out", "hd", G, "switch for the stack"),
 ]),
 ("Tail and load", [
  ("M9", "n", 0.84, 2, "tail", "nbias", G, G, "tail, six nbias units (about 170 nA at tt): the pair's gm sets how fast o1 slews on a slow ramp"),
  ("M10", "n", 0.84, 2, "tail", "nbias", G, G, "tail unit"),
  ("M11", "n", 0.84, 2, "tail", "nbias", G, G, "tail unit"),
  ("M12", "n", 0.84, 2, "tail", "nbias", G, G, "tail unit"),
  ("M13", "n", 0.84, 2, "tail", "nbias", G, G, "tail unit"),
  ("M14", "n", 0.84, 2, "tail", "nbias", G, G, "tail unit"),
  ("M15", "pl", 0.42, 8, "n1", "n1", R, R, "load diode: L = 8 um halves the load's share of the offset against L = 4 um, for about 20 ns more delay"),
  ("M16", "pl", 0.42, 8, "o1", "n1", R, R, "mirror half of the load"),
 ]),
 ("Second stage, enable and output", [
  ("M17", "pl", 0.42, 1, "o2", "o1", R, R, "lvt, so it still switches on a 1 V rail; L = 0.5 um leaked more than M18 sinks at ff_hot with o1 high, and held o2 half-way"),
  ("M18", "n", 0.84, 2, "o2", "nbias", G, G, "one nbias unit, so o2 falls within about 0.1 us"),
  ("M19", "pl", 0.42, 0.5, "enb", "en", R, R, "enable inverter, lvt pull-up for a 1 V rail at ss_cold"),
  ("M20", "n", 0.42, 0.5, "enb", "en", G, G, "enable inverter"),
  ("M21", "pl", 0.84, 0.5, "nm", "o2", R, R, "NOR: out is high only while o2 is low and en is high; lvt, because two regular PMOS in series barely conduct at 1.1 V, ss_cold"),
  ("M22", "pl", 0.84, 0.5, "out", "enb", "nm", R, "NOR series pull-up"),
  ("M23", "n", 0.42, 0.5, "out", "o2", G, G, "NOR pull-down"),
  ("M24", "n", 0.42, 0.5, "out", "enb", G, G, "NOR pull-down: holds out low while en is low or the rail is too low"),
 ]),
]


def main(folder):
    sheet = Sheet("Comparator with hysteresis", ["vrail", "vss", "inp", "inn", "nbias", "en", "out"], "comparator.py")
    sheet.groups(comparator)
    sheet.write(Path(folder) / "comparator.sch")
    print("comparator.py: wrote comparator.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
