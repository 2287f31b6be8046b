# vigor-tap datasheet

vigor-tap is an RF energy-harvesting front end on SKY130. It takes 915 MHz RF between -12 and 0 dBm from a matched antenna and makes a rail of 1.2 to 1.8 V for a batteryless microcontroller. You connect the RF pins through a matching network, put a 1 uF store on vrail, and clock the stage search at 32.768 kHz. No other supply is needed, because every block runs from the rail that the rectifier makes.

A four-stage cross-connected bridge rectifier charges the rail through a stage-select network. On a cold start all four stages are stacked. Once the power-on reset (POR) releases, the stage search steps down to the fewest stages that still hold the rail under the microcontroller's bursts, which raises the efficiency at high input power. A self-biased MOS-only reference serves two comparators of one topology, the POR and a rail-good flag that the search reads, and a diode-stack shunt clamp caps the rail.

## Block diagram

```
 testbench: 50 ohm - balun - L-match (Q 30) - pads (2 nH, 200 fF) --> rf_p, rf_n
 +--------------------------------------------------------------------------------------+
 | vigor-tap                                                                            |
 | rect_core:  rect_stage x4  +  stage_select  <----------------- rf_p, rf_n            |
 |       | switch enables x10 (stage_drive)  |                                          |
 | stage_search (SystemVerilog) <- clk       +--> vrail --+--> clamp                    |
 |       ^ rail_good     ^ por_n (reset)                  +--> bias_ref --> vref, bias  |
 | comparator (rail-good), comparator (POR) <-- rail_sense <--+                         |
 +--------------------------------------------------------------------------------------+
   vrail --> 1 uF store and microcontroller load
```

| block | source | function |
|---|---|---|
| rect_stage | xschem/rect_stage.sch | one cross-connected bridge stage: nfet_01v8_lvt in its own deep n-well, pfet_01v8, cap_mim_m3_1 coupling and storage capacitors |
| stage_select | xschem/stage_select.sch | tap switches S1 to S4, transmission-gate chain switches C2 to C4 and ground switches G2 to G4 |
| stage_drive | xschem/stage_drive.sch | gate drivers of the switches, vhigh (the higher of the rail and out4) and the no-supply detector |
| bias_ref | xschem/bias_ref.sch | self-biased MOS-only reference with start-up, and ref_ok, which holds the comparators off until they have headroom |
| rail_sense | xschem/rail_sense.sch | rail dividers of like lvt diodes: rail/4 for the POR, rail/5 for rail-good |
| comparator | xschem/comparator.sch | continuous-time comparator with hysteresis and an enable, used for POR and rail-good |
| clamp | xschem/clamp.sch | diode-stack trigger with a PTAT pull-down, driving a shunt |
| rail_inv | xschem/rail_inv.sch | inverter on the rail at each input and output of the search logic |
| rect_core | spice/rect_core.spice, layout/rect_core.tcl | four rect_stage and stage_select, drawn in Magic |
| vigor_tap | spice/vigor_tap.spice | the core, its drivers, the reference, divider, both comparators and the clamp |
| stage_search | rtl/stage_search.sv, flow/ | the stage search, placed and routed on sky130hd |

Each leaf is a drawn xschem sheet with a symbol. The reason for each device's size is written beside it on the sheet.

![rect_stage schematic](rect_stage_sheet.png)

## Ports

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | differential RF input from the matching network |
| vrail | out | harvested rail, 1.2 to 1.8 V, to the store and the load |
| vss | | ground |
| clk | in | search clock, 32.768 kHz |
| por_n | out | power-on reset, low until the rail passes 1.09 V and the reference runs |
| rail_good | out | high above 1.41 V, low below 1.38 V (tt) |
| stages[2:0] | out | the stage count that the search has selected |
| en_c2..en_c4, en_g2..en_g4, en_s1..en_s4 | internal | switch enables from stage_search to stage_drive, high = switch on |

## Operating conditions

| parameter | value |
|---|---|
| RF frequency | 915 MHz |
| input power, available from a 50 ohm source | -12 to 0 dBm |
| matching network | lumped lattice balun and L-match with inductor Q of 30, matched at -12 dBm into four stages at 1.25 V (benches/rf_source.inc) |
| pad parasitics | 2 nH and 200 fF at each RF pin |
| rail | 1.2 to 1.8 V |
| store | 1 uF |
| load | 1 uA asleep, 100 uA bursts of 1 ms every 100 ms |
| temperature | 0 to 70 C |
| search clock | 32.768 kHz |

The match must be set for the extracted core. Its pins carry about 55 fF each, against about 20 fF in the schematic, and the current into 1.2 V at -10 dBm falls from 24.7 uA to 7.5 uA at tt when the same match drives the schematic instead.

## Electrical characteristics

The corners are tt (27 C), ss_cold (ss, 0 C, high resistors and capacitors) and ff_hot (ff, 70 C, low resistors and capacitors). Each figure names its testbench, which you run with `signoff sim signoff/vigor_tap.toml BENCH --corner CORNER`, and the netlist it comes from: the extracted core (rect_core drawn and extracted, with the other blocks as schematics), the schematic, or the averaged model. Mismatch figures are 30 fixed-seed samples at each corner. Where a row runs at 0 and 70 C, the worse end is given. Min and max are over the three corners, and the mismatch rows over all 90 samples. The chain, model, cold-start peak and fail-safe rows were taken from the sign-off run of `.ci/run` on a fresh clone of this revision, which runs the same testbenches.

| parameter | conditions | min | tt | max | unit | testbench | netlist |
|---|---|---|---|---|---|---|---|
| PCE at the RF pins | -5 dBm into 20 kohm, four stages | 33.2 | 37.9 | 41.9 | % | pce | extracted |
| current into 1.2 V | -10 dBm, four stages, core and drivers alone; the load gets this less the quiescent current | 22.0 | 24.7 | 26.1 | uA | irail10 | extracted |
| current into 1.25 V | -12 dBm, four stages, core and drivers alone; the load gets this less the quiescent current | 12.5 | 15.1 | 16.3 | uA | irail12 | extracted |
| current into 1.2 V | -14 dBm, four stages, core and drivers alone; the load gets this less the quiescent current | 5.70 | 8.10 | 9.13 | uA | irail14 | extracted |
| POR release from 0 V | -5 dBm, 10 pF | 0.34 | 0.34 | 0.43 | us | porstart | extracted |
| peak of the rail and every stage output | cold start at -5 dBm, 10 pF, 0 and 70 C | 1.627 | 1.699 | 1.718 | V | porstart | extracted |
| POR rising threshold | | 1.084 | 1.091 | 1.103 | V | thresholds | schematic |
| POR rising threshold, mismatch | | 1.058 | | 1.126 | V | thresholds | schematic |
| POR rising threshold, slow start | 100 ms ramp from 0 V, RF off, once the rail has passed 0.45 V | 1.081 | 1.089 | 1.103 | V | slowstart | schematic |
| POR rising threshold, slow start, mismatch | as above | 1.054 | | 1.125 | V | slowstart | schematic |
| rail-good high below 1.3 V, slow start | as above, nominal and mismatch | 0 | 0 | 0 | ms | slowstart | schematic |
| POR falling threshold | | 1.058 | 1.065 | 1.076 | V | model (sense run) | schematic |
| rail-good falling threshold | | 1.363 | 1.375 | 1.397 | V | thresholds | schematic |
| rail-good falling threshold, mismatch | | 1.330 | | 1.432 | V | thresholds | schematic |
| rail-good rising threshold | | 1.394 | 1.408 | 1.431 | V | model (sense run) | schematic |
| comparator delay, 0.1 V overdrive | POR, both edges | 0.24 | 0.35 | 0.58 | us | model (delay run) | schematic |
| quiescent current | 1.2 V, reference, divider, comparators, clamp | | 670 | | nA | iq | schematic |
| switch driver current | 1.2 V, four-stage word | 0.0002 | 0.026 | 1.99 | uA | model (leakage run) | schematic |
| search logic leakage | Liberty of the nearest corner, 252 cells | not run | 0.0005 | 0.86 | uA | model (Yosys and Liberty) | synthesised |
| reference settling after a rail ramp | fast and slow ramp | 0.31 | 0.46 | 0.88 | us | refstart | schematic |
| clamp phase margin | 10 pF and 1 uF store | 56.5 | 57.9 | 90.0 | deg | clampstab | schematic |
| rail with 0.6 mA in the clamp | 0 and 70 C | 1.665 | 1.801 | 1.821 | V | clampiv | schematic |
| clamp current at 1.45 V | 0 and 70 C | 0.22 | 0.93 | 1.62 | uA | clampiv | schematic |
| clamp current at 1.45 V, pbias at vss | 0 and 70 C | 773 | 4217 | 4643 | uA | clampiv_nobias | schematic |
| rail with 0.6 mA in the clamp, pbias at vss | 0 and 70 C | 1.068 | 1.336 | 1.437 | V | clampiv_nobias | schematic |
| highest device voltage at 0 dBm | 16 words and their changes, settled rail, 0 and 70 C | 1.825 | 1.832 | 1.851 | V | stress | extracted |
| largest on-switch drop | 3 uA, four stages | 0.5 | 1.3 | 4.1 | mV | drops | extracted switches |
| largest on-switch drop | 0.6 mA, counts 1 to 4 | 35.8 | 37.0 | 40.9 | mV | drops | extracted switches |
| lowest rail once rail-good rose | whole chain, cold start at -5 dBm | 1.542 | 1.543 | 1.546 | V | chain | extracted |
| lowest rail under the search | -12 to 0 dBm, steps and burst phases | 1.395 | 1.408 | 1.432 | V | model | model |
| settled count above the fewest that holds | -12 to 0 dBm | | 1 | 1 | stages | model | model |
| model against transistors | current into 1.2 V at -10 dBm | 3.3 | 3.3 | 4.0 | % | model | model and extracted |
| routed search, worst slack | slow and fast libraries, 5% derate | | 0.200 | | ns | flow | routed |

The clamp rows miss the specification's limits at 70 C (knee at most 1.75 V) and at 0 C (leakage at most 1 uA at 1.45 V), and the stress row (at most 1.8 V) misses at every corner, met only at ff_hot and 70 C. At 0 C a stage held between two tapped nodes puts 1.83 to 1.84 V across its coupling capacitors, and at 70 C out3 passes the clamp's high rail for a few nanoseconds when a chain switch closes. The clamp's knee rises about 1.7 mV/K, and the designs that null the drift stall the cold start (doc/design_notes.md). These rows stay on `signoff/pending` with their figures. In mismatch the clamp reads up to 1.867 V at 0.6 mA and up to 6.29 uA at 1.45 V (the sign-off's 30-sample runs). The switch drivers draw 1.99 uA at ff_hot and the logic about 0.86 uA (its Liberty at 100 C), 2.85 uA together against the 2.8 uA that the search was proven with, and the model carries both currents.

On a slow cold start, as the store charges at low input power, the reference runs from about 0.35 V of rail, well before the comparators can resolve their inputs. ref_ok therefore stays low until the rail has room for a copy of the pbias pair and an lvt threshold above it, about 0.86 V at ss_cold and 0.60 V at ff_hot (a copy of slowstart that also measures ref_ok, outside the sign-off), and por_n and rail_good stay low below their thresholds. The slowstart rows hold this on a 100 ms ramp from 0 V with RF off.

The extracted core against its schematic, both at the same match, by `signoff sim ... --schematic` for the schematic: PCE 37.9 / 33.2 / 41.9% extracted against 35.4 / 28.4 / 40.6% (tt / ss_cold / ff_hot). `drops` on the switches as extracted against their schematic: 37.0 / 40.9 / 35.8 mV against 41.5 / 45.2 / 41.2 mV at 0.6 mA. The blocks' shortest testbenches were also run at the crossings of the specified ranges (ss at 0 C with low passives, ff at 70 C on a 1.2 V rail with high passives, ss at 70 C and ff at 0 C), and doc/crossings.md holds each figure. Every block works there, and the two misses are the clamp's.

![PCE and current against input power](sweeps.png)

`make sweeps` runs the extracted core from -20 to 0 dBm in 2 dB steps at each corner, into 20 kohm for PCE and into a rail held at 1.2 V for the current. Into 20 kohm the rail passes 1.8 V above about -3 dBm (2.0 V at -2 dBm, 2.6 V at 0 dBm at tt), because that testbench has no clamp, so the top of the PCE curve describes the rectifier alone, not an operating point. The dashed line is the specification's 2.6 uA.

![thresholds over corners and mismatch](thresholds.png)

The thresholds of 30 mismatch samples at each corner, from `signoff sim signoff/vigor_tap.toml thresholds --corner tt,ss_cold,ff_hot --samples 30`, with the specification's windows dashed.

## Stage search

After reset the count is 4. After a dwell of rail-good high (8192 clock cycles, 250 ms) the count steps down by one, to two at the fewest. When rail-good falls, the count returns to four at once and the search remembers the count that failed. Once rail-good has been high for another dwell, the count moves to one above the failed count and the search settles. A fall of rail-good while settled starts a new search with the memory cleared. While settled above two with rail-good high, the search retries one count lower every 327680 cycles (10 s), so that it follows a rise of the input power. At two it has no retry. The timers are the parameters `DWELL_CYCLES` and `RETRY_CYCLES`.

| count | chains | switches on |
|---|---|---|
| 4 | 1-2-3-4 | C2 C3 C4 S4 |
| 3 | 1-2-3, stage 4 parked | C2 C3 G4 S3 |
| 2 | 1-2 and 3-4 | C2 G3 C4 S2 S4 |
| 1 | every stage alone | G2 G3 G4 S1 S2 S3 S4 |

The search issues counts 4, 3 and 2 only. One stage alone across a rail near the clamp must swing its inner nodes past the rail to deliver into it, which overstresses its own devices, and count 1 holds the rail only where the clamp already shunts the surplus. Count 1 stays a state of the network.

A change of count moves one switch a clock along a fixed path of words, so a stage that leaves or joins a chain moves one end at a time. Each word is held for `SETTLE_CYCLES` clocks (one in the product, 30.5 us), and the end that a switch has released settles to the stage's own open-circuit voltage within that time. No word leaves a stage alone between vss and a tap. A move that rail-good turns round part way goes back along the same path. The words are {en_c[4:2], en_g[4:2], en_s[4:1]}.

| word | bits | switches on | word | bits | switches on |
|---|---|---|---|---|---|
| p11 (count 4) | 111_000_1000 | C2 C3 C4 S4 | p5 | 001_100_0110 | C2 G4 S2 S3 |
| p10 | 111_000_1100 | C2 C3 C4 S3 S4 | p4 | 001_100_0010 | C2 G4 S2 |
| p9 | 011_000_1100 | C2 C3 S3 S4 | p3 | 001_110_0010 | C2 G3 G4 S2 |
| p8 | 011_000_0100 | C2 C3 S3 | p2 | 001_010_0010 | C2 G3 S2 |
| p7 (count 3) | 011_100_0100 | C2 C3 G4 S3 | p1 | 001_010_1010 | C2 G3 S2 S4 |
| p6 | 011_100_0110 | C2 C3 G4 S2 S3 | p0 (count 2) | 101_010_1010 | C2 C4 G3 S2 S4 |
| r1 | 001_000_1010 | C2 S2 S4 | r3 | 011_000_1110 | C2 C3 S2 S3 S4 |
| r2 | 001_000_1110 | C2 S2 S3 S4 | r4 | 111_000_1110 | C2 C3 C4 S2 S3 S4 |

| move | path |
|---|---|
| 4 to 3 | p11 p10 p9 p8 p7 |
| 3 to 2 | p7 p6 p5 p4 p3 p2 p1 p0 |
| 3 to 4 | p7 p8 p9 p10 p11 |
| 2 to 4 | p0 p1 r1 r2 r3 r4 p10 p11 |

In the move from 4 to 3, for example, S3 first joins the rail, C4 then opens and stage 4's bottom falls to the rail less its open-circuit voltage, S4 opens, and last G4 holds the parked stage's bottom on vss. With no supply the network rests in the four-stage state. The search's reset, which comes only once the rail has fallen below the POR threshold, gives the same state at once, whatever word it interrupts.

![search on the model](search_model.png)

The search in Icarus under cocotb, around the averaged model at tt (`model` testbench). The input climbs from -12 to 0 dBm in 1 dB steps, falls back, and jumps between -12 and 0 dBm, with the burst phase moved against each step down. At tt the fewest fixed count that holds the rail is 2 from -12 to -4 dBm and 1 above. The search settles at 2 after every step and, with no probe below two, stays there. The rail stays above 1.48 V after the cold start and falls to 1.41 V during it. The right-hand column is the cold start: four stages, then 3 and the settled count of 2.

![whole chain at tt](chain_typ.png)

The whole chain in transistors (`chain_typ`, extracted core, with the search in Icarus through d_cosim and its timers set short, a dwell of 80 clocks of 50 ns and each word of a move held for two): a cold start at -5 dBm, the POR release, the search stepping from four stages to three and two, and the settled count of two, where the run stops.

## Averaged model

The model (model/chain_model.py) follows the square-wave analysis of "Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power Applications" (Section II). One stage delivers I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1], a chain of n stages runs at V_D = (V_rail + I R_n)/n, and the drive V_A follows from the bench network and the core's admittance. The rail integrates the rectifier's current less the load, the quiescent current, the clamp and the drivers on the 1 uF store, one step a clock. Every parameter comes from runs of the blocks at the model's corner, which the `model` testbench makes before it runs the search: a grid of rect_stage, the drawn core at four stages for its feed capacitance and the drive at its devices, the switches' on-resistance, a slow rail sweep of the reference, divider, comparators and clamp, a step for the comparator delay, the drivers' current, and the logic's leakage from a Yosys synthesis and the kit's Liberty. doc/search_model.md describes the model and the search testbench, and doc/stage_fit.md the stage fit.

The stage law is fitted once for each count, over the stage voltages of its chains and the chain currents that decide whether it holds. The fitted k and eta are far from the article's meaning (k near 1, eta the subthreshold slope factor), because the stage's devices run above threshold. The form is kept with its parameters, and the values are local to each count. Count 1 fits worst (rms error 32 to 61%), so its figures are the model's least reliable.

| corner | count 4: k, eta, I_ST | rms error | count 1: k, eta | rms error | agreement at -10 dBm |
|---|---|---|---|---|---|
| tt | 3.91, 10.2, 0.95 nA | 15% | 0.92, 6.66 | 60% | 23.9 uA against 24.7 uA, 3.3% |
| ss_cold | 4.21, 11.4, 0.14 nA | 20% | linear limit | 61% | 21.2 uA against 22.0 uA, 3.7% |
| ff_hot | 2.58, 6.33, 15 nA | 22% | 0.83, very large | 32% | 27.1 uA against 26.1 uA, 4.1% |

## Layout

![rect_core layout](rect_core.png)

rect_core measures 122.2 by 166.5 um (0.020 mm2). `layout/rect_core.tcl` draws it with the kit's device generators: the four stages stacked, each under its three MIM capacitors, with its rf_p and rf_n halves mirrored about the stage's centre line, and the tap, chain and ground switches in a column beside the stack between the vss and vrail straps. `signoff run signoff/rect_core.toml` checks DRC and LVS and simulates the extracted core.

![stage_search layout](stage_search_layout.png)

The stage search is placed and routed by the stock OpenROAD flow on sky130hd (`make flow`). It holds 314 cells on a core of 5991 um2 (`signoff sim signoff/vigor_tap.toml flow`). Timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate, its worst setup slack is 4.39 ns and its worst hold slack 0.200 ns. The setup figure is the 5 ns bound on the asynchronous rail_good and por_n, because every register path has the whole 30.5 us cycle. The detailed router leaves no violation.

## Regenerating the figures

| command | what it runs |
|---|---|
| `make test` | the Python tests and the whole sign-off of rect_core and vigor_tap, which prints every row |
| `make fit` | the model testbench at tt, then doc/stage_fit.md from its stage grid |
| `make sweeps` | the power sweeps of the extracted core at the three corners (about 20 minutes on 8 cores) |
| `make datasheet` | sweeps.png, thresholds.png, search_model.png and chain_typ.png from the sign-off's run folders and the sweeps |
| `make flow`, `make flow_png` | the routed search and its picture |
| `make layout_png`, `make sheet_png` | the pictures of the drawn core and of two sheets |

sweeps.png was drawn by `make datasheet` from `make sweeps`. thresholds.png and search_model.png were drawn again by the same script's plot_thresholds and plot_search, from the values of `signoff sim signoff/vigor_tap.toml thresholds --corner C --samples 30` at each corner, joined into one values.csv, and from the search results of `signoff sim signoff/vigor_tap.toml model --corner tt`. chain_typ.png was drawn by `make plots` from the last `chain_typ` run.
