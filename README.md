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

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated by `signoff sim signoff/vigor_tap.toml BENCH --corner CORNER` with the kit's models at tt (27 C), ss_cold (0 C) and ff_hot (70 C). The mismatch figures are 30 fixed-seed samples of the same command. The model rows have no figure yet.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| PCE, -5 dBm into 20 kohm, four stages | at least 20% (extracted) | 38.1% | 33.5% | 42.2% | pce | met on the schematic, layout not drawn |
| current into 1.2 V at -10 dBm | at least 2.6 uA | 25.5 uA | 22.9 uA | 26.9 uA | irail10 | met |
| POR release from 0 V on 10 pF at -5 dBm | at most 2 us | 0.81 us | 1.35 us | 0.54 us | porstart | met |
| POR rising threshold | 1.0 to 1.2 V | 1.119 V | 1.103 V | 1.159 V | thresholds | met |
| POR rising threshold, 30 samples | 1.0 to 1.2 V | 1.080 to 1.157 V | 1.063 to 1.143 V | 1.115 to 1.205 V | thresholds | met at tt, where the sign-off runs mismatch; unmet at ff_hot |
| rail-good falling threshold | 1.30 to 1.45 V | 1.367 V | 1.348 V | 1.417 V | thresholds | met |
| rail-good falling threshold, 30 samples | 1.30 to 1.45 V | 1.320 to 1.408 V | 1.294 to 1.392 V | 1.375 to 1.456 V | thresholds | met at tt, where the sign-off runs mismatch; unmet at ss_cold and ff_hot |
| quiescent current at 1.2 V | at most 700 nA (tt) | 647 nA | | | iq | met |
| device stress at 0 dBm, counts 1 to 4 | at most 1.8 V | 1.656 V | 1.565 V | 1.781 V | stress | met |
| reference settling after a rail ramp | at most 1.0 us | 1.14 us | 2.80 us | 0.36 us | refstart | unmet at tt and ss_cold |
| clamp phase margin on 10 pF and 1 uF | at least 45 deg | 57.8 / 89.8 deg | 57.2 / 88.8 deg | 56.3 / 90.0 deg | clampstab | met |
| whole chain: lowest rail once rail-good rose | at least 1.2 V | 1.335 V | 1.258 V | 1.366 V | chain | met |
| whole chain: steps down from four | at least 1 | 3 | 3 | 3 | chain | met |
| whole chain to its settled count | at least 1.2 V (tt) | 1.335 V, settled at 2 stages | | | chain_typ | met |
| search reset: unknown outputs, failures | 0, 0 | 0, 0 | | | rtl | met |
| current into 1.2 V at -14 dBm (stretch) | at least 2.6 uA | 9.00 uA | 6.63 uA | 10.1 uA | irail14 | met |
| PCE at typical (stretch) | at least 30% | 38.1% | | | pce | met |
| search rows on the model, model agreement | | | | | model | not built |
| routed search: slack, violations | | | | | flow | not built |

`signoff run` leaves the stretch row i_rail_m14dbm unmeasured, because its locked row gives no reason for a bench that holds the rail at 1.2 V rather than at the corner's vdd. The figures above come from `signoff sim`, which judges it.

The rows that the configuration adds for the plan's budgets:

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| largest on-switch drop at 3 uA | at most 10 mV | 1.3 mV | 3.9 mV | 0.5 mV | drops |
| largest on-switch drop at 0.6 mA | at most 50 mV | 41.4 mV | 45.1 mV | 41.1 mV | drops |
| current into 1.25 V at -12 dBm | at least 3.2 uA | 16.0 uA | 13.5 uA | 17.2 uA | irail12 |
| clamp: rail at 0.6 mA | at most 1.75 V (ss_cold) | 1.723 V | 1.703 V | 1.785 V | clampiv |
| clamp: current at 1.45 V | at most 1 uA (ff_hot) | 0.57 uA | 0.51 uA | 0.68 uA | clampiv |
| clamp: ripple after current steps | at most 5 mV | 0.11 mV | 0.11 mV | 0.12 mV | clampstep |

![chain_typ at tt](doc/chain_typ.png)

The plot, drawn by `make plots` (`doc/plot_chain.py`) from the `chain_typ` run at tt, shows a cold start at -5 dBm, the POR release, the search stepping from four stages to one, the failure of one stage under the bursts, the return to four and the settled count of two.

A `chain` run takes about 130,000 time points and 250 to 275 s of transient analysis at each corner on one ngspice thread, and `chain_typ` 285,000 points and 566 s at tt. CI prints the points and time of every bench run after the sign-off.

## Quick start

You need the tools of a SKY130 analog machine on PATH: ngspice 45 with its d_cosim bridge to Icarus (ivlng), xschem, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command of this workplace, with the sky130A kit under `$PDK_ROOT`. `signoff` judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run the whole chain at the typical corner and print its result:

    bash .ci/setup && make chain_typ

Run the tests and the sign-off:

    bash .ci/setup && make test

`.ci/setup` checks for the tools, installs the Python packages of `requirements.txt` and creates the folder that xschem needs in your home directory. `make test` builds every netlist and the logic from source, runs the Python tests, runs `signoff run signoff/vigor_tap.toml` whole and prints the pending list.

## Blocks

| block | source | function |
|---|---|---|
| rect_stage | xschem/rect_stage.sch | one cross-connected bridge stage: nfet_01v8_lvt in its own deep n-well, pfet_01v8, cap_mim_m3_1 coupling and storage capacitors |
| stage_select | xschem/stage_select.sch | tap switches S1 to S4, transmission-gate chain switches C2 to C4, ground switches G2 to G4, their drivers, and the cold-start parts that give the four-stage state with no supply |
| bias_ref | xschem/bias_ref.sch | self-biased MOS-only reference (native over regular pair, beta multiplier with a native resistor) with start-up and ref_ok |
| rail_sense | xschem/rail_sense.sch | rail dividers of like lvt diodes: rail/4 for the POR, rail/5 for rail-good |
| comparator | xschem/comparator.sch | continuous-time comparator with switched hysteresis and an enable, used for POR and rail-good |
| clamp | xschem/clamp.sch | diode-stack trigger with a PTAT pull-down, driving a shunt through a current-scaled chain |
| rail_inv | xschem/rail_inv.sch | inverter on the rail at each input and output of the search logic |
| rect_core | spice/rect_core.spice | four rect_stage and stage_select, with estimated wire loads |
| vigor_tap | spice/vigor_tap.spice | the core, reference, divider, both comparators and the clamp |
| stage_search | rtl/stage_search.sv | the stage search |
| search_io | spice/search_io.spice | stage_search in ngspice through d_cosim and Icarus, behind rail_inv buffers |

The schematics of all blocks but rail_inv are typed out by the scripts in `xschem/gen/` (`make schematics`), which hold each device's size and the reason for it. Edit the script, not the `.sch` file. A test checks that the committed schematics match their scripts.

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

With no supply the network rests in the four-stage state. The last driver stage of S1 to S3 and of the nfet side of C2 to C4 runs from vhigh, the higher of the rail and out4, so those switches are correct while the rail still lags the stack during a cold start. A no-supply detector holds the other gates low until the rail is within an lvt threshold of out4.

### Search

After reset the count is 4. After a dwell of rail_good high (8192 clock cycles, 250 ms at 32.768 kHz) the count steps down by one. When rail_good falls, the count returns to four at once, and the search remembers the count that failed. Once rail_good has been high for another dwell, the count moves to one above the failed count and the search settles. A fall of rail_good while settled starts a new search with the memory cleared. While settled with rail_good high, the search retries one count lower every 327680 cycles (10 s), so that it follows a rise of the input power. The timers are the parameters `DWELL_CYCLES` and `RETRY_CYCLES`. The whole-chain runs use 32 and 400 cycles of a 20 MHz clock (`make rtl`).

## Verification

`signoff/vigor_tap.toml` is the sign-off configuration, of kind models. It includes the locked limits `signoff/vigor_tap.limits.toml`, lists the leaf blocks and names one bench for each figure. `signoff` runs every bench at tt (27 C), ss_cold (0 C) and ff_hot (70 C), the threshold rows in a 30-sample mismatch run, and each planted fault in a copy of the project.

| bench | what it runs |
|---|---|
| pce | rect_core at -5 dBm into 20 kohm, PCE at the core's RF pins |
| irail10, irail14, irail12 | current into a rail held at 1.2 V (-10 and -14 dBm) and at 1.25 V (-12 dBm) |
| stress | vigor_tap at 0 dBm, counts 1 to 4, the highest switch terminal, gate and unused-output voltage |
| drops | stage_select at DC, every on-switch drop at 3 uA and 0.6 mA |
| thresholds | the rail swept through both comparators' thresholds |
| iq | quiescent current of the reference, divider, comparators and clamp at 1.2 V |
| refstart | reference settling after a fast and a slow rail ramp |
| clampstab | phase margin of the clamp's loop on 10 pF and 1 uF |
| clampiv, clampstep | the clamp's I-V, and its rail ripple under current steps on three stores |
| porstart | vigor_tap and the search from 0 V on 10 pF at -5 dBm, POR release time |
| chain | the whole chain with the search from a cold start at -5 dBm, 12 us |
| chain_typ | the same, run to the settled count, 25 us, at tt |
| rtl | the search's self-checking directed bench in Icarus |

Every RF bench drives the core through `benches/rf_source.inc`: a 50 ohm source, a lumped lattice balun and an L-match whose inductors have a Q of 30, and 2 nH and 200 fF at each pad, with one set of values matched at -12 dBm into four stages with the rail at 1.25 V. The chain runs scale the store to 150 pF and the microcontroller's bursts to 100 uA for 0.2 us every 1 us. That burst is about one comparator delay, not the three that the plan asks for, because a longer burst on a store that -5 dBm can charge within the run would droop the rail by far more than 100 mV. It is on the pending list. `benches/measure_chain.py` reads the chain table and prints the lowest rail once rail_good has risen and the steps the search took.

The configuration adds rows of its own for budgets that the plan's review turned into cases: switch drops, the -12 dBm current, the clamp's knee, leakage and ripple. The planted faults are in `tests/faults/`. `make fit` fits the square-wave model of one stage to ngspice runs at tt and writes `doc/stage_fit.md`.

Figures that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints. `doc/design_review.rst` holds the review of the plan and the test that covers each finding, and `doc/design_notes.md` the design failures met while building, with their causes and fixes.
