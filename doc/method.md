# pulse-margin method

pulse-margin computes each timing table from a model in place of simulating it. Every device that the cells instantiate gets a current card, built on the all-region EKV expression of "Variability-Speed-Consumption Trade-off in Near Threshold Operation" (M. Slimani, F. Silveira, P. Matherat, PATMOS 2011, section 3.1) and fitted to ngspice 45 DC sweeps at every temperature that the plan uses. A timing arc is then the equation of its output node, C dV/dt = I(V_in, V_out), where the cards give the current of the network that pulls the output and of the network that lets go of it. For a step input this reduces to the paper's T_d = C_L V_DD / I_on. A small correction per arc, made of a parasitic capacitance, a Miller capacitance and a residual, is fitted on sparse ngspice transients at the training corners.

A table at any supply and temperature above the cell's supply floor is made by integrating the output node at every entry of the kit's grid, with input transitions added above the kit's range and points inserted until linear interpolation holds. Before it is written, every cell is compared with direct ngspice transients at the corners of the plan (the held-out gate) and with ngspice operating points for leakage. A cell that misses the gate, the interpolation budget or the leakage bound at a corner is left out of the library there and must stand in `signoff/pending` with its error.

## Device model

The default card (ekv2) is the sum of two channels of the paper's expression, a main and an edge channel, each with its own n, V_T, beta, theta and linear DIBL. The edge channel is there because the hvt PMOS conducts at its edge with a lower threshold than in its main channel, which one channel cannot follow. To both channels the card adds:

- mobility reduction through theta with a smooth overdrive, so that theta switches on without a kink at threshold,
- a quadratic DIBL term shared by both channels, held at its value at 1.98 V above that drain voltage, because the stack solver evaluates upper devices with their drain at up to twice the supply,
- a drain factor on the reverse current, and channel-length modulation,
- a correction of ln I made of two cubic B-splines in V_GS with knots every 0.1 V from 0.3 V, the second scaled by 1 - exp(-V_DS / 0.2 V), because at a fixed V_GS the error of the channels changes sign along V_DS,
- a junction current and a conductance at the drain's voltage to the bulk and a GIDL term at V_DS, which carry the drain current at V_G = 0.

A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its slope factor by 1 - kappa V_S, with phi shared by both channels. The splines are read at V_GS less the main channel's lift, so they move with it. A second correction of ln I follows what the lift leaves: V_S (g + h (1 - exp(-V_DS / 0.2 V)) + k V_DS) + V_S^2 q, where g, h, k and q are splines on the same knots.

A card must not lose current as V_G or V_D rises, because the stack solver bisects on it. Every fitted card is scanned in 0.03 V steps up to 1.98 V, with the source at 0, at 0.5 V and at every raised source. A card that fails is fitted again with the gate spline alone, and then with no spline.

Two other forms can be chosen with `--model`, and a third is kept for checks. The weak-inversion card (`wi`) is the exponential of the paper's subthreshold current, continued above threshold as 1 + (V_GS - V_T) / (n U_T), which keeps the current and its slope continuous. The one-channel card (`ekv`) is a single channel of the paper's expression with theta. The `paper` card holds the paper's own extraction, which the independent refit checks and the report's model-forms table uses to mark a corner above threshold. The stack solver evaluates every card compiled to a flat list, with the softplus and the splines written out, which gives the same currents as the card itself.

## Extraction

Each device is extracted as the cells instantiate it, with the sa, sb and sd that the hdll netlists give every transistor and the hd netlists do not. The netlists are the kit's schematic ones, so the tables carry none of the layout's wiring or junction capacitance and are faster than the laid-out cells, most at light loads. The hd cards are therefore nfet_01v8 and pfet_01v8_hvt, and the hdll cards nfet_01v8_lod and pfet_01v8_hvt_l018 (L 0.18 um).

One ngspice session per process corner runs these sweeps of every device:

| Sweep | Gate | Drain | Source |
|---|---|---|---|
| drain tied to the gate | 0 to 1.8 V in 5 mV steps | the gate | bulk |
| fixed drain | 0 to 1.8 V | 1.8 V | bulk |
| drain grid | 0 to 1.8 V | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.44 and 1.8 V | bulk |
| raised source | 0 to 1.8 V | 0.05, 0.1, 0.3, 0.6 and 1.0 V above the source, at most 1.8 V | 0.2, 0.4, 0.8 and 1.0 V |

The session runs at the temperature of every corner that the plan trains, gates or writes. A card is never interpolated in temperature, so a corner at a temperature that was not extracted is an error. Every deck sets gmin to 1e-15 in its own text, because at -40 C the default gmin of 1e-12 S carries more current than an off device. Each deck writes the `.param` and `.include` lines of its process section, read from the kit's combined model file at run time, because loading the combined file with `.lib` is far slower and gives the same current.

The paper's extraction gives the slope factor n from the gm/ID plateau of the drain-tied sweep, and V_T and beta from the weak and moderate inversion range. The plateau is searched only above 5 U_T and where the current is at least 100 times the gmin floor, because gm/ID tends to 1/V_G near 0 V. A card whose n lies outside 1.0 to 2.0 stops the extraction. `check/refit.py` repeats this extraction with scipy, sharing no code with the product, and holds the written card to 1% in n, 5 mV in V_T and 2% in beta.

The ekv2 card is fitted on the drain grid, with more weight in the on region (V_G of at least 0.5 V and of at least V_D / 2). The splines enter ln I linearly, so the fit solves for them at each step and searches only the other parameters. Every free spline coefficient enters the residuals with a ridge weight of 0.3, which keeps the correction small where the channels could carry the same shape. The raised-source terms are fitted last, on the raised-source rows at 0.05 V steps of V_GS from 0.35 V, with the rest of the card held, so the card does not change where the source is at the bulk. The lifts and slope factors are searched, and the splines are solved at each step on a basis read at the lift of the pass before, in three passes. The basis is scaled by the channels' share of the current, because the splines leave the drain leakage terms alone. On-region rows below 100 times the gmin current are fitted too, because the tables judge them. The extraction stops when an ekv2 card is off by more than 5% rms or 15% at worst over the on region or over the raised-source rows, or by more than 10% on the rows at V_G = 0.

## Arcs and the delay model

A switch-level evaluation of the netlist gives each cell's function and its arcs, with the network that pulls the output and the network that lets go of it. An arc that first charges an internal node, such as the select arc of mux2i_1 or an arc of xor2_1, is split into stages at channel-connected components, and each stage has its own networks and time constant.

The internal nodes of a stack are solved with the cards at every supply and temperature, because no constant factor follows a stack's current. The solver marches the chain's first node in steps and bisects each level's drain so that every device carries the same current. The march starts at the last step whose top node lies below the lowest output of the table. That step is found from the neighbouring row's answer, widening until it is bracketed. A drain solve bisects the logarithm of V_DS, because a current of a few femtoamperes can sit microvolts above the source. Its 24 halvings are replayed against a root found by regula falsi and both ends of the last interval are checked, so the answer is the bisection's own, and the bisection runs in full where the check fails.

Each network's current is tabulated over input and output voltage in asinh form. The pulling and the opposing tables are kept apart and interpolated bilinearly, and the net current J is their difference after interpolation. J is then continuous, and the switching point sits where the two interpolated currents meet.

At every corner that is trained or predicted, an ngspice DC sweep of each arc's input (one session per cell, process and temperature, 2,000 steps from rail to rail) gives the input voltage at 20%, 50% and 80% of the output. The opposing network's current is scaled per output column of the drive table, with the log of the factor piecewise linear between the three levels, until the model switches within 1e-5 of V_DD of ngspice at each level. The opposing network is off once the input has passed, so the settled drive is left alone. A written corner therefore costs DC sweeps and no transient.

The output node is integrated through a straight input ramp, with C the load plus the fitted parasitic and Miller capacitances, and with the Miller capacitance also coupling the input's slope into the node. Each step moves the output by at most 0.5% of V_DD, which keeps the model's own step error well inside the interpolation budget. Where the node's current is stiff against the step, the step is implicit Euler. A linear implicit step must hold at its own end to a tenth of the step's movement, or the step is solved in full by bisection, which has one root because the current rises with the output's distance from its rail. A step that passes the node's equilibrium and is long against the time constant of the current across it is solved in the same way. Slow inputs then take no more than a few hundred steps with either card, and an integration that needs more than 20,000 steps fails.

Once the ramp has ended, the output obeys C du/dt = -J(u), so each threshold crossing after it is C times the integral of du / J from the output's value at the end of the ramp. Each model holds that integral over every output cell of the table, by five-point Gauss-Legendre quadrature halved until two levels agree to a part in 1e9, and a crossing adds the partial cells at both ends. A cell where J is not positive stalls the output and fails the point by name, as does an integral that does not settle in 20 halvings.

The residual is kept per training corner in units of tau plus the input transition, over x = slew / tau and the load. It is interpolated by PCHIP (the slopes of Fritsch and Butland) in log x and in log load, held at both ends, and between training corners in 1/V_DD and T.

## Training

Each arc's correction is fitted on ngspice transients at the training corners. The CI plan trains at 0.6, 0.75, 0.9, 1.1, 1.35 and 1.8 V by -40, 50 and 125 C, and at each corner runs 11 input transitions by 5 loads:

| Axis | Values |
|---|---|
| input transition | 0.005, 0.04, 0.3, 2, 10, 25, 60, 150, 350, 800 and 2000 window time scales |
| load | the kit's loads of indices 0, 1, 2, 4 and 6 |

The window time scale of an arc at a corner is the load plus a guessed capacitance, times V_DD, over the current that ngspice measured in the extraction sweeps at the corner's own temperature, scaled by width and stack depth. It is never taken from a card, so the training decks are the same whatever model is fitted, and a fault run takes them from the cache. The correction is never fitted on a transient at the held-out supplies (0.7, 0.8, 1.2 and 1.44 V) or temperatures (0, 25 and 85 C). Note that the gate's results at the CI plan's held-out corners guided the choice of the card's terms and of the training grid, as the design review records, so those corners are no longer untouched by the design.

The jobs of one arc edge at one process and temperature run as one ngspice session, which alters the supply and the side inputs before the points of each later supply. The capacitance pair is searched on the four corners and the middle of the training grid at every training corner. Pairs are ranked with integration steps of at most 4% of V_DD, each pair is scored once, and the chosen pair is then scored with the integration's own steps.

### Step control

Every transient, of training and of the gate, leaves the time step to ngspice below a largest step of a 250th of the input ramp, but at most 5 and at least a 100th of the window time scale. The window runs 15 window time scales past the ramp, but it is only a bound. A run stops once the ramp has ended and the output is within a 1,000th of V_DD of its final rail (ngspice's `stop when`), so input charge is the charge of the switching event. The decks set `chgtol=1e-18` and `trtol=0.5`, because ngspice's default charge tolerance of 1e-14 C is larger than the charge of a cell node at low supply. Each deck prints the time points of each transient, because a run that stops prints no count of its own, and a transient that takes more than 20,000 time points fails its run. A point that never crosses is retried alone with a window 4 and then 16 times longer and the same step rule, and a point that still finds no crossing is named.

`bin/pulse-margin steps` checks that rule against converged fixed-step runs on a list that covers every training supply, temperature, load and input transition at least once, with the lightest load at the fastest and the slowest ramp for every arc edge at the coldest, lowest training corner. The reference is a fixed step, halved until a halving moves no figure by more than 0.05% or 0.02 ps. The rule must hold delay and transition to a tenth of the gate's bound (0.5% or 0.2 ps) and input charge to 1%.

## The held-out gate

Every cell is checked against direct ngspice transients at every corner that the plan holds out or writes. The CI plan writes the kit's corner tt_025C_1v80 and holds out tt_n40C_0v80, tt_085C_0v70, tt_125C_0v70 and tt_025C_1v20, so that the gate sees both temperature extremes at a held-out supply, and a supply between training supplies at a held-out temperature. Because it writes only tt corners, it extracts cards at tt only, at -40, 25, 50, 85 and 125 C. The points are the centre of every cell of the cell's unrefined grid and every entry and midpoint along the grid's four edges, where the model is furthest from its training points and where its error is largest (the lightest load at slow inputs). A plan may add probes, points of its own named by cell, corner, input pin, output edge, input transition and load, and the CI plan's probes are points where tables written by earlier runs missed ngspice. A point misses when the model is off by more than 5% or 2 ps, whichever is larger, in delay or transition, and the report gives each miss as a ratio to that bound.

Once a cell's tables are refined, the gate judges what the library holds. Every gate point of a written table is read from it bilinearly, as a timing tool reads it, and the table gains points between its written entries: the midpoint of every written interval along the four edges, and, in each cell of the unrefined grid, the centre of the written cell where interpolation takes the most of its budget. A written value is held to the same bound, so the interpolation error adds to the model's. A cell is left out at a corner where any of these points misses, in the model or in the written table.

The grid is the kit's, with input transitions added above the kit's range until they cover the slowest output transition of any cell of the flavour at that corner, because a slower cell of the library can drive any of them. That transition is estimated from measured data alone, as the largest ratio of output transition to window time scale at the fastest input of every training load, times that time scale at the corner's largest load. The ratio is taken over the training corners of the interval of supplies and temperatures that holds the corner, which are the corners that the residual blends there, and at a corner on a training supply that interval also takes the supply below it. The gate therefore runs the same decks whatever the model.

A cell that misses is left out of the library and must stand in the plan's list of misses (`signoff/pending` for the CI plan), by a row FLAVOUR:liberty:CELL/CORNER/present or, for a corner left out whole, FLAVOUR:liberty:CORNER/present. A plan that names no list fails its run on any miss. The verdict fails when a miss is not listed, when a listed cell passes, or when a row names a cell or corner of the plan that the run did not evaluate. A row with glob characters must match a cell that the run evaluated and that missed, and no cell that passes. A liberty row of any other form is refused. Rows about cells or corners outside the plan are counted and left unjudged, because another plan's run judges them. The verdict names every miss of a cell, from the gate, the interpolation budget and leakage, and it is printed even when the Liberty writer or the report fails.

A plan that writes the kit's own corner (tt_025C_1v80, read from the name of the kit's Liberty and checked against its nom_voltage and nom_temperature) must write at least one cell of every flavour there, because sign-off measures the median error against the kit's tables only on a written file. A flavour with no cell there fails the run whatever the list of misses holds.

## Refinement

The tables of a cell that passes the gate are refined against the model. Linear interpolation along a grid line, and bilinear interpolation at the centre of a table cell, must stay within 1% or 0.4 ps, whichever is larger, of the model, a fifth of the gate's bound. A written value's error is the interpolation's plus the model's, so the budget shrinks where the model leaves less room. The gate's own points (every cell centre and every entry and midpoint along the edges) lie on a grid of their own, and each cell of that grid takes the model's worst error at the gate points on or inside it, probes among them. Where that error is above 0.6 of the bound, interpolation keeps half of what is left, and the other half covers how the model's error moves between the gate's points: at 0.85 of the bound, the budget is 0.375 of 1% or 0.4 ps. In each round the worst interval of each axis gets a midpoint. A centre miss that neither of its intervals explains along a grid line refines both axes, and each interval keeps the largest such miss, judged against the line misses taken before the centres are read. Each axis takes at most 32 inserted points, not counting the points added above the kit's input transitions. A point with no prediction is an infinite miss and stops the refinement of its table. A table that still misses at the limit is a miss like a gate miss, so its cell is left out and must stand in `signoff/pending` with its worst interpolation error.

## Leakage

A cell's leakage is the current that its cards carry from the supply with the off devices at V_GS = 0 and V_DS = V_DD, with stacks solved for their internal nodes. In an off stack the junctions can carry far more than the channels, because every diffusion above the bulk leaks to it, drain and source alike. One ngspice session per process corner therefore sweeps each device's drain with gate and source at the bulk and reads the bulk current through a 0 V source, and S (1 - exp(-V / U_T)) + G V + K V exp(-F / V) is fitted to it at every extracted temperature.

In a stack, every device leaks that junction current to the bulk at its drain and at its source, at each diffusion's own voltage to the bulk. Its channel carries the card's current less the junction current, but never less than the card's channels alone. That difference, of two fits of the same junction, is held at its largest below the drain voltage, from a table on 10 mV steps with the source at the bulk made when the stack is prepared, so each level's current rises with its drain. Where an inner node's junctions need more current at the march's first step than the off devices above carry, the march goes below that step. The drive tables keep the card as it is.

Every input state of every cell is checked at every written corner, whatever the gate says, against an ngspice operating point at gmin 1e-15. The model must lie within 25% of it in every state, or the cell is left out at that corner. The report shows the state with the largest error.

## Runs and caching

ngspice runs in parallel, one thread per run. Every run folder holds a `.spiceinit` with `set num_threads=1`, because ngspice otherwise starts two threads per run and ignores `OMP_NUM_THREADS`. The card fits, the arc fit and the table refinement run in Tcl worker processes. Both pools take the number of cores, or `PULSE_MARGIN_JOBS`, and no stage starts more Tcl workers than it has items.

Each ngspice run is kept in `build/runs` under a key that holds the SHA-256 of the deck, of its `.spiceinit` and of every file the deck loads. The key follows nested `.include` and `.lib FILE SECTION` lines, and each file is hashed once a process, so a kit file edited while a process runs is seen only by the next process. On the kit's tt section the key reaches 118 files and 2.9 MB, and the first key took 63 to 73 ms and later ones 5 to 6 ms, as measured by the test `cache-key-of-tt-section-reaches-nested-kit-files`.

A run enters the cache only with every output that its deck declares: each measure, each plain vector that it prints, and a file holding data for each `wrdata`. A `wrdata` name inside foreach loops (`sweep_{$temp_c}.dat`) is expanded for every value of the loops around it. A run that lacks an output is kept apart as KEY.incomplete, with the names it lacks and ngspice's first lines, and runs again next time. Training and the gate, which retry a point that never crosses, take an incomplete run's measures, and every other stage stops on it. Each entry keeps the SHA-256 of its files in `result.sha256`, and an entry whose files no longer match, or that has none, runs again.

ngspice runs under a shell whose watcher kills it when the pipe from tclsh closes, however tclsh ends. A run works in a folder KEY.tmp.PID, and when a process first runs ngspice it removes the folders of processes that have ended.

Arc fits and refined tables are kept in `build/memo`, keyed by the package source and their inputs, so a fault reruns only what its patch changes. Memo entries and each plan's `cards.dict` carry SHA-256 checksums. A memo entry that no longer matches is computed again, and cards that no longer match are fitted again by the extraction and refused by every other reader.

Each plan keeps its cards, samples, predictions, report and Liberty under `build/plans/NAME`, and every plan shares the cache and the memo, which are keyed by content, the kit stage in `build/kit` and the Python venv. A run holds the build folder until it ends. Before the Liberty stage, every file and folder under the plan's `lib` folder that the plan does not hold is removed. The report's card tables take the extracted temperature nearest 25 C.

The kit stage reads each cell's netlist, grid, area and pins from `$PDK_ROOT`, converting the hdll CDL to SPICE. An error in a netlist names the kit file relative to `PDK_ROOT` and its own line, through a line map for the converted CDL.

## Parts not built yet

The supply floors will use ngspice DC runs at sf and fs and no cards. The kit's sf and fs letters are reversed for these devices, so both output levels will be tested at both corners, and the skew of each corner taken from the measured currents. The Monte Carlo check will measure one arc per class, with at most 100 cell copies in a transient, on 100 tt_mm decks that each hold 20 devices of each geometry and set their seed with `.option seed` in their own text. These parts, the depth study and the timed paths stand as rows in `signoff/pending`.
