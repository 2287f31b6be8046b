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
     - ``clampiv`` at every corner (current at 1.2, 1.35, 1.45, 1.5 and 1.8 V, rows clamp_knee and clamp_leakage, B2), ``stress`` at every word that the search issues and every change between them, with the rail settled where the clamp holds it (B1, C3), and ``clampiv_nobias`` with the bias absent (D2). The knee and leakage rows and stress_0dbm are open (B2).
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
     - The first fix added the new count's taps for one cycle before the swap, which C1 and C2 then showed unsafe at 0 dBm (a stage alone across the rail, and a newly parked stage left floating). The search now moves through its safe words one switch a clock, and each move waits a dwell until the moving stage's free end has settled (C2, D1).
     - ``stress`` holds every word that the search issues at 0 dBm, with the rail where the clamp holds it, and takes the peak through every change between them, at every corner at 0 and 70 C (row stress_0dbm). ``rtl`` fails on any issued word outside the safe set. ``chain`` covers the changes at -5 dBm. Until the rebuilt ``stress`` ran, the held words were judged on the rail's start level only (C3).
   * - B2
     - The clamp's knee rises about 1.7 mV/K. ``stress`` at ss, 70 C read 1.883 V, and ``clampiv`` at ff, 0 C leaked 1.66 uA at 1.45 V.
     - serious
     - Open. A redesign that nulls the drift met every DC figure in mismatch at both temperature ends, but stalls the cold start. Triggers that need no pbias (D2) then met every DC figure with and without the bias, and the best of them (a squarer beside four linear transconductors) read 1.675 to 1.729 V at 0.6 mA and at most 0.899 uA at 1.45 V in 30 samples with 46.3 deg on 10 pF, but its trigger node settles for about 100 us after power-up, so iq read 955 nA at tt. A weak link to a copy of the trigger brought iq to 689 nA with every DC row and 45.9 deg kept, but the slow trigger node leaves 18.5 mV of ripple in ``clampstep`` at ss_cold (limit 5 mV). The clamp in the design is unchanged (doc/design_notes.md).
     - rows clamp_knee and clamp_leakage at every corner at 0 and 70 C, their 30-sample twins, clamp_failsafe_leakage and stress_0dbm at 0 and 70 C, all on the pending list with their figures, and clamp_failsafe_knee and porstart_peak, which are met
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
     - Each chain burst lasts 0.6 us at 25 uA, at least the slower comparator's delay at the slow corner (C8), and droops the 150 pF store by 100 mV, as a 1 ms burst of 100 uA droops 1 uF.
     - ``chain`` at every corner and ``chain_typ`` at tt (rows function, function_search and function_typ)

The corners, the drawn core and the averaged model were then read the same way, with a run at tt that held the rail stiff at 1.72 V at 0 dBm and applied the search's words to the extracted core and stage_drive. These findings are C1 to C8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At tt and 0 dBm with the rail at 1.72 V, count 1 held puts 1.84 V steady (1.99 V peak) between stage 3's inner nodes a and b, and the 3-to-2 bridge word leaves stage 4 alone between G4 and S4 with 2.16 V from a to b.
     - serious
     - The search issues counts 4, 3 and 2 only, and no word that it issues leaves one stage alone between vss and a tap. Its floor is two stages wherever count 1 was the fewest.
     - ``stress`` judges every terminal pair of every device of the four stages and the ten switches in every issued word (row stress_0dbm), and ``rtl`` fails on any issued word outside the safe set
   * - C2
     - In the same run the 4-to-3 move leaves bot4 floating while C4 and S4 open, so out4 reaches 1.948 V for 3.2 ns, and the 3-to-2 move kicks bot4 to -0.20 V. Each edge kicks the ground switches' gates about 0.15 V past the rails.
     - serious
     - A stage that leaves or joins a chain moves one end at a time, one switch change a clock, and each word of a move is held until the moving stage's free end has settled to its own open-circuit voltage (D1). The chain and tap switch drivers are widened so that an off gate is held harder against a step of its channel. The kick is smaller but not gone, and stays open with stress_0dbm.
     - ``stress`` follows every change of the search's paths (4 to 3, 3 to 2, 2 back to 4) with the peak taken through each change, and prints each stage's top-to-bottom voltage after every move
   * - C3
     - The old ``stress`` started the rail at 1.72 V on 30 pF and judged 150 to 400 ns later. At 0 C the rail had collapsed to 0.98 to 1.49 V, so that half of the row could not fail, and at 70 C the figure held part of an overshoot.
     - serious
     - ``stress`` finds the rail within its own run from the rectifier's current at 0 dBm and the clamp's DC curve at that corner and temperature, prints the rail and a settling figure, and fails a run that has not settled. The README and the datasheet claim no stress figure that this bench has not made.
     - row stress_0dbm at every corner at 0 and 70 C, and the pytest cases of the stress measurement
   * - C4
     - The stage law returns -I_ST/2 below turn-on, so count 1's probes drain the model's rail (-22 uA at -12 to -8 dBm into 1.2 V), and each probe meets the bursts at one phase.
     - serious
     - Count 1 is gone from the search, which removes the failing probe. The stage law that carries only leakage below turn-on, and the phase sweep at every probe, are open work.
     - open: row search_rail_min covers the search as it now stands, and the new law and phase sweep have no test yet
   * - C5
     - The model is compared with the transistors only at count 4 and -10 dBm, while the search decides at counts 2 and 3.
     - serious for the model rows
     - Open: agreement runs at counts 3 and 2 at each corner, each a row of the project's configuration.
     - open: row model_agreement covers count 4 only
   * - C6
     - CI took 49 minutes on a clean clone, because the longest benches started last.
     - serious for CI
     - The chain rows start first and the model rows next. ``chain_typ`` stops once the search has settled, and the drawn blocks' configurations run beside vigor_tap's.
     - the wall time of ``.ci/run`` on a fresh clone, and the time steps and CPU of every bench printed after the sign-off
   * - C7
     - stage_select is drawn alone and simulated extracted by ``drops``, but no configuration judged its DRC and LVS.
     - minor
     - ``signoff/stage_select.toml`` of kind analog signs off the switches alone, with the drop at 0.6 mA as its row.
     - ``signoff run signoff/stage_select.toml`` in CI (DRC, LVS and row switch_drop_0p6ma)
   * - C8
     - The chain bursts lasted 0.3 us, while the comparators take 0.35 us at tt and 0.58 us at the slow corner.
     - minor
     - Each burst lasts 0.6 us at 25 uA, so the 150 pF store still droops 100 mV.
     - ``chain`` at every corner and ``chain_typ`` at tt (rows function, function_search and function_typ)

The amended plan was read once more for faults between its parts. These findings are D1 to D5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Closing G4 while S4 is still on puts stage 4 alone between vss and a tap, and its storage capacitor then holds about 1.7 V across the parked stage. Releasing the bottom first lets the stage pump out4 above the rail.
     - serious
     - The 4-to-3 move opens C4, waits until bot4 has fallen to the rail less the stage's open-circuit voltage, then opens S4 and only then closes G4. The other moves follow the same rule.
     - ``stress`` prints each stage's top-to-bottom voltage after every move, and ``rtl`` fails on a word outside the safe set, on a change that is not a step of the moves' paths, and on a word held for fewer than its settling clocks
   * - D2
     - No row bounded the rail on a cold start, and the drift-nulled clamp peaked at 1.94 V in ``porstart`` at ff_hot. A clamp that shuts off without bias would pass a one-sided fail-safe row.
     - serious
     - Project rows hold the peak of the rail and of every stage output in ``porstart`` at most 1.8 V at every corner at 0 and 70 C, and the clamp with its bias absent at most 1 uA at 1.45 V and at most 1.75 V at 0.6 mA.
     - rows porstart_peak, clamp_failsafe_leakage and clamp_failsafe_knee
   * - D3
     - The drivers draw 1.99 uA and the logic 0.79 uA at ff_hot against a plan of 300 nA, and search_rail_min reads 1.232 V there, 32 mV above its floor.
     - serious
     - The budget table carries the measured currents. With the larger word table the drivers and logic read 2.85 uA at ff_hot (``model`` at ff_hot), over the 2.8 uA that the search was proven with. Holding them to it as a row, and finding the step that sets the ff_hot figure, are open work.
     - open: row search_rail_min with the measured currents in the model
   * - D4
     - A clamp node of 3 pF settles in 1 us only with about 110 nA, and iq reads 670 nA of 700 at tt.
     - serious
     - The clamp's speed is judged by the rail's peak in ``porstart``, and its compensation sits on a node that stays low-impedance below the knee. The 700 nA row stands.
     - rows porstart_peak and iq
   * - D5
     - With the lock reordered, the sign-off still takes about 25 minutes, and the work adds configurations, a longer ``stress`` and more agreement runs.
     - serious for CI
     - ``chain_typ`` stops once the search has settled, the drawn blocks' configurations run beside vigor_tap's, and the work is done only when CI is measured under 30 minutes on a fresh clone. The last run of ``.ci/run`` on a fresh clone, with the slow-start rows added, took 31 minutes on 8 cores, over that aim.
     - the wall time of ``.ci/run`` on a fresh clone

A slow cold start on the 1 uF store, which no testbench had dwelt on, added E1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On a 100 ms ramp from 0 V, por_n rose at 0.35 to 0.6 V.
     - serious
     - ref_ok waits for headroom under the rail. The NOR's pull-downs are lvt.
     - rows por_slow_start and good_slow_start
