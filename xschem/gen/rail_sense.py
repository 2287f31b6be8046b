#!/usr/bin/env python3
"""Rail divider schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

# POR divider unit and count a position
POR_W, POR_L = 1.7, 6
POR_BOTTOM, POR_UPPER = 5, 7


def por_divider():
    nodes = [G, "tap_por", "a2", "a3", R]
    devices = []
    for position, (low, high) in enumerate(zip(nodes[:-1], nodes[1:])):
        count = POR_BOTTOM if position == 0 else POR_UPPER
        for unit in range(count):
            number = len(devices) + 1
            if number == 1:
                note = "lvt unit, 10 um2, body at its source in its own p-well; 16 nA at 1.2 V, tt"
            elif position == 0:
                note = "bottom position: five units"
            elif unit == 0:
                note = f"position {position + 1}: seven units"
            else:
                note = "same unit"
            devices.append((f"M{number}", "nl", POR_W, POR_L, high, high, low, low, note))
    return devices


rail_sense = [
 ("POR divider: lvt diode units, five at the bottom and seven in each position above, so tap_por sits 0.75 nUt ln(7/5) above a quarter of the rail", por_divider()),
 ("Rail-good divider: five lvt diodes, tap_good is a fifth of the rail", [
  ("M27", "nl", 30, 4, "tap_good", "tap_good", G, G, "120 um2 each for about 0.5 mV of mismatch; L = 4 um halves the current of L = 2 um, 7 nA at 1.2 V, tt"),
  ("M28", "nl", 30, 4, "g2", "g2", "tap_good", "tap_good", "same device"),
  ("M29", "nl", 30, 4, "g3", "g3", "g2", "g2", "same device"),
  ("M30", "nl", 30, 4, "g4", "g4", "g3", "g3", "same device"),
  ("M31", "nl", 30, 4, R, R, "g4", "g4", "same device"),
 ]),
]


def main(folder):
    sheet = Sheet("Rail divider", ["vrail", "vss", "tap_por", "tap_good"], "rail_sense.py")
    sheet.groups(rail_sense)

    # match each tap's capacitive ratio to its resistive one
    sheet.mim("C1", 2300, 100, 2.3, 2.3, "tap_por", G,
              "12 fF: with fewer units at the bottom the divider's own capacitance puts tap_por 9% above its ratio on a fast rail edge, which could release the POR early. This brings it 2 to 5% under the ratio at every corner. More than about 15 fF delays the POR at ss_cold so long that its switching lands in the reference's settling.")
    sheet.mim("C2", 2300, 400, 2.09, 2.09, "tap_good", R,
              "10 fF speed-up: offsets the comparator's input capacitance on tap_good, so that the tap follows a burst droop and rail-good reacts sooner. Kept just under the ratio, so that a fast dip cannot trip it early. Bottom plate (c1) on the rail.")

    sheet.write(Path(folder) / "rail_sense.sch")
    print("rail_sense.py: wrote rail_sense.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
