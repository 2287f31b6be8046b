#!/usr/bin/env python3
"""Cross-connected bridge stage schematic."""

import sys
from pathlib import Path

from sheet import Sheet

WN, WP, L = 4, 24, 0.15
CC, CS = 22, 22


def main(folder):
    s = Sheet("Cross-connected bridge stage", ["rf_p", "rf_n", "bot", "top", "vss"], "rect_stage.py")

    # coupling
    s.mim("C1", 0, 100, CC, CC, "a", "rf_p",
          "Coupling, about 1 pF, over ten times the inner node's device capacitance. Bottom plate (c1) on the driven RF side.")
    s.mim("C2", 0, 300, CC, CC, "b", "rf_n", "Coupling, as C1")

    # rectifying devices
    s.mos("nl", "M1", 500, 100, WN, L, "a", "b", "bot", "bot",
          "With M3, the lowest input Q at -12 dBm of the sizes tried, so the least matching loss")
    s.mos("nl", "M2", 500, 300, WN, L, "b", "a", "bot", "bot", "As M1")
    s.mos("p", "M3", 1000, 100, WP, L, "a", "b", "top", "top",
          "Six times M1, because the pfet's threshold and mobility limit conduction at 0.3 V a stage")
    s.mos("p", "M4", 1000, 300, WP, L, "b", "a", "top", "top", "As M3")

    # storage
    s.mim("C3", 0, 550, CS, CS, "top", "bot",
          "Storage. The stages' pulses pass through the stack, so it only smooths a tapped or parked stage.")

    # deep n-well junctions of M1 and M2, always reverse-biased
    s.text(400, 500, "Deep n-well junctions as capacitors. The kit's pw2dn and ps2dn models carry a series resistance of 900e-12 ohm "
           "over the area, which stops ngspice's operating point. The junctions never forward-bias here, so each is the kit's cj and cjsw at its bias.")
    s.cap("C4", 500, 650, "13.4f", "top", "bot", "M1 p-well to deep n-well, 6 x 3.5 um well at 0.3 V")
    s.cap("C5", 500, 850, "20.7f", "top", "vss", "M1 deep n-well to substrate, 8 x 5.5 um at 0.75 V")
    s.cap("C6", 1000, 650, "13.4f", "top", "bot", "M2 wells, as C4")
    s.cap("C7", 1000, 850, "20.7f", "top", "vss", "As C5")

    s.write(Path(folder) / "rect_stage.sch")
    print("rect_stage.py: wrote rect_stage.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
