Design review
=============

Before design work started, the plan went to reviewers who had no part in it and who received only the requirements and the plan. Each finding below gives the failing case, its severity, the fix (or the reason there is none) and the test or run that covers it. DR15 and DR16 came later, from a trial fit of the device model and from timing parallel ngspice runs. A cover marked pending is not built yet and stands as a row in ``signoff/pending``. The measurements behind the rows are kept, by row, in *Design review measurements*.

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
     - With the drain tied to the gate, gm/ID tends to 1/V_G near 0 V, so a plateau search that starts there gives every card an n below the range check of 1.0 to 2.0.
     - high
     - The plateau is searched only above 5 U_T and where the current is at least 100 times the gmin floor. The 0 V point is never used.
     - ``tests/extract.test`` (``plateau_of_committed_sweep_gives_n``, ``plateau_skips_first_steps``)
   * - DR2
     - At -40 C the default gmin of 1e-12 S carries more current than an off device, which moves the supply floor of hd o22ai_1.
     - high
     - Every extraction and floor deck sets gmin to 1e-15 in its own text, so the value is part of the cache key.
     - ``.option gmin=1e-15`` in ``decks/extract.sp``. The brute-force floor of hd o22ai_1 at -40 C is pending (``project:floors``).
   * - DR3
     - The kit's sf and fs letters are reversed for these devices, so a floor bisection that tests only the easy output level lands far below the brute-force floor.
     - high
     - Both output levels are tested at both sf and fs, and the skew of each corner is taken from the measured currents.
     - pending (``project:floors``)
   * - DR4
     - No constant factor for three stacked nfet_01v8 follows the stack's current over supply and temperature, and the best one misses the nand3_1 fall at 0.8 V and 25 C.
     - high
     - The stack of each arc is solved with the model at every supply and temperature.
     - The stack solver test against a hand calculation, and the ``heldout`` gate on nand3_1 at tt_n40C_0v80 and tt_085C_0v70
   * - DR5
     - The select arc of mux2i_1 first charges an internal node through one hvt PMOS, so its delay times I_on over V_DD spreads widely with temperature. xor2_1 has the same structure.
     - high
     - Such arcs are split into stages at channel-connected components, and each stage has its own network and tau.
     - ``tests/switch.test`` finds the two stages of xor2_1 (``xor2-positive-arc-has-two-stages``). The gate on mux2i_1 and xor2_1 is pending (``project:cells:mux2i_1`` and ``project:cells:xor2_1``).
   * - DR6
     - For hd inv_4, t50 I_on / (C_L V_DD) drifts with supply and temperature, so one constant misses tt_n40C_0v80, and the effect of an input slew also changes with supply.
     - high
     - I_on is the mean of the network current at V_DS = V_DD and V_DD/2 with DIBL, and F and G take v = V_T / V_DD as a second argument. A correction per supply band is kept ready in case the gate still fails.
     - The ``heldout`` gate at tt_n40C_0v80 in every CI run
   * - DR7
     - Monte Carlo with a cell copy per sample for every arc edge would take hours of CPU per corner, and a transient of many inv_4 copies is slow and large.
     - high
     - One arc per class is measured, with at most 100 copies in a transient. CI measures four classes at one corner and the full plan measures every class.
     - pending (``project:monte_carlo``), and the stage times that ``make check`` prints
   * - DR8
     - With one device per geometry in each deck, sigma of V_T rests on 100 draws, so a correct model would often miss the 0.02 bound on sigma/mean.
     - high
     - Each of the 100 decks holds 20 devices of each geometry.
     - pending (``project:monte_carlo``)
   * - DR9
     - ``signoff`` holds every table to 5% or 2 ps also at the centre of a table cell, where model and interpolation errors add, and a missed delay of a characteriser cannot be listed as pending.
     - medium
     - The model aims at 4%. An index point is added wherever bilinear interpolation at a cell centre, in both axes at once, is more than 1% or 0.4 ps from the model, whichever is larger (DR24).
     - ``tests/delay.test`` (``lookup_off_grid_first_cell``, ``lookup_last_interval``, ``residual_off_grid_both_axes``, ``residual_last_interval``), ``tests/refine.test`` (DR24), and ``signoff`` ``arcs`` at every CI corner
   * - DR10
     - At 0.6 V and -40 C the rise time of hd inv_4 grows steeply with load, so a window that ends soon after the edge misses the slow ones, and a tighter step does not help.
     - medium
     - The window and step are sized from the predicted delay. A missing edge is retried at most twice, each time with a window four times longer, and every run is bounded by its step count.
     - ``tests/fit.test`` (``short_window_is_retried_and_passes``, ``point_that_never_switches_fails_by_name``)
   * - DR11
     - Doubling U_T halves n, below the range check. No card is written, so the scipy refit has nothing to compare, and ``signoff`` does not count a build that stops as a catch.
     - medium
     - The fault is a command fault whose ``says`` is the message of the range check.
     - The ``ut_doubled`` fault (``tests/faults/ut_doubled.patch``)
   * - DR12
     - With the weak-inversion model as the default, the product leaves every arc that misses out of the library, so ``arcs`` has nothing left to fail.
     - medium
     - The ``heldout`` gate also fails on every miss that is not in ``signoff/pending``, and the fault is a command fault on that gate.
     - The ``wi_default`` fault, whose command is ``bin/pulse-margin heldout``. With the weak-inversion card no arc can be integrated through the training points, so every arc misses without a prediction and the gate fails on misses that are not listed.
   * - DR13
     - The two devices' n are close, so swapping them moves I_on by less than the 5% of ``arcs`` after refitting (an estimate).
     - medium
     - The scipy refit compares n with the written card within 1%.
     - The ``n_swapped`` fault (``tests/faults/n_swapped.patch``) with ``check/refit.py`` as its command
   * - DR14
     - Loading the combined models with ``.lib`` took many times longer per session than the section's own ``.param`` and ``.include`` lines, which gave the same current.
     - medium
     - Each deck writes the lines of its section, read from the combined file at run time.
     - ``tests/ngspice.test`` (``dr14-section-lines-match-lib-load``)
   * - DR15
     - One channel of the paper's expression with theta leaves pfet_01v8_hvt far off at -40 C, because the hvt PMOS has an edge channel with a lower threshold than its main one.
     - high
     - The card is the sum of two channels of the paper's expression, fitted over the bias range that the delay uses. The single channel remains as ``--model ekv``.
     - The extraction fit-error table in ``doc/results/ci.md``
   * - DR16
     - ngspice starts two threads per run unless ``num_threads`` is set, and it ignores ``OMP_NUM_THREADS``, so parallel runs slowed each other down.
     - high
     - Every run folder holds a ``.spiceinit`` with ``set num_threads=1``.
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
     - Held. F and G are gone, and the output node's equation is integrated through the input ramp with the model's network currents (DR18).
     - The ``heldout`` gate, whose last point lies in the last slew interval, and ``signoff`` ``arcs``
   * - R2-2
     - The held-out temperatures are 0, 25 and 85 C, so an arc that is wrong only at -40 C or 125 C is never seen.
     - high
     - Held in part. The CI gate runs at tt_n40C_0v80, a training temperature with a held-out supply. The gate at 125 C with held-out supplies is not in the CI plan yet.
     - ``tests/heldout.test``, and the gate at tt_n40C_0v80. The remaining corners stand as ``project:heldout_extremes`` in ``signoff/pending``
   * - R2-3
     - A class of arcs for the sigma check joins inv_4 (four fingers drawn apart) with nand3_1 (one finger), so a sigma model that is too low can pass on inv_4 while nand3_1 misses.
     - medium
     - Not built yet. The class will also hold the number of independently drawn fingers, and the measured arc of each class will be the one with the largest predicted sigma/mean.
     - ``project:monte_carlo`` in ``signoff/pending``
   * - R2-4
     - Windows sized from the model under test break the fault runs and change every deck, so the faults repeat every transient.
     - medium
     - Held. Windows and time steps come from the current that ngspice measured in the extraction sweeps, scaled by width and stack depth, never from a card.
     - ``tests/fit.test`` (short window retried, point that never switches), and the ``wi_default`` fault, whose training runs come from the cache
   * - R2-5
     - index_1 stops at the cell's own slowest output, but a slower cell of the library can drive it.
     - medium
     - Held. At each corner, index_1 of every cell of a flavour is extended to the largest output transition of any cell of that flavour, as estimated from measured data (DR25).
     - ``index_extends_past_the_largest_transition`` in ``tests/refine.test``, and ``signoff`` ``arcs`` on the extended tables

Found during the first build
----------------------------

These faults were found while building the first cells. The last column names the test or run that now guards each one.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The hdll netlists give every transistor sa, sb and sd and the hd netlists none, and cards extracted without them put every hdll arc far off.
     - high
     - Every device is extracted as the cells instantiate it, with its sa, sb and sd. The hdll cards are nfet_01v8_lod and pfet_01v8_hvt_l018.
     - ``deck_device_matches_netlist_transistor`` in ``tests/extract.test``, and the device keys in ``tests/stack.test``
   * - DR18
     - A trial fit of delay as a linear sum of terms in tau, the slew and the switching voltage missed widely at points outside the training corners, and a constant parasitic capacitance cannot serve both small and large loads.
     - high
     - The output node's equation C dV/dt = I(V_in, V_out) is integrated through the ramp with the model's network current, a fitted parasitic and Miller capacitance, and a residual per training corner in units of tau plus the input transition, interpolated in 1/V_DD and T.
     - The ``heldout`` gate and ``signoff`` ``arcs``
   * - DR19
     - ekv2 cards fitted on the drain-tied sweep and the V_D = 1.8 V sweep alone were far off in the on region of an inverter.
     - high
     - The extraction also sweeps V_G at eleven drain voltages and fits ekv2 on that grid, with more weight in the on region.
     - The fit-error table in ``doc/results/ci.md`` and the extraction's rms limit of 15%
   * - DR20
     - A transient step bounded only by the input ramp gave hd inv_4 a long transition at 1.8 V and 125 C with a slow input on the lightest load.
     - medium
     - The time step is also bounded by a twentieth of the output's time scale from the measured current.
     - The training and ``heldout`` transients
   * - DR21
     - Interpolating the drive table in asinh of the current across a sign change moves the switching point toward the middle of the table cell, so hd nand3_1 B->Y fall at a slow input read a delay of 0.
     - high
     - Cells of the table whose corners differ in sign are interpolated in current.
     - ``lookup_across_a_sign_change`` in ``tests/delay.test``
   * - DR22
     - The gate at three points off the grid passed hd inv_4 at tt_085C_0v70, and ``signoff`` then found its rise transition short between grid points. A missed slew cannot be pending, so the run failed.
     - high
     - The gate runs at the centre of every cell of the unrefined grid and along its edges (DR88), so a cell is written only where the model holds all over its grid.
     - ``points_off_the_grid_and_along_its_edges`` in ``tests/heldout.test``, and the gate in every CI run
   * - DR23
     - With training loads at every other kit index, the residual was interpolated across a factor of ten in load, and hdll inv_4 rise missed between the kit's loads even at a training corner.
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
     - Grid refinement stopped at its point limit and went on as if the interpolation budget held, with only a warning for the cell centres, and the limit also counted the points added above the kit's input transitions (R3-3).
     - high
     - The budget is 1% or 0.4 ps, whichever is larger, the limit counts inserted points only, and a centre miss that neither of its intervals explains refines both axes. A table that still misses at the limit is a miss with its worst figure and must stand in ``signoff/pending`` like a gate miss.
     - ``tests/refine.test`` (``ratio_just_past_one_percent``, ``ratio_just_past_four_tenths_of_a_picosecond``, ``table_at_the_limit_is_a_miss_with_its_figure``, ``limit_counts_inserted_points_only``, ``centre_miss_refines_both_axes``), and the table grids in ``doc/results/ci.md``
   * - DR25
     - A point where the model gave no prediction counted as perfect interpolation (a miss of 0.0), and the extension of index_1 skipped such points.
     - high
     - A missing value is an infinite miss and stops refinement of that table. index_1 is extended from measured data alone, so the gate's decks are the same with any model card (and DR57 takes the ratio over every training load).
     - ``ratio_of_a_missing_value_is_infinite`` and ``missing_prediction_stops_as_a_miss`` in ``tests/refine.test``, ``interpolation_without_prediction_misses`` in ``tests/heldout.test``
   * - DR26
     - The capacitance search scored the corrections on six samples picked by index arithmetic for a smaller grid, so on the 11 by 7 grid two corners of the grid were missing.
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
     - A second retry path in the run pool was used only by its own tests, while the arc fit retried with its own loop.
     - low
     - One retry path is kept, in the arc fit's measurement.
     - ``short_window_is_retried_and_passes``, ``retry_keeps_job_order_and_reruns_only_misses``, ``every_point_that_never_switches_is_named`` and ``failed_ngspice_is_named`` in ``tests/fit.test``
   * - DR31
     - On 2 cores the stages of the CI of commit 1af3f4f took nearly all of the time allowed, and most of ``signoff``'s share went to three faults that fitted every card and arc again.
     - high
     - The CI plan is a fixed sample that extracts at tt only and runs the arc fit and the refinement in one Tcl worker per core. Arc fits and refined tables are kept under ``build/memo`` by the package source and their inputs, so a fault reruns only what its patch changes.
     - The run time table of ``doc/results/ci.md``, and ``tests/refine.test`` (``same_inputs_are_not_fitted_again``, ``changed_code_is_fitted_again``)

Third review
------------

The third review read the plan for the accuracy work and the build at commit 1af3f4f, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The plan budgeted a tenth of the fitting and held-out transients that it asks for, and the transients alone would take most of the CI hour on 2 cores.
     - high
     - Held. The budget is counted in transients. CI runs a fixed sample sized to 60 minutes on 2 cores and measured with taskset, and the full plan runs outside CI.
     - The run time table of ``doc/results/ci.md``, and ``project:full_plan`` in ``signoff/pending`` for the full plan
   * - R3-2
     - If training points or windows were sized from the fitted card, the n-swap fault would change every deck's key and rerun every training transient, and each model form would need a training set of its own.
     - medium
     - Held. Training points, windows and the slew index extension come from currents that ngspice measured in the extraction sweeps at the corner's own temperature.
     - ``training_decks_of_ekv2_and_wi_cards_are_identical`` and ``training_decks_need_no_cards`` in ``tests/fit.test``
   * - R3-3
     - At tt_n40C_0v60 index_1 of hd inv_4 needs many points before refinement, and hd nand3_1 B->Y falling at 1.8 V and 0.5 fF crosses zero, so a relative rule drives refinement to its limit and a table at the limit could never be written.
     - high
     - Held. The interpolation budget is 1% or 0.4 ps, whichever is larger, and the limit counts inserted points only (DR24). The wider extension ratio above the kit's range was not tried.
     - ``ratio_just_past_four_tenths_of_a_picosecond`` and ``limit_counts_inserted_points_only`` in ``tests/refine.test``
   * - R3-4
     - Cards were extracted at exactly the held-out temperatures, while a 50 C training corner and a user's 60 C corner would run on interpolated cards that no gate had judged.
     - high
     - Held. The plan extracts at the temperature of every corner it trains, gates or writes, and a card is never interpolated in temperature (DR33).
     - ``plan_with_a_sixty_degree_corner_extracts_at_sixty`` in ``tests/refine.test``, ``cards_at_an_unextracted_temperature_fail`` and ``window_needs_a_sweep_at_the_corner_temperature`` in ``tests/fit.test``, and the gate at 25 and 85 C
   * - R3-5
     - At 0.6 V a rising inv_4 stage is much slower than a falling one, so a chain of depth 1 tilts a 1/sqrt(depth) fit.
     - medium
     - Not built yet. The depth study will use depths 2, 4, 8, 16 and 32, both input edges and about 7 chains per depth per deck.
     - ``project:depth_scaling`` in ``signoff/pending``

Found in the accuracy work
--------------------------

These faults were found while building the five-supply training set, the cards at each corner's own temperature and the leakage check, and then the drain and raised-source terms of the card.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - At commit 1af3f4f about a third of the gate's points missed at tt_n40C_0v80, spread over the whole grid. The correction was trained at too few supplies, and the card's own error changed sign between them.
     - high
     - The correction is trained at five supplies by -40, 50 and 125 C, on a grid picked by leaving training points out and predicting them from the rest, and the cards were rebuilt (DR34).
     - The gate points table of ``doc/results/ci.md``
   * - DR33
     - The transient windows took the measured current of the nearest of five fixed temperatures, and a card at any other temperature was interpolated, so a 50 C training corner and a user's 60 C corner ran on cards that no gate had judged.
     - high
     - The plan extracts at the temperature of every corner it trains, gates or writes, and windows use the sweep at the corner's own temperature. A card at a temperature that was not extracted is an error, and the interpolation code is gone.
     - ``plan_with_a_sixty_degree_corner_extracts_at_sixty`` and ``extra_plan_temperatures_are_kept`` in ``tests/refine.test``, ``window_needs_a_sweep_at_the_corner_temperature`` and ``cards_at_an_unextracted_temperature_fail`` in ``tests/fit.test``
   * - DR34
     - The two-channel card was far off at -40 C over the on region, and the error was structured: theta switched on with a kink at threshold, and the low-drain and moderate-inversion regions carried errors of opposite sign.
     - high
     - The card adds a smooth overdrive in theta, an edge-channel DIBL, a held quadratic DIBL, a drain factor on the reverse current and a gate spline of ln I solved inside the fit. A card whose current falls with V_G or V_D on the monotonic scan is fitted again without the spline.
     - The fit error table of ``doc/results/ci.md``, and ``tests/device.test`` (``correction_spline_*``, ``quadratic_dibl_is_held_past_the_sweep``) and ``tests/extract.test`` (``inline_ekv2_current_matches_device_model``, ``fitted_card_is_monotonic``)
   * - DR35
     - The card carried channel current only, so at V_G = 0 it missed the junction floor and GIDL, and hd inv_4 leaked far less than ngspice with its input high and more with its input low at 125 C.
     - high
     - The card adds a junction current, a conductance and a GIDL term against V_DS, fitted on the grid rows at V_G = 0. The run compares a written cell with an ngspice operating point at gmin 1e-15 and leaves it out beyond 25%.
     - ``tests/leakage.test``, the leakage table of ``doc/results/ci.md``, and the leakage items of ``signoff``
   * - DR36
     - The chain march evaluates upper stack devices with their drain at up to twice the supply, where a quadratic DIBL term turned the threshold back up, stopped the march and cost four nand3_1 arc edges their correction.
     - high
     - The quadratic term is held at its value at 1.98 V above that drain voltage, and the fit keeps it from turning either threshold back up below 1.98 V.
     - ``quadratic_dibl_is_held_past_the_sweep`` in ``tests/device.test``
   * - DR37
     - With 15 training corners the arc fit spent most of its time in the stack's drive tables, and scoring the capacitance search on a third of the corners was tried and moved a nand3_1 figure too far.
     - medium
     - The stack solver evaluates cards compiled to a flat list, with the softplus and the spline written out, with equal results. The capacitance search still scores every training corner.
     - ``tests/device.test`` and ``tests/stack.test``, which run through the compiled card, and the run time table of ``doc/results/ci.md``
   * - DR38
     - The residual was interpolated linearly in log(slew / tau) and in log load, so the predicted tables had kinks along lines that no grid axis follows, and a table missed the interpolation budget at its point limit.
     - high
     - The residual is interpolated by PCHIP (the slopes of Fritsch and Butland) in log x and in log load, held at both ends.
     - ``interpolation_keeps_a_peak``, ``interpolation_has_no_kink_at_a_sample``, ``residual_off_grid_both_axes`` and ``residual_last_interval`` in ``tests/delay.test``, whose expected values come from scipy's PchipInterpolator
   * - DR39
     - After DR34 the on-region error at a fixed V_GS changed sign along V_DS, which no function of V_GS alone can follow, and a second spline without a limit on its size traded against beta and bent a card's current back.
     - high
     - The correction gains a drain spline on the same knots, scaled by 1 - exp(-V_DS / 0.2 V), and every free spline coefficient enters the residuals with a ridge weight of 0.3. A card that bends back is fitted again with the gate spline alone, then with none.
     - The fit error table of ``doc/results/ci.md``, ``drain_correction_at_a_knot`` and ``correction_exponent_matches_the_compiled_card`` in ``tests/device.test``, ``correction_recovers_known_splines``, ``ridge_shrinks_the_correction`` and ``committed_grid_fits_inside_limits`` in ``tests/extract.test``
   * - DR40
     - With its source raised, nfet_01v8 carried far more current than the card, whose threshold lift of (n - 1) V_S was far too large, and the stack solver evaluates the upper devices of nand3_1 there.
     - high
     - The extraction adds gate sweeps with the source raised, and the card gained a body coefficient fitted last on those rows with the rest of the card held. The raised-source rows stayed above the 5% target (``project:raised_source_card``).
     - ``raised_row_matches_a_single_device_deck`` and ``raised_worst_picks_greater_miss_*`` in ``tests/extract.test``, and the raised-source rows of the fit error table of ``doc/results/ci.md``. The body coefficient and its three device tests gave way to the terms of DR43.
   * - DR41
     - After DR40 every hd miss at tt_n40C_0v80 and tt_085C_0v70 sat at the fastest inputs on the lightest loads, because the fastest training transition was slow against the model's own time constant and the residual is held below it.
     - high
     - The training transitions are 0.005, 0.04, 0.3, 2, 10, 60, 350 and 2000 window times, steps of about 0.8 decades, still with 8 by 6 loads per corner.
     - The gate points table of ``doc/results/ci.md``
   * - DR42
     - With DR41, hd nand3_1 passed at tt_n40C_0v80, and signoff then failed its arcs item on a leakage state other than the all-low one that the check compared, because each diffusion at the supply leaks to the bulk.
     - high
     - The leakage check compares every input state of a cell with its own DC run and keeps the state with the largest error, so a cell that misses in any state is left out and listed with that state. DR70 adds the junction floor of stacks.
     - ``worst_state_*`` and ``inv_4_states_are_both_inputs`` in ``tests/leakage.test``, and the leakage table of ``doc/results/ci.md``
   * - DR43
     - After DR40 the raised-source rows were still far off at worst, and the stack solver marches the upper devices of a nand3_1 stack to sources past the extracted rows.
     - high
     - A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its n by 1 - kappa V_S, and four raised-source splines follow what the lift leaves, all fitted last on the raised rows with the rest held. The deck adds a source of 1.0 V.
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
     - ngspice's default chgtol of 1e-14 C is larger than every cell node's charge at 0.6 V, so its truncation-error control does not act and deep chains came out slow, and the proposed proof list held no figure for input charge.
     - high
     - Held for the training and gate decks (DR44, DR48). Every deck sets chgtol 1e-18, and the step-control list, which adds the lightest load at the fastest and the slowest ramp of every arc edge at the coldest corner, is held to a converged fixed step, with input charge to 1%.
     - ``three_points_hold_their_tenth`` and the other cases of ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``. The Monte Carlo, chain and path decks are pending with their parts (``project:monte_carlo``, ``project:depth_scaling`` and ``project:timed_paths``).
   * - R4-4
     - The Tcl fit of the arc edges that the path check adds would take more than the CI time that is left, and the budget counted 24 cells where the specification names 12 cell and flavour pairs.
     - high
     - Held. The drive tables, the lookup, the capacitance search and the training sessions were made cheaper with equal figures (DR45, DR47, DR51 to DR53), and crossings after the ramp come from the settling integral (DR50).
     - The run time table of ``doc/results/ci.md``, and the profile, the budget and the depth chains' runs of ``doc/results/budget.md``

Found in the simulation cost work
---------------------------------

These faults were found while moving the transients to ngspice's own step control, profiling the arc fit, the refinement and the tests, and trying a training set of six supplies.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR44
     - Every training and gate transient ran a fixed step of at least a 20,000th of its window, mostly after the output had settled, and still missed a tenth of the gate's bound at points of the step-control list.
     - high
     - ngspice's step control runs below a largest step of the larger of a 1,000th of the input ramp and a 100th of the window time scale, and the decks set chgtol 1e-18 and trtol 0.5. A transient that takes more than 20,000 time points fails its run.
     - ``delay_just_past_its_tenth``, ``transition_just_past_its_floor``, ``charge_just_past_one_percent``, ``halving_just_past_convergence``, ``rows_just_past_the_limit_fail`` and ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``
   * - DR45
     - Most of the arc fit's time went to the stack's drive tables, and most of their march points lay below the lowest output of the table, where interpolation reads only the last of them.
     - medium
     - The march starts at the last step whose top node lies below the lowest output, found by bisecting the steps. Each capacitance pair is scored once, and the Runge-Kutta stages call one slope procedure, all with equal results.
     - ``skipped_march_steps_leave_the_currents_unchanged`` and ``march_starts_past_the_first_step`` in ``tests/delay.test``, ``pair_scored_once`` in ``tests/fit.test``, and the run time table of ``doc/results/ci.md``
   * - DR46
     - With DR44, hd nand3_1 C->Y rise still missed at tt_n40C_0v80 at a slow input, where the window time scale of that arc changes steeply between the training supplies 0.75 and 1.0 V.
     - high
     - The training supplies are 0.6, 0.75, 0.9, 1.1, 1.35 and 1.8 V, with five training loads in place of six. It was chosen with the gate's results in view, in one trial.
     - The held-out accuracy and gate points tables of ``doc/results/ci.md``, and the rows of ``signoff/pending``
   * - DR47
     - The tcltest suite ran its files one after another in one process, and the integration of the output node spent nearly all its time in the drive table lookup.
     - medium
     - Each test file runs in a tclsh of its own, as many at once as there are cores, with its output printed whole in file order, and a file whose output has no counts line fails. The lookup clamps with comparisons and indexes the rows directly, with equal results.
     - ``passing_file_passes``, ``failing_test_fails``, ``file_that_exits_early_fails``, ``file_with_an_error_fails`` and ``output_follows_file_order`` in ``tests/runner.test``, the drive table lookup cases of ``tests/delay.test``, and the run time table of ``doc/results/ci.md``
   * - DR48
     - With DR44 a transient still ran to the end of its window, which is sized for the slowest case, so most time points fell after the output had settled.
     - medium
     - Each run stops once the input ramp has ended and the output is within a 1,000th of V_DD of its final rail, and the largest step is the larger of a 250th of the ramp and a 100th of the window time scale. Input charge is taken up to that stop.
     - ``run_stops_once_the_output_settles`` in ``tests/fit.test``, the time point cases and ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``
   * - DR49
     - The drive table was interpolated bilinearly in asinh where a table cell's corners shared a sign and linearly in current where they did not, and the two rules disagree on a cell's edge, so the net current jumped near the switching point.
     - high
     - Both networks' tables are kept apart, each bilinear in asinh form, and the net current is their difference after interpolation, which is continuous everywhere.
     - ``lookup_is_continuous_across_cells``, ``lookup_is_zero_where_the_networks_meet`` and the other drive table lookup cases of ``tests/delay.test``, and the held-out table of ``doc/results/ci.md``
   * - DR50
     - After the input ramp the output was still integrated in small steps, and the residual interpolation rebuilt the slopes of every training column on each call.
     - medium
     - Each crossing after the ramp is C times the integral of du / J from the output at the ramp's end, held per output cell by Gauss-Legendre quadrature. Each training column's slopes are prepared once.
     - ``settling_integral_in_one_cell`` and ``settling_integral_across_cells`` (against the closed form of the integral of du / sinh), ``settling_integral_stalls_where_the_opposing_current_wins``, ``settling_integral_near_a_stall_is_undecided``, ``integration_by_hand_after_the_ramp``, ``integration_by_hand_during_the_ramp`` and ``integration_that_stalls_fails`` in ``tests/delay.test``
   * - DR51
     - After DR49 and DR50 the drive tables were more than half of the fit of an arc edge through a stack, spent in a march-start search over every row and in drain solves that halve 24 times.
     - medium
     - The search starts at the neighbouring row's answer, and the march reuses the points it evaluated. The drain solve finds the root by regula falsi and checks it against the bisection's own answer, with equal results.
     - ``march_start_ignores_its_hint`` and ``drain_solve_equals_bisection`` in ``tests/delay.test``, and the run time table of ``doc/results/ci.md``
   * - DR52
     - After DR51 the capacitance search was most of the fit of an arc edge, in integrations whose fine steps only rank the pairs.
     - medium
     - The search ranks pairs with steps of at most 4% of V_DD, and the chosen pair is then scored with the integration's own steps.
     - ``integration_step_given_by_the_caller`` in ``tests/delay.test``, and the run time table of ``doc/results/ci.md``
   * - DR53
     - A training session held one arc edge at one corner, and each session loaded the kit's models anew.
     - low
     - The jobs of one arc edge at one process and temperature run as one session, which alters the supply and the side inputs between supplies. The samples are byte for byte those of separate sessions.
     - ``session_of_two_supplies_matches_two_decks``, ``session_deck_alters_supply_and_side_inputs`` and ``session_of_two_temperatures_fails`` in ``tests/fit.test``, and the run time table of ``doc/results/ci.md``
   * - DR54
     - The CI plan judged hdll nand3_1 at no corner, and it saw 125 C only at the training corner tt_125C_1v80, so no run held the model to a held-out supply at 125 C.
     - high
     - hdll nand3_1 joins the CI plan, and tt_125C_0v70 replaces tt_125C_1v80 among the written corners.
     - The held-out and grid tables of ``doc/results/ci.md``, and the rows of ``signoff/pending``
   * - DR55
     - On the step-control list the rule of DR48 missed its tenth in transition at hdll nand3_1 B->Y fall when A&C at tt_125C_0v75 with the slowest ramp, where a 250th of the ramp spans many window time scales.
     - medium
     - The largest step stays a 250th of the ramp but is at most 5 window time scales.
     - ``largest_step_follows_the_ramp_within_limits`` in ``tests/fit.test``, ``three_points_hold_their_tenth`` in ``tests/steps.test``, and the step-control table of ``doc/results/ci.md``
   * - DR56
     - At the slowest inputs on the lightest loads the gate missed because the model's switching point was a few millivolts from ngspice's, an offset that the interpolated residual does not follow.
     - high
     - A DC sweep of every arc's input at every training and predicted corner gives the input at 20%, 50% and 80% of the output, and the opposing network's current is scaled until the model switches at those points.
     - ``tests/transfer.test`` (switching points by hand, both edges, the deck, missing levels, and the levels held in an ngspice operating point), and the held-out and grid tables of ``doc/results/ci.md``

Found in the third and fourth review repairs
--------------------------------------------

These faults were found by reading the code at commits beb7e3e and e1c9621 and reproducing each case. Each has a tcltest case that failed before its fix, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR57
     - The input transition axis stopped short of the slowest output transition that it must cover, because the ratio of output transition to window time was read at the lightest load, where it is smallest.
     - high
     - The ratio is the largest over the fastest input of every training load, taken over the training corners of the interval of supplies and temperatures that holds the corner.
     - ``transition_ratio_rises_with_load``, ``transition_ratio_falls_with_load``, ``transition_ratio_takes_the_interval_of_the_corner`` in ``tests/refine.test``, the grid table of ``doc/results/ci.md`` and the rows of ``signoff/pending``
   * - DR58
     - The refinement ranked an interval by the first unexplained cell-centre miss of its row, and skipped the later and larger centre misses of that row.
     - medium
     - A centre is judged unexplained against the line misses taken before the centres are read, and each interval keeps the largest unexplained centre miss.
     - ``unexplained_centres_keep_the_largest`` and its mirrored case in ``tests/refine.test``
   * - DR59
     - A pending row with a glob character was skipped by the verdict, so it could never fail for judging nothing.
     - medium
     - A wildcard row lists every cell or corner that it matches, so it must match a cell that this run evaluated and that missed, and no cell that passes. A liberty row of any other form is refused.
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
     - A retried transient multiplied its largest step by the retry's factor, so a slow-ramp point ran far coarser than the step-control list holds.
     - high
     - A retry lengthens the window but keeps the step rule. A point that then runs past the time-point limit is named with the points that found no crossing.
     - ``retry_keeps_the_largest_step``, ``point_that_never_switches_fails_by_name`` and ``slow_point_that_never_switches_is_named`` in ``tests/fit.test``
   * - DR63
     - The monotonic scan of a card read sources of 0 and 0.5 V only, so a card whose raised-source spline bent its current back at a source of 0.8 V passed.
     - high
     - The scan also reads every raised source (0.2, 0.4, 0.8 and 1.0 V).
     - ``raised_source_bend_fails_monotonic_check`` and ``raised_source_bend_passes_at_0_and_0_5_volts`` in ``tests/extract.test``
   * - DR64
     - The test runner read the first counts line of a file's output, so a file that printed a counts line of its own and then failed passed, and ``raised_residuals_match_device_model`` computed both of its sides through the same compiled card.
     - high
     - The runner passes each file a token made for the run and reads only the counts line that carries it. The residual test compares with currents worked out by ``tests/cases/extract/raised_hand.py`` with scipy's BSpline.
     - ``fake_counts_line_ahead_fails`` and ``fake_counts_line_after_fails`` in ``tests/runner.test``, ``raised_residuals_match_hand_values`` in ``tests/extract.test``
   * - DR65
     - The leakage of a cell was checked only where it passed the gate, so a pending row quoted leakage from an older run, or none.
     - high
     - Every input state of every cell is checked at every written corner, and the verdict names every miss of a cell, from the gate, the interpolation budget and leakage.
     - ``main_job_judges_interpolation_and_leakage`` in ``tests/driver.test``, ``every_miss_of_a_cell_is_named`` and ``leakage_miss_behind_a_gate_miss_is_named`` in ``tests/heldout.test``, and the leakage table of ``doc/results/ci.md``
   * - DR66
     - The report's card table gave one sigma_dibl for both channels, the gate points table mixed training and held-out corners unmarked, the grid table printed a ratio just above 1 as 1.00 beside "no", and the run time table took its work column from the plan's size.
     - medium
     - The card table shows each channel's parameters, training corners are marked, a ratio prints with enough digits to fall on its own side of 1, and each stage counts the work it did and reused.
     - ``tests/report.test``, ``main_job_names_the_work_it_did``, ``remembered_results_are_counted`` and ``ngspice_runs_are_counted_as_started_and_cached`` in ``tests/driver.test``
   * - DR67
     - Three tests could not fail as meant: a counts test changed a ratio rather than reversing the same records, no test went through the verdict call of the main job, and the step-control test named its cells.
     - medium
     - The counts are compared on the same records in both orders, the main job runs with its stages replaced by canned results, and the step-control test takes its cells and its coldest corner from the plan.
     - ``point_counts_do_not_depend_on_order`` in ``tests/heldout.test``, ``main_job_judges_interpolation_and_leakage`` in ``tests/driver.test``, ``list_holds_the_lightest_load_at_the_coldest_corner`` in ``tests/steps.test``
   * - DR68
     - The weak-inversion card grew exponentially above threshold, so the stack march found no operating point, no arc could be integrated, and the wi_default fault was caught by missing predictions only.
     - medium
     - Above threshold the exponential continues as 1 + (V_GS - V_T) / (n U_T), which keeps the current and its slope continuous at threshold.
     - ``wi_matches_hand_value_below_threshold`` and ``wi_grows_linearly_above_threshold`` in ``tests/device.test``, and the wi_default fault of ``signoff/hd.toml``
   * - DR69
     - With the longer index_1 of DR57, five tables missed the interpolation budget at 20 inserted points an axis, and hd inv_4 at tt_025C_1v80 missed at any limit, because integration steps of 1% of V_DD put its slow-input figures off a converged integration.
     - high
     - Each axis takes at most 32 inserted points, and a step of the integration moves the output by at most 0.5% of V_DD.
     - ``default_step_holds_slow_inputs_of_inv_4`` in ``tests/delay.test``, on the corner model in ``tests/cases/delay``, and the grid table of ``doc/results/ci.md``
   * - DR70
     - hd and hdll nand3_1 missed the leakage bound in stacked states, because an off stack leaks through the junctions of every diffusion above the bulk while the card carried one junction term, at its drain and in V_DS.
     - high
     - An ngspice DC run per process corner measures each device's junction current to the bulk, and a stack leaks that current at every drain and source, with each channel carrying the card's current less the junction but never less than the card's channels alone.
     - ``tests/junction.test`` (the fit, the deck and its log, and stacks with junctions), ``stack_leaks_at_every_diffusion`` and ``cold_stack_marches_below_its_first_step`` in ``tests/leakage.test`` against ngspice, on the cards in ``tests/cases/leakage``, and the leakage table of ``doc/results/ci.md``
   * - DR71
     - With the weak-inversion card the output node's steps rang about a stiff equilibrium near the starting rail at slow inputs and ran out of steps, and the linear implicit step passed over the point where the output leaves that equilibrium.
     - high
     - A linear implicit step must hold at its own end to a tenth of the step's movement, or the implicit Euler step is solved in full by bisection. A step that passes the node's equilibrium and is long against the current's time constant is solved in the same way.
     - ``weak_inversion_card_integrates_slow_inputs``, ``turn_past_the_rail_follows_the_fine_step`` and the ``implicit_step_*`` cases in ``tests/delay.test``, on the models in ``tests/cases/delay``
   * - DR72
     - With training transients at x = slew / tau of 350 and 2000, the residual's rise between them was lost, and hdll inv_4 A->Y rise missed at tt_125C_0v70 at a slow input.
     - medium
     - Training also runs at x = 150 and 800.
     - the held-out gate and ``signoff/pending``
   * - DR73
     - The report showed no figure of the weak-inversion card, so it could not show that the card misses the held-out points above threshold.
     - medium
     - ``bin/pulse-margin forms --model wi`` runs the fit and the gate's transients with that card and keeps its records, with no verdict. The report's model-forms table gives each held-out corner's worst ratio for both cards and marks the corners above threshold.
     - ``forms_*`` in ``tests/report.test``, ``compare_mode_keeps_records_and_stops`` and ``forms_of_the_default_model_fail`` in ``tests/driver.test``, and the wi_default fault of ``signoff/hd.toml``
   * - DR74
     - Nothing compared the stack solver's internal nodes with a second simulation, so a wrong device order in a chain would have shown only through the fitted correction, which can absorb it at the training corners.
     - medium
     - ``stack::operating_point`` returns every node of a chain at a held output, and ``stack::op_deck`` holds the same arc in an ngspice operating point. A check of 5 mV and 5% passes the netlist's order and fails both others.
     - ``stack_nodes_match_an_operating_point`` in ``tests/leakage.test`` (runs ngspice), and the ``operating_point_*``, ``op_deck_*``, ``parse_op_*`` and ``chain_nodes_*`` cases in ``tests/stack.test``
   * - DR75
     - The CI plan's held-out corners no longer showed the misses of stacked networks between training supplies that a review found at corners kept out of the project.
     - medium
     - The CI plan holds out and writes tt_025C_1v20, a supply between the training supplies 1.1 and 1.35 V at a temperature that is not trained.
     - the held-out gate, ``signoff/hd.toml`` and ``signoff/hdll.toml``
   * - DR76
     - With the source raised, the ekv2 card of pfet_01v8_hvt at -40 C fell below ngspice's drain junction floor, because it took its junction and conductance terms at V_DS while the junction sees the drain's voltage to the bulk.
     - medium
     - The card's junction and conductance terms take the drain's voltage to the bulk, and GIDL keeps V_DS. In a stack, the channel current less the measured junction takes that junction at the same voltage.
     - ``channel_shares_leave_out_drain_leakage`` and ``inline_ekv2_current_matches_device_model_raised`` in ``tests/extract.test``, and the fit-error table of ``doc/results/ci.md``
   * - DR77
     - A run that exited 0 with no measures, or with ``nan``, entered the cache and was taken again by later runs, and a cached log was read with no check.
     - high
     - A run enters the cache only with every output its deck declares, anything else is kept apart as KEY.incomplete and runs again, and each entry keeps the SHA-256 of its files in ``result.sha256``. DR79 to DR84 cover the other cases of the cache integrity issue.
     - ``declared-outputs-of-a-deck``, ``quiet-run-is-kept-apart-and-run-again``, ``nan-measure-is-incomplete``, ``missing-wrdata-file-is-incomplete``, ``edited-cache-entry-runs-again``, ``entry-without-checksums-runs-again`` and ``intact-entry-is-read-from-the-cache`` in ``tests/ngspice.test``, with a fake ngspice on PATH, and ``clean_exit_without_value_fails`` in ``tests/leakage.test``
   * - DR78
     - After DR76, hdll nand3_1 at tt_n40C_0v80 had no leakage figure in the state A=1 B=0 C=0, because the off middle device's current above its junction, the difference of two fits, fell as its drain rose and the chain march ended short.
     - medium
     - That difference is held at its largest below the drain voltage, from a table on 10 mV steps made when a stack is prepared, so each level's current rises with its drain.
     - ``cold_hdll_stack_reaches_its_output`` in ``tests/leakage.test`` against ngspice, on the cards in ``tests/cases/leakage``, ``single_device_leaks_as_its_card`` in ``tests/junction.test``, and the leakage table of ``doc/results/ci.md``

Found in the cache and plan repairs
-----------------------------------

These faults were found by trying each case on commit 1af3f4f or 62e66c6.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR79
     - The cache key hashed only the deck's top-level include paths with size and mtime, so a line appended to a nested kit file (corners/tt/legacy.spice) or a same-size edit of continuous/models_fet.spice left every key unchanged.
     - high
     - The key holds the SHA-256 of every file a deck loads, following nested .include and .lib FILE SECTION lines, each file hashed once a process.
     - ``cache-key-follows-same-size-edit``, ``cache-key-follows-nested-include``, ``cache-key-include-cycle-ends``, ``cache-key-of-missing-nested-file`` and ``cache-key-of-tt-section-reaches-nested-kit-files`` in ``tests/ngspice.test``
   * - DR80
     - A run stopped by a signal left KEY.tmp.PID folders for ever, and killing tclsh left its ngspice running.
     - medium
     - ngspice runs under a shell whose watcher kills it when the pipe from tclsh closes, and folders of ended processes are removed when a process first runs ngspice.
     - ``killed-child-leaves-no-ngspice`` and ``stale-run-folders-are-removed`` in ``tests/ngspice.test``
   * - DR81
     - A wrdata name inside a foreach loop (``sweep_{$temp_c}.dat``) was accepted when one file of the loop existed, so a run that wrote one temperature and printed an Error line entered the cache.
     - medium
     - The name is expanded for every value of the loops around it, and every file must hold data.
     - ``one-of-three-looped-files-is-incomplete`` and ``nested-looped-file-missing-is-incomplete`` in ``tests/ngspice.test``
   * - DR82
     - Two plans in one checkout overwrote each other's samples, predictions, report and Liberty.
     - medium
     - Each plan keeps them under ``build/plans/NAME``, and the content-keyed cache, the memo and the kit stage are shared.
     - ``small_plan_loads`` in ``tests/plan.test``, and the 2-core CI run of 1bb35c6, which wrote the CI plan's ten files under ``build/plans/ci``
   * - DR83
     - Plans were checked piecemeal or not at all, so a bad plan or ``PULSE_MARGIN_JOBS`` value crashed late, was found only after the fit, was trained at a rounded value, wrote a corner twice or passed without a word, and a Tcl error gave no file or line.
     - medium
     - The whole plan and the job count are checked when they are read, before any ngspice run, with one message that names the plan file.
     - ``tests/plan.test``
   * - DR84
     - ``build/memo`` entries and ``cards.dict`` were read unchecked, so one edited memo value reached a written library.
     - medium
     - Both carry SHA-256 checksums. A memo entry that fails is computed again, and cards that fail are fitted again by the extraction and refused by every reader.
     - ``edited_memo_entry_is_computed_again`` and the ``checked_dict_*`` cases in ``tests/refine.test``, and ``edited_cards_fail_to_read_and_are_fitted_again`` in ``tests/fit.test``
   * - DR85
     - A plan with no corner at 25 C stopped in the report after writing Liberty, with the gate's verdict unprinted, and a plan other than ci failed on rows of ``signoff/pending`` about cells it does not hold.
     - low
     - The card tables take the extracted temperature nearest 25 C, the verdict is printed when Liberty or the report fails, and rows outside the plan are counted and left unjudged. A plan names the list of misses it answers to (``pending``), the CI plan ``signoff/pending``, because a CI row such as hd inv_4 at tt_025C_1v20 failed a one-cell plan whose own training made that cell pass. A plan that names no list fails its run on any miss.
     - ``cards_without_25C_take_the_nearest`` and ``shown_temperature_is_the_nearest_to_25C`` in ``tests/report.test``, ``rows_outside_the_plan_are_left_unjudged`` in ``tests/heldout.test``, ``verdict_is_printed_when_the_report_fails`` in ``tests/driver.test``, ``pending_list_must_be_a_project_file`` in ``tests/plan.test``, and a run of ``tests/cases/plan/small.tcl`` with the code of 1bb35c6, which wrote hd inv_4 at both its corners (worst 0.98 of the bound at tt_025C_1v20) and exited 0
   * - DR86
     - A garbled netlist line was reported as a line of the subcircuit and by the file's base name.
     - low
     - The message names the kit file relative to PDK_ROOT and its own line, through a line map for the converted hdll CDL.
     - the ``kit-hd-*-fails-at-file-line`` and ``kit-hdll-*`` cases in ``tests/kit.test``
   * - DR87
     - A second run started 0.3 s after the first removed the first run's Liberty folder and its fit workers read the second plan's files, and a run that failed early (PDK_ROOT at an empty folder) left the earlier run's Liberty and report as they were, with nothing to tell them apart.
     - medium
     - A run holds ``build/lock`` for its length and refuses a second run with the holder's process named, taking over a lock whose process has ended. A run removes its plan's Liberty and report before it starts, keeping only the step-control records, which name their own run.
     - ``run_held_by_a_live_process_is_refused``, ``lock_of_an_ended_process_is_taken_over`` and ``failed_run_leaves_no_old_liberty_or_report`` in ``tests/plan.test``

Found in the written-table check
--------------------------------

These faults were found by comparing written tables with ngspice between their entries.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR88
     - The gate checked cell centres and grid corners, so tables missing ngspice at the lightest load were written.
     - high
     - It adds edge points, probes and points between written entries, and judges written values.
     - ``tests/heldout.test``, ``tests/refine.test``
   * - DR89
     - No hd cell was written at tt_025C_1v80, so signoff compared no hd table with the kit's.
     - medium
     - Runs fail without a cell of each flavour there. Training adds inputs of 25 window time scales.
     - ``kit_corner_*`` in ``tests/driver.test``, ``tests/make.test``
   * - DR90
     - Written hd inv_4 at tt_025C_1v80 missed by 1.01 of the bound between entries, where the model alone was at 0.85 (CI plan, code of 4e74a3b).
     - low
     - Interpolation keeps half the room that the model's worst gate error around it leaves.
     - CI plan probe, ``tests/refine.test``
