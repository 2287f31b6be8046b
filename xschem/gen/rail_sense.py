#!/usr/bin/env python3
"""Rail divider schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

rail_sense = [
 ("POR divider: four lvt diodes, each in its own p-well with body at its source; tap_por is a quarter of the rail", [
  ("M1", "nl", 6.8, 2, "tap_por", "tap_por", G, G, "like devices: 13.6 um2 each for about 1.5 mV of mismatch; 18 nA at 1.2 V, tt"),
  ("M2", "nl", 6.8, 2, "a2", "a2", "tap_por", "tap_por", "same device"),
  ("M3", "nl", 6.8, 2, "a3", "a3", "a2", "a2", "same device"),
  ("M4", "nl", 6.8, 2, R, R, "a3", "a3", "same device"),
 ]),
 ("Rail-good divider: five lvt diodes, tap_good is a fifth of the rail", [
  ("M5", "nl", 30, 2, "tap_good", "tap_good", G, G, "wider, because each diode drops only 0.24 V at 1.2 V: 13 nA at tt"),
  ("M6", "nl", 30, 2, "g2", "g2", "tap_good", "tap_good", "same device"),
  ("M7", "nl", 30, 2, "g3", "g3", "g2", "g2", "same device"),
  ("M8", "nl", 30, 2, "g4", "g4", "g3", "g3", "same device"),
  ("M9", "nl", 30, 2, R, R, "g4", "g4", "same device"),
 ]),
]


def main(folder):
    sheet = Sheet("Rail divider", ["vrail", "vss", "tap_por", "tap_good"], "rail_sense.py")
    sheet.groups(rail_sense)
    sheet.write(Path(folder) / "rail_sense.sch")
    print("rail_sense.py: wrote rail_sense.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
