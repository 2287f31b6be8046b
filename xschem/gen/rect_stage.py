#!/usr/bin/env python3
"""Cross-connected bridge stage schematic."""

import sys
from pathlib import Path

from sheet import Sheet

WN, WP, L = 4, 24, 0.15
NFN, NFP = 2, 4
CC, CS = 22, 22


def main(folder):
    s = Sheet("Cross-connected bridge stage", ["rf_p", "rf_n", "bot", "top", "vss"], "rect_stage.py")

    # coupling
    s.mim("C1", 0, 100, CC, CC, "a", "rf_p",
          "Coupling, about 1 pF, over ten times the inner node's device capacitance. Bottom plate (c1) on the driven RF side.")
    s.mim("C2", 0, 300, CC, CC, "b", "rf_n", "Coupling, as C1")

    # rectifying devices
    s.mos("nl", "M1", 500, 100, WN, L, "a", "b", "bot", "bot",
          "With M3, the lowest input Q at -12 dBm of the sizes tried, so the least matching loss. Two fingers, as drawn.",
          nf=NFN)
    s.mos("nl", "M2", 500, 300, WN, L, "b", "a", "bot", "bot", "As M1", nf=NFN)
    s.mos("p", "M3", 1000, 100, WP, L, "a", "b", "top", "top",
          "Six times M1, because the pfet's threshold and mobility limit conduction at 0.3 V a stage. Four fingers.",
          nf=NFP)
    s.mos("p", "M4", 1000, 300, WP, L, "b", "a", "top", "top", "As M3", nf=NFP)

    # storage
    s.mim("C3", 0, 550, CS, CS, "top", "bot",
          "Storage. The stages' pulses pass through the stack, so it only smooths a tapped or parked stage.")

    s.write(Path(folder) / "rect_stage.sch")
    print("rect_stage.py: wrote rect_stage.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
