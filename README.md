# vigor-tap

vigor-tap is an RF energy-harvesting front end for SKY130. It turns 915 MHz RF between -12 and 0 dBm into a 1.2 to 1.8 V rail for a batteryless microcontroller. A four-stage cross-connected bridge rectifier charges the rail through a stage-select network, and a stage search in SystemVerilog picks the fewest stages that still hold the rail once power-on reset has released. A self-biased MOS-only reference serves two comparators of one topology, the power-on reset (POR) and a rail-good flag at 1.35 V, and a diode-stack shunt clamp caps the rail below 1.8 V. Every block runs from the rail that the rectifier makes.

```
 testbench: 50 ohm ─ balun ─ L-match (Q 30) ─ pads (2 nH, 200 fF) ─┐
 ┌─────────────────────────────── vigor_tap ──────────────────────┼─────────────────────┐
 │  rect_core:  rect_stage x4  +  stage_select  ◄─────────────────┘ rf_p, rf_n          │
 │        │ switch enables x10                  │                                      │
 │  stage_search (SystemVerilog) ◄─ clk         └──► vrail ──┬─► clamp                  │
 │        ▲ rail_good     ▲ por_n (reset)                    ├─► bias_ref ─► vref, bias  │
 │  comparator (rail-good) comparator (POR) ◄── rail_sense ◄──┘                          │
 └───────────────────────────────────────────────────────────────────────────────────────┘
                         vrail ─► store, microcontroller load (testbench)
```

RESULTS_TABLE

## Quick start

You need the tools of a SKY130 analog machine on PATH: ngspice 45 with its d_cosim bridge to Icarus (ivlng), xschem, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command of this workplace, with the sky130A kit under `$PDK_ROOT`. `signoff` judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run the whole chain at the typical corner and print its result:

    bash .ci/setup && make chain_typ

Run the tests and the sign-off:

    bash .ci/setup && make test

`.ci/setup` checks for the tools, installs the Python packages of `requirements.txt` and creates the folder that xschem needs in your home directory. `make test` builds every netlist and the logic from source, runs the Python tests, runs `signoff run signoff/vigor_tap.toml` whole and prints the pending list.
