#!/usr/bin/env python3
"""Reference, rail divider, comparator and clamp schematics."""

import sys
from pathlib import Path

from sheet import Sheet

R = "vrail"
G = "vss"

bias_ref = [
 ("Current loop", [
  ("M1", "pl", 0.84, 2, "pg", "pg", R, R, "PMOS unit: short, so pg carries little gate charge and the loop settles in under a microsecond"),
  ("M2", "pl", 0.84, 2, "nb", "pg", R, R, "mirror of M1 into the NMOS diode"),
  ("M3", "n", 0.84, 2, "nb", "nb", G, G, "NMOS unit diode"),
  ("M4", "n", 0.84, 2, "pg", "nb", "x", G, "with M5, M39 and M40 four times M3: loop gain 4 at low current, which settles the loop about twice as fast as K = 2"),
  ("M5", "n", 0.84, 2, "pg", "nb", "x", G, "part of the K = 4 device"),
  ("M39", "n", 0.84, 2, "pg", "nb", "x", G, "part of the K = 4 device"),
  ("M40", "n", 0.84, 2, "pg", "nb", "x", G, "part of the K = 4 device"),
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
  ("M12", "n", 0.42, 16, "s3", R, "s4", G, "current limit of the pg pull, first half"),
  ("M13", "n", 0.42, 16, "s4", R, G, G, "current limit of the pg pull, second half"),
 ]),
 ("Running detector and ref_ok", [
  ("M14", "pl", 0.84, 2, "lp", "pg", R, R, "one PMOS unit against a quarter NMOS unit, so lp is high whenever the loop runs"),
  ("M15", "n", 0.42, 2, "lp", "nb", "d2", G, "quarter-unit sink, upper half"),
  ("M16", "n", 0.42, 2, "d2", "nb", G, G, "quarter-unit sink, lower half"),
  ("M17", "nn", 1, 4, "lp", G, G, G, "native leaker: holds lp low against PMOS leakage while the loop is off, even at ss_cold, and stays far below one PMOS unit at ff_hot"),
  ("M18", "pl", 0.42, 2, "apn", "pg", R, R, "half-unit pull-up of apn"),
  ("M19", "nl", 1, 1, "apn", "av", G, G, "lvt under av: sinks far more than M18 once av is near 0.5 V, and nothing at 0.3 V"),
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
  ("M29", "n", 0.84, 2, "nbias", "nbias", G, G, "nbias diode, same unit as the comparator tails"),
 ]),
 ("vref: native over regular, one current", [
  ("M30", "pl", 1.26, 2, "av", "pg", R, R, "1.5 units: about 50 nA keeps vref settling near 0.2 us"),
  ("M31", "nn", 1, 8, "av", "av", "vref", G, "native half of the pair, 2 x 8 um2 for about 1.5 mV of mismatch"),
  ("M32", "nn", 1, 8, "av", "av", "vref", G, "second native half"),
  ("M33", "n", 1.25, 2, "vref", "av", G, G, "regular half at 3.3 times the native density, which flattens the temperature drift; L = 2 um keeps its corner shift near the native's"),
  ("M34", "n", 1.25, 2, "vref", "av", G, G, "second regular half"),
 ]),
 ("pbias: the same pair at equal density", [
  ("M35", "pl", 0.42, 2, "ap", "pg", R, R, "half unit: pbias only biases the clamp"),
  ("M36", "nn", 1, 20, R, "ap", "ap", G, "native at zero gate drive: starts pbias before the loop runs, so the clamp trigger is never unbiased"),
  ("M37", "nn", 1, 8, "ap", "ap", "pbias", G, "native half of the pbias pair"),
  ("M38", "n", 1, 8, "pbias", "ap", G, G, "regular half at the native's density: pbias rises about 0.3 mV/K"),
 ]),
]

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


BLOCKS = {
    "bias_ref": ("Self-biased reference", ["vrail", "vss", "vref", "nbias", "pbias", "ref_ok"], bias_ref),
    "rail_sense": ("Rail divider", ["vrail", "vss", "tap_por", "tap_good"], rail_sense),
    "comparator": ("Comparator with hysteresis", ["vrail", "vss", "inp", "inn", "nbias", "en", "out"], comparator),
    "clamp": ("Shunt clamp", ["vrail", "vss", "pbias"], clamp),
}


def main(folder):
    for name, (title, ports, groups) in BLOCKS.items():
        sheet = Sheet(title, ports, "support.py")
        sheet.groups(groups)
        sheet.write(Path(folder) / f"{name}.sch")
        print(f"support.py: wrote {name}.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
