#!/usr/bin/env python3
"""Shunt clamp schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

clamp = [
 ("Trigger: three lvt diodes, each in its own p-well, over a PTAT pull-down at pbias; node t follows the rail once the diodes carry the pull-down current", [
  ("M1", "nl", 0.42, 2, R, R, "d1", "d1", "about a 26th of the pull-down's density, so each diode drops well above pbias and the knee gains a positive drift that offsets the threshold of M6"),
  ("M2", "nl", 0.42, 2, "d1", "d1", "d2", "d2", "same device"),
  ("M3", "nl", 0.42, 2, "d2", "d2", "t", "t", "same device"),
  ("M4", "nl", 5.5, 1, "t", "pbias", G, G, "pull-down: W sets the knee, 1.5 V at 1 uA at ff_hot and 1.7 V at 0.6 mA at ss_cold"),
  ("M5", "p", 4, 4, R, "t", R, R, "about 0.13 pF across the diodes: t follows the rail above the diodes' pole, which lifts the 10 pF margin from 30 to 57 deg"),
 ]),
 ("Transconductor: every node below carries a fixed fraction of the shunt current, so its pole rises with the shunt current and stays above the loop's crossover", [
  ("M6", "nl", 20, 1, "a", "t", G, G, "with M7 to M9, 80 um: stays in weak inversion up to about 7 uA, so the shunt current rises tenfold per 90 mV of rail"),
  ("M7", "nl", 20, 1, "a", "t", G, G, "part of the 80 um device"),
  ("M8", "nl", 20, 1, "a", "t", G, G, "part of the 80 um device"),
  ("M9", "nl", 20, 1, "a", "t", G, G, "part of the 80 um device"),
  ("M10", "p", 2, 0.5, "a", "a", R, R, "PMOS diode: small, so node a stays fast"),
 ] + [("M%d" % (11 + index), "p", 2, 0.5, "w", "a", R, R, "mirror unit, eight in all" if index == 0 else "mirror unit") for index in range(8)]),
 ("Shunt: one diode unit and fourteen shunt units of one size", [
  ("M19", "n", 10, 0.5, "w", "w", G, G, "diode: a ratio of fourteen keeps the w pole above the crossover on 10 pF and holds 0 dBm below 1.8 V at ff_hot"),
 ] + [("M%d" % (20 + index), "n", 10, 0.5, R, "w", G, G, "shunt unit, 43 uA each at 0.6 mA" if index == 0 else "shunt unit") for index in range(14)]),
]


def main(folder):
    sheet = Sheet("Shunt clamp", ["vrail", "vss", "pbias"], "clamp.py")
    sheet.groups(clamp)
    sheet.write(Path(folder) / "clamp.sch")
    print("clamp.py: wrote clamp.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
