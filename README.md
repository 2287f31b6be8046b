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

rect_core, the four stages and the stage-select switches, is drawn in Magic by `layout/rect_core.tcl` and signed off alone by `signoff run signoff/rect_core.toml`: DRC, LVS against its schematic, and PCE at -5 dBm on the netlist extracted with its capacitances, which ends in SIGNOFF PASS. Every bench of `signoff/vigor_tap.toml` that holds the core simulates that extracted netlist. The drivers (stage_drive), the reference, the divider, the comparators and the clamp are simulated from their schematics and are not drawn yet.

Each figure below comes from one run of `signoff sim signoff/vigor_tap.toml BENCH --corner CORNER`, at tt (27 C), ss_cold (0 C) and ff_hot (70 C), with the sources of this revision. Where a row runs at both temperature ends, the worse end is given. The mismatch figures are 30 fixed-seed samples of the same command. `make test` runs the same benches in the sign-off, which judges every row; the CI log prints its figures.

| row | limit | tt | ss_cold | ff_hot | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| PCE, -5 dBm into 20 kohm, four stages, extracted core | at least 20% | 37.9% | 33.2% | 41.9% | pce | extracted core | met |
| current into 1.2 V at -10 dBm | at least 2.6 uA | 24.7 uA | 22.0 uA | 26.1 uA | irail10 | extracted core | met |
| POR release from 0 V on 10 pF at -5 dBm | at most 2 us | 0.34 us | 0.44 us | 0.33 us | porstart | extracted core, schematic blocks | met |
| POR rising threshold | 1.0 to 1.2 V | 1.091 V | 1.084 V | 1.103 V | thresholds | schematic | met |
| POR rising threshold, 30 samples | 1.0 to 1.2 V | 1.080 to 1.114 V | 1.071 to 1.109 V | 1.093 to 1.131 V | thresholds | schematic | met |
| rail-good falling threshold | 1.30 to 1.45 V | 1.375 V | 1.363 V | 1.397 V | thresholds | schematic | met |
| rail-good falling threshold, 30 samples | 1.30 to 1.45 V | 1.348 to 1.406 V | 1.334 to 1.400 V | 1.370 to 1.422 V | thresholds | schematic | met |
| quiescent current at 1.2 V | at most 700 nA (tt) | 641 nA | | | iq | schematic | met |
| device stress at 0 dBm, nine enable words, 0 and 70 C | at most 1.8 V | 1.826 V (70 C) | 1.886 V (70 C) | 1.781 V (70 C) | stress | extracted core, schematic blocks | unmet at tt and ss_cold, see below |
| reference settling after a rail ramp | at most 1.0 us | 0.42 us | 0.85 us | 0.44 us | refstart | schematic | met |
| clamp phase margin on 10 pF and 1 uF | at least 45 deg | 57.9 / 89.8 deg | 57.2 / 88.8 deg | 56.5 / 90.0 deg | clampstab | schematic | met |
| whole chain: lowest rail once rail-good rose | at least 1.2 V | 1.339 V | 1.251 V | 1.335 V | chain | extracted core, schematic blocks | met |
| whole chain: steps down from four | at least 1 | 3 | 3 | 3 | chain | extracted core, schematic blocks | met |
| whole chain to its settled count | at least 1.2 V (tt) | 1.339 V, settled at 2 stages | | | chain_typ | extracted core, schematic blocks | met |
| search reset: unknown outputs, failures | 0, 0 | 0, 0 | | | rtl | RTL | met |
| current into 1.2 V at -14 dBm (stretch) | at least 2.6 uA | 8.10 uA | 5.70 uA | 9.13 uA | irail14 | extracted core | met |
| PCE at typical (stretch) | at least 30% | 37.9% | | | pce | extracted core | met |
| search rows on the model, model agreement | | | | | model | | not built |
| routed search: slack, violations | | | | | flow | | not built |

The rows that the configuration adds for the plan's budgets and its review:

| row | limit | tt | ss_cold | ff_hot | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| largest on-switch drop at 3 uA | at most 10 mV | 1.3 mV | 4.1 mV | 0.5 mV | drops | extracted switches | met |
| largest on-switch drop at 0.6 mA | at most 50 mV | 37.0 mV | 40.9 mV | 35.8 mV | drops | extracted switches | met |
| current into 1.25 V at -12 dBm | at least 3.2 uA | 15.1 uA | 12.5 uA | 16.3 uA | irail12 | extracted core | met |
| clamp: rail at 0.6 mA, 0 / 70 C | at most 1.75 V | 1.683 / 1.801 V | 1.704 / 1.821 V | 1.665 / 1.786 V | clampiv | schematic | unmet at 70 C |
| clamp: current at 1.45 V, 0 / 70 C | at most 1 uA | 0.93 / 0.39 uA | 0.49 / 0.22 uA | 1.62 / 0.67 uA | clampiv | schematic | unmet at ff_hot, 0 C |
| clamp: rail at 0.6 mA, 30 samples at 0 and 70 C | at most 1.75 V | up to 1.833 V | up to 1.852 V | up to 1.820 V | clampiv | schematic | unmet, 30 of 60 samples out at each corner |
| clamp: current at 1.45 V, 30 samples at 0 and 70 C | at most 1 uA | up to 2.17 uA | up to 1.15 uA | up to 3.79 uA | clampiv | schematic | unmet |
| clamp: ripple after current steps | at most 5 mV | 0.11 mV | 0.11 mV | 0.12 mV | clampstep | schematic | met |

The clamp's knee rises about 1.7 mV/K, so it holds the rail too high at 70 C and leaks too much at 0 C, and `stress` at 70 C reads the rail that the clamp holds. A redesign that nulls the drift met every DC figure and stalled the cold start; it and the other attempts are in `doc/design_notes.md`, and all these rows are on the pending list with their figures. `stress` at 0 C reads at most 1.52 V, which understates: its 400 ns runs on 30 pF do not reach the settled rail (also in `doc/design_notes.md`).

The extracted core against its schematic, both at the same match (set for the extracted core's admittance), by `signoff sim ... --schematic` for the schematic: PCE 37.9 / 33.2 / 41.9% extracted against 35.4 / 28.4 / 40.6% (tt / ss_cold / ff_hot), and 24.7 uA extracted against 7.5 uA into 1.2 V at -10 dBm at tt. The schematic reads lower because the match is tuned to the extracted core's pin capacitance, about 55 fF a pin against 20 fF. `drops` on the switches as extracted against their schematic: 1.3 / 4.1 / 0.5 mV against 1.3 / 4.0 / 0.5 mV at 3 uA, and 37.0 / 40.9 / 35.8 mV against 41.5 / 45.2 / 41.2 mV at 0.6 mA. `stress`, worst of 0 and 70 C: 1.826 / 1.886 / 1.781 V with the extracted core against 1.840 / 1.897 / 1.798 V with its schematic, both at 70 C.

The blocks' shortest benches were also run at the crossings that the specified ranges allow (ss at 0 C with low resistors and capacitors, ff at 70 C on a 1.2 V rail with high ones, ss at 70 C and ff at 0 C). `doc/crossings.md` holds each figure and its command. Every block works there, and the two misses are the clamp's, at the temperature ends that its rows already cover.

![chain_typ at tt](doc/chain_typ.png)

The plot, drawn by `make plots` (`doc/plot_chain.py`) from the `chain_typ` run at tt, shows a cold start at -5 dBm, the POR release, the search stepping from four stages to one, the failure of one stage under the bursts, the return to four and the settled count of two.

![rect_core layout](doc/rect_core.png)

The drawn core (`make layout_png`, from `layout/rect_core.tcl`): the four stages stacked, each under its three MIM capacitors, with its rf_p and rf_n halves mirrored about the stage's centre line so that both halves see the same wiring, and the tap, chain and ground switches in a column beside the stack between the vss and vrail straps.

A `chain` run took 123,000 time points and 430 to 510 s of transient analysis at each corner on one ngspice thread, and `chain_typ` 257,000 points and 886 s at tt, with other runs sharing the machine. CI prints the points and time of every bench run after the sign-off.

## Quick start

You need the tools of a SKY130 analog machine on PATH: ngspice 45 with its d_cosim bridge to Icarus (ivlng), xschem, Magic, KLayout (for the layout picture only), Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command of this workplace, with the sky130A kit under `$PDK_ROOT`. The project needs `signoff`: it is the sign-off, and the project does not repeat its checks. `signoff` judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run the whole chain at the typical corner and print its result:

    bash .ci/setup && make chain_typ

Run the tests and the sign-off:

    bash .ci/setup && make test

`.ci/setup` checks for the tools, installs the Python packages of `requirements.txt` and creates the folder that xschem needs in your home directory. `make test` builds every netlist, the logic and the core's layout from source, runs the Python tests, runs `signoff run signoff/rect_core.toml` (DRC, LVS and the extracted core) and `signoff run signoff/vigor_tap.toml` whole, and prints the pending list.

## Blocks

| block | source | function |
|---|---|---|
| rect_stage | xschem/rect_stage.sch | one cross-connected bridge stage: nfet_01v8_lvt in its own deep n-well, pfet_01v8, cap_mim_m3_1 coupling and storage capacitors |
| stage_select | xschem/stage_select.sch | tap switches S1 to S4, transmission-gate chain switches C2 to C4 and ground switches G2 to G4, with no drivers, so that the drawn core holds only stages and switches |
| stage_drive | xschem/stage_drive.sch | the switches' gate drivers, vhigh (the higher of the rail and out4) and the no-supply detector that gives the four-stage state with no supply |
| bias_ref | xschem/bias_ref.sch | self-biased MOS-only reference (native over regular pair, beta multiplier with a native resistor) with start-up and ref_ok |
| rail_sense | xschem/rail_sense.sch | rail dividers of like lvt diodes: rail/4 for the POR, rail/5 for rail-good |
| comparator | xschem/comparator.sch | continuous-time comparator with switched hysteresis and an enable, used for POR and rail-good |
| clamp | xschem/clamp.sch | diode-stack trigger with a PTAT pull-down, driving a shunt through a current-scaled chain |
| rail_inv | xschem/rail_inv.sch | inverter on the rail at each input and output of the search logic |
| rect_core | spice/rect_core.spice, layout/rect_core.tcl | four rect_stage and stage_select; drawn by the Magic script with the kit's device generators, and simulated as extracted |
| vigor_tap | spice/vigor_tap.spice | the core, its drivers, the reference, divider, both comparators and the clamp |
| stage_search | rtl/stage_search.sv | the stage search |
| search_io | spice/search_io.spice | stage_search in ngspice through d_cosim and Icarus, behind rail_inv buffers |

The schematics of all blocks but rail_inv are generated: they are typed out by the scripts in `xschem/gen/` (`make schematics`), which hold each device's size and the reason for it. Edit the script, not the `.sch` file. A test checks that the committed schematics match their scripts.

### Ports of vigor_tap

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | differential RF input from the matching network |
| vrail | out | harvested rail, 1.2 to 1.8 V |
| vss | | ground |
| por_n | out | power-on reset, low until the rail passes 1.10 V and the reference runs |
| rail_good | out | high above 1.40 V, low below 1.37 V (typical) |
| en_c2..en_c4, en_g2..en_g4, en_s1..en_s4 | in | switch enables from stage_search, high = switch on, at rail levels |

### Stage counts

| count | chains | switches on |
|---|---|---|
| 4 | 1-2-3-4 | C2 C3 C4 S4 |
| 3 | 1-2-3, stage 4 parked | C2 C3 G4 S3 |
| 2 | 1-2 and 3-4 | C2 G3 C4 S2 S4 |
| 1 | every stage alone | G2 G3 G4 S1 S2 S3 S4 |

With no supply the network rests in the four-stage state. In stage_drive, the last driver stage of S1 to S3 and of the nfet side of C2 to C4 runs from vhigh, the higher of the rail and out4, so those switches are correct while the rail still lags the stack during a cold start. A no-supply detector holds the other gates low until the rail is within an lvt threshold of out4.

### Search

After reset the count is 4. After a dwell of rail_good high (8192 clock cycles, 250 ms at 32.768 kHz) the count steps down by one. When rail_good falls, the count returns to four at once, and the search remembers the count that failed. Once rail_good has been high for another dwell, the count moves to one above the failed count and the search settles. A fall of rail_good while settled starts a new search with the memory cleared. While settled with rail_good high, the search retries one count lower every 327680 cycles (10 s), so that it follows a rise of the input power. A change of count first adds the new count's tap switches for one cycle and then issues the new count's word, so that every word held for a clock leaves each stage in a chain to a tap, parked on vss, or between two taps; a stage is never left to stack its open-circuit voltage above the rail. The search issues nine words: the four counts, and 4 to 3, 4 to 2, 3 to 4, 3 to 2 and 2 to 1 with the new taps added. The chain switch drivers turn off within about 2 ns and the ground switch drivers turn on over about 20 ns, so the swap shorts no tapped output. The timers are the parameters `DWELL_CYCLES` and `RETRY_CYCLES`. The whole-chain runs use 32 and 400 cycles of a 20 MHz clock (`make rtl`).

## Verification

`signoff/rect_core.toml` signs off the drawn core: DRC and LVS of `build/layout/rect_core.gds` against the schematic, and PCE on the extracted netlist, with the planted layout fault `tests/faults/layout_open_drain.patch`, which LVS must catch. `signoff/vigor_tap.toml` is the sign-off configuration of the whole front end, of kind models. It includes the locked limits `signoff/vigor_tap.limits.toml` and `signoff/vigor_tap.blocks.toml`, which lists the leaf blocks, the drawn cells and one bench for each figure, and which `benches/crossings.toml` shares. `signoff` runs every bench at tt (27 C), ss_cold (0 C) and ff_hot (70 C), the threshold rows in a 30-sample mismatch run, and each planted fault in a copy of the project.

| bench | what it runs |
|---|---|
| pce | rect_core at -5 dBm into 20 kohm, PCE at the core's RF pins |
| irail10, irail14, irail12 | current into a rail held at 1.2 V (-10 and -14 dBm) and at 1.25 V (-12 dBm) |
| stress | vigor_tap at 0 dBm at 0 and 70 C, each of the nine words that the search issues held, the highest switch terminal, gate and stage-output voltage |
| drops | stage_select at DC, every on-switch drop at 3 uA and 0.6 mA |
| thresholds | the rail swept through both comparators' thresholds |
| iq | quiescent current of the reference, divider, comparators and clamp at 1.2 V |
| refstart | reference settling after a fast and a slow rail ramp |
| clampstab | phase margin of the clamp's loop on 10 pF and 1 uF |
| clampiv, clampstep | the clamp's I-V at 0 and 70 C, and its rail ripple under current steps on three stores |
| porstart | vigor_tap and the search from 0 V on 10 pF at -5 dBm, POR release time |
| chain | the whole chain with the search from a cold start at -5 dBm, 12 us |
| chain_typ | the same, run to the settled count, 25 us, at tt |
| rtl | the search's self-checking directed bench in Icarus, which also fails on any issued word outside the nine |

Every RF bench drives the core through `benches/rf_source.inc`: a 50 ohm source, a lumped lattice balun and an L-match whose inductors have a Q of 30, and 2 nH and 200 fF at each pad, with one set of values matched at -12 dBm into four stages with the rail at 1.25 V. The chain runs scale the store to 150 pF and the microcontroller's bursts to 50 uA for 0.3 us every 1 us. A burst lasts longer than the rail-good comparator's delay and droops the scaled store by 100 mV, as a 1 ms burst of 100 uA droops 1 uF. `benches/measure_chain.py` reads the chain table and prints the lowest rail once rail_good has risen and the steps the search took.

The configuration adds rows of its own for budgets that the plan's review turned into cases: switch drops, the -12 dBm current, and the clamp's knee, leakage (each at 0 and 70 C, with 30-sample twins) and ripple. The planted faults are in `tests/faults/`. `make fit` fits the square-wave model of one stage to ngspice runs at tt and writes `doc/stage_fit.md`.

Figures that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints. `doc/design_review.rst` holds the review of the plan and of the first cut (B1 to B6) and the test that covers each finding, `doc/crossings.md` the runs at the crossings of the specified ranges, and `doc/design_notes.md` the design failures met while building, with their causes and fixes.
