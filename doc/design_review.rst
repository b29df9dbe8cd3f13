Design review
=============

Before design work started, the plan went to reviewers who had no part in it and who received only the requirements and the plan. Each finding below gives the failing case, its severity, the fix (or the reason there is none) and the test or run that covers it. DR15 and DR16 came later, from a trial fit of the device model and from timing parallel ngspice runs. A cover marked pending is not built yet and stands as a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the drain tied to the gate, gm/ID tends to 1/V_G near 0 V. For nfet_01v8 it is 200 /V at 5 mV, which gives n = 0.19, so every card would fail the 1.0 to 2.0 range check.
     - high
     - The plateau is searched only above 5 U_T and where the current is at least 100 times the gmin floor. The 0 V point is never used. This gives n = 1.35 for nfet_01v8 and 1.30 for pfet_01v8_hvt.
     - ``tests/extract.test`` (``plateau_of_committed_sweep_gives_n``, ``plateau_skips_first_steps``)
   * - DR2
     - At -40 C the default gmin of 1e-12 S carries more current than an off device (0.41 pA at 0.4 V in all five corners). The floor of hd o22ai_1 reads 0.617 V instead of 0.510 V.
     - high
     - Every extraction and floor deck sets gmin to 1e-15 in its own text, so the value is part of the cache key.
     - ``.option gmin=1e-15`` in ``decks/extract.sp``. The brute-force floor of hd o22ai_1 at -40 C is pending (``project:floors``).
   * - DR3
     - The kit's sf and fs letters are reversed for these devices. At 0.6 V and 25 C, sf gives nfet_01v8 976 nA (tt 184 nA) and pfet_01v8_hvt 2.2 nA (tt 16.3 nA). A bisection that tests only the easy level gave o22ai_1 0.373 V against a brute force of 0.617 V, nand3_1 0.315 V against 0.543 V and a21oi_2 0.370 V against 0.608 V.
     - high
     - Both output levels are tested at both sf and fs, and the skew of each corner is taken from the measured currents.
     - pending (``project:floors``)
   * - DR4
     - Three stacked nfet_01v8 carry 0.143 of the current of one device at 0.6 V and -40 C, and 0.439 at 1.8 V. The best constant factor leaves about 51% error on the training points and misses the nand3_1 fall at 0.8 V and 25 C by 26%.
     - high
     - The stack of each arc is solved with the model at every supply and temperature.
     - The stack solver test against a hand calculation, and the ``heldout`` gate on nand3_1 at tt_n40C_0v80 and tt_085C_0v70
   * - DR5
     - The select arc of mux2i_1 first charges an internal node through one hvt PMOS. At 0.6 V, 5 fF and 50 ps its delay is 8.11 us, 155 ns and 12.5 ns at -40, 25 and 125 C, and delay times I_on over V_DD spreads over a factor of 30. xor2_1 has the same structure.
     - high
     - Such arcs are split into stages at channel-connected components, and each stage has its own network and tau.
     - ``tests/switch.test`` finds the two stages of xor2_1 (``xor2-positive-arc-has-two-stages``). The gate on mux2i_1 and xor2_1 is pending (``project:cells:mux2i_1`` and ``project:cells:xor2_1``).
   * - DR6
     - With the current of ngspice itself (hd inv_4, 100 fF, step input), t50 I_on / (C_L V_DD) moves from 0.590 at 1.8 V to 0.670 at 0.6 V and -40 C. One constant therefore misses tt_n40C_0v80 by 5.7% on the fall and 8.1% on the rise. With an input slew of two step delays the delay is 1.758 step delays at 1.8 V and 2.259 at 1.0 V.
     - high
     - I_on is the mean of the network current at V_DS = V_DD and V_DD/2 with DIBL, which spreads only from 0.53 to 0.57 in the same runs. F and G take v = V_T / V_DD as a second argument. A correction per supply band is kept ready in case the gate still fails.
     - The ``heldout`` gate at tt_n40C_0v80 in every CI run
   * - DR7
     - Each cell copy takes about 0.15 s to set up. A standard error of 0.005 on a sigma/mean of 0.27 needs about 1,700 samples, which for all 124 arc edges is about 9 CPU hours per corner. One transient of 300 inv_4 copies took 157 s and 2.2 GB.
     - high
     - One arc per class is measured, with at most 100 copies in a transient. CI measures four classes at one corner and the full plan measures every class.
     - pending (``project:monte_carlo``), and the stage times that ``make check`` prints
   * - DR8
     - With one device per geometry in each deck, sigma of V_T rests on 100 draws (7.1% relative standard error). For hd nand3_1 rising at 0.6 V that is 0.019 of sigma/mean at 25 C and 0.035 at -40 C, so a correct model would miss the 0.02 bound about one time in three.
     - high
     - Each of the 100 decks holds 20 devices of each geometry.
     - pending (``project:monte_carlo``)
   * - DR9
     - ``signoff`` holds every table to 5% or 2 ps also at the centre of a table cell. A model error of 4% plus 2% from interpolation reaches 6% there, and a missed delay of a characteriser cannot be listed as pending.
     - medium
     - The model aims at 4%. An index point is added wherever bilinear interpolation at a cell centre, in both axes at once, is more than 1% or 0.4 ps from the model, whichever is larger (DR24).
     - ``tests/delay.test`` (``lookup_off_grid_first_cell``, ``lookup_last_interval``, ``residual_off_grid_both_axes``, ``residual_last_interval``), ``tests/refine.test`` (DR24), and ``signoff`` ``arcs`` at every CI corner
   * - DR10
     - At 0.6 V and -40 C, hd inv_4 rises in 1.71 us at 0.5 fF and in 233 us at 0.563 pF. A window that ends 0.9 us after the edge misses it, and a tighter step does not help (a 1 ms window with a 1 ns step had not finished after 60 s).
     - medium
     - The window and step are sized from the predicted delay. A missing edge is retried at most twice, each time with a window four times longer, and every run is bounded by its step count.
     - ``tests/fit.test`` (``short_window_is_retried_and_passes``, ``point_that_never_switches_fails_by_name``)
   * - DR11
     - Doubling U_T halves n to about 0.65, below the range check. No card is written, so the scipy refit has nothing to compare, and ``signoff`` does not count a build that stops as a catch.
     - medium
     - The fault is a command fault whose ``says`` is the message of the range check.
     - The ``ut_doubled`` fault (``tests/faults/ut_doubled.patch``)
   * - DR12
     - With the weak-inversion model as the default, the product leaves every arc that misses out of the library, so ``arcs`` has nothing left to fail.
     - medium
     - The ``heldout`` gate also fails on every miss that is not in ``signoff/pending``, and the fault is a command fault on that gate.
     - The ``wi_default`` fault, whose command is ``bin/pulse-margin heldout``. With the weak-inversion card no arc can be integrated through the training points, so every arc misses without a prediction and the gate fails on misses that are not listed.
   * - DR13
     - At 25 C, n is 1.350 for nfet_01v8 and 1.295 for pfet_01v8_hvt. After refitting, swapping them moves I_on by -0.4% to +3.6% at 0.7 and 0.8 V (an estimate), which is inside the 5% of ``arcs``.
     - medium
     - The scipy refit compares n with the written card within 1%.
     - The ``n_swapped`` fault (``tests/faults/n_swapped.patch``) with ``check/refit.py`` as its command
   * - DR14
     - Loading the combined models with ``.lib`` took 5.2 to 7.0 s per session. The section's own ``.param`` and ``.include`` lines took 0.25 s and gave the same current (4.68587e-7 A). Over 100 Monte Carlo decks the difference is 10 minutes of CI.
     - medium
     - Each deck writes the lines of its section, read from the combined file at run time.
     - ``tests/ngspice.test`` (``dr14-section-lines-match-lib-load``)
   * - DR15
     - One channel of the paper's expression with theta, fitted from 0.45 V to 1.8 V with the drain tied to the gate, leaves pfet_01v8_hvt up to 114% off at -40 C and 22% at 25 C, and nfet_01v8 20% off at -40 C. The hvt PMOS has an edge channel with a lower threshold than its main one. With such cards the on-current alone misses supplies outside the training set by up to 10%.
     - high
     - The card is the sum of two channels of the paper's expression, fitted over the bias range that the delay uses. The worst error is then 4% to 5% for nfet_01v8 and 2% to 11% for pfet_01v8_hvt. The single channel remains as ``--model ekv``.
     - The extraction fit-error table in ``doc/results/ci.md``
   * - DR16
     - ngspice starts two threads per run unless ``num_threads`` is set, and it ignores ``OMP_NUM_THREADS``. Eight parallel runs of a 500 ns inv_4 transient took 13.8 s and 107 s of CPU, against 1.0 s for one run alone.
     - high
     - Every run folder holds a ``.spiceinit`` with ``set num_threads=1``. The same eight runs then took 1.5 s.
     - ``tests/ngspice.test`` (``dr16-run-folder-has-one-thread-spiceinit``), and the stage times that ``make check`` prints

Second review
-------------

The second review worked five cases through the plan by reading it, without simulation. Each case was then checked against the build.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - F and G are polynomials in x / (1 + x), which hardly changes for slow inputs, so the delay cannot follow the slew axis where the output switches at a fixed input voltage away from V_DD / 2.
     - high
     - Held. F and G are gone. The output node's equation is integrated through the input ramp with the model's network currents, which carries the switching voltage and the slow-input regime (DR18).
     - The ``heldout`` gate, whose last point lies in the last slew interval, and ``signoff`` ``arcs``
   * - R2-2
     - The held-out temperatures are 0, 25 and 85 C, so an arc that is wrong only at -40 C or 125 C is never seen.
     - high
     - Held in part. The CI gate runs at tt_n40C_0v80, a training temperature with a held-out supply. The gate at 125 C with held-out supplies is not in the CI plan yet.
     - ``tests/heldout.test``, and the gate at tt_n40C_0v80. The remaining corners stand as ``project:heldout_extremes`` in ``signoff/pending``
   * - R2-3
     - A class of arcs for the sigma check joins inv_4 (four fingers drawn apart) with nand3_1 (one finger), so a sigma model 10% low can pass on inv_4 while nand3_1 misses by 0.027.
     - medium
     - Not built yet. The class will also hold the number of independently drawn fingers, and the measured arc of each class will be the one with the largest predicted sigma/mean. The rule stands in the pending row.
     - ``project:monte_carlo`` in ``signoff/pending``
   * - R2-4
     - Windows sized from the model under test break the fault runs (the weak-inversion card predicts delays many orders too short) and change every deck, so the faults repeat every transient.
     - medium
     - Held. Windows and time steps come from the current that ngspice measured in the extraction sweeps, scaled by width and stack depth, never from a card. The training decks are equal with any model.
     - ``tests/fit.test`` (short window retried, point that never switches), and the ``wi_default`` fault, whose training runs come from the cache
   * - R2-5
     - index_1 stops at the cell's own slowest output, but a slower cell of the library can drive it.
     - medium
     - Held. At each corner, index_1 of every cell of a flavour is extended to the largest output transition of any cell of that flavour, as estimated from measured data (DR25).
     - ``index_extends_past_the_largest_transition`` in ``tests/refine.test``, and ``signoff`` ``arcs`` on the extended tables

Found during the first build
----------------------------

These faults were found while building the first cells. Their figures come from ngspice runs and trial fits made during that work, which are not committed. The last column names the test or run that now guards each one.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The hdll netlists give every transistor sa, sb and sd, and the hd netlists none. At tt, -40 C and V_G = V_D = 1.0 V, pfet_01v8_hvt (W 1.0 um, L 0.18 um) carries 0.90 uA without them and 3.16 uA with them, and nfet_01v8 39.5 uA against 30.4 uA. Cards extracted without them put every hdll arc off by a factor of up to 3.5.
     - high
     - Every device is extracted as the cells instantiate it, with its sa, sb and sd. The hdll cards are nfet_01v8_lod and pfet_01v8_hvt_l018.
     - ``deck_device_matches_netlist_transistor`` in ``tests/extract.test``, and the device keys in ``tests/stack.test``
   * - DR18
     - A trial fit of delay as a linear sum of eight terms in tau, the slew and the switching voltage, on hd inv_4 over the kit's 7 by 7 grid at 35 corners, missed by 30% to 150% at points outside the training corners. Polynomials in x / (1 + x) saturate (R2-1), and a constant parasitic capacitance cannot serve both small and large loads.
     - high
     - The output node's equation C dV/dt = I(V_in, V_out) is integrated through the ramp with the network current of the model, a fitted parasitic and Miller capacitance, and a residual per training corner in units of tau plus the input transition, interpolated in 1/V_DD and T.
     - The ``heldout`` gate and ``signoff`` ``arcs``
   * - DR19
     - ekv2 cards fitted on the drain-tied sweep and the V_D = 1.8 V sweep alone were 10% to 80% off in the on region of an inverter at 0.6 V to 1.8 V.
     - high
     - The extraction also sweeps V_G at eleven drain voltages and fits ekv2 on that grid, with more weight in the on region. The worst on-region rms is 8.2% at tt.
     - The fit-error table in ``doc/results/ci.md`` and the extraction's rms limit of 15%
   * - DR20
     - A transient step bounded only by the input ramp measured hd inv_4 at 1.8 V and 125 C, slew 1.5 ns and load 0.5 fF, with a transition of 147 ps instead of 118 ps.
     - medium
     - The time step is also bounded by a twentieth of the output's time scale from the measured current.
     - The training and ``heldout`` transients
   * - DR21
     - The drive table was interpolated in asinh of the current everywhere. Where the net current changes sign the switching point moves toward the middle of the cell, 28 mV at 1.8 V, so hd nand3_1 B->Y fall at slew 78 ns read a delay of 0 instead of -2.65 ns.
     - high
     - Cells of the table whose corners differ in sign are interpolated in current.
     - ``lookup_across_a_sign_change`` in ``tests/delay.test``
   * - DR22
     - The gate at three points off the grid passed hd inv_4 at tt_085C_0v70, and ``signoff`` then found its rise transition 6.7% short at a point between grid points (slew 69.3 ns, load 3.41 fF). A missed slew cannot be pending, so the run failed.
     - high
     - The gate runs at the centre of every cell of the unrefined grid and at its four corners, so a cell is written only where the model holds all over its grid.
     - ``points_off_the_grid_and_at_its_corners`` in ``tests/heldout.test``, and the gate in every CI run
   * - DR23
     - With training loads at every other kit index, the residual was interpolated across a factor of ten in load, and hdll inv_4 rise missed by 9% between the kit's loads even at a training corner (tt_125C_1v80, load 9.1 fF).
     - medium
     - Training transients run at every load of the kit's grid.
     - The gate at tt_125C_1v80, a training corner of the CI plan

Found in the repairs of the first build
---------------------------------------

These faults were found by reading the code at commit 1af3f4f and by running it from a clean clone. Each has a tcltest case that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - Grid refinement stopped when a table reached 20 points and went on as if the interpolation budget held, with only a warning for the cell centres. Both committed samples were 20 by 20. The limit also counted the points added above the kit's input transitions, about 22 at tt_n40C_0v60 before any refinement (R3-3).
     - high
     - The budget is 1% or 0.4 ps, whichever is larger. The limit counts inserted points only, 20 per axis, and each round inserts one point per axis in its worst interval. A cell centre that misses while neither of its intervals misses along a grid line refines both axes. A table that still misses at the limit is a miss with its worst figure, the cell is left out of the library, and it must stand in ``signoff/pending`` like a gate miss.
     - ``tests/refine.test`` (``ratio_just_past_one_percent``, ``ratio_just_past_four_tenths_of_a_picosecond``, ``table_at_the_limit_is_a_miss_with_its_figure``, ``limit_counts_inserted_points_only``, ``centre_miss_refines_both_axes``), and the table grids in ``doc/results/ci.md``
   * - DR25
     - A point where the model gave no prediction counted as perfect interpolation (a miss of 0.0), and the extension of index_1 skipped such points.
     - high
     - A missing value is an infinite miss and stops refinement of that table. index_1 is now extended from measured data alone (a ratio of output transition to the window's time scale in the training transients, times that time scale at the corner's largest load), so the gate's decks are the same with any model card. Until DR57 the ratio was read at the lightest load only, where it is smallest, so the estimate fell 3 to 5 times short. DR57 takes the largest ratio over every training load.
     - ``ratio_of_a_missing_value_is_infinite`` and ``missing_prediction_stops_as_a_miss`` in ``tests/refine.test``, ``interpolation_without_prediction_misses`` in ``tests/heldout.test``
   * - DR26
     - The capacitance search scored the corrections on six samples picked by index arithmetic from an 8 by 4 grid. On the 11 by 7 grid they were load 0 at x 0.03 and 250, load 3 at x 15 and 250, and load 6 at x 2 and 2000, so two corners of the grid were missing.
     - medium
     - The four corners of the training grid and its middle are picked from the grid's own size.
     - ``subset_of_eleven_by_seven`` and ``subset_of_eight_by_four`` in ``tests/fit.test``
   * - DR27
     - The gate judged only pending rows that matched an evaluated cell and corner, so a row for a mistyped cell or for a corner that the plan no longer holds could never fail.
     - medium
     - Every row of the form FLAVOUR:liberty:CELL/CORNER/present or FLAVOUR:liberty:CORNER/present must name a cell and corner that the run evaluated, or the gate fails.
     - ``row_of_a_corner_not_evaluated_fails``, ``row_of_a_mistyped_cell_fails`` and ``row_of_a_whole_corner_not_evaluated_fails`` in ``tests/heldout.test``
   * - DR28
     - Corner names below 100 C lost the kit's leading zero (tt_25C_1v80 for tt_025C_1v80), which the corner parser then rejected. No CI corner had such a temperature yet.
     - medium
     - Temperatures of 0 C and above are written with three digits and those below with two after the n.
     - ``corner_name_in_the_kits_style`` in ``tests/delay.test``
   * - DR29
     - With PDK_ROOT unset the command printed ``pulse-margin: missing "``. An empty ``--plan`` became a plan with no name, and the README and the usage named plans that do not exist.
     - low
     - The options are parsed with tcllib's cmdline, every bad option prints the usage with the plans under ``plans/``, and both kits are looked for before any work starts.
     - ``tests/command.test``
   * - DR30
     - A second retry path in the run pool (about 84 lines) was used only by its own tests, while the arc fit retried with its own loop.
     - low
     - One retry path is kept, in the arc fit's measurement.
     - ``short_window_is_retried_and_passes``, ``retry_keeps_job_order_and_reruns_only_misses``, ``every_point_that_never_switches_is_named`` and ``failed_ngspice_is_named`` in ``tests/fit.test``
   * - DR31
     - On 2 cores (``taskset -c 0,1``, clean clone, empty HOME) the stages of the CI of commit 1af3f4f took 3,366 s of the 3,600 s allowed: the tests 33 s, extraction of five process corners 222 s, 7,392 training transients 1,074 s, the arc fit with one Tcl worker per flavour 328 s, 4,240 gate transients 705 s, the tables 26 s and ``signoff`` 975 s, of which its three faults took 971 s. The faults fitted the cards of five corners again and repeated every arc fit on the clean copy. The stages were timed in two parts, because the run was stopped once after the training stage and started again on its cache.
     - high
     - The CI plan is a fixed sample (hd inv_4 and nand3_1, hdll inv_4, 10 arc edges), extracts at tt only, and runs the arc fit and the refinement in one Tcl worker per core. Arc fits and refined tables are kept under ``build/memo`` by the package source and their inputs, and the deck keys are hashed by ``sha256sum``, so a fault reruns only what its patch changes. On 2 cores (``taskset -c 2,3``) ``make check`` of commit 3d18c3b then took 1,405 s, with 4,620 training transients in 596 s, 2,404 gate transients in 389 s and ``signoff`` in 68 s.
     - The run time table of ``doc/results/ci.md``, and ``tests/refine.test`` (``same_inputs_are_not_fitted_again``, ``changed_code_is_fitted_again``)

Third review
------------

The third review read the plan for the accuracy work and the build at commit 1af3f4f, without simulation. Its figures are the review's own estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The plan budgeted 3,720 fitting and 750 held-out transients, a tenth of what it asks for. Five supplies by three temperatures at 15 points each is 225 training transients per arc edge, 7,200 for 32 arc edges, and the gate adds about 5,100 at four held-out corners. At 0.5 CPU seconds a transient that alone is about 50 minutes on 2 cores.
     - high
     - Held. The budget is counted in transients. CI runs a fixed sample sized to 60 minutes on 2 cores and measured with taskset, and the full plan runs outside CI.
     - The run time table of ``doc/results/ci.md``, and ``project:full_plan`` in ``signoff/pending`` for the full plan
   * - R3-2
     - If training points or windows were sized from the fitted card, the n-swap fault would change every deck's key and rerun up to 7,392 transients, and each model form would need a training set of its own.
     - medium
     - Held. Training points, windows and the slew index extension come from currents that ngspice measured in the extraction sweeps at the corner's own temperature.
     - ``training_decks_of_ekv2_and_wi_cards_are_identical`` and ``training_decks_need_no_cards`` in ``tests/fit.test``
   * - R3-3
     - At tt_n40C_0v60 index_1 of hd inv_4 needs about 22 points before refinement, and hd nand3_1 B->Y falling at 1.8 V and 0.5 fF crosses zero, where 1% is under 0.1 ps. A relative rule drives refinement to its limit, and a table at the limit that counts as a miss could never be written.
     - high
     - Held. The interpolation budget is 1% or 0.4 ps, whichever is larger, and the limit counts inserted points only (DR24). The wider extension ratio above the kit's range was not tried.
     - ``ratio_just_past_four_tenths_of_a_picosecond`` and ``limit_counts_inserted_points_only`` in ``tests/refine.test``
   * - R3-4
     - Cards were extracted at -40, 0, 25, 85 and 125 C, exactly the held-out temperatures, while a 50 C training corner would run on interpolated cards. No delay from interpolated cards was ever gated, yet a user's 60 C corner would use them.
     - high
     - Held. The plan extracts at the temperature of every corner it trains, gates or writes, and a card is never interpolated in temperature (DR33).
     - ``plan_with_a_sixty_degree_corner_extracts_at_sixty`` in ``tests/refine.test``, ``cards_at_an_unextracted_temperature_fail`` and ``window_needs_a_sweep_at_the_corner_temperature`` in ``tests/fit.test``, and the gate at 25 and 85 C
   * - R3-5
     - At 0.6 V a rising inv_4 stage is about 11 times slower than a falling one, so a chain of depth 1 tilts a 1/sqrt(depth) fit over depths 1 to 16 to a slope of about -0.43.
     - medium
     - Not built yet. The depth study will use depths 2, 4, 8, 16 and 32, both input edges and about 7 chains per depth per deck.
     - ``project:depth_scaling`` in ``signoff/pending``

Found in the accuracy work
--------------------------

These faults were found while building the five-supply training set, the cards at each corner's own temperature and the leakage check, and then the drain and raised-source terms of the card. The runs named in rows DR32 to DR38 were made on 5 cores with the CI plan, and rows DR39 to DR43 name their own. Their reports are not committed. ``doc/results/ci.md`` held the 2-core CI run of 3d73ba9 until a later run replaced it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - At commit 1af3f4f about a third of the gate's points missed at tt_n40C_0v80, spread over the whole grid, and the correction was trained at 0.6, 1.0 and 1.8 V at -40 and 125 C only. With five supplies and three temperatures but the old cards, 49% of the points still missed in both flavours, and every PMOS-driven arc was about 10% slow over the whole grid while every NMOS-driven arc was 3% to 4% fast. The supply interpolation was not at fault. The card's own error changed sign between 0.75 and 1.0 V at -40 C.
     - high
     - The correction is trained at 0.6, 0.75, 1.0, 1.35 and 1.8 V by -40, 50 and 125 C, with 8 input transitions by 6 loads per corner (7,200 transients for the 10 arc edges of the CI sample, against 7,392 at commit 1af3f4f). The grid was first picked as 9 by 5 by leaving points out of the earlier 11 by 7 training grid and predicting them from the rest. With 9 by 5, hd inv_4 missed the gate at its own training corner tt_125C_1v80 (+6.8% at 10.99 fF, between the training loads of 5.2 and 54 fF), so the fourth kit load came back and the input transition of 100 tau went. The cards were rebuilt (DR34).
     - The gate points table of ``doc/results/ci.md``
   * - DR33
     - The transient windows took the measured current of the nearest of five fixed temperatures, and a card at any other temperature was interpolated between extracted ones, so a 50 C training corner and a user's 60 C corner ran on cards that no gate had judged.
     - high
     - The plan extracts at the temperature of every corner it trains, gates or writes. Windows use the sweep at the corner's own temperature, and a card at a temperature that was not extracted is an error. The interpolation code is gone.
     - ``plan_with_a_sixty_degree_corner_extracts_at_sixty`` and ``extra_plan_temperatures_are_kept`` in ``tests/refine.test``, ``window_needs_a_sweep_at_the_corner_temperature`` and ``cards_at_an_unextracted_temperature_fail`` in ``tests/fit.test``
   * - DR34
     - The two-channel card was 25.5% (nfet_01v8) and 30.7% (pfet_01v8_hvt) off at -40 C over the on region, and 8% to 19% at 125 C and 25 C. The error was structured: theta switched on with a kink at threshold, and the low-drain and the moderate-inversion regions carried errors of opposite sign.
     - high
     - The card keeps the two channels of the paper's expression and adds a smooth overdrive in theta, its own DIBL for the edge channel, a quadratic DIBL term held past 1.98 V, a drain factor on the reverse current, and a smooth correction of ln I in V_GS (a cubic B-spline with knots every 0.1 V from 0.3 V to 1.8 V, flat at both ends). The spline enters ln I linearly, so the fit solves for it at each step and searches only the 16 other parameters. A card whose current falls with V_G or V_D on a 0.03 V scan, with the source at 0 and at 0.5 V and, since DR63, at every raised source, is fitted again without the spline. The worst error stayed at 6.2% to 9.7% for the NMOS cards and up to 8.5% for pfet_01v8_hvt, above the 5% target, until DR39. A trial that also gave the spline V_DS terms, without a limit on their size, reached 2.2% to 6.1% but bent the current back in V_D in 5 of 12 cards, and was not used. In two runs with the 9 by 5 training grid, taking the spline at V_G - n V_S for a raised source moved the stacked arcs' misses from tt_085C_0v70 to tt_n40C_0v80 (hd 10.6% of the points there against 2.4%), so V_GS was kept until DR40 fitted the threshold's lift on raised-source rows.
     - The fit error table of ``doc/results/ci.md``, and ``tests/device.test`` (``correction_spline_*``, ``quadratic_dibl_is_held_past_the_sweep``) and ``tests/extract.test`` (``inline_ekv2_current_matches_device_model``, ``fitted_card_is_monotonic``)
   * - DR35
     - The card carried channel current only, so at V_G = 0 it missed the junction floor and GIDL. Against a DC run at gmin 1e-15, hd inv_4 with its input high (PMOS off) leaked 98% less than ngspice at 25 C, and with its input low 1.58 times more at 125 C.
     - high
     - The card adds a junction current, a conductance and a GIDL term against V_DS, fitted on the grid rows at V_G = 0. The run compares one state of every written cell (all inputs low) with an ngspice operating point at gmin 1e-15 and leaves the cell out beyond 25%.
     - ``tests/leakage.test``, the leakage table of ``doc/results/ci.md``, and the leakage items of ``signoff``
   * - DR36
     - The chain march evaluates upper stack devices with their drain at up to twice the supply. A quadratic DIBL term that turns the threshold back up above the sweep stopped the march ("chain march ended at 0.678 V"), and four nand3_1 arc edges lost their correction.
     - high
     - The quadratic term is held at its value at 1.98 V above that drain voltage, and the fit keeps it from turning either threshold back up below 1.98 V.
     - ``quadratic_dibl_is_held_past_the_sweep`` in ``tests/device.test``
   * - DR37
     - With 15 training corners the arc fit spent most of its time in the stack's drive tables, about 14 s per training corner for a nand3_1 arc edge, with the card model at about 120 us a call. Scoring the capacitance search on five of the fifteen corners instead was tried and dropped, because it moved hd nand3_1 A->Y falling at 0.5 fF from -6.4% to -21.5% at tt_n40C_0v80.
     - medium
     - The stack solver evaluates cards compiled to a flat list, with the softplus and the spline written out, which halves the time per call with results equal to 1e-15. The capacitance search still scores every training corner.
     - ``tests/device.test`` and ``tests/stack.test``, which run through the compiled card, and the run time table of ``doc/results/ci.md``
   * - DR38
     - The residual was interpolated linearly in log(slew / tau) and in log load, so the predicted tables had a kink wherever slew / tau crossed a training value, along lines that no grid axis follows. With the 8 by 6 training grid, hd inv_4 at tt_125C_1v80 still missed the 1% or 0.4 ps budget (1.46) after 20 points inserted in each axis, and 10.4% of the hd points missed the gate at tt_085C_0v70.
     - high
     - The residual is interpolated by PCHIP (the slopes of Fritsch and Butland) in log x and in log load, held at both ends. The same run then gave 0.93 of the budget with 15 inserted points in each axis, and 2.1% of the hd points missing at tt_085C_0v70.
     - ``interpolation_keeps_a_peak``, ``interpolation_has_no_kink_at_a_sample``, ``residual_off_grid_both_axes`` and ``residual_last_interval`` in ``tests/delay.test``, whose expected values come from scipy's PchipInterpolator
   * - DR39
     - After DR34 the worst on-region current error was 9.7% (nfet_01v8, -40 C), 9.3% (nfet_01v8_lod, 25 C) and 8.5% (pfet_01v8_hvt, -40 C). A map of the error over the grid put the worst points at V_DS of 0.05 V to 0.1 V near threshold and at V_DS of 1 V with V_GS at 0.5 V, and at a fixed V_GS the error changed sign along V_DS, which no function of V_GS alone can follow. A second spline fitted without a limit on its size gave the pfet_01v8_hvt card at -40 C a gate spline spanning 6.4 in ln I, a factor of 600 traded against beta, and that card's current fell as V_G rose with the source at 0.5 V.
     - high
     - The correction gains a drain spline on the same knots, scaled by 1 - exp(-V_DS / 0.2 V), and every free coefficient of both splines enters the fit's residuals with a ridge weight of 0.3. A card that bends back on the scan is fitted again with the gate spline alone, then with none. A study in Python (scipy least squares on the 0.05 V points of the extracted grids, no ridge) gave a worst of 6.9%, 4.5% and 4.7% over the 20 cards for scales of 0.05, 0.1 and 0.2 V. With the scale at 0.2 V, ridges of 0, 0.1, 0.3 and 1 gave 4.7%, 4.2%, 4.2% and 6.6% on pfet_01v8_hvt at -40 C, and the ridge of 0.3 kept both splines within a span of 1.7 in ln I on the four cards tried (nfet_01v8 and pfet_01v8_hvt at -40 C and 125 C). The extraction of the CI plan then gave a worst of 2.4% to 4.0% on every card, and 2.0% to 3.9% after DR40, and no card fell back in either.
     - The fit error table of ``doc/results/ci.md``, ``drain_correction_at_a_knot`` and ``correction_exponent_matches_the_compiled_card`` in ``tests/device.test``, ``correction_recovers_known_splines``, ``ridge_shrinks_the_correction`` and ``committed_grid_fits_inside_limits`` in ``tests/extract.test``
   * - DR40
     - A deck of nfet_01v8 alone with its source raised to 0.2 V and 0.4 V above the bulk gave 50% to 98% more current than the card at V_GS of 0.5 V to 0.8 V, from -40 C to 125 C. The card lifted the threshold by (n - 1) V_S, and the fitted n of 1.5 to 2.0 made that lift far too large. The stack solver evaluates the upper devices of nand3_1 there, so only the per-arc correction stood between this error and the tables.
     - high
     - The extraction deck adds, for each device, gate sweeps with the source at 0.2, 0.4 and 0.8 V and the drain 0.05, 0.1, 0.3, 0.6 and 1.0 V above it. The card gains a body coefficient: a raised source lifts both thresholds by body V_S, and the splines are read at V_GS - body V_S, so that they move with the threshold. body is fitted last, on those rows at 0.1 V steps of V_GS, with the rest of the card held, and came out at 0.16 to 0.20. The rms error on those rows fell from 75.6% to 17.3% for nfet_01v8 at -40 C, and is 5.7% to 19.3% over all cards, still far above the 5% target (pending as ``project:raised_source_card``). Two trials were dropped. Fitting body and a third spline in V_S inside the main fit took the nfet_01v8 card at -40 C from 3.2% to 19.2% worst where the source is at the bulk. Reading the splines at V_GS with a fitted body left pfet_01v8_hvt at -40 C at 219% worst on the raised rows, against 55% with the lifted reading. In runs of the CI plan on 7 cores, the gate's misses over both flavours and the four corners went from 40 points (the CI run of 7727f84) to 35 with DR39 alone and to 25 with this change.
     - ``raised_row_matches_a_single_device_deck`` and ``raised_worst_picks_greater_miss_*`` in ``tests/extract.test``, and the raised-source rows of the fit error table of ``doc/results/ci.md``. The body coefficient and its three device tests gave way to the terms of DR43.
   * - DR41
     - After DR40 every hd miss at tt_n40C_0v80 and tt_085C_0v70 sat at the fastest inputs on the lightest loads (hd inv_4 A->Y rise delay -7.9% at 10 ps and 0.5 fF, tt_n40C_0v80). Training input transitions are multiples of a window time that carries a guessed capacitance of two capacitance units, so the fastest training transition (0.03 of it) came to 0.13 of the model's own time constant at the lightest load (hd inv_4 rise, -40 C, 0.75 V). Below the fastest training transition the residual is held, and the residual at a step input was 0.174 time constants at tt_n40C_0v80, against 0.093 and 0.135 at the training supplies beside it.
     - high
     - The training transitions are 0.005, 0.04, 0.3, 2, 10, 60, 350 and 2000 window times, steps of about 0.8 decades, and still 8 by 6 loads per corner (7,200 transients). In runs of the CI plan on 3 and 5 cores, {0.005 0.5 2 6 40 250 700 2000} left 2 hd misses at tt_n40C_0v80 but 39 over both flavours and the four corners, and nine values {0.005 0.05 0.5 2 6 40 250 700 2000} (8,100 transients, above the CI plan's 7,392) left 16. The chosen grid left 16, none at tt_n40C_0v80 in either flavour, and hd nand3_1 passed the gate, the interpolation budget and the leakage check of its all-low state at tt_n40C_0v80 and tt_085C_0v70.
     - The gate points table of ``doc/results/ci.md``
   * - DR42
     - With DR41, hd nand3_1 passed the gate, the interpolation budget and the leakage check of its all-low state at tt_n40C_0v80, and signoff then failed its arcs item on another state: at A=1, B=0, C=1 the Liberty gave 0.008346 pW where ngspice gives 0.0255 pW at gmin 1e-15. The card carries one junction term per device, from drain to source, while each diffusion at the supply leaks to the bulk. The ratio of about 3 fits the three such diffusions of that state, which was reasoned from the netlist and not measured.
     - high
     - The leakage check compares every input state of a cell with its own DC run and keeps the state with the largest error, so a cell that misses in any state is left out and listed with that state. The junction floor of stacks was not modelled then, and DR70 adds it.
     - ``worst_state_*`` and ``inv_4_states_are_both_inputs`` in ``tests/leakage.test``, and the leakage table of ``doc/results/ci.md``
   * - DR43
     - After DR40 the raised-source rows were 17.6% to 81.5% off at worst (rms 5.7% to 19.3%). With the DR40 card at V_S = 0.8 V and V_GS = 0.7 V, nfet_01v8 at -40 C was 13% low at V_DS = 0.05 V and 40% low at 1 V. A scipy study on the extracted rows fitted a lift, a slope factor, a spline shift, a current factor and a DIBL step to each source on its own, and still left that card 12% off at V_S = 0.8 V. The stack solver also marches the upper devices of a nand3_1 stack to sources near V_DD less their threshold, about 1 V at 1.8 V, past the rows (reasoned from the code, not measured). A probe extracted sources of 1.0 V and 1.2 V, and a card fitted on 0.2, 0.4 and 0.8 V only was up to 11.7% off at 1.0 V and 44.7% off at 1.2 V.
     - high
     - A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its n by 1 - kappa V_S, phi shared, and the splines of DR39 are read at V_GS less the main channel's lift. ln I of the channels then gains V_S (g + h (1 - exp(-V_DS / 0.2 V)) + k V_DS) + V_S^2 q, four splines on the knots of DR39 with the same ridge. These terms are fitted last, on the raised-source rows at 0.05 V steps of V_GS from 0.35 V, with the rest of the card held. The lifts and slope factors are searched, and the splines are solved at each step on a basis read at the lift of the pass before, in three passes. The basis is scaled by the channels' share of the current, because the splines leave the drain leakage terms alone (without it, pfet_01v8_hvt at -40 C was 12.3% off at 0.1 pA). On-region rows below 100 times the gmin current are fitted too, because the table judges them. The deck adds a source of 1.0 V, and a drain above 1.8 V is no longer swept. The scipy study gave a worst of 4.3% over the 20 cards on sources of 0.2, 0.4 and 0.8 V without the V_S^2 spline, and in Tcl trials, adding the 1.0 V source without that spline took pfet_01v8_hvt at -40 C to 7.3% and nfet_01v8 at 25 C to 7.1% at an unseen 0.6 V source. In the extraction of commit 337cf64, 19 cards are within 1.6% to 4.1% at worst on the raised rows, and pfet_01v8_hvt at -40 C is at 5.2%, at V_S = 0.8 V, V_DS = 0.1 V and V_GS = 0.5 V (26 fA), which stands in ``signoff/pending``. A probe of the same cards at sources the fit never saw gave 1.5% to 4.7% at 0.6 V on every card, and at 1.2 V at most 4.6% on 16 cards and 5.3% to 11.9% on the other four (pfet_01v8_hvt and pfet_01v8_hvt_l018 at -40 C, nfet_01v8_lod at -40 C and pfet_01v8_hvt at 25 C). In runs of the CI plan on 6 cores on the same training transients, the fast-input misses of hd nand3_1 C->Y fall at tt_025C_1v80 and at the training corner tt_125C_1v80 went away, and the hd misses went from 9, 2, 1 and 0 points to 7, 5, 0 and 1 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80. The new misses are on hd nand3_1 C->Y rise at slow inputs of 5.7 ns to 30 ns at tt_085C_0v70 and of 843 ns at tt_n40C_0v80, where the nfet stack opposes the rising output, so hd nand3_1 is no longer written at tt_085C_0v70. hd nand3_1 now passes the gate at tt_125C_1v80 and misses the leakage check there by +52.5%, and a probe gave the same figure within 5 points with the raised-source terms taken out of the card. No transient was added. In the 2-core CI run of 337cf64 against that of 3d73ba9, the extraction took 270 s against 167 s, the arc fit 655 s against 529 s (the card model costs more per call), the table refinement 313 s against 268 s, the tests 363 s against 207 s (three test files fit cards) and signoff 349 s against 154 s (the n_swapped fault repeats the extraction), so ``make check`` took 3,926 s against 3,299 s.
     - ``raised_source_lifts_by_gamma_and_lowers_n``, ``raised_source_matches_hand_value``, ``channels_take_their_own_lift``, ``card_without_gamma_lifts_by_n_less_one``, ``correction_follows_the_main_lift`` and ``raised_correction_*`` in ``tests/device.test``, ``raised_card_takes_the_terms``, ``raised_residuals_match_hand_values`` (the residuals of a card with four different raised-source splines against currents worked out with scipy's BSpline, DR64), ``raised_correction_recovers_known_splines``, ``raised_fit_recovers_known_terms``, ``raised_fit_points_every_fifty_millivolts``, ``raised_on_region_point_under_the_floor_is_fitted`` and ``ekv2_raised_*`` in ``tests/extract.test``, the raised-source rows of the fit error table and the raised-source terms table of ``doc/results/ci.md``, and ``project:raised_source_card`` in ``signoff/pending``

Fourth review
-------------

The fourth review read the revised plan with ngspice and OpenSTA runs of its own. Rows R4-2 and R4-4 belong to the simulation cost work and are held here. Rows R4-1, R4-3, R4-5 and R4-6 belong to the Monte Carlo and depth work, which is not built yet (``project:monte_carlo`` and ``project:depth_scaling`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-2
     - ngspice's default chgtol of 1e-14 C is larger than every cell node's charge at 0.6 V and than a 0.5 fF load at 1.8 V, so its truncation-error control does not act. Three depth-32 inv_4 chains at 0.6 V came out 4.1% to 4.9% slow with the step left to ngspice and within 0.19% with chgtol 1e-18. A fixed step of a 20,000th of an oversized window is not exact either, and the proposed proof list held only training and gate points and no figure for input charge.
     - high
     - Held for the training and gate decks (DR44, DR48). Every deck sets chgtol 1e-18. The reference is a fixed step halved until a halving moves no figure by more than 0.05% or 0.02 ps. The list adds the lightest load with the fastest and the slowest ramp at tt_n40C_0v60 for every arc edge, and input charge is held to 1%. The Monte Carlo, chain and path decks join the list when they are built.
     - ``three_points_hold_their_tenth`` and the other cases of ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``. The Monte Carlo, chain and path decks are pending with their parts (``project:monte_carlo``, ``project:depth_scaling`` and ``project:timed_paths``).
   * - R4-4
     - At 120 CPU seconds an arc edge, the Tcl fit of the 22 arc edges that the path check adds would take 22 minutes on 2 cores, more than the CI time that is left. The budget counted 24 cells where the specification names 12 cell and flavour pairs.
     - high
     - Held. The stack's drive tables start their march at the last point below the lowest output (DR45) and take about a sixth of their earlier time (DR51), the drive table lookup takes half its time (DR47), the capacitance search ranks its pairs with longer steps (DR52) and training runs one session per arc edge and temperature (DR53), all with equal figures, and crossings after the input ramp come from the settling integral (DR50). In the 2-core CI run of f62f61c the fit took about 18 CPU seconds an arc edge with the gate's predictions, after the finer integration steps of DR69. The budget of the specification's CI items, in ``doc/results/budget.md``, sums to about 51 minutes on 2 cores against the 55 kept for them, with the depth chains at a rate measured here, one hd chain a transient.
     - The run time table of ``doc/results/ci.md``, and the profile, the budget and the depth chains' runs of ``doc/results/budget.md``

Found in the simulation cost work
---------------------------------

These faults were found while moving the transients to ngspice's own step control, profiling the arc fit, the refinement and the tests, and trying a training set of six supplies. Each row names the runs that measured it. Their reports are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR44
     - Every training and gate transient ran a fixed step of at least a 20,000th of its window, and the window is sized for the slowest case, so most steps fell where the output had settled. On the step-control list of the CI plan (55 points that span the training grid of DR46, with the lightest load at the fastest and the slowest ramp at tt_n40C_0v60 for every arc edge), the decks of commit 957da92 took 670,945 time points and missed a tenth of the gate's bound at three points, worst hd nand3_1 C->Y fall at tt_125C_1v80 with an input of 2 window time scales (transition 1.55% off the converged run), and their input charge was up to 0.56% off. The gate's figures committed before this change could therefore be off by up to about a third of the bound at such points. On a first list of 36 points of the training grid of commit 957da92, leaving the step to ngspice with a print step of a 500th of the window took 18,584 time points and missed by 4.42 tenths in delay; with chgtol 1e-18 and trtol 1 it took 21,131 and still missed by 1.33 tenths, on hd inv_4 A->Y rise at tt_n40C_0v60 with the fastest ramp, where the output takes 1.7 us.
     - high
     - The largest step is the larger of a 1,000th of the input ramp and a 100th of the window time scale (both from measured currents, so the decks still do not read a card), scaled with the window on a retry. The decks set chgtol 1e-18 and trtol 0.5. On the list the rule took 82,456 time points, and its worst errors were -0.44, -0.35 and -0.10 tenths of the bound in delay, transition and input charge, all on hd nand3_1 A->Y rise at tt_n40C_0v60 with the fastest ramp. With trtol 1, on the 49 points of the list for the training grid of commit 957da92, the worst delay was -0.80 tenths, and on the ten fastest-ramp points at tt_n40C_0v60 a step of a 200th of the window time scale with trtol 1 gave -0.74 at twice the time points. A transient that takes more than 20,000 time points fails its run. In a run of the CI plan on 8 cores with the training set of commit 957da92, the gate's misses stayed at 7, 5, 0 and 1 hd points and 3, 1, 0 and 0 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, and the largest change of a worst ratio was hd nand3_1 C->Y rise at tt_085C_0v70, from 1.29 to 1.40 of the bound. In the 2-core CI run of 204569b, with the training set of DR46, the training took 385 s for 7,200 transients against 1,530 s in that of 337cf64 (0.107 against 0.425 CPU seconds a transient, with the model load of each session), and the gate 140 s against 439 s for 2,404 transients.
     - ``delay_just_past_its_tenth``, ``transition_just_past_its_floor``, ``charge_just_past_one_percent``, ``halving_just_past_convergence``, ``rows_just_past_the_limit_fail`` and ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``
   * - DR45
     - The arc fit took 133 CPU seconds for hd nand3_1 C->Y rise with 18 training corners, 106 of them in the stack's drive tables (5.9 s a corner). Of the march points of those tables, 91% lay below the lowest output of the table, where interpolation reads only the last of them.
     - medium
     - The march starts at the last step whose top node lies below the lowest output, found by bisecting the steps, because the top node rises with the step. On 18 tables (the six hd nand3_1 arc edges at three corners) the values were equal to the last digit and took 20 s instead of 100 s. The gate's records and corrections of the CI plan were equal, byte for byte, to those of a run without the change, and the Liberty files differed only in the commit named in their first comment. Each capacitance pair of the search is now scored once (the second round repeats most pairs of the first), and the Runge-Kutta stages call one slope procedure. On hd inv_4 A->Y fall and hd nand3_1 A->Y fall when B&C together, run side by side on two free cores, the fit took 83.8 s with the march alone and 55.8 s with both, with results equal to the last digit. The fit stage of the 2-core CI run of 204569b, which also predicts the gate's points, took 282 s against 655 s in that of 337cf64, about 56 CPU seconds an arc edge, then still above the target of about 20.
     - ``skipped_march_steps_leave_the_currents_unchanged`` and ``march_starts_past_the_first_step`` in ``tests/delay.test``, ``pair_scored_once`` in ``tests/fit.test``, and the run time table of ``doc/results/ci.md``
   * - DR46
     - With DR44 one hd point still missed the gate at tt_n40C_0v80 outside the two slowest inputs: nand3_1 C->Y rise transition -6.4% (1.29 of the bound) at 842.7 ns and 0.89 fF, the fourth slowest input of its grid, where the output transition leaves its fast-input value. At -40 C the window time scale of that arc is 601 ns at 0.75 V and 5.7 ns at 1.0 V, and the correction is interpolated across that span in 1/V_DD.
     - high
     - The training supplies are 0.6, 0.75, 0.9, 1.1, 1.35 and 1.8 V, none of them a held-out supply, with the training loads cut from six to five (indices 0, 1, 2, 4 and 6 of the kit's loads), so the CI plan still trains on 7,200 transients. It was chosen with the gate's results in view, in one trial. In a run of the CI plan on 8 cores, and again in the 2-core CI run of 204569b, the hd misses went from 7, 5, 0 and 1 points to 5, 1, 1 and 0 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, and the hdll misses from 3, 1, 0 and 0 to 2, 2, 0 and 0. No point misses at tt_n40C_0v80 in either flavour. hd inv_4 passes the gate, the interpolation budget and the leakage check at tt_025C_1v80 and is written there, the first held-out corner in the library, and signoff's median error against the kit's tables at that corner is 4.9%. The new misses are hd nand3_1 C->Y rise at the training corner tt_125C_1v80 (+6.4% at 87.8 ps and 0.89 fF) and hdll inv_4 A->Y fall at tt_085C_0v70 (-5.6% at the slowest input, 42.0 ns). hd nand3_1 passes the gate at tt_085C_0v70 but misses the interpolation budget there (1.13), and at tt_n40C_0v80 every cell misses the interpolation budget.
     - The held-out accuracy and gate points tables of ``doc/results/ci.md``, and the rows of ``signoff/pending``
   * - DR47
     - The tcltest suite ran its files one after another in one process, 369 s in the 2-core CI run of 204569b, while fit.test alone took 198 s and leakage.test 106 s. The integration of the output node was held up by the drive table lookup: about 700 lookups an integration at 19.5 us each, nearly all of its time, and integrations were 79% to 86% of the refinement of a table.
     - medium
     - Each test file runs in a tclsh of its own, as many at once as there are cores, and each file's output is printed whole, in file order. A file whose output has no counts line fails. The lookup clamps with comparisons rather than min and max and indexes the rows directly, which took it to 8.8 us with equal results. The refinement of hd nand3_1 at tt_085C_0v70 went from 246 s to 153 s on one core with the same grid and worst error, and in the 2-core CI run of c73ad99 the tests took 222 s.
     - ``passing_file_passes``, ``failing_test_fails``, ``file_that_exits_early_fails``, ``file_with_an_error_fails`` and ``output_follows_file_order`` in ``tests/runner.test``, the drive table lookup cases of ``tests/delay.test``, and the run time table of ``doc/results/ci.md``

   * - DR48
     - With DR44 a transient still ran to the end of its window, which is sized for the slowest case at 15 window time scales, at a largest step of a 100th of that scale, so every run took at least 1,500 time points, most of them after the output had settled, and a slow ramp took 1,000 more at a 1,000th of the ramp whether the output moved or not. Three training sessions of the CI plan (40 transients each, hd nand3_1 C->Y rise at tt_050C_0v60, hd inv_4 A->Y rise at tt_125C_1v80 and hd nand3_1 A->Y fall at tt_n40C_0v90) took 4.1 s, 6.2 s and 3.8 s on one core.
     - medium
     - Each run stops once the input ramp has ended and the output is within a 1,000th of V_DD of its final rail (ngspice's ``stop when``), so the window is only a bound, and the largest step is the larger of a 250th of the ramp and a 100th of the window time scale. Input charge is the charge of the switching event, up to that stop, in the product's runs and in the converged references alike. Each deck prints the time points of each transient, because a run that stops prints no count of its own. On the step-control list the rule took 16,111 time points against 82,456, and its worst errors were -0.44, +0.62 and -0.10 tenths of the bound in delay, transition and input charge. A 100th of the ramp missed the tenth at 12 points, by up to 3.74 tenths in transition at the slowest ramp at tt_n40C_0v60. With references that ran to the end of the window, the charge of hd nand3_1 B->Y and C->Y rise at 0.6 V missed by up to 1.74 tenths, because the stack's internal nodes keep drawing charge through the input's gate long after the output settles, so the old figure depended on the window. The same three sessions took 1.5 s, 2.0 s and 1.7 s. In a run of the CI plan on 8 cores the gate's misses stayed at 5, 1, 1 and 0 hd points and 2, 2, 0 and 0 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, no worst ratio of a cell and corner moved by more than 0.01 of the bound, and the worst interpolation miss of hd nand3_1 at tt_n40C_0v80 moved from A->Y rise (1.05) to B->Y rise (1.29).
     - ``run_stops_once_the_output_settles`` in ``tests/fit.test``, the time point cases and ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``

   * - DR49
     - The drive table held the net current J of an arc edge, pulling less opposing, in asinh form. It was interpolated bilinearly in asinh where the four corners of a table cell shared a sign, and linearly in current where they did not. The two rules disagree on a cell's edge, so J jumped where a lookup crossed from one cell to the next near the switching point: by up to 45% across a grid line of the input and 91% across one of the output on the table of hd inv_4 A->Y rise at 50 C and 0.75 V. The integration cannot follow a jump, and on 1,080 points (the 8 hd arc edges at 50 C and 0.75 V, -40 C and 0.6 V and 125 C and 1.8 V, by inputs of 10 ps to 100 ns and loads of 0.5 fF to 50 fF) it was off by up to 0.56 of the gate's bound in delay and 2.42 in transition (12.1%) against a converged integration of the same table, worst at the slowest input on the lightest load, with a mean of 0.021 of the bound. The converged integration takes explicit steps of at most a fifth of the node's time constant and a 1,000th of V_DD; halving both moved none of the 8 worst points by more than 1e-7.
     - high
     - Both networks' tables are kept apart, each bilinear in asinh form, and J is their difference after interpolation. It is continuous everywhere, and the switching point sits where the two interpolated currents meet. On the same 1,080 points the integration is within 0.050 of the bound in delay and 0.056 in transition of its converged run, with a mean of 0.004. In a run of the CI plan on 8 cores the gate's misses went from 5, 1, 1 and 0 hd points and 2, 2, 0 and 0 hdll points to 2, 2, 1 and 1 and 0, 1, 0 and 0 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80. The worst ratio of hd nand3_1 at tt_025C_1v80 fell from 2.56 to 1.87 of the bound, hdll inv_4 passes at tt_025C_1v80 (1.03 to 0.83) and hdll inv_4 at tt_085C_0v70 went from 1.11 to 1.03. hd inv_4 at tt_085C_0v70 rose from 1.04 to 1.26 and hd nand3_1 at the training corner tt_125C_1v80 from 1.28 to 1.42, both at the slowest inputs, and hd nand3_1 at tt_n40C_0v80 from 0.93 to 1.01, in transition at an input of 843 ns. The table of hd nand3_1 at tt_085C_0v70 now meets the interpolation budget (0.99 with 27 by 21 points, against 1.13 with 32 by 21), so that cell is written there.
     - ``lookup_is_continuous_across_cells``, ``lookup_is_zero_where_the_networks_meet`` and the other drive table lookup cases of ``tests/delay.test``, and the held-out table of ``doc/results/ci.md``

   * - DR50
     - After the input ramp the output was still integrated in steps of at most 1% of V_DD, which were 44% of all steps on the 1,080 points of DR49 with six table lookups each. The refinement of hd nand3_1 at tt_085C_0v70 took 115 s on one core, 81 s of it in 13,038 integrations and 21 s in the residual interpolation, which rebuilt the slopes of every training column on each call.
     - medium
     - Once the input has settled the output obeys C du/dt = -J(u), so each crossing after the ramp is C times the integral of du / J from the output's value at the ramp's end. Each model holds that integral over every output cell, by five-point Gauss-Legendre quadrature halved until two levels agree to a part in 1e9, and a crossing adds the partial cells at both ends. A cell where J is not positive stalls the output and fails the point by name, as does an integral that does not settle in 20 halvings. The residual interpolation prepares each training column's slopes once, with equal results. On the 1,080 points the mean error fell from 0.0040 to 0.0039 of the bound with the same worst points, the gate's figures of the 8-core run were unchanged at the printed precision, and the refinement of hd nand3_1 at tt_085C_0v70 took 78 s on one core (57 s in integrations, 9 s in the residual interpolation) with the same grid, with the code of ffb518c.
     - ``settling_integral_in_one_cell`` and ``settling_integral_across_cells`` (against the closed form of the integral of du / sinh), ``settling_integral_stalls_where_the_opposing_current_wins``, ``settling_integral_near_a_stall_is_undecided``, ``integration_by_hand_after_the_ramp``, ``integration_by_hand_during_the_ramp`` and ``integration_that_stalls_fails`` in ``tests/delay.test``

   * - DR51
     - After DR49 and DR50 the drive tables were more than half of the fit of an arc edge through a stack: 28.8 s of 51.4 s for the 18 training corners of hd nand3_1 C->Y rise on one core. One table of that arc at 50 C and 0.9 V took 33,239 evaluations of the device current: 13,260 in the search for the march's first step, which bisected the whole range of steps in every row, and 18,485 in the drain solves, which halve 24 times each.
     - medium
     - The search starts at the neighbouring row's answer and widens its steps until it brackets the first step, and the march reuses the points that the search evaluated. The drain solve finds the root by regula falsi on the logarithm of the current, replays the 24 halvings against it and checks both ends of the last interval, so that it returns the bisection's own answer, and it runs the bisection in full where the check fails. The device current reads its spline coefficients by index and takes its softplus inside expr. The same table took 9,351 evaluations, the drive tables of every arc edge of the CI plan at -40 C and 0.6 V and at 125 C and 1.8 V and the device currents on a grid of biases hashed the same as before, and the fit of hd nand3_1 C->Y rise took 28.0 s, 6.8 s of it in drive tables. In the 2-core CI run of 26f4a94 the fit took 198 s and the extraction 236 s, against 215 s and 302 s in that of ffb518c.
     - ``march_start_ignores_its_hint`` and ``drain_solve_equals_bisection`` in ``tests/delay.test``, and the run time table of ``doc/results/ci.md``

   * - DR52
     - After DR51 the capacitance search was about two thirds of the fit of an arc edge: 17.8 s of 28.0 s for hd nand3_1 C->Y rise on one core, in 24 pairs of 90 integrations, each with steps of at most 1% of V_DD, which only rank the pairs on a coarse grid.
     - medium
     - The search ranks pairs with steps of at most 4% of V_DD, and the chosen pair is then scored with the integration's own steps, so that the fit's score is that of the chosen pair as before. On the CI plan the search chose the same pair for all 10 arc edges with steps of 2% and of 4%, and the corrections of every arc edge hashed the same as with 1%. The 10 fits took 152 s in place of 247 s, run three at a time on one core each, with the code of 3b3ec62 against that of 2928ca3.
     - ``integration_step_given_by_the_caller`` in ``tests/delay.test``, and the run time table of ``doc/results/ci.md``

   * - DR53
     - With DR48 a training session held one arc edge at one corner, 40 transients of about 1.5 s in all, and each session loaded the kit's models anew, with 0.36 s of netlist loading. The six training sessions of hd nand3_1 C->Y rise at 50 C took 9.1 s on one core.
     - low
     - The jobs of one arc edge at one process and temperature run as one session, and each later supply alters the supply and the side inputs before its points. The same six supplies took 6.0 s as one session of 240 transients. The training samples of the CI plan are byte for byte those of separate sessions, so every figure stays as it was, and the training starts 30 sessions in place of 180.
     - ``session_of_two_supplies_matches_two_decks``, ``session_deck_alters_supply_and_side_inputs`` and ``session_of_two_temperatures_fails`` in ``tests/fit.test``, and the run time table of ``doc/results/ci.md``

   * - DR54
     - The CI plan judged hdll nand3_1 at no corner, and it saw 125 C only at the training corner tt_125C_1v80, whose gate rows are not held-out figures, so no run held the model to a held-out supply at 125 C.
     - high
     - hdll nand3_1 joins the CI plan, and tt_125C_0v70 replaces tt_125C_1v80 among the written corners, so that the gate sees -40 C at 0.8 V and 125 C at 0.7 V. In a run of the CI plan on 8 cores no hd point of the 512 at tt_125C_0v70 missed, and hd nand3_1 is written there, while hd inv_4 missed the interpolation budget there by 1.001. hdll missed at 1, 4, 2 and 2 points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80. hdll nand3_1 missed at every corner, by 1.29 of the bound in delay at the slowest input at tt_025C_1v80 and by 1.17, 1.05 and 1.25 in the transition of B->Y rise at the others. hdll inv_4 missed at tt_125C_0v70 (1.06) and, with the slower inputs that hdll nand3_1 adds to the flavour's transition index, at tt_085C_0v70 by 1.18 at 96.55 ns. The hd figures at the other corners were unchanged. The step-control list grew to 67 points, and at one of them, hdll nand3_1 B->Y fall when A&C at tt_125C_0v75 with the slowest ramp, the rule of DR48 missed its tenth by 1.03 in transition (``project:step_control``).
     - The held-out and grid tables of ``doc/results/ci.md``, and the rows of ``signoff/pending``

   * - DR55
     - On the 67 points of the step-control list the rule of DR48 missed its tenth at hdll nand3_1 B->Y fall when A&C at tt_125C_0v75, with an input of 2000 window time scales and a load of 17.05 fF: the transition was 0.52% long, 1.03 tenths of the bound. A 250th of that ramp is about 13 window time scales.
     - medium
     - The largest step stays a 250th of the ramp but is at most 5 window time scales, which changes only the training ramps of 2000 window time scales and the gate's inputs above about 750. The list was run, with the code of 8758ed1 and its limit set in turn, with limits of 8, 6.5, 6, 5, 4 and 3 window time scales, and the worst transition was 1.09, 0.63, 0.79, 0.59, 0.52 and 0.36 tenths, with 21,047, 22,927, 23,698, 25,806, 28,989 and 34,281 time points against 18,569 without a limit. The error does not fall steadily with the step above 5, so 5 was taken rather than the cheapest limit that held. The worst delay and input charge stayed at -0.44 and -0.10 tenths. In a run of the CI plan on 6 cores with the code of 8758ed1 the training took 57 s against 42 s with that of e1c9621, the gate's misses and the written files were unchanged, and one worst figure of a cell and corner moved, hd inv_4 A->Y fall at tt_n40C_0v80 from -1.4% to -1.3% in transition.
     - ``largest_step_follows_the_ramp_within_limits`` in ``tests/fit.test``, ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``

   * - DR56
     - At the slowest inputs on the lightest loads the gate missed because the model's switching point was a few millivolts from ngspice's, in checks run by hand with the code of 8758ed1 against DC sweeps. hd nand3_1 B->Y fall at tt_025C_1v80 switched at 0.8037 V against ngspice's 0.8007 V at 50% of the output, which at 1500 ps of input transition is 4.1 ps of delay, against the gate's miss of +3.7 ps in the CI run of 6b49747. hdll nand3_1 B->Y fall there was 10.6 mV off, and hdll inv_4 A->Y fall at tt_085C_0v70 spanned 23.7 mV of input between 20% and 80% of its output against ngspice's 25.4 mV. The residual, interpolated between training corners, does not follow these offsets.
     - high
     - A DC sweep of every arc's input, one ngspice session per cell, process and temperature with 2,000 steps from rail to rail, measures the input at 20%, 50% and 80% of the output at every training and predicted corner (176 sweeps in the CI plan, 31 s on 2 cores in the CI run of 4f9517f). The opposing network's current is scaled, per output column of the drive table, by the ratio of the two networks' currents at ngspice's switching point, with the log of the factor piecewise linear between the three levels, until the model switches within 1e-5 of V_DD of ngspice at each level. The opposing network is off once the input has passed, so the settled drive is left alone. Three options were run on the CI plan on 6 cores, the kept one with the code of 4f9517f and the other two with that code changed only where the option differs, against 2, 2, 0 and 1 hd and 1, 4, 2 and 2 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80 with DR55 alone. Moving each crossing by its DC offset over the ramp's rate, as a slow ramp would, left 5, 2, 0 and 0 hd and 5, 3, 0 and 1 hdll points, because at 1.8 V the slowest input is only about 60 time constants and the output lags its DC curve. The scaled opposing network left 4, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points, hdll nand3_1 passed at tt_085C_0v70 and tt_125C_0v70 and is written there, and hd nand3_1 passed the gate at tt_n40C_0v80 but missed the interpolation budget (1.08) and the leakage bound (-80.3%), so it was kept. Blending the training corners' DC levels in 1/V_DD and T, as the residual is blended, in place of a sweep at each predicted corner, left 5, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points, and hd inv_4 then missed at tt_025C_1v80 by 1.01, so the sweeps at every predicted corner were kept. The misses that remain are dynamic: hd inv_4 A->Y fall at tt_085C_0v70 took 14.56 ns of output transition for 6.9 ns of DC span at its input rate. A sweep of 8,000 steps, run once by hand with the code of 4f9517f, moved no level by more than 0.38 mV (at 0.6 V and -40 C).
     - ``tests/transfer.test`` (switching points by hand, both edges, the deck, missing levels, and the levels held in an ngspice operating point), and the held-out and grid tables of ``doc/results/ci.md``

Found in the third and fourth review repairs
--------------------------------------------

These faults were found by reading the code at commits beb7e3e and e1c9621 and reproducing each case. Each has a tcltest case that failed before its fix, except where the row says otherwise. The figures after the fixes come from the 2-core CI run of 76d46c5, and the figures before from the 2-core CI run of 4f9517f. Trials that were dropped ran on 6 cores with the code of 76d46c5 changed only where the row says.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR57
     - The input transition axis stopped short of the slowest output transition that it is meant to cover. The ratio of output transition to window time was read at the lightest load, where it is smallest (0.085 at 0.5 fF against 0.333 at 146.5 fF for hd nand3_1 A->Y fall at tt_125C_1v80), so every hd corner of the CI run of 4f9517f ended index_1 below the slowest output transition that the gate measured at its fastest input. At tt_025C_1v80 it ended at 1.5 ns against 1.56 ns (hd nand3_1 C->Y rise at 146.5 fF), at tt_125C_0v70 at 41.98 ns against 86.27 ns, and at tt_n40C_0v80 at 2,702 ns against 4,306 ns.
     - high
     - The ratio is the largest over the fastest input of every training load. With the largest over every training corner as well, in a trial, index_1 reached 7.9 ns at 1.8 V, because the ratio at 0.6 V is up to three times that at 1.8 V, and hd inv_4 then missed the interpolation budget at tt_025C_1v80 by 4.71. The ratio is therefore taken over the training corners of the interval of supplies and temperatures that holds the corner, the ones that the residual blends there. At a corner on a training supply that interval also takes the supply below it. index_1 now ends at 3.45 ns (hd) and 1.5 ns (hdll) at tt_025C_1v80 against 1.56 ns and 1.46 ns measured, and at 96.55 ns to 6,214 ns at the 0.7 V and 0.8 V corners against 86.27 ns to 4,306 ns. Over the eight flavour corners the axis ends 1.03 to 2.58 times above the slowest transition measured. The gate then sees slower inputs. Its misses went from 4, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points to 8, 1, 0 and 0 hd and 1, 4, 5 and 1 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80, on 2,336 and 2,288 points against 2,144 and 2,096. hd nand3_1 misses in fall delay at 1.8 V up to 3.89 of the bound at 2,475 ps, hdll inv_4 in rise delay at tt_125C_0v70 by 3.49 at 222 ns, and hdll nand3_1 in transition at 510.7 ns and 159.3 ns, so hd inv_4 at tt_025C_1v80 (interpolation 3.01 up to 3.45 ns) and hdll nand3_1 at tt_085C_0v70 and tt_125C_0v70 are no longer written. hd nand3_1 at tt_085C_0v70 and tt_125C_0v70 and hdll inv_4 at tt_025C_1v80 are written.
     - ``transition_ratio_rises_with_load``, ``transition_ratio_falls_with_load``, ``transition_ratio_takes_the_interval_of_the_corner`` in ``tests/refine.test``, the grid table of ``doc/results/ci.md`` and the rows of ``signoff/pending``
   * - DR58
     - The refinement ranked an interval by the first unexplained cell-centre miss of its row, because that miss raised the row's figure above 1 and later centres of the row were then skipped. A bump that vanishes on every grid line of {1, 3, 5} by {1, 3, 5} gave slew interval misses of 1.96 and 23.08 while the worst centre miss, 42.86, lay in the first interval.
     - medium
     - A centre is judged unexplained against the line misses taken before the centres are read, and each interval keeps the largest unexplained centre miss. The figures of DR57 come from the code with both changes.
     - ``unexplained_centres_keep_the_largest`` and its mirrored case in ``tests/refine.test``
   * - DR59
     - A pending row with a glob character was skipped by the verdict, so it could never fail for judging nothing.
     - medium
     - A wildcard row lists every cell or corner that it matches. It must match a cell that this run evaluated and that missed, and it must match no cell that passes. A liberty row of any other form is refused.
     - ``wildcard_row_*`` and ``garbled_liberty_row_fails`` in ``tests/heldout.test``
   * - DR60
     - Libraries of cells, corners or flavours that a plan dropped stayed in ``build/lib``, and the sign-off globs read them in a reused build folder.
     - medium
     - Before the Liberty stage, every file and folder under ``build/lib`` that the plan does not hold is removed.
     - ``libraries_outside_the_plan_are_removed`` in ``tests/refine.test``
   * - DR61
     - Nothing checked that a plan's held-out corners were not among its training corners.
     - medium
     - A plan that holds out a corner it also trains on is refused when it is read, with a message that names the corner.
     - ``heldout_corner_that_is_trained_on_is_refused`` and ``ci_plan_passes_its_checks`` in ``tests/refine.test``
   * - DR62
     - A retried transient multiplied its largest step by the retry's factor, so a slow-ramp point ran at a 15.6th of its ramp in place of the 250th that the step-control list holds.
     - high
     - A retry lengthens the window but keeps the step rule. A point that then runs past the time-point limit is named with the points that found no crossing. No point of the CI run of 4f9517f was retried outside the tests.
     - ``retry_keeps_the_largest_step``, ``point_that_never_switches_fails_by_name`` and ``slow_point_that_never_switches_is_named`` in ``tests/fit.test``
   * - DR63
     - The monotonic scan of a card read sources of 0 and 0.5 V only, while the raised-source terms are fitted up to 1.0 V. A card whose V_S V_DS spline is -0.55 everywhere passed, yet at V_S 0.8 V and V_G 1.95 V its current fell from 2.1454e-5 A at V_D 0.98 V to 2.1319e-5 A at 1.8 V.
     - high
     - The scan also reads every raised source (0.2, 0.4, 0.8 and 1.0 V). The 20 cards of the CI plan pass it, with a smallest rise of 0.34% a step (nfet_01v8 at 125 C, V_S 0.2 V), so the same cards are chosen. The scan takes about three times as long, at least 14 CPU s more for the 20 cards.
     - ``raised_source_bend_fails_monotonic_check`` and ``raised_source_bend_passes_at_0_and_0_5_volts`` in ``tests/extract.test``
   * - DR64
     - The test runner read the first counts line of a file's output, so a file that printed a counts line of its own and then failed was tallied as passing. ``raised_residuals_match_device_model`` computed both of its sides through the same compiled card, so a wrong sign or index in the raised-source splines moved both alike.
     - high
     - The runner passes each file a token made for the run and reads only the counts line that carries it. The residual test compares with currents worked out by ``tests/cases/extract/raised_hand.py`` with scipy's BSpline. In a copy of ``lib/``, each of 22 one-line changes of the spline code (a sign or an index) failed the new test and passed the old one.
     - ``fake_counts_line_ahead_fails`` and ``fake_counts_line_after_fails`` in ``tests/runner.test``, ``raised_residuals_match_hand_values`` in ``tests/extract.test``
   * - DR65
     - The leakage of a cell was checked only where it passed the gate, so a pending row quoted leakage from an older run, or none.
     - high
     - Every input state of every cell is checked at every written corner, 80 operating points for 16 cells of the CI plan, and the verdict names every miss of a cell, from the gate, the interpolation budget and leakage. hd and hdll nand3_1 at tt_025C_1v80, which miss the gate first, miss the leakage bound at A=1 B=0 C=0 by -70.9% and -71.7%.
     - ``main_job_judges_interpolation_and_leakage`` in ``tests/driver.test``, ``every_miss_of_a_cell_is_named`` and ``leakage_miss_behind_a_gate_miss_is_named`` in ``tests/heldout.test``, and the leakage table of ``doc/results/ci.md``
   * - DR66
     - The report's card table gave one sigma_dibl for both channels, the gate points table mixed training and held-out corners unmarked, the grid table printed 1.004 as 1.00 beside "no", and the run time table took its work column from the plan's size, so a cached extraction still reported 20 card fits.
     - medium
     - The card table shows each channel's n, V_T, beta, theta and sigma_dibl and names the terms it leaves out. Training corners are marked and held-out corners are summed apart. A ratio prints with enough digits to fall on its own side of 1. Each stage counts the ngspice runs it started and took from the cache, the card fits it ran and the arc fits and tables it computed or reused.
     - ``tests/report.test``, ``main_job_names_the_work_it_did``, ``remembered_results_are_counted`` and ``ngspice_runs_are_counted_as_started_and_cached`` in ``tests/driver.test``
   * - DR67
     - Three tests could not fail as meant. ``point_counts_do_not_depend_on_order`` changed a ratio rather than reversing the same records, no test went through the verdict call of the main job, and the step-control test named its cells, so it checked 20 of the 32 fastest and slowest entries at the coldest corner.
     - medium
     - The counts are compared on the same records in both orders, the main job runs with its stages replaced by canned results, so dropping the interpolation or the leakage argument of its verdict call fails, and the step-control test takes its cells and its coldest corner from the plan and expects 32 entries.
     - ``point_counts_do_not_depend_on_order`` in ``tests/heldout.test``, ``main_job_judges_interpolation_and_leakage`` in ``tests/driver.test``, ``list_holds_the_lightest_load_at_the_coldest_corner`` in ``tests/steps.test``
   * - DR68
     - The weak-inversion card grew as exp((V_GS - V_T) / (n U_T)) above threshold, to about 1e17 times the on-current at 1.8 V, so the stack march found no operating point and no arc could be integrated. The wi_default fault was then caught by missing predictions only.
     - medium
     - Above threshold the exponential continues as 1 + (V_GS - V_T) / (n U_T), which keeps the current and its slope continuous at threshold. A current held flat at its threshold value was tried first, and the switching-point match of DR56 then found no slope to match. In a run of the CI plan with the weak-inversion card on 6 cores, with the code of this row on 76d46c5, hd and hdll inv_4 and the rise edges of nand3_1 are fitted and miss the gate above threshold (hd inv_4 A->Y rise transition +19.3% at tt_025C_1v80, 3.85 of the bound). The six fall edges of nand3_1 still get no correction, because at the slowest training ramp the output rings about a stiff equilibrium near its starting rail and the integration takes more than its 20,000 steps. A step rule sized by the output's own movement integrated them, but it moved the ekv2 figures (hdll nand3_1 C->Y fall transition at tt_085C_0v70 to 2.73 of the bound), so it was not kept.
     - ``wi_matches_hand_value_below_threshold`` and ``wi_grows_linearly_above_threshold`` in ``tests/device.test``, and the wi_default fault of ``signoff/hd.toml``
   * - DR69
     - With the longer index_1 of DR57, five tables missed the interpolation budget after 20 inserted points an axis: hd inv_4 at tt_025C_1v80 (3.01), tt_125C_0v70 (1.63) and tt_n40C_0v80 (2.20), hdll inv_4 at tt_n40C_0v80 (1.70) and hd nand3_1 at tt_n40C_0v80 (1.11), in the 2-core CI run of 76d46c5. Four of them had used up the limit on a smooth model. hd inv_4 at tt_025C_1v80 did not meet the budget at any limit, because steps of 1% of V_DD put its delay up to 0.69 ps and its transition 1.33 ps off a converged integration at slow inputs (2860 ps at 12.44 fF), against a budget of 0.49 ps there, and that error jumps from one input transition to the next.
     - high
     - Each axis takes at most 32 inserted points, and a step of the integration moves the output by at most 0.5% of V_DD. At 0.5% the same points are within 0.08 ps and 0.16 ps of the converged run. Single tables refined with the code of 670d57c showed the two parts apart: with 32 points and 1% steps the four smooth tables met the budget (0.93 to 0.995 with 30 to 40 points an axis) and hd inv_4 at tt_025C_1v80 stayed at 3.01, and in a run of the CI plan with 0.3% steps and 20 points it came to 1.22. In a run of the CI plan on 6 cores with both changes on 670d57c, every table met the budget, the gate's misses were the same 20 points, and seven files were written in place of three: hd inv_4 at tt_025C_1v80, tt_125C_0v70 and tt_n40C_0v80, hd nand3_1 at tt_085C_0v70 and tt_125C_0v70, and hdll inv_4 at tt_025C_1v80 and tt_n40C_0v80. Signoff's median error against the kit's tables at tt_025C_1v80 is 4.6% for hd and 13.3% for hdll in that run, and its direct runs of the seven files passed. The fit took 62 s against 45 s and the refinement 109 s against 61 s on 6 cores, and in the 2-core CI run of f62f61c against that of 76d46c5 the fit took 147 s against 111 s, the refinement 209 s against 138 s and ``make check`` 1,040 s against 832 s, with all seven files and the same figures. With the weak-inversion card the finer steps took the rise edges of both inv_4 past the integration's 20,000 steps as well, so 8 of the 16 arc edges get no correction with that card, in a run of the CI plan on 6 cores with the code of 45d078c (``project:weak_inversion_form``).
     - ``default_step_holds_slow_inputs_of_inv_4`` in ``tests/delay.test``, on the corner model in ``tests/cases/delay``, and the grid table of ``doc/results/ci.md``
   * - DR70
     - hd and hdll nand3_1 missed the leakage bound at tt_025C_1v80 (-70.9% and -71.7% at A=1 B=0 C=0) and at tt_n40C_0v80 (-80.3% at A=1 B=1 C=0). Device currents printed by ngspice for hd nand3_1 at A=1 B=1 C=0 and tt_n40C_0v80 put 4.4e-17 A in the off device's channel and about 1.05e-14 A in each of the five junctions of the stack's diffusions above the bulk, drain and source alike, 5.27e-14 A in all. The card carries one junction term, at its drain and in V_DS, so inside a stack it leaked nearly nothing. The junction term could not simply be moved to every diffusion, because at 85 C and 125 C the card's drain leakage terms also carry channel current: with gate and source at the bulk, nfet_01v8 at 85 C and 0.8 V gave 1.59e-12 A on the card against 1.08e-14 A into the bulk, and counting the card's terms at every diffusion put the model 55% to 110% above ngspice.
     - high
     - One ngspice session per process corner sweeps each device's drain with gate and source at the bulk and reads the bulk current through a 0 V source, and S (1 - exp(-V / U_T)) + G V + K V exp(-F / V) is fitted to it at every extracted temperature, within 3.1% to 6.4% of it. In a stack, every device leaks that current to the bulk at its drain and at its source, and its channel carries the card's current less the junction current at V_DS, but never less than the card's channels alone. Where an inner node's junctions need more current at the march's first step than the off devices above carry, the march goes below that step. Drive tables keep the card as it was. In a run of the CI plan on 6 cores with the code of this row on 0f96144, every cell passed the leakage bound at every written corner, the worst being hd nand3_1 A=0 B=0 C=1 at tt_025C_1v80 (+22.4%), hd nand3_1 was written at tt_n40C_0v80 (-1.3% at A=1 B=0 C=1), and eight files were written.
     - ``tests/junction.test`` (the fit, the deck and its log, and stacks with junctions), ``stack_leaks_at_every_diffusion`` and ``cold_stack_marches_below_its_first_step`` in ``tests/leakage.test`` against ngspice, on the cards in ``tests/cases/leakage``, and the leakage table of ``doc/results/ci.md``
   * - DR71
     - With the weak-inversion card the steps of the output node rang about a stiff equilibrium 50 mV from the starting rail at slow inputs: hd nand3_1 A->Y fall at tt_050C_1v80, 564 ns and 0.5 fF, passed its 20,000 steps, so 8 of the 16 arc edges got no correction with that card. The step was explicit where the output's conductance, taken over 28 mV either side, made it look slow, and the linear implicit step held its conductance from the start of the step. At 100 ns that linear step passed over the point where the output leaves the equilibrium, and the transition came out 7% off a run with a tenth of the step. The ekv2 card rang in the same way at slow inputs, at up to 0.8 s a point.
     - high
     - A linear implicit step must hold at its own end to a tenth of the step's movement, or the implicit Euler step is solved in full by bisection, since the current rises with the output's distance from its rail and the residual has one root. A step that passes the node's equilibrium is solved in the same way where it is long against the time constant of the current across the step. A first rule solved every step that passed the equilibrium, and it moved the transition of hd nand3_1 B->Y fall at tt_n40C_0v80 by 0.31% between input transitions 0.2 ns apart, where the output turns after the Miller charge has lifted it past its rail, which took that table past the interpolation budget (1.25). The weak-inversion fixture now follows a step of a fifth of the default within 0.03%, and the turn within 0.006%. In a run of the CI plan on 6 cores with this row alone on 08088b2, the ekv2 fit took 60 s, 21 of 4,624 gate points missed against 20 before, and three capacitance pairs moved with the lower rms before the residual, with hdll inv_4 A->Y rise at tt_125C_0v70 going from 3.16 to 8.80 of the bound (DR72).
     - ``weak_inversion_card_integrates_slow_inputs``, ``turn_past_the_rail_follows_the_fine_step`` and the ``implicit_step_*`` cases in ``tests/delay.test``, on the models in ``tests/cases/delay``
   * - DR72
     - With training transients at x = slew / tau of 350 and 2000, the delay residual of hdll inv_4 A->Y rise at 0.5 fF was taken as 0.00458 of tau + slew at x = 1000 and 0.75 V, 125 C, where a transient there gives 0.00770, so the residual's rise between those x values was lost. At tt_125C_0v70 the point at 222 ns missed by 8.80 of the bound.
     - medium
     - Training also runs at x = 150 and 800, 14,400 transients in place of 11,520. With DR71 on 08088b2, in a run of the CI plan on 6 cores, that point comes to 2.43, 19 of 4,624 gate points miss, every table meets the interpolation budget, and nine files are written: hd inv_4 at tt_025C_1v80, tt_125C_0v70 and tt_n40C_0v80, hd nand3_1 at tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80, hdll inv_4 at tt_025C_1v80 and tt_n40C_0v80, and hdll nand3_1 at tt_085C_0v70. Two other changes were tried on that arc and corner alone and not kept. Each corner's output capacitance from an ngspice AC run at the DC 50% point (2.28 fF at 0.7 V against 1.98 fF fitted) took the figure from 8.80 to 7.62, and scaling the fitted capacitance by it to 8.37. Interpolation between 0.6 V and 0.75 V still misses there, because at x = 1000 the residual is 0.00211 at 0.6 V, 0.00747 at 0.7 V and 0.00770 at 0.75 V.
     - the held-out gate and ``signoff/pending``
   * - DR73
     - The report showed no figure of the weak-inversion card, so it could not show that the card misses the held-out points above threshold.
     - medium
     - ``bin/pulse-margin forms --model wi`` runs the fit and the gate's transients with the weak-inversion card and keeps its records, with no verdict, and ``make check`` runs it after ``run``. The report's model-forms table gives each held-out corner's worst ratio for both cards, and marks a corner above threshold where V_DD is above every device's V_T from the paper's gm/ID extraction at that temperature. In a run of the CI plan on 6 cores with the code of DR71 to DR73 on 08088b2, every corner is above threshold, and the weak-inversion card misses at 3,793 of the 4,624 points with a worst of 5.45 at tt_025C_1v80 and 14.23 at tt_085C_0v70, against 19 points and 3.74 for ekv2.
     - ``forms_*`` in ``tests/report.test``, ``compare_mode_keeps_records_and_stops`` and ``forms_of_the_default_model_fail`` in ``tests/driver.test``, and the wi_default fault of ``signoff/hd.toml``
   * - DR74
     - Nothing compared the stack solver's internal nodes with a second simulation, so a wrong device order in a chain would have shown only through the fitted correction, which can absorb it at the training corners.
     - medium
     - ``stack::operating_point`` bisects a chain's first node until its top meets a held output and returns every node, and ``stack::op_deck`` holds an arc's input, side inputs and output in an ngspice operating point with the bulks on sources of their own. For hd nand3_1 B->Y fall at tt_025C_1v80 with B and Y at 0.9 V, in the test's run with the code of c06dd55, the model's nodes are 21.43 mV and 755.43 mV against ngspice's 21.71 mV and 756.45 mV, and its current is 0.87% above ngspice's 15.26 uA (755.44 mV with the cards of DR76). With B moved to the top of the stack the upper node comes to 38.3 mV and the current to -10.5%, and with B at the bottom the lower node to 656 mV and the current to +21.0%, so a check of 5 mV and 5% passes the netlist's order and fails both others.
     - ``stack_nodes_match_an_operating_point`` in ``tests/leakage.test`` (runs ngspice), and the ``operating_point_*``, ``op_deck_*``, ``parse_op_*`` and ``chain_nodes_*`` cases in ``tests/stack.test``
   * - DR75
     - The CI plan's held-out corners no longer showed the misses of stacked networks between training supplies that a review found at corners kept out of the project.
     - medium
     - The CI plan holds out and writes tt_025C_1v20, a supply between the training supplies 1.1 and 1.35 V at a temperature that is not trained. In a run of the CI plan on 6 cores with this row on 343278c, hd nand3_1 passes there (worst 0.73 of the bound, A->Y rise transition) and is written, hd inv_4 misses at one slow input (A->Y fall transition 1.18 at 7935 ps and 0.5 fF), hdll inv_4 at the same point (1.01), and hdll nand3_1 misses at 20 of 312 points, 17 of them in fall delay at inputs of 38 ps and less (up to 1.12), and in transition up to 1.39 at 466.5 ps. Each stands in ``signoff/pending``.
     - the held-out gate, ``signoff/hd.toml`` and ``signoff/hdll.toml``
   * - DR76
     - With the source raised, the ekv2 card of pfet_01v8_hvt at -40 C was 5.2% off at V_S 0.8 V, V_DS 0.1 V and V_GS 0.5 V, where ngspice gives 26 fA. Below that gate voltage ngspice's current settles at about 11 fA, the drain's junction to the bulk, which sees V_DB = 0.9 V there, while the card took its junction and conductance terms at V_DS and came 10% under that floor.
     - medium
     - The card's junction and conductance terms take the drain's voltage to the bulk, and GIDL keeps V_DS. Where the source is at the bulk nothing changes. In a stack, the channel current less the measured junction current (DR70) takes that junction at the same voltage. In a run of the CI plan on 6 cores with this row on c06dd55, every card's worst error on the raised-source rows is at most 4.5% (pfet_01v8_hvt at -40 C), the other cards' figures moved by at most 0.1 point, and the gate's misses, the written files and the leakage table's worst state were those of DR75, with hd nand3_1 B->Y fall at tt_025C_1v80 at 1.272 ps in place of 1.277 ps.
     - ``channel_shares_leave_out_drain_leakage`` and ``inline_ekv2_current_matches_device_model_raised`` in ``tests/extract.test``, and the fit-error table of ``doc/results/ci.md``
   * - DR77
     - A run that exited 0 with no measures, or with ``nan``, entered the cache, and a later run with a working ngspice took the empty entry again, so the stage failed the same way until the folder was deleted by hand. A cached log was read with no check, so one edited value moved a training delay and the fit went on.
     - high
     - A run enters the cache only with every output its deck declares: each measure, each plain vector it prints and a non-empty file for each ``wrdata``. Anything else is kept apart as KEY.incomplete with the names it lacks and ngspice's first lines, and runs again next time. Training and the gate, which retry a point that never crosses, take an incomplete run's measures, and every other stage stops on it. Each entry keeps the SHA-256 of its files in ``result.sha256``, and an entry whose files no longer match, or that has none, runs again. The other cases of the cache integrity issue (nested includes in the key, stale temporary folders, per-plan outputs and the checks of a plan before work) are not built yet.
     - ``declared-outputs-of-a-deck``, ``quiet-run-is-kept-apart-and-run-again``, ``nan-measure-is-incomplete``, ``missing-wrdata-file-is-incomplete``, ``edited-cache-entry-runs-again``, ``entry-without-checksums-runs-again`` and ``intact-entry-is-read-from-the-cache`` in ``tests/ngspice.test``, with a fake ngspice on PATH, and ``clean_exit_without_value_fails`` in ``tests/leakage.test``
   * - DR78
     - After DR76, hdll nand3_1 at tt_n40C_0v80 had no leakage figure in the state A=1 B=0 C=0 (chain march ended at 0.112 V, below 0.8 V) in the 2-core CI run of 968dc67. In the off middle device, what the card adds to its channels beyond the measured junction of DR70 is the difference of two fits of the same junction, about 4e-17 A against 1e-14 A each, and it fell from 4.11e-17 A at 0.11 V of drain to 3.99e-17 A at 0.4 V. The level's current then fell with its drain, and no first node lifted the stack's top past 0.112 V. The cards of c06dd55 had the same dip and passed by the march's chance.
     - medium
     - That difference is held at its largest below the drain voltage, from a table on 10 mV steps with the source at the bulk made when a stack is prepared, so each level's current rises with its drain, and where the difference rises it is taken as it is. Taking the junction 10% larger, the junction fit's limit, also solved the state, but a single off device then leaked 0.1 of its junction less than its card. In a run of the CI plan on 6 cores with this row on 968dc67, every cell passes the leakage bound at every written corner, hdll nand3_1 A=1 B=0 C=0 at tt_n40C_0v80 is at -1.2%, the worst is hd nand3_1 A=0 B=0 C=1 at tt_025C_1v80 at +23.7% against +22.4% in the CI run of 968dc67, because the held difference is larger where it dips at 25 C too, and the gate's 41 misses are those of DR75.
     - ``cold_hdll_stack_reaches_its_output`` in ``tests/leakage.test`` against ngspice, on the cards in ``tests/cases/leakage``, ``single_device_leaks_as_its_card`` in ``tests/junction.test``, and the leakage table of ``doc/results/ci.md``
