#!/usr/bin/env python3
"""Stage-select switches schematic."""

import sys
from pathlib import Path

from sheet import Sheet

WS, WG, WCN, WCP = 60, 15, 80, 200
NFS, NFG, NFCN, NFCP = 6, 2, 8, 20
PORTS = ["out1", "out2", "out3", "out4", "bot2", "bot3", "bot4", "vrail", "vss",
         "gs1", "gs2", "gs3", "gs4", "gcn2", "gcn3", "gcn4", "gcp2", "gcp3", "gcp4", "gg2", "gg3", "gg4"]


def main(folder):
    s = Sheet("Stage-select switches", PORTS, "stage_select.py")

    # tap switches
    s.text(0, 20, "Tap switches S1 to S4", 0.3)
    for k in range(1, 5):
        x = 100 + 500 * (k - 1)
        s.mos("p", f"MS{k}", x, 100, WS, 0.15, "vrail", f"gs{k}", f"out{k}", "vrail",
              "37 mV at 0.6 mA with a 1.6 V rail, ss_cold" if k == 1 else "As MS1", nf=NFS)

    # chain switches
    s.text(0, 400, "Chain switches C2 to C4, transmission gates", 0.3)
    for k in range(2, 5):
        x = 100 + 800 * (k - 2)
        low, high = f"bot{k}", f"out{k - 1}"
        s.mos("nl", f"MCN{k}", x, 500, WCN, 0.15, high, f"gcn{k}", low, low,
              "Carries the chain low in the stack. 4 mV at 3 uA with 0.6 V of drive, 36 mV at 0.6 mA with 0.8 V, ss_cold"
              if k == 2 else "As MCN2", nf=NFCN)
        s.mos("p", f"MCP{k}", x + 300, 500, WCP, 0.15, low, f"gcp{k}", high, high,
              "Carries the chain high in the stack. 40 mV at 0.6 mA with 1.07 V of drive, ss_cold. Drawn as fingers."
              if k == 2 else "As MCP2", nf=NFCP)

    # ground switches
    s.text(2600, 400, "Ground switches G2 to G4", 0.3)
    for k in range(2, 5):
        x = 2600 + 600 * (k - 2)
        s.mos("n", f"MG{k}", x, 500, WG, 0.15, f"bot{k}", f"gg{k}", "vss", "vss",
              "29 mV at 0.6 mA with a 1.6 V rail, ss_cold" if k == 2 else "As MG2", nf=NFG)

    s.write(Path(folder) / "stage_select.sch")
    print("stage_select.py: wrote stage_select.sch")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
