#!/usr/bin/env python3
"""Self-biased reference schematic."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

bias_ref = [
 ("Current loop", [
  ("M1", "pl", 0.84, 2, "pg", "pg", R, R, "PMOS unit: short, so pg carries little gate charge and the loop settles in under a microsecond"),
  ("M2", "pl", 0.84, 2, "nb", "pg", R, R, "mirror of M1 into the NMOS diode"),
  ("M3", "n", 0.42, 1, "nb", "nb", G, G, "NMOS unit diode: 0.42/1 has the W/L of 0.84/2 at a quarter of the gate, which takes about 0.1 us off the loop's settling at ss_cold"),
  ("M4", "n", 0.42, 1, "pg", "nb", "x", G, "with M5, M39 and M40 four times M3: loop gain 4 at low current, which settles the loop about twice as fast as K = 2"),
  ("M5", "n", 0.42, 1, "pg", "nb", "x", G, "part of the K = 4 device"),
  ("M39", "n", 0.42, 1, "pg", "nb", "x", G, "part of the K = 4 device"),
  ("M40", "n", 0.42, 1, "pg", "nb", "x", G, "part of the K = 4 device"),
  ("M6", "nn", 1, 14, "x", "vref", "r1", G, "native in strong inversion under vref: with M41, sets about 40 nA from 45 mV, independent of the rail"),
  ("M41", "nn", 1, 14, "r1", "vref", G, G, "second half of the degeneration"),
 ]),
 ("Start-up", [
  ("M7", "n", 0.42, 16, R, R, "s1", G, "limits the injection into nb to a few hundred nA"),
  ("M8", "n", 0.42, 0.5, "s1", "start", "nb", G, "small switch, so its gate charge hardly kicks nb when start falls"),
  ("M42", "n", 0.42, 0.5, "s1", "start", "nbias", G, "also charges nbias, which carries the gates of fourteen tail units and would otherwise slew for microseconds"),
  ("M9", "n", 0.42, 16, R, R, "s2", G, "limits the injection into av"),
  ("M10", "n", 0.42, 0.5, "s2", "start", "av", G, "switch: av must be up before M6 can carry the loop"),
  ("M11", "n", 0.42, 0.5, "pg", "start", "s3", G, "pulls pg so that every PMOS copy starts at once"),
  ("M12", "n", 0.42, 3, "s3", R, "s4", G, "current limit of the pg pull, first half: a strong pull brings the loop up before av is, where L = 16 um left it to crawl at ss_cold"),
  ("M13", "n", 0.42, 3, "s4", R, G, G, "current limit of the pg pull, second half"),
 ]),
 ("Running detector and ref_ok", [
  ("M14", "pl", 0.84, 2, "lp", "pg", R, R, "one PMOS unit against an eighth NMOS unit, so lp is high whenever the loop runs"),
  ("M15", "n", 0.42, 4, "lp", "nb", "d2", G, "eighth-unit sink, upper half: a quarter unit drew 16 nA against the 0.42/1 NMOS unit"),
  ("M16", "n", 0.42, 4, "d2", "nb", G, G, "eighth-unit sink, lower half"),
  ("M17", "nn", 1, 4, "lp", G, G, G, "native leaker: holds lp low against PMOS leakage while the loop is off, even at ss_cold, and stays far below one PMOS unit at ff_hot"),
  ("M18", "pl", 0.42, 4, "apn", "pg", R, R, "quarter-unit pull-up of apn"),
  ("M19", "nl", 1, 2, "apn", "av", G, G, "lvt under av, halved with M18: sinks far more than M18 once av is near 0.5 V, and nothing at 0.3 V"),
  ("M20", "pl", 0.42, 1, "apnb", "apn", R, R, "inverter"),
  ("M21", "n", 0.42, 1, "apnb", "apn", G, G, "inverter"),
  ("M22", "pl", 0.42, 1, "start", "lp", R, R, "NAND, lvt pull-ups so that start reaches the rail at ss_cold on a 1 V rail: start stays high until the loop runs and av is up"),
  ("M23", "pl", 0.42, 1, "start", "apnb", R, R, "NAND"),
  ("M24", "n", 0.42, 1, "start", "lp", "g3", G, "NAND"),
  ("M25", "n", 0.42, 1, "g3", "apnb", G, G, "NAND"),
  ("M26", "pl", 0.42, 1, "ref_ok", "start", R, R, "output inverter"),
  ("M27", "n", 0.42, 1, "ref_ok", "start", G, G, "output inverter"),
 ]),
 ("nbias output", [
  ("M28", "pl", 0.84, 2, "nbias", "pg", R, R, "one unit into a separate diode, so the tails on nbias do not load the loop"),
  ("M29", "n", 0.42, 1, "nbias", "nbias", G, G, "nbias diode, same 0.42/1 unit as the comparator tails"),
 ]),
 ("vref: native over regular, one current", [
  ("M30", "pl", 1.26, 2, "av", "pg", R, R, "1.5 units: about 50 nA keeps vref settling near 0.2 us"),
  ("M31", "nn", 2.5, 16, "av", "av", "vref", G, "native half of the pair, 2 x 40 um2 for about 0.7 mV of mismatch"),
  ("M32", "nn", 2.5, 16, "av", "av", "vref", G, "second native half"),
  ("M33", "n", 2.05, 2.5, "vref", "av", G, G, "regular half, 2 x 5 um2: at this density and L = 2.5 um vref drifts under 0.3 mV over 0 to 70 C and moves 5 mV from ss to ff, against 7.6 mV with L = 4 um"),
  ("M34", "n", 2.05, 2.5, "vref", "av", G, G, "second regular half"),
 ]),
 ("pbias: the same pair at equal density", [
  ("M35", "pl", 0.42, 2, "ap", "pg", R, R, "half unit: pbias only biases the clamp"),
  ("M36", "nn", 1, 20, R, "ap", "ap", G, "native at zero gate drive: starts pbias before the loop runs, so the clamp trigger is never unbiased"),
  ("M37", "nn", 1, 8, "ap", "ap", "pbias", G, "native half of the pbias pair"),
  ("M38", "n", 1, 8, "pbias", "ap", G, G, "regular half at the native's density: pbias rises about 0.3 mV/K"),
 ]),
]


def main(folder):
    sheet = Sheet("Self-biased reference", ["vrail", "vss", "vref", "nbias", "pbias", "ref_ok"], "bias_ref.py")
    sheet.groups(bias_ref)

    # start apn high, so that lp cannot release start before the av detector has seen the loop
    sheet.mim("C1", 2300, 100, 2, 2, "apn", R, "Couples apn up with the rail ramp, 9 fF against its 3 fF of gates. Without it start fell, rose again and overdrove the loop at ss_cold. Bottom plate (c1) on the rail.")
    sheet.write(Path(folder) / "bias_ref.sch")
    print("bias_ref.py: wrote bias_ref.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
