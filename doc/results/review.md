# Design review measurements

These are the measurements behind the rows of the *Design review*, filed by row ID under the section that holds the row. Each figure names the run or commit that made it where one is known, and otherwise the section's note says where its figures came from. A row with no measurement has no entry.

## First review

The rows of the first review name no run. DR15 and DR16 came later, from a trial fit of the device model and from timing parallel ngspice runs.

### DR1

With the drain tied to the gate, gm/ID of nfet_01v8 is 200 /V at 5 mV, which gives n = 0.19. With the plateau searched above 5 U_T and at least 100 times the gmin floor, n is 1.35 for nfet_01v8 and 1.30 for pfet_01v8_hvt.

### DR2

At -40 C the default gmin of 1e-12 S carries 0.41 pA at 0.4 V in all five corners, more than an off device. The floor of hd o22ai_1 then reads 0.617 V instead of 0.510 V.

### DR3

At 0.6 V and 25 C, sf gives nfet_01v8 976 nA (tt 184 nA) and pfet_01v8_hvt 2.2 nA (tt 16.3 nA). A bisection that tests only the easy level gave o22ai_1 0.373 V against a brute force of 0.617 V, nand3_1 0.315 V against 0.543 V and a21oi_2 0.370 V against 0.608 V.

### DR4

Three stacked nfet_01v8 carry 0.143 of the current of one device at 0.6 V and -40 C, and 0.439 at 1.8 V. The best constant factor leaves about 51% error on the training points and misses the nand3_1 fall at 0.8 V and 25 C by 26%.

### DR5

At 0.6 V, 5 fF and 50 ps the select arc of mux2i_1 has a delay of 8.11 us, 155 ns and 12.5 ns at -40, 25 and 125 C, and delay times I_on over V_DD spreads over a factor of 30.

### DR6

With the current of ngspice itself (hd inv_4, 100 fF, step input), t50 I_on / (C_L V_DD) moves from 0.590 at 1.8 V to 0.670 at 0.6 V and -40 C, so one constant misses tt_n40C_0v80 by 5.7% on the fall and 8.1% on the rise. With an input slew of two step delays the delay is 1.758 step delays at 1.8 V and 2.259 at 1.0 V. With I_on taken as the mean of the network current at V_DS = V_DD and V_DD/2 with DIBL, the same figure spreads only from 0.53 to 0.57 in the same runs.

### DR7

Each cell copy takes about 0.15 s to set up. A standard error of 0.005 on a sigma/mean of 0.27 needs about 1,700 samples, which for all 124 arc edges is about 9 CPU hours per corner. One transient of 300 inv_4 copies took 157 s and 2.2 GB.

### DR8

On 100 draws, sigma of V_T has a relative standard error of 7.1%. For hd nand3_1 rising at 0.6 V that is 0.019 of sigma/mean at 25 C and 0.035 at -40 C, so a correct model would miss the 0.02 bound about one time in three.

### DR9

A model error of 4% plus 2% from interpolation reaches 6% at a cell centre.

### DR10

At 0.6 V and -40 C, hd inv_4 rises in 1.71 us at 0.5 fF and in 233 us at 0.563 pF. A window that ends 0.9 us after the edge misses it, and a 1 ms window with a 1 ns step had not finished after 60 s.

### DR11

Doubling U_T halves n to about 0.65.

### DR13

At 25 C, n is 1.350 for nfet_01v8 and 1.295 for pfet_01v8_hvt. After refitting, swapping them moves I_on by -0.4% to +3.6% at 0.7 and 0.8 V (an estimate), which is inside the 5% of `arcs`.

### DR14

Loading the combined models with `.lib` took 5.2 to 7.0 s per session. The section's own `.param` and `.include` lines took 0.25 s and gave the same current (4.68587e-7 A). Over 100 Monte Carlo decks the difference is 10 minutes of CI.

### DR15

One channel of the paper's expression with theta, fitted from 0.45 V to 1.8 V with the drain tied to the gate, leaves pfet_01v8_hvt up to 114% off at -40 C and 22% at 25 C, and nfet_01v8 20% off at -40 C. With such cards the on-current alone misses supplies outside the training set by up to 10%. With two channels the worst error is 4% to 5% for nfet_01v8 and 2% to 11% for pfet_01v8_hvt.

### DR16

Eight parallel runs of a 500 ns inv_4 transient took 13.8 s and 107 s of CPU, against 1.0 s for one run alone. With `set num_threads=1` in each run folder the same eight runs took 1.5 s.

## Second review

The second review worked its cases by reading the plan, without simulation.

### R2-3

A sigma model 10% low can pass on inv_4 while nand3_1 misses by 0.027.

### R2-4

The weak-inversion card predicts delays many orders too short, so windows sized from it break the fault runs.

## Found during the first build

These figures come from ngspice runs and trial fits made while the first cells were built, which are not committed.

### DR17

At tt, -40 C and V_G = V_D = 1.0 V, pfet_01v8_hvt (W 1.0 um, L 0.18 um) carries 0.90 uA without sa, sb and sd and 3.16 uA with them, and nfet_01v8 39.5 uA against 30.4 uA. Cards extracted without them put every hdll arc off by a factor of up to 3.5.

### DR18

A trial fit of delay as a linear sum of eight terms, on hd inv_4 over the kit's 7 by 7 grid at 35 corners, missed by 30% to 150% at points outside the training corners.

### DR19

ekv2 cards fitted on the drain-tied sweep and the V_D = 1.8 V sweep alone were 10% to 80% off in the on region of an inverter at 0.6 V to 1.8 V. With the drain-voltage grid the worst on-region rms is 8.2% at tt.

### DR20

hd inv_4 at 1.8 V and 125 C, slew 1.5 ns and load 0.5 fF, measured a transition of 147 ps instead of 118 ps.

### DR21

Interpolation in asinh moved the switching point 28 mV toward the middle of the table cell at 1.8 V, so hd nand3_1 B->Y fall at slew 78 ns read a delay of 0 instead of -2.65 ns.

### DR22

`signoff` found the rise transition of hd inv_4 at tt_085C_0v70 6.7% short at slew 69.3 ns and load 3.41 fF.

### DR23

hdll inv_4 rise missed by 9% between the kit's loads at the training corner tt_125C_1v80 (load 9.1 fF).

## Found in the repairs of the first build

These faults were found by reading the code at commit 1af3f4f and by running it from a clean clone.

### DR24

Refinement stopped when a table reached 20 points. Both committed samples were 20 by 20, and the limit also counted about 22 points added above the kit's input transitions at tt_n40C_0v60 before any refinement. The fix set the limit at 20 inserted points per axis, and DR69 later raised it.

### DR25

Until DR57 the transition ratio was read at the lightest load only, where it is smallest, so the estimate fell 3 to 5 times short.

### DR26

The index arithmetic was written for an 8 by 4 grid. On the 11 by 7 grid the six samples were load 0 at x 0.03 and 250, load 3 at x 15 and 250, and load 6 at x 2 and 2000.

### DR30

The second retry path in the run pool was about 84 lines.

### DR31

On 2 cores (`taskset -c 0,1`, clean clone, empty HOME) the stages of the CI of commit 1af3f4f took 3,366 s of the 3,600 s allowed: the tests 33 s, extraction of five process corners 222 s, 7,392 training transients 1,074 s, the arc fit with one Tcl worker per flavour 328 s, 4,240 gate transients 705 s, the tables 26 s and `signoff` 975 s, of which its three faults took 971 s. The faults fitted the cards of five corners again and repeated every arc fit on the clean copy. The stages were timed in two parts, because the run was stopped once after the training stage and started again on its cache.

The fixed sample then held hd inv_4 and nand3_1 and hdll inv_4 (10 arc edges), and the deck keys were hashed by `sha256sum`. On 2 cores (`taskset -c 2,3`) `make check` of commit 3d18c3b took 1,405 s, with 4,620 training transients in 596 s, 2,404 gate transients in 389 s and `signoff` in 68 s.

## Third review

The third review read the plan for the accuracy work and the build at commit 1af3f4f, without simulation. Its figures are the review's own estimates.

### R3-1

The plan budgeted 3,720 fitting and 750 held-out transients, a tenth of what it asks for. Five supplies by three temperatures at 15 points each is 225 training transients per arc edge, 7,200 for 32 arc edges, and the gate adds about 5,100 at four held-out corners. At 0.5 CPU seconds a transient that alone is about 50 minutes on 2 cores.

### R3-2

The n-swap fault would rerun up to 7,392 transients.

### R3-3

At tt_n40C_0v60 index_1 of hd inv_4 needs about 22 points before refinement. Where hd nand3_1 B->Y falling at 1.8 V and 0.5 fF crosses zero, 1% is under 0.1 ps.

### R3-4

Cards were extracted at -40, 0, 25, 85 and 125 C, exactly the held-out temperatures, and no delay from interpolated cards was ever gated.

### R3-5

At 0.6 V a rising inv_4 stage is about 11 times slower than a falling one, so a chain of depth 1 tilts a 1/sqrt(depth) fit over depths 1 to 16 to a slope of about -0.43.

## Found in the accuracy work

The runs named in rows DR32 to DR38 were made on 5 cores with the CI plan, and rows DR39 to DR43 name their own. Their reports are not committed. *Results of the ci plan* held the 2-core CI run of 3d73ba9 until a later run replaced it.

### DR32

At commit 1af3f4f about a third of the gate's points missed at tt_n40C_0v80, spread over the whole grid, and the correction was trained at 0.6, 1.0 and 1.8 V at -40 and 125 C only. With five supplies and three temperatures but the old cards, 49% of the points still missed in both flavours, and every PMOS-driven arc was about 10% slow over the whole grid while every NMOS-driven arc was 3% to 4% fast. The supply interpolation was not at fault. The card's own error changed sign between 0.75 and 1.0 V at -40 C.

The fix trained at 0.6, 0.75, 1.0, 1.35 and 1.8 V with 8 input transitions by 6 loads per corner (7,200 transients for the 10 arc edges of the CI sample, against 7,392 at commit 1af3f4f). The grid was first picked as 9 by 5 by leaving points out of the earlier 11 by 7 training grid. With 9 by 5, hd inv_4 missed the gate at its own training corner tt_125C_1v80 (+6.8% at 10.99 fF, between the training loads of 5.2 and 54 fF), so the fourth kit load came back and the input transition of 100 tau went.

### DR34

The two-channel card was 25.5% (nfet_01v8) and 30.7% (pfet_01v8_hvt) off at -40 C over the on region, and 8% to 19% at 125 C and 25 C.

The gate spline had knots every 0.1 V from 0.3 V to 1.8 V, flat at both ends, and the fit searched only the 16 other parameters. The monotonic scan used 0.03 V steps with the source at 0 and at 0.5 V (and at every raised source since DR63). The worst error stayed at 6.2% to 9.7% for the NMOS cards and up to 8.5% for pfet_01v8_hvt, above the 5% target, until DR39. A trial that also gave the spline V_DS terms, without a limit on their size, reached 2.2% to 6.1% but bent the current back in V_D in 5 of 12 cards, and was not used. In two runs with the 9 by 5 training grid, taking the spline at V_G - n V_S for a raised source moved the stacked arcs' misses from tt_085C_0v70 to tt_n40C_0v80 (hd 10.6% of the points there against 2.4%), so V_GS was kept until DR40 fitted the threshold's lift on raised-source rows.

### DR35

Against a DC run at gmin 1e-15, hd inv_4 with its input high (PMOS off) leaked 98% less than ngspice at 25 C, and with its input low 1.58 times more at 125 C. The check then compared one state of every written cell (all inputs low).

### DR36

The march stopped with "chain march ended at 0.678 V".

### DR37

The drive tables took about 14 s per training corner for a nand3_1 arc edge, with the card model at about 120 us a call. Scoring the capacitance search on five of the fifteen corners moved hd nand3_1 A->Y falling at 0.5 fF from -6.4% to -21.5% at tt_n40C_0v80. The compiled card halves the time per call, with results equal to 1e-15.

### DR38

With the 8 by 6 training grid, hd inv_4 at tt_125C_1v80 still missed the 1% or 0.4 ps budget (1.46) after 20 points inserted in each axis, and 10.4% of the hd points missed the gate at tt_085C_0v70. With PCHIP the same run gave 0.93 of the budget with 15 inserted points in each axis, and 2.1% of the hd points missing at tt_085C_0v70.

### DR39

After DR34 the worst on-region current error was 9.7% (nfet_01v8, -40 C), 9.3% (nfet_01v8_lod, 25 C) and 8.5% (pfet_01v8_hvt, -40 C). A map of the error over the grid put the worst points at V_DS of 0.05 V to 0.1 V near threshold and at V_DS of 1 V with V_GS at 0.5 V. A second spline fitted without a limit on its size gave the pfet_01v8_hvt card at -40 C a gate spline spanning 6.4 in ln I, a factor of 600 traded against beta, and that card's current fell as V_G rose with the source at 0.5 V.

A study in Python (scipy least squares on the 0.05 V points of the extracted grids, no ridge) gave a worst of 6.9%, 4.5% and 4.7% over the 20 cards for drain scales of 0.05, 0.1 and 0.2 V. With the scale at 0.2 V, ridges of 0, 0.1, 0.3 and 1 gave 4.7%, 4.2%, 4.2% and 6.6% on pfet_01v8_hvt at -40 C, and the ridge of 0.3 kept both splines within a span of 1.7 in ln I on the four cards tried (nfet_01v8 and pfet_01v8_hvt at -40 C and 125 C). The extraction of the CI plan then gave a worst of 2.4% to 4.0% on every card, and 2.0% to 3.9% after DR40, and no card fell back in either.

### DR40

A deck of nfet_01v8 alone with its source raised to 0.2 V and 0.4 V above the bulk gave 50% to 98% more current than the card at V_GS of 0.5 V to 0.8 V, from -40 C to 125 C. The fitted n of 1.5 to 2.0 made the card's lift of (n - 1) V_S far too large.

The deck then swept the source at 0.2, 0.4 and 0.8 V with the drain 0.05, 0.1, 0.3, 0.6 and 1.0 V above it. The body coefficient lifted both thresholds by body V_S, with the splines read at V_GS - body V_S, and was fitted on those rows at 0.1 V steps of V_GS. It came out at 0.16 to 0.20. The rms error on those rows fell from 75.6% to 17.3% for nfet_01v8 at -40 C, and is 5.7% to 19.3% over all cards. Two trials were dropped. Fitting body and a third spline in V_S inside the main fit took the nfet_01v8 card at -40 C from 3.2% to 19.2% worst where the source is at the bulk. Reading the splines at V_GS with a fitted body left pfet_01v8_hvt at -40 C at 219% worst on the raised rows, against 55% with the lifted reading. In runs of the CI plan on 7 cores, the gate's misses over both flavours and the four corners went from 40 points (the CI run of 7727f84) to 35 with DR39 alone and to 25 with this change.

### DR41

hd inv_4 A->Y rise delay missed by -7.9% at 10 ps and 0.5 fF at tt_n40C_0v80. Training input transitions are multiples of a window time that carries a guessed capacitance of two capacitance units, so the fastest training transition (0.03 of it) came to 0.13 of the model's own time constant at the lightest load (hd inv_4 rise, -40 C, 0.75 V). The residual at a step input was 0.174 time constants at tt_n40C_0v80, against 0.093 and 0.135 at the training supplies beside it.

The chosen grid kept 7,200 transients. In runs of the CI plan on 3 and 5 cores, {0.005 0.5 2 6 40 250 700 2000} left 2 hd misses at tt_n40C_0v80 but 39 over both flavours and the four corners, and nine values {0.005 0.05 0.5 2 6 40 250 700 2000} (8,100 transients, above the CI plan's 7,392) left 16. The chosen grid left 16, none at tt_n40C_0v80 in either flavour, and hd nand3_1 passed the gate, the interpolation budget and the leakage check of its all-low state at tt_n40C_0v80 and tt_085C_0v70.

### DR42

At A=1, B=0, C=1 and tt_n40C_0v80 the Liberty of hd nand3_1 gave 0.008346 pW where ngspice gives 0.0255 pW at gmin 1e-15. The ratio of about 3 fits the three diffusions at the supply in that state, which was reasoned from the netlist and not measured.

### DR43

After DR40 the raised-source rows were 17.6% to 81.5% off at worst (rms 5.7% to 19.3%). With the DR40 card at V_S = 0.8 V and V_GS = 0.7 V, nfet_01v8 at -40 C was 13% low at V_DS = 0.05 V and 40% low at 1 V. A scipy study on the extracted rows fitted a lift, a slope factor, a spline shift, a current factor and a DIBL step to each source on its own, and still left that card 12% off at V_S = 0.8 V. The stack solver marches the upper devices of a nand3_1 stack to sources near V_DD less their threshold, about 1 V at 1.8 V (reasoned from the code, not measured). A probe extracted sources of 1.0 V and 1.2 V, and a card fitted on 0.2, 0.4 and 0.8 V only was up to 11.7% off at 1.0 V and 44.7% off at 1.2 V.

Without scaling the spline basis by the channels' share of the current, pfet_01v8_hvt at -40 C was 12.3% off at 0.1 pA. The scipy study gave a worst of 4.3% over the 20 cards on sources of 0.2, 0.4 and 0.8 V without the V_S^2 spline, and in Tcl trials, adding the 1.0 V source without that spline took pfet_01v8_hvt at -40 C to 7.3% and nfet_01v8 at 25 C to 7.1% at an unseen 0.6 V source.

In the extraction of commit 337cf64, 19 cards are within 1.6% to 4.1% at worst on the raised rows, and pfet_01v8_hvt at -40 C is at 5.2%, at V_S = 0.8 V, V_DS = 0.1 V and V_GS = 0.5 V (26 fA), which stands in `signoff/pending`. A probe of the same cards at sources the fit never saw gave 1.5% to 4.7% at 0.6 V on every card, and at 1.2 V at most 4.6% on 16 cards and 5.3% to 11.9% on the other four (pfet_01v8_hvt and pfet_01v8_hvt_l018 at -40 C, nfet_01v8_lod at -40 C and pfet_01v8_hvt at 25 C).

In runs of the CI plan on 6 cores on the same training transients, the fast-input misses of hd nand3_1 C->Y fall at tt_025C_1v80 and at the training corner tt_125C_1v80 went away, and the hd misses went from 9, 2, 1 and 0 points to 7, 5, 0 and 1 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80. The new misses are on hd nand3_1 C->Y rise at slow inputs of 5.7 ns to 30 ns at tt_085C_0v70 and of 843 ns at tt_n40C_0v80, where the nfet stack opposes the rising output, so hd nand3_1 was no longer written at tt_085C_0v70. hd nand3_1 then passed the gate at tt_125C_1v80 and missed the leakage check there by +52.5%, and a probe gave the same figure within 5 points with the raised-source terms taken out of the card. No transient was added.

In the 2-core CI run of 337cf64 against that of 3d73ba9, the extraction took 270 s against 167 s, the arc fit 655 s against 529 s (the card model costs more per call), the table refinement 313 s against 268 s, the tests 363 s against 207 s (three test files fit cards) and signoff 349 s against 154 s (the n_swapped fault repeats the extraction), so `make check` took 3,926 s against 3,299 s.

## Fourth review

The fourth review read the revised plan with ngspice and OpenSTA runs of its own.

### R4-2

ngspice's default chgtol of 1e-14 C is larger than every cell node's charge at 0.6 V and than a 0.5 fF load at 1.8 V. Three depth-32 inv_4 chains at 0.6 V came out 4.1% to 4.9% slow with the step left to ngspice and within 0.19% with chgtol 1e-18. A fixed step of a 20,000th of an oversized window is not exact either. The list's coldest corner is tt_n40C_0v60.

### R4-4

At 120 CPU seconds an arc edge, the Tcl fit of the 22 arc edges that the path check adds would take 22 minutes on 2 cores. After the repairs, the drive tables take about a sixth of their earlier time (DR51) and the lookup half its time (DR47). In the 2-core CI run of f62f61c the fit took about 18 CPU seconds an arc edge with the gate's predictions, after the finer integration steps of DR69. The budget of the specification's CI items then summed to about 51 minutes on 2 cores against the 55 kept for them, with the depth chains at a rate measured here, one hd chain a transient.

## Found in the simulation cost work

These faults were found while moving the transients to ngspice's own step control, profiling the arc fit, the refinement and the tests, and trying a training set of six supplies. Each entry names the runs that measured it. Their reports are not committed.

### DR44

On the step-control list of the CI plan (55 points that span the training grid of DR46, with the lightest load at the fastest and the slowest ramp at tt_n40C_0v60 for every arc edge), the fixed-step decks of commit 957da92 took 670,945 time points and missed a tenth of the gate's bound at three points, worst hd nand3_1 C->Y fall at tt_125C_1v80 with an input of 2 window time scales (transition 1.55% off the converged run), and their input charge was up to 0.56% off. The gate's figures committed before this change could therefore be off by up to about a third of the bound at such points. On a first list of 36 points of the training grid of commit 957da92, leaving the step to ngspice with a print step of a 500th of the window took 18,584 time points and missed by 4.42 tenths in delay, and with chgtol 1e-18 and trtol 1 it took 21,131 and still missed by 1.33 tenths, on hd inv_4 A->Y rise at tt_n40C_0v60 with the fastest ramp, where the output takes 1.7 us.

With the new rule the list took 82,456 time points, and its worst errors were -0.44, -0.35 and -0.10 tenths of the bound in delay, transition and input charge, all on hd nand3_1 A->Y rise at tt_n40C_0v60 with the fastest ramp. With trtol 1, on the 49 points of the list for the training grid of commit 957da92, the worst delay was -0.80 tenths, and on the ten fastest-ramp points at tt_n40C_0v60 a step of a 200th of the window time scale with trtol 1 gave -0.74 at twice the time points. In a run of the CI plan on 8 cores with the training set of commit 957da92, the gate's misses stayed at 7, 5, 0 and 1 hd points and 3, 1, 0 and 0 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, and the largest change of a worst ratio was hd nand3_1 C->Y rise at tt_085C_0v70, from 1.29 to 1.40 of the bound. In the 2-core CI run of 204569b, with the training set of DR46, the training took 385 s for 7,200 transients against 1,530 s in that of 337cf64 (0.107 against 0.425 CPU seconds a transient, with the model load of each session), and the gate 140 s against 439 s for 2,404 transients.

### DR45

The arc fit took 133 CPU seconds for hd nand3_1 C->Y rise with 18 training corners, 106 of them in the stack's drive tables (5.9 s a corner). Of the march points of those tables, 91% lay below the lowest output of the table.

On 18 tables (the six hd nand3_1 arc edges at three corners) the new march start gave values equal to the last digit and took 20 s instead of 100 s. The gate's records and corrections of the CI plan were equal, byte for byte, to those of a run without the change, and the Liberty files differed only in the commit named in their first comment. The second round of the capacitance search had repeated most pairs of the first. On hd inv_4 A->Y fall and hd nand3_1 A->Y fall when B&C together, run side by side on two free cores, the fit took 83.8 s with the march alone and 55.8 s with both changes, with results equal to the last digit. The fit stage of the 2-core CI run of 204569b, which also predicts the gate's points, took 282 s against 655 s in that of 337cf64, about 56 CPU seconds an arc edge, then still above the target of about 20.

### DR46

With DR44, hd nand3_1 C->Y rise transition missed by -6.4% (1.29 of the bound) at tt_n40C_0v80 at 842.7 ns and 0.89 fF, the fourth slowest input of its grid, where the output transition leaves its fast-input value. At -40 C the window time scale of that arc is 601 ns at 0.75 V and 5.7 ns at 1.0 V.

The new supplies came with the training loads cut from six to five (indices 0, 1, 2, 4 and 6 of the kit's loads), so the CI plan still trained on 7,200 transients. In a run of the CI plan on 8 cores, and again in the 2-core CI run of 204569b, the hd misses went from 7, 5, 0 and 1 points to 5, 1, 1 and 0 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, and the hdll misses from 3, 1, 0 and 0 to 2, 2, 0 and 0. No point missed at tt_n40C_0v80 in either flavour. hd inv_4 passed the gate, the interpolation budget and the leakage check at tt_025C_1v80 and was written there, the first held-out corner in the library, and signoff's median error against the kit's tables at that corner was 4.9%. The new misses were hd nand3_1 C->Y rise at the training corner tt_125C_1v80 (+6.4% at 87.8 ps and 0.89 fF) and hdll inv_4 A->Y fall at tt_085C_0v70 (-5.6% at the slowest input, 42.0 ns). hd nand3_1 passed the gate at tt_085C_0v70 but missed the interpolation budget there (1.13), and at tt_n40C_0v80 every cell missed the interpolation budget.

### DR47

The tcltest suite took 369 s in the 2-core CI run of 204569b, while fit.test alone took 198 s and leakage.test 106 s. An integration made about 700 drive table lookups at 19.5 us each, nearly all of its time, and integrations were 79% to 86% of the refinement of a table. The new lookup takes 8.8 us with equal results. The refinement of hd nand3_1 at tt_085C_0v70 went from 246 s to 153 s on one core with the same grid and worst error, and in the 2-core CI run of c73ad99 the tests took 222 s.

### DR48

With DR44 the window was sized for the slowest case at 15 window time scales and the largest step was a 100th of that scale, so every run took at least 1,500 time points, and a slow ramp took 1,000 more at a 1,000th of the ramp whether the output moved or not. Three training sessions of the CI plan (40 transients each, hd nand3_1 C->Y rise at tt_050C_0v60, hd inv_4 A->Y rise at tt_125C_1v80 and hd nand3_1 A->Y fall at tt_n40C_0v90) took 4.1 s, 6.2 s and 3.8 s on one core, and 1.5 s, 2.0 s and 1.7 s after the change.

On the step-control list the new rule took 16,111 time points against 82,456, and its worst errors were -0.44, +0.62 and -0.10 tenths of the bound in delay, transition and input charge. A 100th of the ramp missed the tenth at 12 points, by up to 3.74 tenths in transition at the slowest ramp at tt_n40C_0v60. With references that ran to the end of the window, the charge of hd nand3_1 B->Y and C->Y rise at 0.6 V missed by up to 1.74 tenths, because the stack's internal nodes keep drawing charge through the input's gate long after the output settles, so the old figure depended on the window. In a run of the CI plan on 8 cores the gate's misses stayed at 5, 1, 1 and 0 hd points and 2, 2, 0 and 0 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80, no worst ratio of a cell and corner moved by more than 0.01 of the bound, and the worst interpolation miss of hd nand3_1 at tt_n40C_0v80 moved from A->Y rise (1.05) to B->Y rise (1.29).

### DR49

The net current jumped by up to 45% across a grid line of the input and 91% across one of the output on the table of hd inv_4 A->Y rise at 50 C and 0.75 V. On 1,080 points (the 8 hd arc edges at 50 C and 0.75 V, -40 C and 0.6 V and 125 C and 1.8 V, by inputs of 10 ps to 100 ns and loads of 0.5 fF to 50 fF) the integration was off by up to 0.56 of the gate's bound in delay and 2.42 in transition (12.1%) against a converged integration of the same table, worst at the slowest input on the lightest load, with a mean of 0.021 of the bound. The converged integration takes explicit steps of at most a fifth of the node's time constant and a 1,000th of V_DD, and halving both moved none of the 8 worst points by more than 1e-7.

With the two tables kept apart, the integration on the same 1,080 points is within 0.050 of the bound in delay and 0.056 in transition of its converged run, with a mean of 0.004. In a run of the CI plan on 8 cores the gate's misses went from 5, 1, 1 and 0 hd points and 2, 2, 0 and 0 hdll points to 2, 2, 1 and 1 and 0, 1, 0 and 0 at tt_025C_1v80, tt_085C_0v70, tt_125C_1v80 and tt_n40C_0v80. The worst ratio of hd nand3_1 at tt_025C_1v80 fell from 2.56 to 1.87 of the bound, hdll inv_4 passed at tt_025C_1v80 (1.03 to 0.83) and hdll inv_4 at tt_085C_0v70 went from 1.11 to 1.03. hd inv_4 at tt_085C_0v70 rose from 1.04 to 1.26 and hd nand3_1 at the training corner tt_125C_1v80 from 1.28 to 1.42, both at the slowest inputs, and hd nand3_1 at tt_n40C_0v80 from 0.93 to 1.01, in transition at an input of 843 ns. The table of hd nand3_1 at tt_085C_0v70 then met the interpolation budget (0.99 with 27 by 21 points, against 1.13 with 32 by 21), so that cell was written there.

### DR50

Steps of at most 1% of V_DD after the input ramp were 44% of all steps on the 1,080 points of DR49, with six table lookups each. The refinement of hd nand3_1 at tt_085C_0v70 took 115 s on one core, 81 s of it in 13,038 integrations and 21 s in the residual interpolation.

The quadrature is five-point Gauss-Legendre, halved until two levels agree to a part in 1e9, and an integral that does not settle in 20 halvings fails its point. On the 1,080 points the mean error fell from 0.0040 to 0.0039 of the bound with the same worst points, the gate's figures of the 8-core run were unchanged at the printed precision, and the refinement of hd nand3_1 at tt_085C_0v70 took 78 s on one core (57 s in integrations, 9 s in the residual interpolation) with the same grid, with the code of ffb518c.

### DR51

The drive tables took 28.8 s of 51.4 s for the 18 training corners of hd nand3_1 C->Y rise on one core. One table of that arc at 50 C and 0.9 V took 33,239 evaluations of the device current, 13,260 in the search for the march's first step and 18,485 in the drain solves.

After the change the same table took 9,351 evaluations, the drive tables of every arc edge of the CI plan at -40 C and 0.6 V and at 125 C and 1.8 V and the device currents on a grid of biases hashed the same as before, and the fit of hd nand3_1 C->Y rise took 28.0 s, 6.8 s of it in drive tables. In the 2-core CI run of 26f4a94 the fit took 198 s and the extraction 236 s, against 215 s and 302 s in that of ffb518c.

### DR52

The capacitance search took 17.8 s of 28.0 s for hd nand3_1 C->Y rise on one core, in 24 pairs of 90 integrations, each with steps of at most 1% of V_DD. On the CI plan the search chose the same pair for all 10 arc edges with steps of 2% and of 4%, and the corrections of every arc edge hashed the same as with 1%. The 10 fits took 152 s in place of 247 s, run three at a time on one core each, with the code of 3b3ec62 against that of 2928ca3.

### DR53

A training session held 40 transients of about 1.5 s in all, and each loaded the kit's models with 0.36 s of netlist loading. The six training sessions of hd nand3_1 C->Y rise at 50 C took 9.1 s on one core, and 6.0 s as one session of 240 transients. The training now starts 30 sessions in place of 180, and every figure stays as it was.

### DR54

In a run of the CI plan on 8 cores no hd point of the 512 at tt_125C_0v70 missed, and hd nand3_1 was written there, while hd inv_4 missed the interpolation budget there by 1.001. hdll missed at 1, 4, 2 and 2 points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80. hdll nand3_1 missed at every corner, by 1.29 of the bound in delay at the slowest input at tt_025C_1v80 and by 1.17, 1.05 and 1.25 in the transition of B->Y rise at the others. hdll inv_4 missed at tt_125C_0v70 (1.06) and, with the slower inputs that hdll nand3_1 adds to the flavour's transition index, at tt_085C_0v70 by 1.18 at 96.55 ns. The hd figures at the other corners were unchanged. The step-control list grew to 67 points, and at one of them, hdll nand3_1 B->Y fall when A&C at tt_125C_0v75 with the slowest ramp, the rule of DR48 missed its tenth by 1.03 in transition (`project:step_control`).

### DR55

On the 67 points of the step-control list, the miss was at an input of 2000 window time scales and a load of 17.05 fF, where the transition was 0.52% long, 1.03 tenths of the bound. A 250th of that ramp is about 13 window time scales. The largest step now changes only the training ramps of 2000 window time scales and the gate's inputs above about 750.

The list was run, with the code of 8758ed1 and its limit set in turn, with limits of 8, 6.5, 6, 5, 4 and 3 window time scales, and the worst transition was 1.09, 0.63, 0.79, 0.59, 0.52 and 0.36 tenths, with 21,047, 22,927, 23,698, 25,806, 28,989 and 34,281 time points against 18,569 without a limit. The error does not fall steadily with the step above 5, so 5 was taken rather than the cheapest limit that held. The worst delay and input charge stayed at -0.44 and -0.10 tenths. In a run of the CI plan on 6 cores with the code of 8758ed1 the training took 57 s against 42 s with that of e1c9621, the gate's misses and the written files were unchanged, and one worst figure of a cell and corner moved, hd inv_4 A->Y fall at tt_n40C_0v80 from -1.4% to -1.3% in transition.

### DR56

In checks run by hand with the code of 8758ed1 against DC sweeps, hd nand3_1 B->Y fall at tt_025C_1v80 switched at 0.8037 V against ngspice's 0.8007 V at 50% of the output, which at 1500 ps of input transition is 4.1 ps of delay, against the gate's miss of +3.7 ps in the CI run of 6b49747. hdll nand3_1 B->Y fall there was 10.6 mV off, and hdll inv_4 A->Y fall at tt_085C_0v70 spanned 23.7 mV of input between 20% and 80% of its output against ngspice's 25.4 mV.

The sweeps take 2,000 steps from rail to rail, one ngspice session per cell, process and temperature, 176 sweeps in the CI plan, 31 s on 2 cores in the CI run of 4f9517f. Three options were run on the CI plan on 6 cores, the kept one with the code of 4f9517f and the other two with that code changed only where the option differs, against 2, 2, 0 and 1 hd and 1, 4, 2 and 2 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80 with DR55 alone. Moving each crossing by its DC offset over the ramp's rate, as a slow ramp would, left 5, 2, 0 and 0 hd and 5, 3, 0 and 1 hdll points, because at 1.8 V the slowest input is only about 60 time constants and the output lags its DC curve. The scaled opposing network left 4, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points, hdll nand3_1 passed at tt_085C_0v70 and tt_125C_0v70 and was written there, and hd nand3_1 passed the gate at tt_n40C_0v80 but missed the interpolation budget (1.08) and the leakage bound (-80.3%), so it was kept. Blending the training corners' DC levels in 1/V_DD and T, as the residual is blended, in place of a sweep at each predicted corner, left 5, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points, and hd inv_4 then missed at tt_025C_1v80 by 1.01, so the sweeps at every predicted corner were kept. The misses that remain are dynamic: hd inv_4 A->Y fall at tt_085C_0v70 took 14.56 ns of output transition for 6.9 ns of DC span at its input rate. A sweep of 8,000 steps, run once by hand with the code of 4f9517f, moved no level by more than 0.38 mV (at 0.6 V and -40 C).

## Found in the third and fourth review repairs

These faults were found by reading the code at commits beb7e3e and e1c9621 and reproducing each case. The figures after the fixes come from the 2-core CI run of 76d46c5, and the figures before from the 2-core CI run of 4f9517f. Trials that were dropped ran on 6 cores with the code of 76d46c5 changed only where the entry says.

### DR57

The ratio was 0.085 at 0.5 fF against 0.333 at 146.5 fF for hd nand3_1 A->Y fall at tt_125C_1v80, so every hd corner of the CI run of 4f9517f ended index_1 below the slowest output transition that the gate measured at its fastest input. At tt_025C_1v80 it ended at 1.5 ns against 1.56 ns (hd nand3_1 C->Y rise at 146.5 fF), at tt_125C_0v70 at 41.98 ns against 86.27 ns, and at tt_n40C_0v80 at 2,702 ns against 4,306 ns.

With the largest ratio over every training corner as well, in a trial, index_1 reached 7.9 ns at 1.8 V, because the ratio at 0.6 V is up to three times that at 1.8 V, and hd inv_4 then missed the interpolation budget at tt_025C_1v80 by 4.71. At a corner on a training supply the interval also takes the supply below it. index_1 now ends at 3.45 ns (hd) and 1.5 ns (hdll) at tt_025C_1v80 against 1.56 ns and 1.46 ns measured, and at 96.55 ns to 6,214 ns at the 0.7 V and 0.8 V corners against 86.27 ns to 4,306 ns. Over the eight flavour corners the axis ends 1.03 to 2.58 times above the slowest transition measured. The gate then sees slower inputs. Its misses went from 4, 2, 0 and 0 hd and 1, 3, 1 and 1 hdll points to 8, 1, 0 and 0 hd and 1, 4, 5 and 1 hdll points at tt_025C_1v80, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80, on 2,336 and 2,288 points against 2,144 and 2,096. hd nand3_1 misses in fall delay at 1.8 V up to 3.89 of the bound at 2,475 ps, hdll inv_4 in rise delay at tt_125C_0v70 by 3.49 at 222 ns, and hdll nand3_1 in transition at 510.7 ns and 159.3 ns, so hd inv_4 at tt_025C_1v80 (interpolation 3.01 up to 3.45 ns) and hdll nand3_1 at tt_085C_0v70 and tt_125C_0v70 were no longer written. hd nand3_1 at tt_085C_0v70 and tt_125C_0v70 and hdll inv_4 at tt_025C_1v80 were written. These figures come from the code with the change of DR58 as well.

### DR58

A bump that vanishes on every grid line of {1, 3, 5} by {1, 3, 5} gave slew interval misses of 1.96 and 23.08 while the worst centre miss, 42.86, lay in the first interval.

### DR62

A slow-ramp point ran at a 15.6th of its ramp in place of the 250th that the step-control list holds. No point of the CI run of 4f9517f was retried outside the tests.

### DR63

A card whose V_S V_DS spline is -0.55 everywhere passed the old scan, yet at V_S 0.8 V and V_G 1.95 V its current fell from 2.1454e-5 A at V_D 0.98 V to 2.1319e-5 A at 1.8 V. The 20 cards of the CI plan pass the new scan, with a smallest rise of 0.34% a step (nfet_01v8 at 125 C, V_S 0.2 V), so the same cards are chosen. The scan takes about three times as long, at least 14 CPU s more for the 20 cards.

### DR64

In a copy of `lib/`, each of 22 one-line changes of the spline code (a sign or an index) failed the new residual test and passed the old one.

### DR65

The check runs 80 operating points for 16 cells of the CI plan. hd and hdll nand3_1 at tt_025C_1v80, which miss the gate first, miss the leakage bound at A=1 B=0 C=0 by -70.9% and -71.7%.

### DR66

The grid table printed 1.004 as 1.00 beside "no", and a cached extraction still reported 20 card fits.

### DR67

The step-control test checked 20 of the 32 fastest and slowest entries at the coldest corner, and now expects 32 entries.

### DR68

The weak-inversion card grew to about 1e17 times the on-current at 1.8 V. A current held flat at its threshold value was tried first, and the switching-point match of DR56 then found no slope to match. In a run of the CI plan with the weak-inversion card on 6 cores, with the code of this row on 76d46c5, hd and hdll inv_4 and the rise edges of nand3_1 are fitted and miss the gate above threshold (hd inv_4 A->Y rise transition +19.3% at tt_025C_1v80, 3.85 of the bound). The six fall edges of nand3_1 still got no correction, because at the slowest training ramp the output rings about a stiff equilibrium near its starting rail and the integration takes more than its 20,000 steps. A step rule sized by the output's own movement integrated them, but it moved the ekv2 figures (hdll nand3_1 C->Y fall transition at tt_085C_0v70 to 2.73 of the bound), so it was not kept.

### DR69

In the 2-core CI run of 76d46c5, five tables missed the interpolation budget after 20 inserted points an axis: hd inv_4 at tt_025C_1v80 (3.01), tt_125C_0v70 (1.63) and tt_n40C_0v80 (2.20), hdll inv_4 at tt_n40C_0v80 (1.70) and hd nand3_1 at tt_n40C_0v80 (1.11). Four of them had used up the limit on a smooth model. Steps of 1% of V_DD put the delay of hd inv_4 at tt_025C_1v80 up to 0.69 ps and its transition 1.33 ps off a converged integration at slow inputs (2860 ps at 12.44 fF), against a budget of 0.49 ps there, and that error jumps from one input transition to the next. At 0.5% the same points are within 0.08 ps and 0.16 ps of the converged run.

Single tables refined with the code of 670d57c showed the two parts apart: with 32 points and 1% steps the four smooth tables met the budget (0.93 to 0.995 with 30 to 40 points an axis) and hd inv_4 at tt_025C_1v80 stayed at 3.01, and in a run of the CI plan with 0.3% steps and 20 points it came to 1.22. In a run of the CI plan on 6 cores with both changes on 670d57c, every table met the budget, the gate's misses were the same 20 points, and seven files were written in place of three: hd inv_4 at tt_025C_1v80, tt_125C_0v70 and tt_n40C_0v80, hd nand3_1 at tt_085C_0v70 and tt_125C_0v70, and hdll inv_4 at tt_025C_1v80 and tt_n40C_0v80. Signoff's median error against the kit's tables at tt_025C_1v80 was 4.6% for hd and 13.3% for hdll in that run, and its direct runs of the seven files passed. The fit took 62 s against 45 s and the refinement 109 s against 61 s on 6 cores. In the 2-core CI run of f62f61c against that of 76d46c5 the fit took 147 s against 111 s, the refinement 209 s against 138 s and `make check` 1,040 s against 832 s, with all seven files and the same figures. With the weak-inversion card the finer steps took the rise edges of both inv_4 past the integration's 20,000 steps as well, so 8 of the 16 arc edges got no correction with that card, in a run of the CI plan on 6 cores with the code of 45d078c (`project:weak_inversion_form`).

### DR70

hd and hdll nand3_1 missed the leakage bound at tt_025C_1v80 (-70.9% and -71.7% at A=1 B=0 C=0) and at tt_n40C_0v80 (-80.3% at A=1 B=1 C=0). Device currents printed by ngspice for hd nand3_1 at A=1 B=1 C=0 and tt_n40C_0v80 put 4.4e-17 A in the off device's channel and about 1.05e-14 A in each of the five junctions of the stack's diffusions above the bulk, drain and source alike, 5.27e-14 A in all. The junction term could not simply be moved to every diffusion, because at 85 C and 125 C the card's drain leakage terms also carry channel current. With gate and source at the bulk, nfet_01v8 at 85 C and 0.8 V gave 1.59e-12 A on the card against 1.08e-14 A into the bulk, and counting the card's terms at every diffusion put the model 55% to 110% above ngspice.

The junction fit is within 3.1% to 6.4% of the measured current. In a run of the CI plan on 6 cores with the code of this row on 0f96144, every cell passed the leakage bound at every written corner, the worst being hd nand3_1 A=0 B=0 C=1 at tt_025C_1v80 (+22.4%), hd nand3_1 was written at tt_n40C_0v80 (-1.3% at A=1 B=0 C=1), and eight files were written.

### DR71

With the weak-inversion card the steps of the output node rang about a stiff equilibrium 50 mV from the starting rail at slow inputs. hd nand3_1 A->Y fall at tt_050C_1v80, 564 ns and 0.5 fF, passed its 20,000 steps, so 8 of the 16 arc edges got no correction with that card. The step was explicit where the output's conductance, taken over 28 mV either side, made it look slow, and the linear implicit step held its conductance from the start of the step. At 100 ns that linear step passed over the point where the output leaves the equilibrium, and the transition came out 7% off a run with a tenth of the step. The ekv2 card rang in the same way at slow inputs, at up to 0.8 s a point.

A first rule solved every step that passed the equilibrium, and it moved the transition of hd nand3_1 B->Y fall at tt_n40C_0v80 by 0.31% between input transitions 0.2 ns apart, where the output turns after the Miller charge has lifted it past its rail, which took that table past the interpolation budget (1.25). The weak-inversion fixture now follows a step of a fifth of the default within 0.03%, and the turn within 0.006%. In a run of the CI plan on 6 cores with this row alone on 08088b2, the ekv2 fit took 60 s, 21 of 4,624 gate points missed against 20 before, and three capacitance pairs moved with the lower rms before the residual, with hdll inv_4 A->Y rise at tt_125C_0v70 going from 3.16 to 8.80 of the bound (DR72).

### DR72

The delay residual of hdll inv_4 A->Y rise at 0.5 fF was taken as 0.00458 of tau + slew at x = 1000 and 0.75 V, 125 C, where a transient there gives 0.00770. At tt_125C_0v70 the point at 222 ns missed by 8.80 of the bound.

Training at x = 150 and 800 as well takes 14,400 transients in place of 11,520. With DR71 on 08088b2, in a run of the CI plan on 6 cores, that point comes to 2.43, 19 of 4,624 gate points miss, every table meets the interpolation budget, and nine files are written: hd inv_4 at tt_025C_1v80, tt_125C_0v70 and tt_n40C_0v80, hd nand3_1 at tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80, hdll inv_4 at tt_025C_1v80 and tt_n40C_0v80, and hdll nand3_1 at tt_085C_0v70. Two other changes were tried on that arc and corner alone and not kept. Each corner's output capacitance from an ngspice AC run at the DC 50% point (2.28 fF at 0.7 V against 1.98 fF fitted) took the figure from 8.80 to 7.62, and scaling the fitted capacitance by it to 8.37. Interpolation between 0.6 V and 0.75 V still misses there, because at x = 1000 the residual is 0.00211 at 0.6 V, 0.00747 at 0.7 V and 0.00770 at 0.75 V.

### DR73

In a run of the CI plan on 6 cores with the code of DR71 to DR73 on 08088b2, every corner is above threshold, and the weak-inversion card misses at 3,793 of the 4,624 points with a worst of 5.45 at tt_025C_1v80 and 14.23 at tt_085C_0v70, against 19 points and 3.74 for ekv2.

### DR74

`stack::operating_point` bisects a chain's first node until its top meets a held output, and `stack::op_deck` holds the arc's input, side inputs and output in an ngspice operating point with the bulks on sources of their own. For hd nand3_1 B->Y fall at tt_025C_1v80 with B and Y at 0.9 V, in the test's run with the code of c06dd55, the model's nodes are 21.43 mV and 755.43 mV against ngspice's 21.71 mV and 756.45 mV, and its current is 0.87% above ngspice's 15.26 uA (755.44 mV with the cards of DR76). With B moved to the top of the stack the upper node comes to 38.3 mV and the current to -10.5%, and with B at the bottom the lower node to 656 mV and the current to +21.0%.

### DR75

In a run of the CI plan on 6 cores with this row on 343278c, hd nand3_1 passes at tt_025C_1v20 (worst 0.73 of the bound, A->Y rise transition) and is written, hd inv_4 misses at one slow input (A->Y fall transition 1.18 at 7935 ps and 0.5 fF), hdll inv_4 at the same point (1.01), and hdll nand3_1 misses at 20 of 312 points, 17 of them in fall delay at inputs of 38 ps and less (up to 1.12), and in transition up to 1.39 at 466.5 ps. Each stands in `signoff/pending`.

### DR76

The card of pfet_01v8_hvt at -40 C was 5.2% off at V_S 0.8 V, V_DS 0.1 V and V_GS 0.5 V, where ngspice gives 26 fA. Below that gate voltage ngspice's current settles at about 11 fA, the drain's junction to the bulk, which sees V_DB = 0.9 V there, while the card came 10% under that floor. In a run of the CI plan on 6 cores with this row on c06dd55, every card's worst error on the raised-source rows is at most 4.5% (pfet_01v8_hvt at -40 C), the other cards' figures moved by at most 0.1 point, and the gate's misses, the written files and the leakage table's worst state were those of DR75, with hd nand3_1 B->Y fall at tt_025C_1v80 at 1.272 ps in place of 1.277 ps.

### DR78

The missing figure was in the 2-core CI run of 968dc67, where the chain march ended at 0.112 V, below 0.8 V. In the off middle device, what the card adds to its channels beyond the measured junction of DR70 is the difference of two fits of the same junction, about 4e-17 A against 1e-14 A each, and it fell from 4.11e-17 A at 0.11 V of drain to 3.99e-17 A at 0.4 V. The level's current then fell with its drain, and no first node lifted the stack's top past 0.112 V. The cards of c06dd55 had the same dip and passed by the march's chance.

Taking the junction 10% larger, the junction fit's limit, also solved the state, but a single off device then leaked 0.1 of its junction less than its card. In a run of the CI plan on 6 cores with this row on 968dc67, every cell passes the leakage bound at every written corner, hdll nand3_1 A=1 B=0 C=0 at tt_n40C_0v80 is at -1.2%, the worst is hd nand3_1 A=0 B=0 C=1 at tt_025C_1v80 at +23.7% against +22.4% in the CI run of 968dc67, because the held difference is larger where it dips at 25 C too, and the gate's 41 misses are those of DR75.

## Found in the cache and plan repairs

These faults were found by trying each case on commit 1af3f4f or 62e66c6. The cost of the cache key of DR79 is given in *pulse-margin method*, section Runs and caching.

### DR83

An empty cell list crashed after 9 s, tt_abc was found after the fit, 0.755 V was trained at 0.76 V, 27.5 C and 2.5 V stopped mid-run, duplicate and alias corners wrote twice, a corner at 150 C passed without a word, and a `PULSE_MARGIN_JOBS` of abc, 0x2 or 010 was refused late or misread.

### DR84

One edited memo value put 0.8925604 ns for 0.008925604 ns into a written library.
