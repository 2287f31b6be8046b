# Averaged chain model and search bench

The averaged model (model/chain_model.py) follows the square-wave analysis of "Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power Applications" (Section II). It predicts the current that the four stages deliver into the rail at a given input power and stage count, and it steps the 1 uF store clock by clock with the microcontroller load, the power-on reset and rail-good. The search bench (model/search_bench.py) runs rtl/stage_search.sv in Icarus under cocotb around that rail. Every number of the model comes from a parameter file of one corner, and the bench network is read from benches/rf_source.inc.

## Model

One stage delivers

    I = (I_ST/2) [exp((k V_A - V_D) / (eta V_t)) - 1]

where V_A is the drive amplitude at the devices and V_D the stage voltage. A count n forms chains of n stages that feed the rail in parallel.

| count | chains into the rail | parked stage |
|---|---|---|
| 4 | 1 | none |
| 3 | 1 | stage 4, at its open-circuit V_D |
| 2 | 2 | none |
| 1 | 4 | none |

A chain at the rail voltage V_rail runs at V_D = (V_rail + I_chain R_n)/n, where R_n is the series on-resistance of one chain's switches at count n. This is solved for V_D at each point, and the rail current is the number of chains times I_chain.

Each count has its own k, eta and I_ST, fitted over the stage voltages of its chains (doc/stage_fit.md), because no single set of values of the form follows the stage from the threshold to far above it.

The drive comes from the bench network. The model parses the elements of rf_source_sensed, solves the network by complex nodal analysis at 915 MHz, and reduces it to a Thevenin source at rf_p and rf_n. The core loads it with the sum of the four stages' admittances G + j w C plus j w C_feed. C comes from the parameter file's table at the pin amplitude and each stage's V_D. G is gamma I_stage / V_pin, because a stage's in-phase RF current is close to a fixed multiple of its output current (gamma is about 1.9 at tt for counts 2 to 4), as the article's input-power relation has it. The measured table of G serves only where a file gives no gamma. The parked stage of count 3 sits at its measured open-circuit voltage (open_v). The pin amplitude V_pin is the fixed point where the network and the core agree, and V_A = V_pin x ratio(V_pin, V_D). Lookups outside a table are clipped to its edge and counted.

The store follows

    C dV/dt = I_rect - I_load - I_q(V) - I_clamp(V) - I_leak

with one backward-Euler step per clock (1/32768 s), because the clamp is too steep for an explicit step. Where the net current rises with the rail faster than the store can follow in one step, no single backward-Euler solution exists, so the rail takes an explicit step there and the bench counts the segment. I_rect is solved every 10 mV for each power and count and interpolated between. The load draws its sleep current until POR first releases, then bursts with their first start at the burst phase after that release. It sleeps again whenever POR is low, and it fades out below 0.3 V as the transistor benches' load does. Each output changes comparator_delay_s after the rail crosses its threshold, and rail-good is held low while POR is low.

## Parameter file

The file is JSON and belongs to one corner. Keys that the model does not know are ignored.

| key | unit | meaning |
|---|---|---|
| stage.k, stage.eta, stage.i_st, stage.v_t | -, -, A, V | the stage equation, for every count that stage_by_count does not give |
| stage_by_count."1" to "4" | | the same four values for each count (optional) |
| input_gamma."1" to "4" | - | in-phase RF current over output current of a stage, for each count (optional) |
| open_v.v_pin, open_v.v_d | V | open-circuit stage voltage against the pin amplitude, for the parked stage (optional) |
| drive.v_pin, drive.v_d | V | rows and columns of the drive tables |
| drive.ratio | - | device amplitude over pin amplitude, one stage |
| drive.g_s, drive.c_f | S, F | input conductance and capacitance of one stage between rf_p and rf_n |
| c_feed_f | F | the core's feed capacitance between the pins |
| r_chain_ohm."1" to "4" | ohm | series on-resistance of one chain at each count |
| clamp.v, clamp.i_a | V, A | clamp current against the rail. Its last voltage sets the top of the rail grid. |
| iq.v, iq.i_a | V, A | quiescent current against the rail |
| i_leak_a | A | leakage on the rail |
| thresholds.por_rise_v, por_fall_v, good_rise_v, good_fall_v | V | comparator thresholds |
| thresholds.comparator_delay_s | s | comparator delay, shorter than a clock |
| store_f | F | the store |
| load.sleep_a, burst_a, burst_s, period_s | A, A, s, s | the microcontroller load |

A missing or garbled file, a missing key, a table of the wrong shape or hysteresis the wrong way round stops the model with a message that names the key.

## Functions

| function | returns |
|---|---|
| load_params(path) | the checked parameters, with the bench network |
| rail_current(params, p_dbm, count, v_rail) | current (A) into a rail held at v_rail |
| operating_point(params, p_dbm, count, v_rail) | V_pin, V_A, V_D, the parked stage's V_D, I_chain, I_rect and the core admittance at each rail voltage |
| rail_table(params, p_dbm, count) | the net current into the store against the rail, built once per power and count |
| Rail(params).advance(table, until_step) | steps the store to a given clock, queuing each output edge as (time, name, value) |
| settled_minimum(params, p_dbm, count) | lowest rail once settled, with the count fixed |
| fewest_holding_count(params, p_dbm) | fewest fixed count whose settled rail stays at or above 1.2 V, or None |

A fixed count is judged by starting the rail cold with bursts on. The rail is settled once the lowest rail of a window of ten burst periods agrees within 1 mV with the window before it, with POR released before both windows. A rail on which POR never releases settles the same way and holds no count. A rail that has not settled within 30 s is judged on its last window.

## Search bench

You run the whole bench with

    python3 -m model.search_bench --params PARAMS.json --out DIR

It compiles the search with tests/cocotb/search_top.sv, which holds the 32.768 kHz clock, and runs model/search_cocotb.py in Icarus. The search keeps its product timers (a dwell of 8192 cycles and a retry of 327680). The model runs ahead to its next output edge and the simulator wakes only for that edge or for a change of the search's outputs, so Python does no work on a clock where nothing happens. The model still takes one step per clock. Each change of the enables is decoded to a word. The bench holds its own table of the sixteen words that the search may issue (the words of counts 4, 3 and 2, p11, p7 and p0, and the words on the paths between them) and of the sixteen edges between them, each of which changes one switch. A word outside the table, or a change between two words that is no edge, is a failure. A word between two counts runs the model at the lowest count of any move that passes through it: three for p8 and p9, and two for every other word between counts, p10 included because the return from two passes through it. The search holds each word of a move for SETTLE_CYCLES clocks, one with the product timers, so that the released end of a stage settles before the next switch moves. Every word then lasts one clock (30.5 us), so this choice moves the rail by well under a millivolt.

The plan starts cold at -12 dBm and climbs to 0 dBm in 1 dB steps. It then goes down to -12 dBm in 1 dB steps, jumps to 0 dBm, drops to -12 dBm and jumps back, once for each of three burst phases. Every step down is applied at the start of a burst, halfway through one, or halfway between two. `--plan short` runs four steps, which the tests use.

After each step the bench waits for the search to settle and then holds for 0.5 s. The search has settled when its settled flag is high on a count's own word after it has searched or probed since the step. At two stages, the fewest that the search issues and so without a probe, the flag must stay high for a whole retry period. A search that holds four stages with its flag low for eight dwells is also taken as settled, because the rail has had eight chances to keep rail-good high for a dwell and has not. A step that has not settled after 40 s fails.

Each step is checked for the rail falling below 1.2 V, a settled count more than one above the fewest holding count (four where no count holds), a failure to settle or a change of count within the hold, an unsafe word or change and an unknown output. The fewest holding count is taken over all four fixed counts, count 1 included, although the search stops at two. Where one stage holds the rail, a search settled at two is therefore one stage above it. Each failed check is one failure. The plan stops once 20 failures are counted, because each step of a search that cannot settle costs the whole 40 s settling limit and the figures already fail.

## Results

DIR/search_results.json holds these figures.

| figure | meaning |
|---|---|
| search_rail_min_v | lowest rail from the end of the first cold start, when rail-good first rises, to the end of the record |
| search_excess_stages | largest settled count minus the fewest holding count, over all steps |
| search_failures | failed checks over all steps |

The file also holds each step's result, the fewest holding count at each power, the clipped table lookups and steep segments (where the net current rises too fast for a backward-Euler step, so the rail takes an explicit one) met where the rail ran during the search, the simulated and wall time, and a record of time, input power, count and rail sampled every 1.007 ms (33 clocks). The bench exits non-zero when the search does not compile, the simulation stops, or no valid results file is written. A failed check does not change the exit status, because the figures carry it.

On the synthetic parameter file of the tests (tests/cases/chain_params_synthetic.json), the full plan runs 58 steps, about 405 s of simulated time, in about 40 s of wall time on one core.
