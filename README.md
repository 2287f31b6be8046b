# vigor-tap

vigor-tap is an RF energy-harvesting front end for SKY130. It turns 915 MHz RF between -12 and 0 dBm into a 1.2 to 1.8 V rail for a batteryless microcontroller. A four-stage cross-connected bridge rectifier charges the rail through a stage-select network, and a stage search in SystemVerilog picks the fewest stages that still hold the rail once power-on reset has released. A self-biased MOS-only reference serves two comparators of one topology, the power-on reset (POR) and a rail-good flag at 1.35 V, and a diode-stack shunt clamp caps the rail below 1.8 V. Every block runs from the rail that the rectifier makes.

```
 testbench: 50 ohm - balun - L-match (Q 30) - pads (2 nH, 200 fF) --> rf_p, rf_n
 +--------------------------------------------------------------------------------------+
 | vigor-tap                                                                            |
 | rect_core:  rect_stage x4  +  stage_select  <----------------- rf_p, rf_n            |
 |       | switch enables x10                |                                          |
 | stage_search (SystemVerilog) <- clk       +--> vrail --+--> clamp                    |
 |       ^ rail_good     ^ por_n (reset)                  +--> bias_ref --> vref, bias  |
 | comparator (rail-good), comparator (POR) <-- rail_sense <--+                         |
 +--------------------------------------------------------------------------------------+
   vrail --> store and microcontroller load (testbench)
```

## Results

rect_core, the four stages and the stage-select switches, is drawn in Magic by `layout/rect_core.tcl` and signed off alone by `signoff run signoff/rect_core.toml`: DRC, LVS against its schematic, and PCE at -5 dBm on the netlist extracted with its capacitances, which ends in SIGNOFF PASS. The switches alone (stage_select) are signed off by `signoff run signoff/stage_select.toml`: DRC, LVS and the largest on-switch drop at 0.6 mA on their extracted netlist, with the gates set by the testbench. Every bench of `signoff/vigor_tap.toml` that holds the core simulates that extracted netlist. The drivers (stage_drive), the reference, the divider, the comparators and the clamp are simulated from their drawn xschem sheets, and are not laid out.

Each figure below comes from one run of `signoff sim signoff/vigor_tap.toml BENCH --corner CORNER`, at tt (27 C), ss_cold (0 C) and ff_hot (70 C), with the sources of this revision. Where a row runs at both temperature ends, the worse end is given. The mismatch figures are 30 fixed-seed samples of the same command. `make test` runs the same benches in the sign-off, which judges every row; the CI log prints its figures.

| row | limit | tt | ss_cold | ff_hot | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| PCE, -5 dBm into 20 kohm, four stages, extracted core | at least 20% | 37.9% | 33.2% | 41.9% | pce | extracted core | met |
| current into 1.2 V at -10 dBm, core and drivers alone; the load gets this less the quiescent current | at least 2.6 uA | 24.7 uA | 22.0 uA | 26.1 uA | irail10 | extracted core | met |
| POR release from 0 V on 10 pF at -5 dBm | at most 2 us | 0.34 us | 0.43 us | 0.34 us | porstart | extracted core, schematic blocks | met |
| POR rising threshold | 1.0 to 1.2 V | 1.091 V | 1.084 V | 1.103 V | thresholds | schematic | met |
| POR rising threshold, 30 samples | 1.0 to 1.2 V | 1.068 to 1.116 V | 1.058 to 1.114 V | 1.080 to 1.126 V | thresholds | schematic | met |
| rail-good falling threshold | 1.30 to 1.45 V | 1.375 V | 1.363 V | 1.397 V | thresholds | schematic | met |
| rail-good falling threshold, 30 samples | 1.30 to 1.45 V | 1.348 to 1.403 V | 1.330 to 1.394 V | 1.377 to 1.432 V | thresholds | schematic | met |
| quiescent current at 1.2 V | at most 700 nA (tt) | 670 nA | | | iq | schematic | met |
| device stress at 0 dBm, the search's 16 words and every change between them, rail settled at the clamp, 0 and 70 C | at most 1.8 V | 1.832 V (0 C) | 1.851 V (70 C) | 1.825 V (0 C) | stress | extracted core, schematic blocks | unmet at every corner, see doc/design_notes.md |
| reference settling after a rail ramp | at most 1.0 us | 0.46 us | 0.88 us | 0.31 us | refstart | schematic | met |
| clamp phase margin on 10 pF and 1 uF | at least 45 deg | 57.9 / 89.8 deg | 57.2 / 88.8 deg | 56.5 / 90.0 deg | clampstab | schematic | met |
| whole chain: lowest rail once rail-good rose | at least 1.2 V | 1.543 V | 1.546 V | 1.542 V | chain | extracted core, schematic blocks | met |
| whole chain: steps down from four | at least 1 | 1 | 1 | 1 | chain | extracted core, schematic blocks | met |
| whole chain to its settled count | at least 1.2 V (tt) | 1.543 V, settled at 2 stages after 17.4 us | | | chain_typ | extracted core, schematic blocks | met |
| search reset: unknown outputs, failures | 0, 0 | 0, 0 | | | rtl | RTL | met |
| current into 1.2 V at -14 dBm (stretch), core and drivers alone; the load gets this less the quiescent current | at least 2.6 uA | 8.10 uA | 5.70 uA | 9.13 uA | irail14 | extracted core | met |
| PCE at typical (stretch) | at least 30% | 37.9% | | | pce | extracted core | met |
| lowest rail under the search, -12 to 0 dBm | at least 1.2 V | 1.408 V | 1.395 V | 1.432 V | model | model | met |
| settled count above the fewest that holds | at most 1 | 1 | 1 | 1 | model | model | met |
| search self-check failures in cocotb | 0 | 0 | 0 | 0 | model | model, RTL | met |
| model against transistors, into 1.2 V at -10 dBm | at most 10% | 3.3% | 3.7% | 4.0% | model | model, extracted core | met |
| routed search: worst slack, slow and fast, 5% derate | at least 0 ns | 0.200 ns | | | flow | routed | met |
| routed search: violations after detailed routing | 0 | 0 | | | flow | routed | met |

The rows that the configuration adds for the plan's budgets and its review:

| row | limit | tt | ss_cold | ff_hot | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| largest on-switch drop at 3 uA | at most 10 mV | 1.3 mV | 4.1 mV | 0.5 mV | drops | extracted switches | met |
| largest on-switch drop at 0.6 mA | at most 50 mV | 37.0 mV | 40.9 mV | 35.8 mV | drops | extracted switches | met |
| current into 1.25 V at -12 dBm, core and drivers alone; the load gets this less the quiescent current | at least 3.2 uA | 15.1 uA | 12.5 uA | 16.3 uA | irail12 | extracted core | met |
| POR rising on a 100 ms rail ramp from 0 V, RF off: rail at por_n's first rise above 0.45 V | 1.0 to 1.2 V | 1.089 V | 1.081 V | 1.103 V | slowstart | schematic | met |
| the same, 30 samples | 1.0 to 1.2 V | 1.066 to 1.114 V | 1.054 to 1.111 V | 1.080 to 1.125 V | slowstart | schematic | met |
| rail-good high while the rail is between 0.45 and 1.3 V on that ramp, nominal and 30 samples | 0 ms | 0 ms | 0 ms | 0 ms | slowstart | schematic | met |
| clamp: rail at 0.6 mA, 0 / 70 C | at most 1.75 V | 1.683 / 1.801 V | 1.704 / 1.821 V | 1.665 / 1.786 V | clampiv | schematic | unmet at 70 C |
| clamp: current at 1.45 V, 0 / 70 C | at most 1 uA | 0.93 / 0.39 uA | 0.49 / 0.22 uA | 1.62 / 0.67 uA | clampiv | schematic | unmet at ff_hot, 0 C |
| clamp: rail at 0.6 mA, 30 samples at 0 and 70 C | at most 1.75 V | up to 1.848 V | up to 1.867 V | up to 1.836 V | clampiv | schematic | unmet, 30, 30 and 29 of 60 samples out, all at 70 C |
| clamp: current at 1.45 V, 30 samples at 0 and 70 C | at most 1 uA | up to 3.66 uA | up to 1.91 uA | up to 6.29 uA | clampiv | schematic | unmet |
| clamp: ripple after current steps | at most 5 mV | 0.11 mV | 0.11 mV | 0.12 mV | clampstep | schematic | met |
| clamp with pbias at vss: current at 1.45 V, 0 / 70 C | at most 1 uA | 2897 / 4217 uA | 773 / 3792 uA | 3676 / 4643 uA | clampiv_nobias | schematic | unmet |
| clamp with pbias at vss: rail at 0.6 mA, 0 / 70 C | at most 1.75 V | 1.336 / 1.115 V | 1.437 / 1.184 V | 1.241 / 1.068 V | clampiv_nobias | schematic | met |
| peak of the rail and every stage output, cold start at -5 dBm on 10 pF, 0 / 70 C | at most 1.8 V | 1.651 / 1.699 V | 1.682 / 1.718 V | 1.627 / 1.682 V | porstart | extracted core, schematic blocks | met |

The clamp's mismatch figures come from the sign-off run of `make test` (`signoff run signoff/vigor_tap.toml`), which draws its samples from the drawn sheets' netlists. The clamp's knee rises about 1.7 mV/K, so it holds the rail too high at 70 C and leaks too much at 0 C, and `stress` at 70 C reads the rail that the clamp holds. A redesign that nulls the drift met every DC figure and stalled the cold start. Later triggers that need no pbias met every DC row in mismatch with and without the bias, the 10 pF margin and iq, but the best of them leaves 18.5 mV of ripple in `clampstep` at ss_cold (limit 5 mV), because its trigger node settles slowly when cold, so the clamp in the design is unchanged. These attempts are in `doc/design_notes.md`, and all these rows are on the pending list with their figures. With pbias held at vss the trigger's only pull-down is off and the shunt turns fully on, so the clamp is not fail-safe. It still holds the cold start, because pbias is up before the rail reaches the trigger's own drop.

The search issues counts 4, 3 and 2 only and moves one switch at a time along fixed paths, holding each word until the end of a stage that a switch has released has settled (doc/datasheet.md, Stage search). The chain, model and rtl rows above come from runs of that search. The chain runs stepped with a dwell of 80 clocks of 50 ns, so the short `chain` run reaches three stages within its 12 us, and `chain_typ` stops once the search's settled flag rises. The sign-off run of `.ci/run` on a fresh clone printed the same chain, chain_typ, model, cold-start and clamp figures as the `signoff sim` runs. The model rows come from the `model` testbench, which runs the blocks at each corner, fits the averaged model, compares it with the drawn core at -10 dBm, and runs the search RTL in cocotb around it from -12 to 0 dBm. The flow rows come from `flow`, which routes the search through the stock OpenROAD flow on sky130hd.

## Datasheet

`doc/datasheet.md` is the user guide: ports, operating conditions, the electrical characteristics over corners and mismatch, curves against input power, the search's behaviour, the averaged model and the layout.

## Quick start

You need the tools of a SKY130 analog machine on PATH: ngspice 45 with its d_cosim bridge to Icarus (ivlng), xschem, Magic, KLayout (for pictures only), Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, Python 3.11, and `signoff`, the sign-off command of this workplace, with the sky130A kit under `$PDK_ROOT`. The project needs `signoff`: it is the sign-off, and the project does not repeat its checks. `signoff` judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run the whole chain at the typical corner and print its result:

    bash .ci/setup && make chain_typ

Run the tests and the sign-off:

    bash .ci/setup && make test

`.ci/setup` checks for the tools, installs the Python packages of `requirements.txt` (numpy, pytest, cocotb) and `requirements-doc.txt` (matplotlib), and creates the folder that xschem needs in your home directory. `make test` builds every netlist, the logic and the core's layout from source, runs the Python tests, runs `signoff run signoff/vigor_tap.toml` whole with `signoff run signoff/rect_core.toml` and `signoff run signoff/stage_select.toml` (DRC, LVS and one row on the drawn block alone) beside it, each into its own log under build/logs/, and prints those logs, the pending list and the run time of every testbench.

## Sources

| folder | holds |
|---|---|
| xschem/ | the leaf sheets and their symbols |
| spice/ | rect_core, vigor_tap and the search's co-simulation wrapper |
| rtl/ | stage_search.sv |
| layout/ | the Magic script of rect_core |
| flow/ | the OpenROAD flow configuration, constraints and script of stage_search |
| model/ | the stage fit, the averaged chain model and the search's cocotb testbench |
| benches/ | one ngspice deck or command testbench for each figure, and the datasheet sweeps |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, the directed RTL testbench, own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossings, stage fit and plots |

`signoff/vigor_tap.toml` includes the locked limits and `signoff/vigor_tap.blocks.toml`, which lists the blocks and one testbench for each figure. Four planted faults are checked by the sign-off: a cross-coupled gate tied to its own side in rect_stage (caught by pce), a rail-good tap moved one device in rail_sense (caught through the model by search_rail_min), an open drain contact in the layout (caught by LVS in `signoff/rect_core.toml`), and a search that skips its dwell (caught by rtl). `doc/design_review.rst` holds the review of the plan and of the first cut and the test that covers each finding, `doc/crossings.md` the runs at the crossings of the specified ranges, and `doc/design_notes.md` the design failures met while building, with their causes and fixes.
