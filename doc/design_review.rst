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
     - ``irail12`` (current into 1.25 V at -12 dBm) at each corner, row rect_m12dbm. The model bench that sweeps bursts is not built yet.
   * - R3
     - With rail-good rising at 1.35 V it falls at 1.32 V, and a burst that starts there ends near 1.22 V, or below 1.2 V with the threshold error.
     - serious
     - Rail-good falls at 1.35 V or above and rises about 30 mV higher. The falling edge is held to 1.30 to 1.45 V.
     - ``thresholds`` prints good_fall_v (rows rail_good_threshold and rail_good_threshold_mismatch)
   * - R4
     - A short dwell passes a count that cannot hold, and a step-up timer that fires during the recharge settles the search too high.
     - serious
     - The dwell spans two burst periods (8192 cycles at 32.768 kHz). A fall of rail_good returns the count to four at once, and the search settles one above the count that failed. There is no step-up timer.
     - ``rtl``: the directed bench holds rail_good low for 20 ms after a return and checks each sequence
   * - R5
     - A plain diode-stack knee moves by about 0.4 V between ss_cold and ff_hot, more than the 0.3 V window between the leakage and the rating limits, and 0.6 mA through a tap switch lifts out3 over 1.8 V.
     - serious
     - A PTAT pull-down from bias_ref nulls the trigger's temperature coefficient. The clamp leaks at most 1 uA at 1.45 V at ff_hot and holds 1.75 V with 0.6 mA at ss_cold. Switch drops stay within 50 mV at 0.6 mA.
     - ``clampiv`` at every corner (current at 1.2, 1.35, 1.45, 1.5 and 1.8 V, rows clamp_knee and clamp_leakage), ``stress`` at counts 1 to 4
   * - R6
     - 50 us of 915 MHz RF through the whole chain takes 9 to 53 minutes a corner.
     - serious
     - ``chain`` runs a cold start and the first step down (at most 12 us of RF) at every corner, and ``chain_typ`` runs the search to its settled count at tt (at most 25 us), with short timers, a scaled store and bursts of at least three comparator delays.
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
     - ``rtl`` (retry sequence). The power-step sweep of the model bench is not built yet.
   * - S2
     - With the failed count remembered across searches, a power drop that makes count 3 fail leads to 4, then 3 again (one above the old failure at 2), indefinitely.
     - serious
     - The remembered count is cleared when a new search starts, and the search settles one above the count that failed in that search, at most four.
     - ``rtl`` (fail at 2, settle at 3, then fail at 3 and settle at 4)
   * - S3
     - The POR error budget of 85 mV at 1.10 V scales to 104 mV at 1.35 V, where rail-good has only 50 mV above its 1.30 V floor.
     - serious
     - The shared reference, divider and comparator are budgeted from rail-good: at most 50 mV low at 1.35 V, corners and mismatch together.
     - ``thresholds`` at every corner and in the 30-sample mismatch run. Corners and mismatch together still exceed the budget at ss_cold and ff_hot, so both mismatch rows are on the pending list.
