Design review
=============

The plan was reviewed before design work began, by reading and recomputing its budgets with the kit's model cards. A second reading of the plan and the specification added the cases S1 to S3. Each finding below was worked through to a failing case. The table gives its severity, the fix that the design carries and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four stages at -10 dBm with the rail held at 1.2 V put out1 at 0.3 V. A PMOS chain switch there has 0.3 V of gate drive against a threshold near 1 V and cuts the stack.
     - fatal
     - Chain switches C2 to C4 are transmission gates whose NMOS side (nfet_01v8_lvt in its own deep n-well) conducts at the low nodes. Ground switches are NMOS. The NMOS gates take a weak pull toward out4 with no supply.
     - ``drops`` at every corner (rows switch_drop_3ua and switch_drop_0p6ma), ``irail10`` and ``pce`` through rect_core, and the cold start of ``porstart`` and ``chain``
   * - R2
     - 2.6 uA into 1.2 V only matches the average load, so the burst sawtooth takes the rail to 1.14 V at tt and lower at ff_hot.
     - fatal for search_rail_min
     - The rectifier is sized to carry the corner's average load at the sawtooth's mean of 1.25 V at -12 dBm. The leakage budget of drivers and logic at ff_hot is 300 nA.
     - ``irail12`` (current into 1.25 V at -12 dBm) at each corner, row rect_m12dbm, and the ``model`` testbench at every corner: the search around the averaged model from -12 dBm with 100 uA bursts, the drivers' measured current included (row search_rail_min, 1.232 V at ff_hot, where the drivers draw 1.99 uA and the logic 0.79 uA)
   * - R3
     - With rail-good rising at 1.35 V it falls at 1.32 V, and a burst that starts there ends near 1.22 V, or below 1.2 V with the threshold error.
     - serious
     - Rail-good falls at 1.35 V or above and rises about 30 mV higher. The falling edge is held to 1.30 to 1.45 V.
     - ``thresholds`` prints good_fall_v (rows rail_good_threshold and rail_good_threshold_mismatch)
   * - R4
     - A short dwell passes a count that cannot hold, and a step-up timer that fires during the recharge settles the search too high.
     - serious
     - The dwell spans two burst periods (8192 cycles at 32.768 kHz). A fall of rail_good returns the count to four at once, and the search settles one above the count that failed. There is no step-up timer.
     - ``rtl``: the directed bench holds rail_good low for 20 ms after a return and checks each sequence. The ``model`` testbench runs the product timers in cocotb from -12 to 0 dBm with the burst phase swept against each step down (rows search_rail_min and search_excess_stages)
   * - R5
     - A plain diode-stack knee moves by about 0.4 V between ss_cold and ff_hot, more than the 0.3 V window between the leakage and the rating limits, and 0.6 mA through a tap switch lifts out3 over 1.8 V.
     - serious
     - A PTAT pull-down from bias_ref nulls the trigger's temperature coefficient. The clamp leaks at most 1 uA at 1.45 V at ff_hot and holds 1.75 V with 0.6 mA at ss_cold. Switch drops stay within 50 mV at 0.6 mA.
     - ``clampiv`` at every corner (current at 1.2, 1.35, 1.45, 1.5 and 1.8 V, rows clamp_knee and clamp_leakage, B2), ``stress`` at every enable word that the search issues (B1)
   * - R6
     - 50 us of 915 MHz RF through the whole chain takes 9 to 53 minutes a corner.
     - serious
     - ``chain`` runs a cold start and the first step down (at most 12 us of RF) at every corner, and ``chain_typ`` runs the search to its settled count at tt (at most 25 us), with short timers, a scaled store and bursts of at least one comparator delay that droop the store by 100 mV (B6).
     - time steps and CPU of every bench run, printed in the CI log after the sign-off
   * - R7
     - Reading the corner's vdd as the held rail would measure iq at 1.5 V and irail10 at 1.8 V.
     - minor
     - irail10, irail14, iq and the model's agreement run hold 1.2 V at every corner.
     - each of those decks prints the rail that it held (vrail_held_v)
   * - S1
     - A settled search exits only on a fall of rail_good, so after the input power rises it stays at four stages where one holds.
     - serious for search_excess_stages
     - While settled with rail_good high, the search retries one count lower after a long fixed interval, with the normal dwell.
     - ``rtl`` (retry sequence), and the ``model`` testbench's steps up from -12 to 0 dBm, after each of which the search must settle at most one count above the fewest that holds (row search_excess_stages)
   * - S2
     - With the failed count remembered across searches, a power drop that makes count 3 fail leads to 4, then 3 again (one above the old failure at 2), indefinitely.
     - serious
     - The remembered count is cleared when a new search starts, and the search settles one above the count that failed in that search, at most four.
     - ``rtl`` (fail at 2, settle at 3, then fail at 3 and settle at 4)
   * - S3
     - The POR error budget of 85 mV at 1.10 V scales to 104 mV at 1.35 V, where rail-good has only 50 mV above its 1.30 V floor.
     - serious
     - The shared reference, divider and comparator are budgeted from rail-good: at most 50 mV low at 1.35 V, corners and mismatch together.
     - ``thresholds`` at every corner and in the 30-sample mismatch runs at tt, ss_cold and ff_hot. After the B3 fix the lowest rail-good falling threshold in those runs is 1.334 V at ss_cold, 16 mV below 1.35 V.

The first cut, with every block in transistors, was then read as a designer reads it at a review, and short runs settled the doubtful cases. These findings are B1 to B6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - For one clock after a change of count the search enabled only the switches that both counts share. At tt, 0 dBm, on 100 nF at 1.74 V, the 4-to-3 break word (C2 and C3 alone) took out3 to 2.42 V and out4 to 2.33 V.
     - fatal
     - A change of count first adds the new count's taps for one cycle, then issues the new count's word, so every word held for a clock leaves each stage in a chain to a tap, parked on vss, or between two taps. The chain switch drivers turn off within about 2 ns and the ground switch drivers turn on over about 20 ns, so the swap shorts no tapped output.
     - ``stress`` holds the nine words that the search issues at 0 dBm at every corner and at 0 and 70 C (row stress_0dbm), and ``rtl`` fails on any issued word outside those nine. ``chain`` covers the changes at -5 dBm.
   * - B2
     - The clamp's knee rises about 1.7 mV/K. ``stress`` at ss, 70 C read 1.883 V, and ``clampiv`` at ff, 0 C leaked 1.66 uA at 1.45 V.
     - serious
     - Open. A redesign that nulls the drift met every DC figure in mismatch at both temperature ends, but stalls the cold start (doc/design_notes.md).
     - rows clamp_knee and clamp_leakage at every corner at 0 and 70 C, their 30-sample twins, and stress_0dbm at 0 and 70 C, all on the pending list with their figures
   * - B3
     - The threshold spreads under mismatch were about twice their budget: POR sigma 20.9 mV at tt and 1.205 V at ff_hot, rail-good sigma 20 mV with samples at 1.294 and 1.456 V.
     - serious
     - Larger natives in the vref pair (2 x 40 um2) and in the comparator pair (one 4.2/7.6 um two-finger device a side), a POR divider of five and seven 1.7/6 um lvt units that re-centres the POR near 1.1 V, a rail-good divider of 30/4 um units, and small MIMs on both taps. The 30-sample runs then read the POR rising within 1.071 to 1.131 V and rail-good falling within 1.334 to 1.422 V over tt, ss_cold and ff_hot (doc/design_notes.md).
     - ``thresholds`` at every corner and in the 30-sample runs at tt, ss_cold and ff_hot (rows por_threshold_mismatch and rail_good_threshold_mismatch)
   * - B4
     - The leaf schematics are net-label grids typed out by a sheet writer, with no wires and no symbols.
     - serious for the views
     - Every leaf is a drawn xschem sheet with wires, a symbol and the reason for each size beside its device, and the sheet writer is retired. The drivers, vhigh and the no-supply detector are a leaf of their own, stage_drive, so that the drawn core holds only stages and switches.
     - netgen compared each drawn sheet's netlist with the one it replaced, once (all eight match, doc/design_notes.md), and the drawn core passes LVS against the drawn rect_stage and stage_select in ``signoff/rect_core.toml``
   * - B5
     - The stage fit gives k = 4.74 and eta = 9.75, far from their physical meaning.
     - serious for the model
     - The stage is fitted once for each count, over the stage voltages of its chains, with the drive taken at the devices behind the coupling capacitors and scaled by the drawn core's own ratio. The values stay far from their physical meaning because the devices run above threshold, which doc/stage_fit.md states, and count 1 fits worst.
     - the ``model`` testbench prints the fits at every corner, and row model_agreement compares the model with the drawn core at -10 dBm into 1.2 V (3.3 to 4.1%)
   * - B6
     - A 100 uA burst lasting three comparator delays droops the 150 pF chain store by 400 mV.
     - minor
     - The chain bursts last 0.3 us, longer than the rail-good comparator's delay, at 50 uA, so each droops the 150 pF store by 100 mV, as a 1 ms burst of 100 uA droops 1 uF.
     - ``chain`` at every corner and ``chain_typ`` at tt (rows function, function_search and function_typ)
