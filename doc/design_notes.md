# Design notes

Each design failure met while the first cut was built, with its cause and its fix. Figures come from `signoff sim` runs of the named bench on the schematic.

## Rectifier core

| failure | cause | fix |
|---|---|---|
| The kit's deep n-well diodes stopped the operating point, even at tt on a node fed through 1 Mohm. | The pw2dn and ps2dn models carry a series resistance of 900e-12 ohm divided by the area. | Each deep n-well junction is a capacitor set from the kit's cj and cjsw at its bias. The junctions never forward-bias in this core. The chain switch's deep n-well ties to out(k-1) for that reason. |
| Bench currents drifted 2 to 3% between measurement windows. | The stages' inner nodes started at 0 V, and the coupling capacitors settled slowly. | The benches set `.ic` on each stage's inner nodes as well as on the stack, which settles in under 100 ns. |
| Stage current fell 10 to 40 times at L = 0.3 um. | The pfet_01v8 threshold rises with L. | The rectifying devices keep the minimum length. |
| Switch drops reached 55 to 60 mV at 0.6 mA with a 1.6 V rail at ss_cold. | With C2 to C4 sized 50/150 um, the mid-stack nodes leave little gate drive. | The chain switches are 80 um (nfet) and 200 um (pfet). `drops` now prints at most 40 mV. |
| With no supply, the gate capacitance of the large C pfets and S4 pulled their gates up to the rail plus 0.3 V, so the stack stayed open and bot2 fell to -0.37 V. | The drivers had no supply to hold those gates low. | A no-supply detector holds the gates that must be low while out4 is above the rail by an lvt threshold. |
| A cold start on a large store stalled with the rail near 0.65 V and the four stages in parallel (`chain` at tt). | The drivers of S1 to S3 and of the nfet side of C2 to C4 ran from the lagging rail, so S1 to S3 were half on and the chain switches off. The weak pulls toward out4 need out4 a full pfet threshold above the rail and never engaged. | The last driver stage of those six gates runs from vhigh, the higher of the rail and out4. An lvt pfet gated by S4's own gate passes out4 to vhigh during a cold start. The drivers and rail_inv use lvt pull-ups. |
| A planted fault that ties the gate of the nfet M1 to its own side moved PCE at tt from 38.5% to 31.4% only, and irail10 not at all. | The diode-connected lvt nfet still rectifies well. | The planted fault ties the gate of the pfet M3 instead, which takes PCE to 16.3% at ss_cold. |
| A change of count left the stack with no tap for a whole clock. At tt, 0 dBm, on 100 nF at 1.74 V, holding C2 and C3 alone took out3 to 2.42 V and out4 to 2.33 V within 1 us (a scratch deck of the 4-to-3 break word, `signoff sim` at tt). | The break-before-make cycle kept only the switches that both counts share, and no shared set connects every stage to a tap. | The search now adds the new count's taps for one cycle and then issues the new count's word. Every held word leaves each stage in a chain to a tap, parked on vss, or between two taps. `stress` holds all nine words that the search issues, and the directed bench fails on any other word. |
| With the old break cycle gone, the change from two stages to one dropped the 150 pF chain store by 206 mV within 40 ns at tt (a scratch deck of the change at -5 dBm, rail at 1.6 V). | The ground switch driver turned G2 on in about 1 ns, while the chain switch driver took about 8 ns to turn the 200 um pfet of C2 off, so out1, tapped to the rail, was shorted to vss through C2 and G2. | The chain switch driver has a 4 um pull-up and a 1 um pull-down on the nfet side, so C turns off within about 2 ns, and the ground switch driver has a 0.42/4 um pull-up, so G turns on over about 20 ns. The same change then costs 32 to 38 mV at tt, ss_cold and ff_hot, most of it the charge of the stages' storage capacitors, which move by a whole rail. |
| The drawn core could not be compared with its schematic. | The schematics carried ideal capacitors for the deep n-well junctions, which LVS refuses. | The junction capacitors left the leaf schematics. Magic extracts each deep n-well as a plain capacitor (0.12 fF/um2, to the substrate and to the wells inside it) and emits no diode, so the extracted core carries the junctions and the kit's diode models never load the operating point. The schematic of rect_core now carries no wire loads, and `--schematic` runs are made without them. |
| The layout broke via1 enclosure on the finger stripes (1312 errors), tap insets on the mirrored half, capm.11 at the storage capacitor and two metal2 notches. | Vias on 0.23 um metal1 stripes, reversed coordinates on the mirrored half, via landings 1.24 um from a MIM, and vias beside a drain bar. | Metal1 pads of 0.26 x 0.44 um under each via, ordered coordinates in the tap procedure, the capacitors raised by 1.5 um, and each via on its own comb bar. |
| The extracted core gave 31.6 / 25.1 / 36.7 % PCE (tt, ss_cold, ff_hot) and 13.5 uA into 1.2 V at -10 dBm at tt, against 25.4 uA on the schematic. | Each RF pin carries about 55 fF to the substrate, mostly the coupling capacitors' bottom plates, against the 20 fF that the match was set for. Without those capacitors the extracted irail10 run gave 21.8 uA. | The bottom plates stay on the RF side, where the source drives them rather than the stages' inner nodes, and the L-match and balun were set again for the extracted core's admittance at -12 dBm (0.14 mS + j0.884 mS). irail10 then reads 24.7 uA and PCE 37.9 % at tt on the extracted core. |
| The planted fault that ties M3's gate to its own side no longer moved pce. | pce now simulates the extracted core, which the schematic patch does not reach. With both gates of one half tied, PCE at ss_cold read 22.3 %, still above 20 %. | The patch ties M3's gate to node a in the schematic and in the layout script alike, so the views still match in LVS and the extracted core reads 17.7 % at ss_cold. |

## Reference, comparators, divider and clamp

| failure | cause | fix |
|---|---|---|
| A vref built from stacked threshold differences of regular and lvt devices mismatched too much and settled too slowly at 10 nA a branch. | Several threshold terms add their mismatch, and small currents charge the nodes slowly. | vref is one native-over-regular pair in one current. |
| lvt source followers drifted 6 mV for each volt of rail. | Channel-length modulation at short length. | A native cascode, later replaced by the single pair. |
| The beta multiplier had no defined operating point. | The gate of its MOS resistor sat on the loop's own node. | The resistor's gate is at vref. |
| The loop current rose ten times from 0.8 to 1.8 V of rail. | The MOS resistor's gate followed the rail. | The native resistor is gated by vref. |
| The loop crawled for microseconds after start-up released. | The start-up released on a current ratio at low current. | Start-up also waits for the reference's inner node. |
| A long start-up switch drove nb below ground. | Its gate charge coupled into nb when it turned off. | A small switch after a long current limiter. |
| The transient failed at t = 0 at ff_hot. | nrd = nrs = 0 on the 5 V native devices. | Every device carries 0.29/W squares. |
| The kit's p-well to deep n-well diode held an inner node at 0.38 V with no supply and chattered. | The same series-resistance problem as in the rectifier. | Those diodes are left out of rail_sense and the clamp, so their p-wells carry no modelled junction to the deep n-well. |
| At ss_cold the start-up NAND and the NOR pull-ups barely conducted on a 1 V rail. | Regular pfets have about 1 V of threshold at ss_cold. | lvt pull-ups. |
| nbias slewed for about 3 us after start. | It carries the gates of six tail devices. | The start-up branch also charges nbias. |
| `refstart` settled 1.14 us after the ramp at tt and 2.80 us at ss_cold (limit 1.0 us). | At ss_cold the pg pull's two 0.42/16 um limiters let the loop crawl up only after av, and the 0.84/2 um NMOS units and six tail gates on nbias charged slowly at a few tens of nA. At tt start fell, rose again on the rail ramp and overdrove the loop, and the comparators' switching disturbed vref. | The pg limiters are 0.42/3 um, so the loop comes up before av. Every NMOS unit of the loop and of nbias, and the comparator tails, is 0.42/1 um, the same W/L at a quarter of the gate. The running detector sinks an eighth unit (0.42/4 um), so it still reads the smaller units as running. A 9 fF MIM couples apn up with the rail ramp, so lp cannot release start before the av detector has seen the loop. `refstart` then reads 0.419 us at tt, 0.845 us at ss_cold and 0.441 us at ff_hot. |
| The 30-sample threshold runs spread about twice their budget: POR sigma 20.9 mV at tt and a sample at 1.205 V at ff_hot, rail-good sigma 20 mV with samples at 1.294 V (ss_cold) and 1.456 V (ff_hot). | The vref pair (2 x 8 um2 of native) gave about 1.5 mV of offset, the comparator pair of four 4 um2 natives about 3 mV, the POR divider's units were small and the POR sat high in the window. | vref: natives of 2 x 40 um2 over regular halves of 2.05/2.5 um, which drift under 0.3 mV over 0 to 70 C and move 5 mV from ss to ff. Comparator: one two-finger 4.2/7.6 um native a side, with the hysteresis stack made of fingers of the pair, and the second stage's lvt pull-up at L = 2 um, since L = 1 um moved both thresholds by 6 mV at the tap at ff_hot. POR divider: lvt units of 1.7/6 um, five at the bottom and seven per upper position, which sets the tap 0.75 nUt ln(7/5) above a quarter of the rail and brings the POR down to about 1.1 V. Rail-good divider: nl 30/4 um units (about 0.5 mV of mismatch at 7 nA). A 12 fF MIM from the POR tap to vss holds the tap to its ratio on a fast edge (9% above it without), and 10 fF from the rail-good tap to the rail speeds its edge; more than 15 fF on the POR tap delayed the POR at ss_cold. The 30-sample runs (`signoff sim signoff/vigor_tap.toml thresholds --corner C --samples 30`, schematic) then read the POR rising at 1.080 to 1.114 V at tt, 1.071 to 1.109 V at ss_cold (sigma 10.4 mV) and 1.093 to 1.131 V at ff_hot (sigma 9.2 mV), and rail-good falling at 1.348 to 1.406 V at tt, 1.334 to 1.400 V at ss_cold (sigma 15.3 mV) and 1.370 to 1.422 V at ff_hot (sigma 11.5 mV). `iq` reads 640.6 nA at tt. |
| On a 100 ms rail ramp from 0 V with RF off, as the 1 uF store charges at -12 dBm, por_n and rail_good went high far below their thresholds. At ss_cold 7 of 30 samples held por_n at the rail at 0.45 V and 8 held rail_good high for up to 12.4 ms below 1.3 V, and at ff_hot por_n rose at 0.392 V and fell again before 0.45 V without mismatch (`slowstart`, schematic). | ref_ok rose as soon as the start-up let go, at 0.34 to 0.41 V, while the loop was still limited by the rail and nbias sat within 20 to 50 mV of it. At ss_cold the second stage's sink M16 then beat M15 with o1 at vss, so o2 stayed low and out high. At ff_hot o2 was right, but the NOR's regular M21 lost to the leakage of the lvt pull-ups on a 0.4 V rail. No testbench dwelt below 0.6 V, because `thresholds`, `refstart`, `iq` and `porstart` ramp in 10 us or less, and the reference then starts near 0.73 V. | Each attempt was run with `slowstart` at each corner. Inverting the second stage, so that out needs o2 pulled up, failed every ss_cold sample (rail_good high for 6.6 to 18.6 ms), because on a low rail the tail on nbias overpowers both loads and o1 and n1 sit near 5 mV, which then reads as above the threshold. A headroom detector on ref_ok whose lvt pfet is gated by nbias rose only at 0.985 V at ss_cold, too near the POR. Gated by vss or vref against a sink on nbias, it read high from 0.3 V at ff_hot, where the sink on a rail-limited nbias is weaker than the pfet's leakage. Gated by vref against a sink on av (M44, 0.84/1.5 um), it met every `slowstart` row, but a rail step coupled through M43 into vref (a 70 mV dip against 25 mV) and the `model` testbench's delay run read the POR's falling edge 0.53 us after the step at tt and 0.89 us at ss_cold, against 0.35 and 0.58 us. The fix gives M43 (0.42/3 um lvt) its own reference vd, the pbias pair again at a half unit from pg (M49 to M51), so ref_ok is high only once vd and an lvt drop fit under the rail, at 0.86 V at ss_cold, 0.74 V at tt and 0.60 V at ff_hot (a copy of `slowstart` that also measures ref_ok). Fed by a native at zero gate drive instead, vd was held up by M43 from the rail ramp at ss_cold, so ref_ok never rose in `chain` or in the delay run, and a quarter unit from pg slowed `refstart` to 0.926 us at ss_cold. M21 and M22 are lvt, so the NOR holds out low from 0.45 V at ff_hot even with the old ref_ok (30 samples). M44 first sat on nbias and slowed `refstart` to 0.957 us at ss_cold. With the old circuit, `slowstart` at the skewed corners (sf and fs at 0 and 70 C, outside the sign-off) put por_n high at 0.45 to 0.49 V and rail_good high for 2.5 to 10.9 ms. `slowstart` (50 us steps, which cut its time points from 10,000 to 2,000 and moved no figure by more than 1 mV) now reads por_n rising at 1.054 to 1.125 V and rail_good high for 0 ms in 30 samples at each corner, and `iq` 670.0 nA at tt. `refstart` reads 0.459, 0.883 and 0.307 us, `porstart` 0.34, 0.43 and 0.34 us, and the delay run 0.345, 0.576 and 0.237 us (tt, ss_cold, ff_hot). At the skewed corners it now reads por_n rising at 1.051 to 1.144 V and rail_good high for 0 ms. At fs_hot that run took about 135,000 time points and 14 to 19 minutes, with the old circuit too, against 10,000 points at the other corners (10 us steps). Its cause was not looked for. |

## Search logic

| failure | cause | fix |
|---|---|---|
| The outputs stayed unknown until the first clock in Icarus. | A por_n that starts at 0 gives no negative edge. | The directed bench drives por_n from unknown to 0 at 1 ns. |
| In co-simulation the enables were all low for the first 51 ns. | ngspice sends no event for an input that starts low. | The co-simulation wrapper holds por_n unknown for 1 ps, and reset lands at 1.3 ns. |
| A rail too low to switch an input inverter read as reset released. | An inverter followed by a digital inverter reads a dead output as high. | The bridges read each input inverter against the rail, so a low rail reads as reset asserted and rail_good low. |
| One stage alone across the rail (count 1, and the 3-to-2 bridge word that left stage 4 between G4 and S4) put 1.84 to 2.16 V across the stage's own devices at 0 dBm, and the make-before-break moves floated a newly parked stage or forced it past the rail. | A single stage must swing its inner nodes past the rail to deliver into it, and a move that changes several switches at once cannot keep every stage within the voltage that it makes itself. | The search issues counts 4, 3 and 2 only and moves one switch at a time along fixed paths of sixteen words, each held for `SETTLE_CYCLES` clocks. Walking every path at 0 dBm with the rail held at 1.72 V (a scratch deck at tt, 60 ns a word), each released end settled within its word, and every stage node stayed between -0.024 V and the rail plus 0.075 V. |
| The directed bench missed its cut at p1 once each word of a move was held three clocks. | rail_good turns a move two clocks after it falls, so a fall timed at p3 turned the move at p2. | The bench drops rail_good at p1 when words are held, and at p3 when each word lasts one clock. |

## Whole chain

| failure | cause | fix |
|---|---|---|
| The chain run's operating point put the rail at -0.57 V. | A 1 uA current source on an unpowered rail pulls it below ground until junctions conduct. | The testbench's microcontroller load fades out below 0.3 V, as a real one does. |
| On the 150 pF store of the chain run the rail stalled near 1.0 V. | The first-cut clamp shunted the rail whenever its gain stages were not yet biased, and relaxed between 0.96 and 1.76 V at 0 dBm. | The clamp's chain now carries a fixed share of the shunt current at every node, with a capacitor across the trigger diodes. `clampstab` gives 57 deg on 10 pF and 90 deg on 1 uF, and `clampstep` shows no relaxation. |
| Rail-good reacted about 0.5 us after the rail crossed its threshold, and a failing count took the rail to 1.22 V at tt and 1.14 V at ss_cold. | The comparator's first stage ran on two tail units and a 16 um load. | Six tail units, two natives a side and a 0.42/8 um load give about 0.2 us at tt (0.215 us for the POR and 0.174 us for rail-good, from a delay deck run outside the benches). The 30-sample rail-good run at tt then spans 1.320 to 1.408 V. A 0.42/4 um load was faster still but left one sample 0.9 mV above the 1.30 V floor. |
| Moving from two stages to one dropped the rail by 0.3 V within 50 ns at ss_cold. | The enables of the new count arrived together, so G2 to G4 turned on before C2 to C4 turned off and shorted the tapped outputs to ground through the chain switches. | The search breaks before it makes. For one clock after a change of count only the switches that both counts share are on. The directed bench checks that cycle. Reset still goes straight to four stages. |
| `stress` read 1.93 V at tt with the redesigned clamp. | The bench started the rail at 1.55 V on 100 pF and judged it 150 ns later, while the clamp loop was still settling from the start. | The store is 30 pF and the rail starts at 1.72 V, near the clamp, so that the loop settles within the run. |
| `stress` read 1.81 V at ff_hot. | The clamp's weak-inversion slope is softer when hot, and ten shunt units left the rail at 1.76 V with the rectifier's current at 0 dBm. | Fourteen shunt units. `stress` reads 1.78 V at ff_hot. |
| `chain_typ`, stopped once the search's settled flag rose, read a lowest rail of 0 V. | linearize fills the time from the stop to tstop with zeros. | A stopped run writes its own time points, and only a whole run is resampled. |
| The same run then counted three steps down where the search took two. | At its own time points the run records the first nanosecond, when every enable sits a few microvolts above half of a rail near 0 V and reads as one stage. | No count is read where the rail is below 0.5 V. |
| In the walk of the search's paths at 0 dBm, the nfet-side gate of C3 rose 0.27 V above the rail when S2 turned on (p7 to p6), and that of C4 0.21 V when S3 turned on (p11 to p10). | The tap that turns on moves the chain switch's channel by about half a volt within a few ns, and the 0.84 um driver that holds the gate gives way. | MIN and the pull-ups of MKS1 to MKS3 are 2 um, which cuts the kicks to 0.20 and 0.15 V. They still pass the rail, so this stays open. |
| The drivers drew 2.52 uA at 1.2 V at ff_hot (model bench), against 1.99 uA before the ground switch drivers were shortened. | MJG's pull-up had become a 0.35 um lvt pfet, which leaks about 0.17 uA a driver when hot. | MJG's pull-up is a regular pfet of the same size, and the drivers' leakage deck reads 1.99 uA again. |

## Open misses

### Clamp knee over temperature

The clamp in the design keeps its knee drift of about +1.7 mV/K. `clampiv` reads 1.821 V with 0.6 mA at ss_cold and 70 C and 1.62 uA at 1.45 V at ff_hot and 0 C, and `stress` reads 1.886 V at ss_cold and 70 C and 1.826 V at tt and 70 C (runs of `signoff sim signoff/vigor_tap.toml BENCH --corner C` after the reference redesign), so stress_0dbm, clamp_knee, clamp_leakage and their mismatch twins are on the pending list. The redesign below met every DC figure and was not taken, because it stalls the cold start.

| attempt | what it gave |
|---|---|
| A trigger of one regular pfet diode and two short lvt diodes over a PTAT lvt pull-down and a native pull-down at zero drive, a doubler of two long native diodes that moves the transconductor's gate 2.6 times as fast as the trigger, feed-forward MIMs of 36 x 36 and 14 x 14 um on the doubler output, and a pbias pair of native over lvt (2/10 um each). | Drift about -0.4 mV/K. At tt, ss_cold and ff_hot, each at 0 and 70 C, 1.673 to 1.706 V at 0.6 mA and at most 0.54 uA at 1.45 V, and every one of 30 mismatch samples inside both limits (sigma 7 mV). `clampstab` 51 to 55 deg on 10 pF, iq 606 nA at tt. The doubler output keeps about 3 pF that nA-level diodes drain below the knee, and at ss_cold pbias takes about 10 us to rise, so `chain` stalls with the rail at 1.04 V at ss_cold (no step down) and 1.125 V at tt, and `porstart` peaks at 1.94 V at ff_hot. |
| The same with a ramp-following hold capacitor and a 0.42/2 um native pull-up, then a 2/1 um native with a 128/0.5 um hold device and a smaller capacitor, then no ramp capacitor with a 4/1 um native. | The stall was unchanged in each. The last dropped the 10 pF margin at 10 uA and 70 C to 42.1 deg. |
| A hold pull-up mirrored from pbias (about 15 nA at tt), with and without its capacitor, and the feed-forward capacitor moved from the rail to the trigger node. | With the capacitor the rail peaked at 2.03 to 2.09 V during the ramp. Without it the hold cleared the doubler 3 us after a 600 uA phase at tt, but the 10 pF loop went unstable at ss_cold and the cold start still stalled before pbias rose. Moving the capacitor moved the stored charge to the trigger node and cut the margin to 18 to 23 deg. |

A faster start of pbias at ss_cold, and a hold that is decided by a current far above the trigger's nA foot, are the changes left to try.

The clamp in the design is not fail-safe. Its trigger has one pull-down, M4, gated by pbias, so with pbias held at vss the diodes lift the trigger node to the rail and the shunt turns fully on. `clampiv_nobias` reads 773 uA (ss_cold, 0 C) to 4643 uA (ff_hot, 70 C) at 1.45 V, and 1.068 to 1.437 V at 0.6 mA (`signoff sim signoff/vigor_tap.toml clampiv_nobias --corner tt,ss_cold,ff_hot --at temp=0,70`). On a cold start it holds the rail, because its trigger diodes cannot conduct before the rail passes their own drop and pbias is up by then. `porstart` peaks at 1.644 to 1.754 V over the rail and every stage output, worst at ss_cold and 70 C (`signoff sim signoff/vigor_tap.toml porstart --corner tt,ss_cold,ff_hot --at temp=0,70`), so porstart_peak is met.

The trigger designs below need no pbias. Each was run as a scratch netlist in place of the clamp, with a copy of the `clampiv` sweep that also holds a second clamp with pbias at vss, at every corner at 0 and 70 C, and with `clampstab` at every corner. None of them was taken.

| attempt | what it gave |
|---|---|
| The trigger's pull-down gated by a bias cell inside the clamp: a native leaker (1/20 um, zero drive) into a native diode (1/8 um) over a regular nfet (1/8 um), which gives the same threshold difference as pbias. Three lvt diodes of 0.42/2 um over a 5.5/1 um lvt pull-down, and the shunt chain unchanged. | The local bias reads 0.16 V at ss_cold and 0 C and 0.27 V at 70 C, and three diodes carry three times its drift. The rail at 0.6 mA reads 1.383 V at tt, 0 C and 1.576 V at tt, 70 C (about +2.8 mV/K). |
| A native pull-down at zero drive (1/4 um) under three lvt diodes of 0.42/2 um. | Drift -0.5 mV/K, but 1.345 V (ff) to 1.487 V (ss) at 0.6 mA and 0 C, because the thick-oxide native's slope factor differs from the thin-oxide diodes', and 1 uA to 0.6 mA takes 240 mV. |
| A native pull-down of 4/16 um at zero drive under two regular nfet and two lvt diodes of 1.88/4 um, an 8/2 um lvt transconductor into a pfet mirror, and a translinear squarer (two lvt diodes of 2/2 um, an lvt follower over a native sink of 1/4 um, four lvt outputs of 2/2 um) into the existing output mirror and fourteen shunt units. The output current goes as the square of the transconductor's. | Every DC row met, with and without pbias (which it does not use): with 30 mismatch samples at each corner and at 0 and 70 C, 1.600 to 1.685 V at 0.6 mA, at least 1.473 V at 1 uA and at most 0.29 uA at 1.45 V (sigma 7.4 mV). The rail takes 130 to 155 mV from 1 uA to 0.6 mA. The 10 pF loop is unstable: 14.0 deg at tt, 29.4 deg at ss_cold and -20.8 deg at ff_hot, crossing at 1.7 to 3.5 MHz (90 deg on 1 uF). At 100 uA the squarer's nodes carry the native's sub-nA current scaled by a square root, and the transconductor's drain node alone lags 86 deg at 1 MHz. |
| The same with a four times wider native sink, one output device and diodes of a quarter of the density, and then with a native sink of 3 x 4/1 um. | The 10 pF margin fell to -95 to -19 deg and then to -78 to -24 deg, as the faster nodes raised the crossover to 4 to 20 MHz. A native sink large enough to move the nodes to the MHz range draws several uA at ff_hot and 70 C. |
| The squarer replaced by a doubler without a reference: the mirrored current into two stacked natives of 2/2 um, whose top drives four lvt outputs of 2/1 um, and then natives of 0.5/8 um with a lower trigger stack (one regular and three lvt diodes of 0.94/4 um), so that the doubler's nodes carry 16 times the current. | The first held 1.768 to 1.819 V at 0.6 mA and 1 uA to 0.6 mA within 125 mV, with 10 pF margins of -15 to -27 deg at 23 to 25 MHz. The second held 1.631 to 1.720 V at 0.6 mA and at most 33 nA at 1.45 V, and its margins fell to -58 to -65 deg. |
| The squarer of the third attempt beside a linear path: lvt transconductors on the trigger node straight into the output mirror, one of 20/1 um, then two of 20/1 um, then one with a single squarer output, then two of 16/1 um with a pfet gate capacitor of 8 x 8 or 16 x 16 um on the squarer's mirror node. The linear path carries the loop above the squarer's poles. | With one 20/1 um device, 1.629 to 1.685 V at 0.6 mA and at most 0.60 uA at 1.45 V, and 22 to 39 deg on 10 pF. With two, 38 to 43 deg, 1.638 to 1.705 V at 0.6 mA, and 1.05 uA at 1.45 V at ff_hot and 70 C. A single squarer output gave 33 to 35 deg, and the gate capacitor 12 to 29 and then -1 to 18 deg. The margin is taken at the lowest phase where the loop gain is at least one, and the squared path's lag reaches asin((r - 1)/(r + 1)) there, r being the ratio of the two paths' conductance to the linear one's. At ff_hot and 70 C the linear path carries only about 20 of 100 uA when it leaks 1 uA at 1.45 V, so r is about 9 and the lag about 53 deg. |
| The trigger of the third attempt driving the existing linear chain. | 57 to 58 deg on 10 pF at every corner, but 1.699 to 1.829 V at 0.6 mA and up to 1.83 uA at 1.45 V, because the chain takes a decade of shunt current per 80 to 93 mV. |

The window (1 uA at 1.45 V to 0.6 mA at 1.75 V) needs about a decade per 60 mV once corners, temperature and mismatch are taken out of it. A single transconductor in weak inversion gives 80 to 93 mV. Squaring doubles the slope but doubles the clamp's conductance as well, about 6 mS at 100 uA, so that on 10 pF the loop crosses where sub-uA nodes already lag. Faster inner nodes only raise the crossover, as the last doubler shows, and a linear path beside the squarer is held to a small share at 100 uA by its own leakage at 1.45 V. The 45 deg margin on 10 pF and the 1 uA at 1.45 V at ff_hot and 70 C therefore pull against each other in every pbias-free design tried here. What is left is a linear path whose share does not fall with temperature (its transconductor referred to the native pull-down, as the squarer's reference is), or a rail capacitance inside the clamp, which the POR release time at -5 dBm on 10 pF limits.

#### Rail capacitance, referred linear paths and a retuned trigger

Three more directions were run the same way, each as a scratch netlist in place of the clamp with the copy of the `clampiv` sweep (nominal and with 30 mismatch samples at every corner, 0 and 70 C) and with `signoff sim signoff/vigor_tap.toml clampstab --corner tt,ss_cold,ff_hot --at cstore=10p` on that netlist. None of them was taken. The base is the fifth design above, the squarer beside two 20/1 um lvt transconductors, which gives 42.9, 42.5 and 37.6 deg on 10 pF at tt, ss_cold and ff_hot, 1.624 to 1.720 V at 0.6 mA and up to 1.48 uA at 1.45 V at ff_hot and 70 C with mismatch.

| attempt | what it gave |
|---|---|
| A MIM (cap_mim_m3_1) from vrail to vss inside the clamp, square sides of 20 to 70 um and 150 um (about 0.8 to 10 pF and 45 pF), under the squarer beside the linear path and under the squarer alone. | 43.0 to 43.5, 42.5 to 42.6 and 38.0 to 41.3 deg for 20 to 70 um beside the linear path, 28.5, 35.9 and -25.4 deg for 60 um with the squarer alone. At 70 um the tt figure comes from a crossing at 5.3 GHz and ss_cold prints no margin, and at 150 um no corner prints one. |
| The same clamps without the MIM on a larger store (`--at cstore=15p` to `300p`), which is the loop that a rail capacitance inside the clamp really closes. | Beside the linear path, 42.9 and 42.5 deg at tt and ss_cold from 15 to 300 pF, and 37.6 deg at ff_hot up to 50 pF, 38.6 at 100 pF and 46.7 at 300 pF. The squarer alone reaches 29.8, 35.8 and 23.5 deg at 300 pF. |
| A linear path referred to the squarer's own native reference: ten lvt devices of 2/2 um on the squarer's lower diode, so that the linear current is a fixed copy of the transconductor's and its share at 100 uA grows with the native's current. Then five. | 19.2, 38.6 and -25.1 deg on 10 pF (five: 17.2, 37.5 and -25.7), 1.616 to 1.663 V at 0.6 mA and 1.44 uA at 1.45 V at ff_hot and 70 C. The copy is taken from a squarer node, so it lags with the squarer. |
| A native transconductor on the trigger node, whose threshold tracks the native pull-down's over process and temperature: 2/4 um, 8/1 um and 0.42/20 um. | The leakage at 1.45 V now spans only a factor of 2 to 11 over corners and temperature, but a native at the trigger's 0.07 to 0.17 V is above threshold, so its current barely grows between 1.45 V and the knee. At 0.42/20 um it leaks 0.07 to 0.79 uA and gives 26.6, 36.9 and -11.5 deg. At 2/4 um it gives 62 to 64 deg but leaks 11 to 24 uA. |
| The trigger retuned for a narrower spread, three regular nfet diodes and one lvt diode of 6/4 um over a native pull-down of 4/4 um, with four linear transconductors of 20/1 um, three squarer outputs and a 2/2 um pfet mirror into the squarer. | 47.9, 45.9 and 48.5 deg on 10 pF, and 72.7 to 89.5 deg on 1 uF with the 1/1 um mirror. With 30 samples, 1.671 to 1.729 V at 0.6 mA, but up to 1.129 uA at 1.45 V at ff_hot and 70 C (0.69 uA nominal, sigma 0.11 uA). The same with a native of 8/8 um and diodes of 8/4 um halves the mismatch (0.54 uA nominal) but reads 1.715 to 1.738 V nominal and 39.1 to 44.4 deg. |
| The retuned trigger with diodes of 7/6 um (three regular nfet and one lvt) over the 4/4 um native, and otherwise as above. | With 30 samples at every corner and 0 and 70 C, 1.675 to 1.729 V at 0.6 mA and at most 0.899 uA at 1.45 V (ff_hot, 70 C), 48.1, 46.3 and 48.6 deg on 10 pF and 72.7 to 89.5 deg on 1 uF. It needs no pbias, so `clampiv_nobias` reads the same. `iq` fails with 955 nA at tt, of which the clamp draws 373 nA between 15 and 20 us, while the slow sweep reads 20 nA at 1.2 V. The clamp is still settling from the 1 us ramp to 1.2 V. The ramp lifts the trigger node through the 4/4 um pfet capacitor, and below the diodes' drop only the native pull-down, near zero drain voltage, discharges it, so t reads 0.10 V at 18 us and 11 mV at 99 us and the clamp's current 250 nA at 20 us and 16 nA at 99 us. Without that capacitor the 10 pF margin falls to 23 to 28 deg, and with half of it (2/4 um) `iq` reads 724 nA (142 nA in the clamp) and the margin 40.1 to 43.4 deg. `clampstep` at tt reads 0.08 mV of ripple, and `porstart` is met, with a release at 0.33 to 0.44 us and a peak of 1.42 to 1.63 V at every corner at 0 and 70 C. |

Inside the clamp a capacitance cannot help. The bench breaks the loop at the rail and takes the clamp's own branch current, so a capacitance Ci inside the clamp adds j omega Ci to it and the loop gain tends to Ci/Cs above the crossover. With Ci at least the store, the gain never falls below one and no margin is printed. The loop that the capacitance really closes is the clamp on a larger store, and there the margin does not move, because the lowest phase is reached near 170 kHz at tt (gain about 63) and near 1 MHz at ff_hot (gain about 10), where the squared path gives way to the linear one. Moving that dip below unity gain needs 10 to 60 times the 10 pF store, far beyond 150 x 150 um of MIM.

How the linear path is referred does not change the bound either. At a fixed 100 uA the share of any weak-inversion linear path is at most its leakage at 1.45 V times exp((V100 - 1.45 V)/(n kT/q)), and the product of the squarer's ratio r and that leakage is, to first order, independent of the transconductor, mirror and native sizes. What sets both figures is how high the 100 uA point sits above 1.45 V at ff_hot and 70 C while the 0.6 mA point stays below 1.75 V at ss_cold and 0 C with mismatch. The retuned trigger narrows that spread from 96 to 54 mV at 0.6 mA with mismatch. With three regular diodes over a native pull-down of 4/4 um the corners and temperatures move the knee less than with the 4/16 um native, and diodes of 7/6 um keep the mismatch within both limits. That clamp meets every DC row and both margins. What is left is its settling after a fast rail ramp, which `iq` catches, so the trigger node needs a discharge path below the diodes' drop that draws nothing once it has settled, or a feed-forward capacitor that the ramp does not charge.

#### Settling of the trigger node

The clamp with the 7/6 um diodes was taken as the base for the changes below, each aimed at its settling. For the current after the ramp, a scratch deck holds the clamp alone on the ramp of `iq` (0 to 1.2 V in 1 us) at tt and averages its current from 15 to 20 us, which reads the same 373 nA as the clamp's share of `iq`. Every other figure is from `signoff sim` of the named bench with the scratch netlist in place of the clamp, at tt, ss_cold and ff_hot, at 0 and 70 C where the row asks for it. None of them was taken.

| attempt | what it gave |
|---|---|
| A replica of the trigger, whose node sits at the trigger's own level, and a diode-connected native from the trigger node to it, so that the tie carries current only while the trigger node is off its settled level. The replica has three regular nfet and one lvt diode of 14/2.6 um over a native pull-down of 16/4 um, four times the trigger's current at the same levels. The tie was 20/1, 4/1, 2/2, 1/4 and 0.5/8 um. | After the ramp the clamp draws 66, 67, 70, 78 and 107 nA, against 373 nA without the tie. The tie also loads the trigger node in the loop, so the 10 pF margin reads 27.9 to 30.1 deg with 20/1 um, 37.1 to 38.6 deg with 2/2 um, 42.5 to 44.3 deg with 1/4 um and 45.9 to 47.6 deg with 0.5/8 um. With 0.5/8 um, `iq` reads 688.6 nA at tt (107 nA in the clamp). With 30 samples, with pbias and with pbias at vss, the rail reads 1.676 to 1.741 V at 0.6 mA and at most 0.946 uA at 1.45 V (ff_hot, 70 C), and `clampiv_nobias` reads 1.698 to 1.722 V and at most 0.639 uA. `clampstab` reads 45.9 to 47.6 deg on 10 pF and 73.2 to 89.6 deg on 1 uF at 0 and 70 C, and `porstart` releases at 0.33 to 0.39 us and peaks at 1.53 to 1.63 V. `clampstep` reads 0.08 and 0.09 mV at tt and ff_hot but 18.5 mV at ss_cold. |
| The replica's level tuned against the trigger's. | Diodes of 7/6 um over a native of 16/4 um put the replica below the trigger, and the knee rises to 1.80 to 1.87 V. Diodes of 28/1.5 um put it above, and the rail leaks 4.8 to 6.6 uA at 1.45 V at 70 C. Diodes of 14/3, 14/2.8 and 14/2.6 um read 1.713 to 1.743, 1.711 to 1.737 and 1.708 to 1.732 V at 0.6 mA. |
| The feed-forward capacitor moved from the trigger node to the shunt gate (a pfet of 4/4 um and then of 1/1 um from vrail to the gate of the shunt units). | After the ramp the clamp draws 77 and 75 nA, but the 10 pF margin reads 25.9, 23.0 and 28.1 deg, the same as with no capacitor at all. Below the knee every inner node of this clamp is moved by nA-level currents, so none of them is low-impedance there. |
| The trigger's diodes and native pull-down scaled together, with no tie: diodes of 14/6 um over a native of 8/4 um, then 28/6 um over 16/4 um. | `clampstep` at ss_cold reads 11.0 and then 3.4 mV, and the clamp draws 222 and 205 nA after the ramp. The larger diodes load the trigger node, and the 10 pF margin falls to 40.7 to 43.6 and then 35.2 to 38.1 deg. |

`clampstep` at ss_cold fails without the tie as well. The base clamp reads 17.3 mV there, where only tt had been run before, and with the stronger ties of 1/4 and 2/2 um the figure rises to 26.3 and 34.0 mV. In every case the ripple comes from the 150 pF rail at 10 uA between 80 and 100 us. The rail falls from 1.684 to 1.608 V across that window while the trigger node stays near 0.26 V, so the clamp is still recovering from its start at 1.6 V with every inner node at zero. `clampstab` reads 45.9 deg on 150 pF at ss_cold at 100 uA, and the rail does not ring. It settles to 1.563 V at 10 uA with the trigger node at 0.264 V, which an operating point of the same bench confirms, while the `clampiv` sweep puts 10 uA at 1.618 V. At ss_cold and 0 C the native pull-down moves the trigger node so slowly that the 1 V/ms sweep lags the clamp's DC curve. A DC sweep of the base clamp reaches 0.6 mA near 1.655 V there, against 1.722 V from the sweep, while at ff_hot and 70 C both give 0.567 uA at 1.45 V. The lag errs towards a higher knee, so the DC rows keep their margin, but `clampstep` sees the slow approach to the lower DC rail. The trigger node therefore needs a time constant well below 20 us at ss_cold and 0 C, from a larger native pull-down with the diodes scaled to match or from less capacitance on that node, before its settling after the ramp is worked on further.

### Stress at 0 dBm

`stress` first finds the rail that the clamp holds at 0 dBm. A 1 V/ms sweep of the clamp, biased by bias_ref, gives its DC curve. The drawn core at counts 4, 3 and 2 is then held at the two rails where the clamp carries 20 uA and 1.5 mA, and the rail is taken where the rectifier's current equals the clamp's plus a 1 uA sleeping load. Count 2 gives the highest rail at every corner, and that rail is held for the whole walk. The walk issues the search's 16 words through stage_drive and rail_inv, holds each until every stage's period mean moves less than 3 mV over its last eight RF periods, and judges every terminal pair of the 174 devices of rect_core, the stage outputs and the rail. Each figure below is from `signoff sim signoff/vigor_tap.toml stress --corner C --at temp=T` with the present clamp.

| corner, temperature | rail (V) | stress.vmax_v (V) | worst device | word |
|---|---|---|---|---|
| tt, 0 C | 1.647 | 1.832 | stage 4's coupling MIM, node b to rf_n | p10 |
| tt, 70 C | 1.753 | 1.880 | G3, gate to drain | r1 (G3 opens) |
| ss_cold, 0 C | 1.667 | 1.842 | stage 4's coupling MIM, node b to rf_n | p10 |
| ss_cold, 70 C | 1.775 | 1.909 | G3, gate to vss | r1 (G3 opens) |
| ff_hot, 0 C | 1.629 | 1.825 | stage 4's coupling MIM, node a to rf_p | p10 |
| ff_hot, 70 C | 1.733 | 1.854 | G3, gate to drain | r1 (G3 opens) |

Two causes set these figures, and both stay open with stress_0dbm on the pending list.

- A stage held between two tapped nodes (p6, p10, r3, r4) keeps its inner nodes near the rail, so the RF swing adds to the rail across its coupling MIMs. At 0 C this reads 1.81 to 1.84 V steady. At 70 C the same words read 1.76 to 1.81 V.
- When a ground switch opens (p2, p8, r1), its gate rises about 0.13 V above the rail for about 0.2 ns before the pull-down takes it to vss. The driver's fast input edge couples through its last stage.

At 70 C the settled rail itself is 1.73 to 1.78 V, because the present clamp's knee rises about 1.7 mV/K, so any transient on a tapped node also crosses 1.8 V (out3 reaches 1.88 V in r3 at ss_cold). A lower clamp knee at 70 C, a driver whose last stage does not carry the ground switches' gates past the rail, and an order of moves that does not hold a stage shorted at the rail for a whole clock are the changes left to make.

The table above was made with the earlier switch drivers. With the chain and tap switch drivers widened and the ground switch drivers' pull-up made a regular pfet (stage_drive as it stands), the same runs read as follows.

| corner, temperature | rail (V) | stress.vmax_v (V) | worst device | word |
|---|---|---|---|---|
| tt, 0 C | 1.647 | 1.832 | stage 4's coupling MIM, node b to rf_n | p10 |
| tt, 70 C | 1.753 | 1.820 | out3 to vss, 3.3 ns after the edge | r3 |
| ss_cold, 0 C | 1.667 | 1.842 | stage 4's coupling MIM, node b to rf_n | p10 |
| ss_cold, 70 C | 1.775 | 1.851 | out3 to vss, 3.8 ns after the edge | r3 |
| ff_hot, 0 C | 1.629 | 1.825 | stage 4's coupling MIM, node a to rf_p | p10 |
| ff_hot, 70 C | 1.733 | 1.793 | out3 to vss, 2.7 ns after the edge | r3 |

The ground switches' gates no longer set any figure, and ff_hot at 70 C is met. At 0 C the stage shorted at the rail in p10 still sets the figure, which only a move that shorts the leaving stage at vss removes (below). At 70 C out3 passes the rail by 45 to 76 mV for a few ns when C3 closes in r3, on a rail that the clamp holds at 1.73 to 1.78 V, so the row there waits on the clamp's knee as well.

The earlier search's words fail as the review found. `python3 benches/stress.py --walk old --rail 1.72` holds them, with SIGNOFF_HEADER and SIGNOFF_NETLIST set to the header.spice and cells.spice that a `signoff sim` run of stress at tt and 0 C leaves in its run folder, and SIGNOFF_DIR set to a scratch folder. The 3-to-2 bridge word (count 3's switches and S2, S4) reads 2.141 V steady and 2.148 V peak on stage 4 (pfet drain to gate, node b to node a). Count 1 held reads 1.834 V steady and 1.995 V peak between a stage's inner nodes, and the 2-to-1 word reads 1.931 V steady on stage 3. At the settled rail of 1.647 V, without `--rail`, the bridge word still reads 2.071 V steady and count 1 1.950 V peak.

A stage can be shorted at vss rather than at the rail only if its top has a path to ground, and stage 4's top has only S4. With count 3 parking stage 4, the 4-to-3 move must therefore hold stage 4 shorted at the rail. A scratch copy of `stress` tried a count 3 that parks stage 1 instead (C3 C4 G2 S4), with each leaving stage shorted at vss: 4 to 3 through C2 C3 C4 G2 S4, 3 to 2 through C3 C4 G2 G3 S4, C4 G2 G3 S4, C4 G3 S4 (stage 2 floating) and C4 G3 S2 S4 (stage 2 hanging from the rail), and 2 to 4 back the same way. Every hold settled, and count 3 delivered the same current as the present one (170.4 uA into 1.632 V at tt and 0 C). Each figure below is from `signoff sim signoff/vigor_tap.toml stress --corner C --at temp=T` with that copy. The last column judges the same waveforms with every driven gate clipped to the span from vss to the rail.

| corner, temperature | rail (V) | stress.vmax_v (V) | worst device, word | with gates clipped (V) |
|---|---|---|---|---|
| tt, 0 C | 1.647 | 1.827 | C3's pfet, gate to bot3, when S2 closes | 1.731 |
| ss_cold, 0 C | 1.668 | 1.812 | the same | 1.760 |
| ff_hot, 0 C | 1.629 | 1.806 | the same | 1.698 |
| tt, 70 C | 1.753 | 1.950 | the same | 1.837 |
| ss_cold, 70 C | 1.775 | 1.982 | the same | 1.863 |
| ff_hot, 70 C | 1.733 | 1.945 | the same | 1.809 |

The coupling MIMs no longer set the figure, and at tt and 0 C the end of every hold reads at most 1.678 V. Two transients take their place. Closing S2 steps out2 by about 0.53 V in under 1 ns, which lifts the gate of C3's off pfet 0.15 to 0.22 V above the rail through its overlap, and shorting the parked stage 2 through C3 and G3 pulls bot2 to -0.09 V. Both need stage_drive to hold an off gate against a step of its channel, or a slower turn-on of the tap and chain switches. The count table is part of the plan, so the change of the parked stage waits for a review of the amended plan, and the words in the design are unchanged.

## Drawn schematic sheets

The leaf schematics are drawn in xschem with wires, signal flow from left to right, vrail at the top and vss at the bottom, and the reason for each size in a note beside its device. Net labels appear only at the block's pins and on nets that would otherwise cross the whole sheet: `start`, `pg`, `nb` and `av` in the start-up and detector of bias_ref, `nsup` at the hold devices of stage_drive, `out` at the hysteresis switch and `nbias` at the second stage of the comparator. Every inner net that a testbench probes keeps its name through a wire label. Parallel devices of one size are drawn as one instance whose name lists every device (for example `M20,M21,...,M33` for the clamp's shunt units), which netlists to the same separately named devices as before. Each block has a symbol whose pin order sets the port order of its `.subckt`.

Each drawn sheet was compared once with the netlist that the former sheet writer produced (`make netlists` at the parent commit), with `netgen -batch lvs "old.spice NAME" "new.spice NAME" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt`. netgen combines parallel devices, so its device count is smaller than the number of instances. The device lines of both netlists were also compared by instance name, and every one was identical, ports and parameters included.

| block | instances | netgen devices | netgen nets | result |
|---|---|---|---|---|
| rect_stage | 7 | 7 | 6 | match |
| stage_select | 13 | 13 | 22 | match |
| stage_drive | 60 | 60 | 37 | match |
| bias_ref | 43 | 38 | 22 | match |
| rail_sense | 33 | 11 | 9 | match |
| comparator | 22 | 17 | 16 | match |
| clamp | 33 | 10 | 8 | match |
| rail_inv | 2 | 2 | 4 | match |

With the new rect_stage and stage_select netlists, `signoff run signoff/rect_core.toml --only lvs` passes (41 devices and 18 ports match). `make sheet_png` renders the rect_stage and comparator sheets to `doc/` through xvfb-run.

## Averaged model

Each failure below was met while building the `model` testbench, and each figure comes from `signoff sim signoff/vigor_tap.toml model --corner C`.

| failure | cause | fix |
|---|---|---|
| One fit of the stage law over -14 to 0 dBm missed points by 50 to 70%, and by up to 220% at the low currents. | The stage's devices run above threshold over most of that range, so the current grows more slowly than any single exponential in the drive. | One fit for each count, over the stage voltages of its chains and the chain currents of 0.5 to 60 uA that decide whether it holds. Count 4 then fits within 15 to 22% rms. |
| The fitted law over-predicted the drawn core by 25% at the same pin drive. | The extracted core loads each stage's drains more than the stage's schematic does, so its devices see less drive (0.939 of the pin amplitude at tt against 0.957). | The law takes the drive at the devices, and the stage's table of device over pin amplitude is scaled by the drawn core's own ratio from its run at four stages. |
| The model read 37% below the transistors at -10 dBm. | The input conductance came from a coarse table, and linear interpolation between 0.7 and 0.85 V put it 45% high, which pulled the drive down. | The conductance follows the fitted current: a stage's in-phase RF current is about 1.9 times its output current for counts 2 to 4. The model then reads 3.3 to 4.1% from the transistors. |
| Count 3 delivered almost nothing in the model, and the search stayed at four stages where two held. | The parked stage sat at k V_A, and with the fitted k of 3.2 that is far above any real stage voltage, where the stage's capacitance is four times larger and detunes the match. | The parked stage sits at the open-circuit voltage measured on the stage grid. |
| The fit failed at ss_cold for count 1 (no positive k and eta), and the coarse grid missed the fit window at ff_hot. | The starting scan did not reach the large saturation currents that an above-threshold fit needs, and at ff_hot the stage already carries 0.5 uA at the lowest drive of the grid. | The scan reaches the intercept of a plain fit of log I, candidates with a slope of the wrong sign are skipped, and the grid starts at 0.4 V. At ss_cold count 1 still runs to its linear limit, which doc/stage_fit.md states. |
| With the planted rail-good tap, the model testbench stopped on a missing measure instead of reporting the rail. | The sense sweep started at 0.9 V, above the faulty rail-good threshold, and the delay step was placed around rail-good's thresholds. | The sweep starts at 0.6 V and takes the last rising edge (below about 0.4 V the outputs float near half the rail), and the delay is taken on the POR comparator. The fault then reads a rail of 1.06 V at tt and 1.04 V at ff_hot, and the search bench stops after 20 failures. |

The drivers of the switches (stage_drive) draw 26 nA at tt and 1.99 uA at ff_hot at 1.2 V, against a plan of 300 nA for drivers and logic at ff_hot. The search logic, synthesised by Yosys onto sky130_fd_sc_hd (201 cells), leaks 0.43 nA in the tt_025C_1v80 Liberty and 0.79 uA in ff_100C_1v65, the nearest library that is not cooler than 70 C. The model carries both currents, and the search still holds the rail at 1.232 V at ff_hot.
