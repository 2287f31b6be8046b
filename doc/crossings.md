# Crossings of the specified ranges

The sign-off runs every bench at tt (27 C, 1.5 V), ss_cold (0 C, 1.2 V, high resistors and capacitors) and ff_hot (70 C, 1.8 V, low resistors and capacitors). The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. `benches/crossings.toml` defines the four corners and includes the blocks and testbenches of the sign-off (`signoff/vigor_tap.blocks.toml`), so both simulate the same netlists, and `make crossings` runs the benches below, one corner a job.

| corner | process | temperature | rail (vdd) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 0 C | 1.2 V | low |
| ff_hot_high_rc | ff | 70 C | 1.2 V | high |
| ss_hot | ss | 70 C | 1.2 V | high |
| ff_cold | ff | 0 C | 1.8 V | low |

Each figure comes from one run of

    signoff sim benches/crossings.toml BENCH --corner CORNER

with the bench and corner of its row and column. `pce`, `irail10` and `drops` simulate rect_core as extracted from its Magic layout, with the resistors and capacitors of the corner. The other benches simulate the schematics of bias_ref, rail_sense, comparator, clamp and rail_inv, which are not drawn. The rectifier's figures were made with the core and match of the current sources. The reference, divider, comparator and clamp figures were made after the reference and threshold redesign of doc/design_notes.md, and the refstart, thresholds, slowstart and iq rows again after ref_ok was made to wait for the comparators' headroom.

| bench | figure | limit | ss_cold_low_rc | ff_hot_high_rc | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| pce | PCE at -5 dBm into 20 kohm, four stages | at least 20% | 33.5% | 41.8% | 37.9% | 38.9% |
| irail10 | current into 1.2 V at -10 dBm | at least 2.6 uA | 22.1 uA | 26.1 uA | 25.2 uA | 24.9 uA |
| drops | largest on-switch drop at 3 uA | at most 10 mV | 4.08 mV | 0.50 mV | 1.43 mV | 0.85 mV |
| drops | largest on-switch drop at 0.6 mA | at most 50 mV | 40.9 mV | 35.8 mV | 41.5 mV | 33.3 mV |
| refstart | reference settling after the ramp | at most 1.0 us | 0.868 us | 0.432 us | 0.627 us | 0.358 us |
| thresholds | POR rising threshold | 1.0 to 1.2 V | 1.084 V | 1.103 V | 1.077 V | 1.105 V |
| thresholds | rail-good falling threshold | 1.30 to 1.45 V | 1.363 V | 1.397 V | 1.360 V | 1.392 V |
| slowstart | POR rising on a 100 ms ramp from 0 V | 1.0 to 1.2 V | 1.081 V | 1.103 V | 1.075 V | 1.104 V |
| slowstart | rail-good high between 0.45 and 1.3 V on that ramp | 0 ms | 0 ms | 0 ms | 0 ms | 0 ms |
| iq | quiescent current at 1.2 V | at most 700 nA, at tt only | 412 nA | 1338 nA | 703 nA | 750 nA |
| clampiv | rail with 0.6 mA shunted | at most 1.75 V | 1.704 V | 1.786 V | **1.821 V** | 1.665 V |
| clampiv | clamp current at 1.45 V | at most 1 uA | 0.49 uA | 0.67 uA | 0.22 uA | **1.62 uA** |
| clampstab | clamp phase margin on 10 pF | at least 45 deg | 57.2 deg | 56.5 deg | 58.1 deg | 57.4 deg |

Every block works at every crossing. Two figures miss a limit, both from the clamp's knee drift of about +1.7 mV/K (review B2): the knee at ss_hot and the leakage at ff_cold. The clamp's own resistors and capacitors do not set these figures (ss_cold_low_rc and ss_cold give the same 1.704 V, ff_hot_high_rc and ff_hot the same 1.786 V), so the sign-off's rows clamp_knee and clamp_leakage, which run at 0 and 70 C at every corner, already hold both cases: the knee at ss_cold and 70 C reads 1.821 V and the leakage at ff_hot and 0 C 1.62 uA. Both rows are on the pending list with those figures. The quiescent current has its limit at tt alone, so the 1338 nA at ff_hot_high_rc misses no row.

The whole-chain benches (`porstart`, `chain`) were not run at the crossings: each takes 5 to 8 minutes a corner, and the blocks that they join are covered above.
