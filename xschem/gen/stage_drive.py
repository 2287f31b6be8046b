#!/usr/bin/env python3
"""Stage-select drivers schematic."""

import sys
from pathlib import Path

from sheet import Sheet

WDN, LDN = 0.42, 0.15
WDP, LDP = 0.84, 0.35
PORTS = ["en_c2", "en_c3", "en_c4", "en_g2", "en_g3", "en_g4", "en_s1", "en_s2", "en_s3", "en_s4",
         "vrail", "vss", "out4",
         "gs1", "gs2", "gs3", "gs4", "gcn2", "gcn3", "gcn4", "gcp2", "gcp3", "gcp4", "gg2", "gg3", "gg4"]


def inverter(s, name, x, y, inp, out, supply="vrail", note=None, up=(WDP, LDP), down=(WDN, LDN)):
    s.mos("pl", name + "P", x, y - 60, up[0], up[1], out, inp, supply, supply)
    s.mos("n", name + "N", x, y + 60, down[0], down[1], out, inp, "vss", "vss")
    if note:
        s.text(x + 60, y - 160, note)


def main(folder):
    s = Sheet("Stage-select drivers", PORTS, "stage_drive.py")

    # tap switch drivers
    s.text(0, 20, "Tap switch drivers", 0.3)
    inverter(s, "MIS4", 1600, 150, "en_s4", "gs4")
    for k in range(1, 4):
        x = 100 + 500 * (k - 1)
        inverter(s, f"MIS{k}", x, 150, f"en_s{k}", f"as{k}",
                 note="Drivers use lvt pull-ups, so that they switch on a rail still below 1 V" if k == 1 else None)
        inverter(s, f"MJS{k}", x, 400, f"as{k}", f"bs{k}")
        inverter(s, f"MKS{k}", x, 650, f"bs{k}", f"gs{k}", "vhigh",
                 "Last stage on vhigh, so that S1 to S3 stay off while the stack is above the rail" if k == 1 else None)

    # gate supply for the switches that must be off or on above the rail
    s.text(2200, 20, "vhigh, the higher of the rail and out4", 0.3)
    s.mos("p", "MH1", 2300, 100, 2, 0.15, "vhigh", "out4", "vrail", "vhigh",
          "Passes the rail while out4 is parked below it")
    s.mos("pl", "MH2", 2800, 100, 2, 0.35, "vhigh", "gs4", "out4", "vhigh",
          "Passes out4 while S4 is on. lvt and gated by S4's own gate, so that it already conducts with out4 at 0.6 V during a cold start, when the rail lags the stack")
    s.mos("p", "MH3", 3300, 100, 0.42, 1, "vhigh", "vss", "vrail", "vhigh",
          "Holds vhigh at the rail when MH1 and MH2 are both off")
    s.mim("CH", 3800, 100, 10, 10, "vhigh", "vss",
          "About 0.2 pF, so that charging a chain switch's gate does not collapse vhigh")

    # no-supply detector
    s.text(2200, 300, "No-supply detector. Active while out4 is above the rail by an lvt threshold.", 0.3)
    s.mos("pl", "MA", 2300, 400, 1, 0.35, "nsup", "vrail", "out4", "vhigh",
          "Off whenever out4 is within a threshold of the rail")
    s.mos("n", "MB", 2800, 400, 0.42, 2, "nsup", "vrail", "vss", "vss",
          "Long, so that MA wins while the rail lags the stack")
    held = ["gcp2", "gcp3", "gcp4", "gs4", "bs1", "bs2", "bs3", "gg2", "gg3", "gg4"]
    for j, node in enumerate(held):
        s.mos("n", f"MD{j + 1}", 2300 + 250 * j, 650, 1, 0.15, node, "nsup", "vss", "vss",
              "Holds a gate or driver node low during a cold start, giving the four-stage state" if j == 0 else None)

    # chain switch drivers
    s.text(0, 900, "Chain switch drivers", 0.3)
    for k in range(2, 5):
        x = 100 + 800 * (k - 2)
        inverter(s, f"MIC{k}", x, 1050, f"en_c{k}", f"gcp{k}", up=(4, 0.35),
                 note="Strong pull-up, so that the chain switch turns off within about 2 ns, well before a ground switch of the next count turns on"
                 if k == 2 else None)
        inverter(s, f"MIN{k}", x + 300, 1050, f"gcp{k}", f"gcn{k}", "vhigh", down=(1, 0.15),
                 note="On vhigh, so that the nfet side conducts high in the stack during a cold start" if k == 2 else None)

    # ground switch drivers
    s.text(2600, 900, "Ground switch drivers", 0.3)
    for k in range(2, 5):
        x = 2600 + 600 * (k - 2)
        inverter(s, f"MIG{k}", x, 1050, f"en_g{k}", f"ggb{k}")
        inverter(s, f"MJG{k}", x + 300, 1050, f"ggb{k}", f"gg{k}", up=(0.42, 4), down=(1, 0.15),
                 note="Weak, long pull-up and strong pull-down: the ground switch turns on over about 20 ns and off within 1 ns, "
                 "so it never conducts together with the chain switch above it" if k == 2 else None)

    s.write(Path(folder) / "stage_drive.sch")
    print("stage_drive.py: wrote stage_drive.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
