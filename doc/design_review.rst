Design review
=============

This table holds every finding against the plan, the change made to the plan for it and the test or run that covers it, with the state of that test today. A test that is not built yet is named by its row in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - mux4_sleep_x2 asleep with M low. Header and footer leakage leave X at 0.68 V (typ) to 0.78 V (slow), and an awake inv_x1 behind it then draws about 15 uA at typ, 10\ :sup:`3` to 10\ :sup:`5` times the cell's own leakage.
     - high
     - The static power of the loads while the cell sleeps is a figure of its own (load_sleep_nw) and is added to the switch's standby leakage. The study states that the sleep topology leaves the gates behind it unprotected. sleep_ratio stays the cell's own figure, so the load cannot dilute it.
     - The study bench for mux4_sleep_x2, which prints load_sleep_nw, and one hand check of the load current at the measured mid-rail level.
     - In the sign-off run of commit ddd72b9, study_mux4_sleep_x2 left X at 0.889 V (typ) and 1.019 V (slow) at its hand-check vector, and load_sleep_nw was 5,884 nW at typ and 3.76 nW at slow, 47,000 and 5.6 times the cell's own static_sleep_nw (0.125 and 0.671 nW). The floating level sits higher than the review's estimate, and at slow near enough to VDD that the loads barely conduct. ``usher handcheck`` holds the three loads' current at that vector within 2 % of three inv_x1 at the same input level, read from a DC sweep of A in study_inv_x1 (a second simulation of the extracted inv_x1).
   * - 2
     - On a 2-core machine the first budget (53 min on 8 cores) grows to 160 to 210 min. A CI job killed at 60 min is a failure and never becomes a pending row.
     - high
     - The budget is counted in core-minutes for 2 cores, 100 in all. CI prints each step's core-minutes. A step that runs over shrinks its own work before any check is dropped.
     - The CI log of every run, and one run held to two cores with ``taskset -c 0,1``.
     - The CI script prints each step's core-minutes. One run of .ci/run on a clean clone under ``taskset -c 0,1``, with the template, the six drawn cells (inv_x1, tap, fill, mux4_base_x2, cfglat_base, mux4_sleepystack_x2) and the routed tile_central, took 769 s and 21.8 core-minutes (build 2.79, tile 0.20, test 0.80, extract 0.15, signoff 17.84). With the characteriser, the .ci/run of commit df5dc6c on 8 cores took 130.9 core-minutes (build 6.92, tile 0.29, extract 0.16, characterise 93.39, test 3.67, signoff 26.48), over the 100 of the budget before any study bench. With the study benches, the .ci/run of commit 1b5a470 held to two cores with ``taskset -c 0,1`` passed in about 98 minutes and 182.0 core-minutes (build 9.14, tile 0.31, extract 0.17, characterise 111.20, test 4.98, signoff 56.18), over both the 60 minutes and the 100 core-minutes (``todo:budget:characterise``, ``todo:budget:two_core_run``).
   * - 3
     - A 0.42 um NMOS split into two 0.21 um halves. Each half must hold a 0.16 um contact with 0.07 um enclosure on both sides, which takes 0.30 um.
     - high
     - Those NMOS are widened to 0.60 um. The rules module refuses any split half narrower than Cnt.a + 2 Cnt.c.
     - A rules test with a half one grid step under 0.30 um (refused) and one at 0.30 um (accepted), and DRC on every split cell.
     - The cargo test refuses 0.295 um and accepts 0.30 um. mux4_base_x2 and cfglat_base are drawn with no finger under 0.60 um, a cargo test holds every finger of both at two smallest split halves or more, and both pass DRC. mux4_sleepystack_x2 is drawn with its narrowest halves at exactly 0.30 um and passes DRC. A cargo test holds every one of its 96 devices at the smallest split half or more, and the compiler refuses a split buffer whose NMOS halves are one grid step under it. cfglat_sleepystack is drawn with its narrowest halves at 0.30 um too (the NMOS of every stage but the output) and passes DRC in ``signoff run --only drc`` on the commit that added it.
   * - 4
     - mux4_zigzag_x2 tested for retention only at its own sleep vector. With every input low, stage 7's pull-down holds X low directly, so a retention test bound by ``legal`` prints kept = 1.
     - high
     - Eight retention cases, every select value with data 0 and with data 1, each input held through sleep whatever ``legal`` allows.
     - The study bench for mux4_zigzag_x2 printing kept = 0, with the failing cases listed in the study report.
     - study_mux4_zigzag_x2 holds every input of its eight cases through sleep whatever ``legal`` allows, and in the sign-off run of commit ddd72b9 it printed kept = 0 at both corners, with the four cases of data 0 held and the four of data 1 failed (held0, held2, held4 and held6 are 1). The study report comes with ``todo:study:ranking``.
   * - 5
     - A one-site fill that carries only the rails leaves 0.48 um without NWell between the cells on either side of a filled gap, less than NW.b (0.62 um). Abutment pairs never show this, only the routed tile does.
     - high
     - Every cell carries the template's NWell and pSD band, fill and tie included.
     - Sign-off of the routed tile, whose filler cells are our own.
     - The fill cell carries the band, and check routed of ``signoff run`` passes on tile/tile_central.v, whose 737 fill instances are all ours (KLayout DRC with no violation, LVS with 738 devices matched). The fault tests/faults/fill_rails_only.patch draws the fill with rails alone. On a copy of the project with it applied and the tile rebuilt, check routed failed (pSD.c and LU.a in the kit's DRC, and LVS found NWell pieces cut off from VDD), and so did check abutment (pSD.c beside a fill), although each fill alone passed drc. tile/tile_mixed.v is now the routed block, with every row cell and 1,197 fill instances, and check routed passed on it in the local sign-off run of commit e3ef0c0, where the fault was still caught (faults 5 of 5).
   * - 6
     - A retention hold of 1 us at a 10 ps step is 100,000 points, about 240 s per case and corner for the sleepy-stack mux.
     - medium
     - The hold is 300 ns with a largest step of 1 ns. A 10 nA current moves a floating 10 fF node by 10 % of the supply in 120 ns, so the shorter hold still exposes a floating output.
     - The bench run counts in the CI log, and a hand calculation of the drift compared with the simulated floating output.
     - study_mux4_sleepystack_x2 runs its eight cases in one transient with a 1 ns largest step, and every case holds at both corners (kept = 1). The cargo test ``floating_output_drifts_by_current_times_time_over_capacitance`` runs the same retention cases on a schematic sleep-style inverter whose output floats, with 10 fF on it: over the hold the output moved 0.203 V and 0.208 V against 0.217 V and 0.224 V from I t / C (10 nA, 300 ns, 10 fF plus the node's own 3.4 to 3.8 fF), and kept is 0. Doubling the current or reversing it fails the test's 25 % bar. mux4_stack_x2, mux4_sleep_x2 and mux4_zigzag_x2 run their eight cases the same way (the stack with its inputs held and no sleep edge). The latch cases come with cfglat_sleepystack (``todo:study:retention``).
   * - 7
     - The arcs check of ``signoff`` compares each table with the slowest side state at a random grid point. A characteriser that takes a single side state fails it, and one that tries every state at every point costs 13,000 core-seconds.
     - medium
     - The slowest side state is found at the table centre and two far corners and then swept alone. Delay tables are 5 x 5 and constraint tables 3 x 3. The run count is printed and held by a test.
     - Check arcs of ``signoff run``, and the characteriser's run-count test.
     - Check arcs passes for inv_x1, mux4_base_x2, cfglat_base and mux4_sleepystack_x2 at both corners (every delay, slew, setup, hold, capacitance, energy and leakage item it simulates). The cargo test ``planned_runs_per_corner`` holds the runs of each cell and corner, and ``usher characterise`` fails if a run count differs from the plan.
   * - 8
     - Specify delays written into the hand-written model are never seen by the rebuilt check. Datasheets made from report.json have nothing to start from on a clean clone.
     - medium
     - The characteriser writes verilog/CELL.v from cells/CELL/CELL.v. Datasheets are made before sign-off from the Liberty, area and function. Both are [[rebuilt]] rows.
     - Check rebuilt of ``signoff run``.
     - ``usher characterise`` writes verilog/CELL.v, and check rebuilt compares the committed lib/ and verilog/ with the ones it rebuilds in CI. The datasheets are not built yet (``todo:views:datasheets``).
   * - 9
     - Static power taken from the supply alone misses the gate current through the SLEEP_B driver of an awake sleepy-stack mux (about 140 pA at 25 C) and through every input.
     - medium
     - Static power counts every source, the inputs and sleep drivers included.
     - One hand check at a single vector in the study bench's test.
     - Every study bench sums V times I over every source of the cell (VDD, each input and the sleep pins) at each operating point. ``usher handcheck`` recomputes one operating point from its printed voltages and currents and holds it to the bench's figure within 0.1 % on every study bench at both corners. At typ the awake sleepy-stack mux draws 100 pA through SLEEP's source and 89 pA through SLEEP_B's at that point. The ranking that uses these figures is not built yet (``todo:study:ranking``).
   * - 10
     - The kit switch (sg13g2_mux4_1 and two sg13g2_dlhq_1) has no latch figure, so its standby leakage cannot be formed.
     - medium
     - A study bench for sg13g2_dlhq_1 is placed beside the one for sg13g2_mux4_1.
     - Stretch rows for sg13g2_dlhq_1 in signoff/usher.limits.toml.
     - study_sg13g2_dlhq_1 and switching_sg13g2_dlhq_1 fill the rows at both corners: static power 0.334 nW at typ and 1.68 nW at slow over the six written states (the field notes give 334.2 pW and 1679 pW for the settled states), and a worst delay of 199 ps and 319 ps.

Finding not confirmed
---------------------

One reported finding held that the kit's DRC never checks LU.a. This is true of the main deck only. The extra deck (sg13g2_maximal.drc), which ``signoff`` runs for IHP, contains LU.a and flagged a tap without an NWell tie in a trial. The latch-up argument of the plan (section Template) therefore stands.

Checked and found sound
-----------------------

The following points were checked and need no change:

- Swapping SLEEP and SLEEP_B moves the sleepy-stack sleep ratio from about 0.46 to about 2.2 at both corners, far beyond the 0.7 limit.
- The select-swap and deleted-device faults fail only the checks they name. This was run on a copy of the project with each patch applied, the GDS and LEF rebuilt and the cells extracted, with the checks drc, abutment, lvs, pex, lef, original, rebuilt and logic. With tests/faults/select_swap.patch every one of them passed except logic, which failed at both corners for mux4_base_x2 (49 of 225 steps differ) and for mux4_sleepystack_x2 (48 of 225), because both are drawn from the same reference stages. With tests/faults/sleep_device_deleted.patch every one passed, logic included, except lvs, which found 47 NMOS in the layout against 48 in the schematic (parallel devices counted as one). Each patch carries the LEF that its layout gives, because a fault that left the committed abstract behind would also fail lef.
- The Metal1 and Metal2 tracks and the pSD gap across the shared rail are legal.
- The tap distance formula gives 18.72 um (39 sites), and the worst point lies within LU.a and LU.b. The rules module now computes this distance, and a cargo test holds it against a hand calculation.

Cases from a second reading of the plan and the specification
-------------------------------------------------------------

Four more cases came from a second reading. None of them was simulated, because none of the parts they concern exists yet. Each row gives the rule the part will follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 34 22

   * - No.
     - Failing case
     - Rule
     - Status
   * - 1
     - The latch retention bench cannot see a storage node that floats in sleep (the plan, section Study, retention cases, row cfglat_sleepystack_kept). The 10 nA current pulls only Q, which the output stage holds easily, while a floating storage node keeps its charge through the 300 ns hold. Q reads 1 after waking and kept is 1, yet in a standby of milliseconds or longer the node drifts and the configuration is lost. D is not changed after the write either, so a latch that leaks or follows D in sleep also passes.
     - In every latch case D is set to the opposite value after EN falls, and the disturbing current is applied to the storage node as well as to Q. Both nodes must stay within 10 % of their rails.
     - study_cfglat_sleepystack and study_cfglat_base run both cases in one transient, with D flipped 1 ns after EN falls and 10 nA on Q and on DB through the 300 ns hold (cfglat_base with EN low and no sleep edge). The cargo tests ``sleepy_latch_deck_sleeps_the_en_low_states_and_pulls_both_nodes`` and ``base_latch_holds_its_cases_with_en_low_and_no_sleep_pin`` hold the decks. In the local sign-off run of commit 1b3c375 every case held at both corners (kept = 1 for both latches): the worst node during the hold stayed within 1.2 mV of its rail for cfglat_sleepystack and 0.1 mV for cfglat_base (``signoff sim`` of each bench at both corners at commit be796b9).
   * - 2
     - Latch static power is averaged over input vectors that leave the stored bit open (the plan, sections Study and Budgets). With EN low, each D allows a stored 0 or a stored 1, and the two leak differently. A DC operating point of the closed loop can land on either state or on the metastable balance, where the loop conducts microamps. If one awake vector lands on the balance and the sleep vectors do not, static_active_nw reaches microwatts and sleep_ratio falls near 0, so the 0.7 limit of cfglat_sleepystack_sleep_ratio passes whatever the latch leaks asleep. The same wrong figure enters the switch ranking, for cfglat_base and sg13g2_dlhq_1 as well.
     - Static power is averaged over D, EN and, with EN low, both stored values. Each state is written by a transient before its settled current is measured, and the bench fails if Q or the storage node is off its expected rail.
     - The study benches of cfglat_base and sg13g2_dlhq_1 write each of the six states into an instance of its own and seed the operating point from it. The cargo test ``latch_seeded_at_mid_rail_is_off_its_rail`` seeds one state of cfglat_base at mid-rail instead: the operating point lands on the loop's balance (Q 0.59 V, storage node 0.61 V, 39 uW for that state), and the bench prints its off-rail error, while the unchanged deck prints 0.249 nW with no error. study_cfglat_sleepystack writes its four EN-low states awake, then puts the same instances to sleep and seeds a second operating point, and its bench printed 0.2425 nW awake and 0.1139 nW asleep at typ (0.5899 and 0.3626 at slow), a sleep_ratio of 0.470 and 0.615.
   * - 3
     - The ranking charges load leakage only to multiplexers that sleep (the plan, section Study). load_sleep_nw exists only while the cell sleeps, and the limits rows carry it for the sleep, zigzag and sleepy-stack muxes alone. The base, stack and kit muxes get no load figure, although their three inv_x1 loads leak too. For example, take a stack mux and a sleeping sleepy-stack mux that each leak 3 units, equal latches, and loads driven to a rail that leak 1 unit. The study gives 3 for the stack and 4 for the sleepy stack, so with the stack switch as reference the sleepy stack is rejected although the two are equal.
     - The benches of the base, stack and kit muxes measure and print the standby static power of the same three loads, and the ranking adds the load figure to every switch.
     - The study benches of mux4_base_x2 and sg13g2_mux4_1 print load_sleep_nw with the cell awake, and mux4_sleepystack_x2's with it asleep (0.137 nW at typ and 0.904 nW at slow for each). ``usher handcheck`` holds each of them within 2 % of three inv_x1 at the output's levels, from the supply power that study_inv_x1 prints at A = 0 and A = 1, and they agree to 0.01 %. mux4_stack_x2's, with the cell awake, is 0.137 and 0.904 nW in the sign-off run of commit ddd72b9 and passes the same check. The ranking comes with ``todo:study:ranking``.
   * - 4
     - The zigzag model shows a working output in sleep states where the real output floats (the plan, section Views). The all-inputs-low condition is only in ``legal`` of the sign-off configuration, which a user's simulation never reads. With S1 = S0 = 0 and A0 = 1, raising SLEEP leaves X floating (the last stage's header and pull-down are both off), yet the Verilog model still gives X = 1.
     - The Verilog model of mux4_zigzag_x2 makes X unknown while SLEEP is high and any data or select input is not low. The Liberty and the datasheet state the all-low condition.
     - The cargo test ``the_zigzag_model_is_unknown_asleep_off_its_sleep_vector`` runs the model in Icarus Verilog: with S1 = S0 = 0 and A0 = 1 asleep X is x, at the sleep vector it is 0, and awake it follows the function. The Liberty of both corners carries the condition in the cell's note. The datasheet comes with ``todo:views:datasheets``.

Review of the characterisation changes
--------------------------------------

These findings came from a review of the characterisation, latch static power, load rows, zigzag views and budgets by reading and hand calculation. Findings 19 to 21 and 23 concern the study benches and come with them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 15
     - mux4_sleepystack_x2 alone needs about 880 runs at about 1.35 s (96 devices, interpolated between 0.25 s for 26 and 1.5 s for 104), near 20 core-minutes, over the 18 then set for all five central cells. All thirteen cells need about 42 against 35.
     - high
     - Characterisation gets 45 core-minutes (26 for the central cells) and sign-off 35. The asleep tables are 3 x 3. The print step and stop time follow the slew and load.
     - The run count and core-minutes that ``usher characterise`` prints in every CI log, and a pending row with the measured figure while it is over.
     - Over budget, and so a row of signoff/pending (``todo:budget:characterise``). In the .ci/run of commit df5dc6c, ``usher characterise`` took 93.1 core-minutes on 8 cores for the four central cells with arcs at both corners, 68.7 of them for mux4_sleepystack_x2, whose 62 runs a corner hold about 1,300 transients of its 96-device netlist at about 2 s each. The print step follows the slew, the window follows the estimated delay and slew, and the asleep tables are 3 x 3, as the fix says.
   * - 16
     - S0 to X of mux4_base_x2 with S1 = 0. The path through the select inverter is about 5 ps slower at the centre slew, but the direct path is about 155 ps slower at 2.51 ns, so a table swept with one state fails the arcs check at any point of that column.
     - high
     - Every legal side state is simulated at the table centre, and states whose delays and slews agree within 0.25 % for both output edges form one class, represented by its slowest member. Every class is simulated at both extreme-slew corners. Every class that is the slowest or within 0.5 % of it at any of the three points is swept, and each entry takes the slowest swept class at its point.
     - The cargo tests ``pick_entries_follow_the_slower_state_across_the_grid`` (two synthetic states whose delays cross inside the table), ``a_crossing_pair_is_swept_whole``, the class and sweep bounds just inside and just past 0.25 % and 0.5 % in both orders, and check arcs of ``signoff run``.
     - The tests pass. In the clean-clone .ci/run of commit 2544f1d under ``taskset -c 0,1``, check arcs passed 640 of 640 items, every delay and slew item of the five multiplexers at both corners among them. The delay and slew entries of mux4_base_x2 and mux4_sleepystack_x2 in that commit's Liberty lie within 0.98 % of the earlier method's (commit a68be9f), which swept every state within 2 %.
   * - 17
     - A ``when`` of "!SLEEP" alone admits SLEEP = SLEEP_B = 0. The sleepy-stack mux's pull-downs then lose their sleep devices and the falling tables read 15 to 33 % slow, and the zigzag and sleep muxes never switch, so no Liberty is written.
     - medium
     - Each ``when`` of a sleep-capable cell names both sleep pins, and side states are filtered by the configuration's ``legal``.
     - The cargo test ``legal_keeps_the_sleep_pins_complementary``, which gives every logic input of the multiplexer the ``when`` "!SLEEP" and ``legal`` "SLEEP ^ SLEEP_B".
     - The test passes, and shows that without ``legal`` the same ``when`` admits SLEEP_B low. The Liberty of mux4_sleepystack_x2 names both pins in every ``when``.
   * - 18
     - Latch leakage over every state with both stored values includes EN high with a stored value that the open input overrides. The seeded operating point lands on the other value, the rail check fails and no Liberty is written.
     - medium
     - Six states awake (EN high with each D, EN low with each D and each stored value), and four asleep for cfglat_sleepystack.
     - The cargo test ``latch_leakage_has_six_states``, and the rail checks of the written and seeded states in every characterisation run.
     - The test passes. cfglat_base is characterised in its six states at both corners, each within 10 % of its rails after the write and at the seeded operating point. cfglat_sleepystack is characterised in its six awake and four asleep states at both corners, with the same checks, and the cargo test ``sleepy_latch_leakage_is_six_states_awake_and_four_asleep_with_en_low`` holds the states against its ``legal``.
   * - 22
     - fill, in the library since the tile landed, gets no Liberty from a characteriser written for five cells, so the liberty check fails its present items at both corners on the day the Liberty lands.
     - medium
     - The characteriser writes every listed cell, tap and fill with their area and supply pins only and no run.
     - Check liberty of ``signoff run``, and the cargo test ``planned_runs_per_corner``, which holds tap and fill at zero runs.
     - Check liberty passes at both corners with tap and fill in the Liberty, and the test passes.

Review of the study benches and the remaining topologies
--------------------------------------------------------

These findings came from a review of the study benches, the three remaining multiplexer topologies and the budgets, by reading and hand calculation against the plan, the field notes, measured walk costs and the documentation of ``signoff``. Finding 20 concerns mux4_zigzag_x2 and comes with that cell.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 19
     - The sleepy-stack bench with awake and asleep walks in 10 ns windows, dynamic power and retention costs 15 to 17 core-minutes a pass, and the sleep_swap fault re-runs the same deck, so the central cells need 36 to 40 core-minutes against 10.
     - high
     - Two benches a cell. study_CELL holds the operating points and retention, which the fault re-runs. switching_CELL holds the walk and dynamic power. The walk runs awake only, and each window is sized from the delays of the pins that move in it.
     - The bench core-seconds that ``usher handcheck`` prints in every CI log, and the budget row of signoff/pending.
     - Each cell has study_CELL and switching_CELL, and the walk runs awake only, in gaps sized from the Liberty of the run's corner. In the .ci/run of commit 1b5a470 on six cores, ``usher handcheck`` printed 8.02 core-minutes for the eleven benches at both corners: switching_mux4_sleepystack_x2 109 to 110 core-seconds a corner, study_mux4_sleepystack_x2 39 to 44 (about 25 of them its 128 operating points, the rest the eight retention cases), switching_mux4_base_x2 42 to 43, switching_sg13g2_mux4_1 27, and the latches and inv_x1 under 6 each. The sleep_swap fault re-ran study_mux4_sleepystack_x2 at both corners in 79 core-seconds, so the benches and the fault's benches took 9.34 core-minutes, within the 12 set for them. The fault's own rebuild of the layout source is counted with the other faults in sign-off.
   * - 20
     - mux4_zigzag_x2 with ``legal = "SLEEP ^ SLEEP_B"``. Asleep with S1 = S0 = 0 and A0 = 1, the gated stages leave X floating from 1 or driven to 0, so check logic fails, and the characteriser's asleep A0 arc finds no crossing and writes no Liberty.
     - high
     - The zigzag's ``legal`` also holds every data and select input low while SLEEP is high, so it has no asleep arcs.
     - Check logic of ``signoff run`` on mux4_zigzag_x2.
     - signoff/usher.toml gives mux4_zigzag_x2 ``legal = "(SLEEP ^ SLEEP_B) & (!SLEEP | !(A0 | A1 | A2 | A3 | S0 | S1))"``. In the sign-off run of commit ddd72b9 check logic passed it at both corners (29 of 29 items for the library), and its Liberty has awake arcs only. The cargo test ``without_the_all_low_term_the_zigzag_would_have_asleep_arcs`` shows that the pair alone would give asleep arcs, and ``the_zigzag_legal_leaves_awake_arcs_and_the_sleep_vector_alone_asleep`` that with the term only the sleep vector is a leakage state asleep.
   * - 21
     - A walk window of twice the slowest delay. The side state set at the window's start can move X for one slowest delay before the input's edges do, so on the sleepy stack asleep at slow the last crossing lands 2.4 ns past a 4.84 ns window.
     - high
     - The input's first edge comes one slowest delay (of the pins that moved) after the side state is set, and the window ends one slowest delay after its last edge. The walk is not part of the fault's bench.
     - The cargo test ``slow_select_gets_a_long_gap_after_every_event_that_moves_it`` (a select pin given a 4 ns delay in a synthetic Liberty), and the fault run.
     - The test passes: every event that moves the slow pin, as a side state or as the arc's own input, is followed by a gap longer than its delay, events that move only fast pins stay under 1 ns, and an event that moves no pin gets the 20 ps settling time. Every gap is the driver's delay and ramp plus 1.3 times the cell's Liberty delay and transition from the slowest moved pin. The walk prints an error, which voids the run, when X crosses after the next event. sleep_swap's entry fails spec row mux4_sleepystack_x2_sleep_ratio, which runs study_mux4_sleepystack_x2 alone.
   * - 23
     - A dynamic-power hand check from C V^2 f of the load alone gives about 0.77 uW where the true figure is about 3.9 uW, because of the cell's own internal energy, and any tolerance that passes that also passes a bench that is 2x off.
     - medium
     - The hand figure adds the load's C V^2 for each X rise counted in the run and the Liberty internal energy of the pin edges counted, at the driver's slew and 3 C_inv, and must agree within 40 %.
     - ``usher handcheck`` on every switching bench of a multiplexer, after each sign-off run.
     - ``usher handcheck`` computes the figure for every multiplexer at both corners. The kit's sg13g2_mux4_1, whose Liberty gives input pins an energy of their own, agrees within 11 % (run over hand 0.96 at typ and 1.11 at slow). Our Liberty now gives input pins an energy of their own for edges that leave X standing, grouped by ``when`` as the kit's is, and ``usher handcheck`` gives 1.14 to 1.17 for every multiplexer at both corners, so the hand:dynamic rows are gone. The input pins' energy is about a third of the hand figure, so the check would not catch a factor of 2 in it alone (``todo:views:pin_energy_check``).

Review of the budget, the latch that sleeps, the drivers and the mixed tile
--------------------------------------------------------------------------

These findings came from a review of the characteriser's side-state method, the budget, cfglat_sleepystack, the drivers and tie, and tile_mixed, by reading and hand calculation against the plan, the field notes, the measured .ci/run of commit a68be9f and the documentation of ``signoff``. Finding 26 concerns cfglat_sleepystack and comes with that cell.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 24
     - The characterisation budget of 40 core-minutes against its own basis. Screening 43 halved, sweeps 134 cut 2.75 times, searches 4.4 cut 3 times and leakage 2 give about 81 for the nine cells (54 with trtol 1), so the whole check stays near 140 core-minutes with thirteen cells, and a bisection of "a third of seven trials" cannot reach 1 ps.
     - high
     - The budget states what each lever gives and keeps the remaining gap as a pending row with the measured two-core time. No side state is dropped to save time, and table points stay 5 by 5. The bisection is counted as about 12 trials against the 35 of five rounds of seven. select_swap names mux4_base_x2's logic items, which signoff then re-runs alone.
     - The characterisation issue's targets and its clean-clone run under ``taskset -c 0,1``, and check faults with the narrowed ``fails``.
     - Open, and a row of signoff/pending (``todo:budget:characterise``). No side state is dropped and the tables stay 5 by 5. The classes and the one-sided sweep, the bisection (12 to 17 trials a point against 35 before) and the names of mux4_base_x2's logic items in select_swap are in place, while trtol 1 failed its trial and stays out. In the clean-clone .ci/run of commit 2544f1d under ``taskset -c 0,1``, characterisation took 89.2 core-minutes against 180.1 in the .ci/run of commit a68be9f, the study benches 10.0 (11.7 with the fault's re-run), the build 4.6 and the test 0.9, and check faults caught all five faults, select_swap on mux4_base_x2's five logic items alone. With cfglat_sleepystack added, the clean-clone .ci/run of commit 8c3c1cc under ``taskset -c 0,1`` took 107.5 core-minutes to characterise, of which the new cell took 7.7 and the other cells' unchanged decks 10.6 more than at 2544f1d, and its study benches took 12.6.
   * - 25
     - Two-core time from core-minutes alone. The measured run kept 6.3 of 8 cores busy, a serial part of about 10.6 minutes, so 110 core-minutes take about 60 minutes on two cores, not 55.
     - high
     - The budget converts core-minutes with the measured serial part, so 60 minutes on two cores allow about 109 core-minutes. A clean-clone run under ``taskset -c 0,1`` is repeated whenever a budget row changes.
     - The two-core run's wall time in the budget row of signoff/pending.
     - Open, and a row of signoff/pending (``todo:budget:two_core_run``). The clean-clone .ci/run of commit 2544f1d under ``taskset -c 0,1`` with an empty HOME passed in 72.2 minutes with 141.5 core-minutes, over the 60 minutes and 110 core-minutes of the budget and within the 120 minutes after which CI fails. By the serial model, 141.5 core-minutes give 10.6 + (141.5 - 10.6) / 2 = 76 minutes, so the run came in 4 minutes under it. With cfglat_sleepystack, the clean-clone .ci/run of commit 8c3c1cc under ``taskset -c 0,1`` passed in 83.5 minutes with 163.8 core-minutes, where the model gives 87 minutes.
   * - 26
     - cfglat_sleepystack asleep with EN already high. The split halves still conduct, so the latch stays transparent and stores a D that moves while it sleeps, while a model that only flags EN rising asleep keeps the old Q with no unknown.
     - medium
     - The Verilog model drives Q unknown, and keeps the stored value unknown until an awake write, whenever EN is high while SLEEP is high or SLEEP_B is low, whichever came first. The Liberty comment states that EN falls before SLEEP rises and stays low until SLEEP falls, and the configuration's ``legal`` (``(SLEEP ^ SLEEP_B) & (!SLEEP | !EN)``) keeps every characterisation and logic state to that order.
     - The Icarus Verilog test ``the_sleepy_latch_model_is_unknown_after_en_high_asleep_until_an_awake_write``, which plays EN high, SLEEP rising, D moving, EN falling and SLEEP falling, and its neighbours for EN rising asleep, a sleep pair that is not complementary and an unknown SLEEP.
     - The tests pass on the hand-written model in cells/cfglat_sleepystack. Q goes unknown at SLEEP rising with EN high, stays unknown through D moving, EN falling and SLEEP falling, and is known again only after EN writes it awake. The datasheet, which must state the same order, is not built yet (``todo:views:datasheets``).
   * - 37
     - cfglat_sleepystack's setup and hold entries optimistic past 5 % or 2 ps at both corners.
     - medium
     - Setup reference where D's lead no longer moves Q; hold step a third of D's ramp.
     - ``usher handcheck`` constraint rows.
     - Closed.
   * - 38
     - Hold trials from the operating point, a history no configuration write leaves.
     - medium
     - Hold trials start from a latch just written with D's old value over the opposite one.
     - ``usher handcheck`` constraint rows.
     - Closed.
   * - 41
     - Mirrored ties side by side put their wide output pads 0.18 um apart over 1.86 um, under M1.e.
     - medium
     - Wide pads keep M1.e less half M1.b (0.13 um) from the side.
     - Cargo tests of the side margin.
     - Closed.

The sleep_swap fault on every check
-----------------------------------

tests/faults/sleep_swap.patch swaps SLEEP and SLEEP_B on every sleep device of mux4_sleepystack_x2, in the layout source and the schematic together. It was applied to a copy of the project, the GDS, LEF, tile and benches were rebuilt, and the committed Liberty and Verilog views were copied into build/ in place of a new characterisation. ``signoff run`` then ran every check but lock (the copy sits away from the shared lock) and faults.

- Passed: drc, abutment, lvs, pex, lef, original, routed, logic, liberty and rebuilt. LVS matches, because both views carry the swap, and the LEF is unchanged. Logic passes because the swapped cell still works in both sleep states.
- Failed: spec, on mux4_sleepystack_x2_sleep_ratio at 1.96 (typ) and 1.49 (slow) against the limit of 0.7, and arcs, on 101 of its 307 items, every one of mux4_sleepystack_x2 (delays, slews and leakage of states whose awake and asleep tables now trade places).

The [[fault]] entry names spec row mux4_sleepystack_x2_sleep_ratio, which re-runs study_mux4_sleepystack_x2 alone.
