# pulse-margin

pulse-margin writes NLDM Liberty for sky130_fd_sc_hd and sky130_fd_sc_hdll cells at reduced supply, from -40 C to 125 C, without simulating every table at every corner. It fits the all-region EKV current model of "Variability-Speed-Consumption Trade-off in Near Threshold Operation" (M. Slimani, F. Silveira, P. Matherat, PATMOS 2011, section 3.1) to a few ngspice 45 runs per sky130_fd_pr device, and then fits a small correction per timing arc on sparse transients. Delay, transition and leakage tables for any supply and temperature above the cell's supply floor follow from the model. The first cells are inv_4 and nand3_1.

## How it works

Each device is extracted as the cells instantiate it, including the sa, sb and sd that the hdll netlists give every transistor. One ngspice session per process corner sweeps the gate with the drain tied to it, at V_D = 1.8 V, at eleven fixed drain voltages, and with the source raised to 0.2, 0.4, 0.8 and 1.0 V above the bulk at up to five drain steps each, the drain at most 1.8 V, at the temperature of every corner that the plan trains, gates or writes. A card is never interpolated in temperature, so a corner at a temperature that was not extracted is an error. The slope factor n comes from the gm/ID plateau, and V_T and beta from the weak and moderate inversion range, as the paper does. `check/refit.py` repeats that extraction with scipy and compares.

The default card (ekv2) is the sum of two channels of the paper's expression, a main and an edge channel, fitted on the whole grid. It adds mobility reduction, DIBL (linear per channel and a shared quadratic term), a drain factor on the reverse current and channel-length modulation, a smooth correction of ln I (two cubic B-splines in V_GS with knots every 0.1 V, the second scaled by 1 - exp(-V_DS / 0.2 V), each coefficient held small by a ridge in the fit), and a junction, conductance and GIDL term for the drain current at V_G = 0, the junction and conductance at the drain's voltage to the bulk and GIDL at V_DS (design review row DR76). A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its slope factor by 1 - kappa V_S, and the splines move with the main channel's lift. A second correction of ln I, made of four splines on the same knots (V_S, V_S (1 - exp(-V_DS / 0.2 V)), V_S V_DS and V_S^2 times a spline each), follows what the lift leaves. These raised-source terms are fitted last, on the raised-source rows, with the rest of the card held, so the card where the source is at the bulk does not change. The fit rejects a card whose current falls as V_G or V_D rises. Leakage is the card's current at V_GS = 0 and V_DS = V_DD, with stacks solved for their internal nodes. An ngspice DC run per process corner measures each device's current to the bulk with the drain swept and gate and source at the bulk, and in a stack that junction current leaks from every diffusion above the bulk, drain and source alike, as ngspice models it (design review row DR70).

A switch-level evaluation of the netlist gives each cell's function and its arcs, with the network that pulls the output and the network that lets go of it. The stack's internal nodes are solved with the cards, and the output node's equation C dV/dt = I(V_in, V_out) is integrated through a straight input ramp. The pulling and the opposing network's currents are tabulated apart and their difference is taken after interpolation, so that I is continuous, and once the ramp has ended each threshold crossing follows from the integral of C dV / I. For a step input this is the paper's T_d = C_L V_DD / I_on. At every corner that is trained or predicted, an ngspice DC sweep of each arc's input gives the input voltage at 20%, 50% and 80% of the output, and the opposing network's current is scaled so that the model switches at those points, so a written corner costs DC sweeps and no transient (design review row DR56). Each arc's correction is a parasitic and a Miller capacitance and a residual, all fitted on transients at 0.6, 0.75, 0.9, 1.1, 1.35 and 1.8 V and at -40, 50 and 125 C, 10 input transitions by 5 loads at each (design review row DR72). The integration takes an implicit Euler step, solved in full, wherever the node's current is stiff against the step, so that slow inputs take no more than a few hundred steps with either card (DR71). The correction is never fitted on a transient at the held-out supplies (0.7, 0.8, 1.2 and 1.44 V) or temperatures (0, 25 and 85 C). The gate's results at the CI plan's held-out corners did guide the choice of the card's terms and of the training grid (design review rows DR39 to DR41, DR43, whose choice of terms was made on the card's errors with the gate's results in view, and DR46), so those corners are no longer untouched by the design. The residual is kept per training corner in units of tau plus the input transition and interpolated in 1/V_DD and T.

Every transient, of training and of the gate, leaves the time step to ngspice below a largest step: a 250th of the input ramp, but at most 5 and at least a 100th of the window's time scale, which comes from currents measured in the extraction sweeps. The window is only a bound: a run stops once the input ramp has ended and the output is within a 1,000th of V_DD of its final rail, so input charge is the charge of the switching event. The decks set `chgtol=1e-18` and `trtol=0.5`, because ngspice's default charge tolerance of 1e-14 C is larger than the charge of a cell node at low supply. `bin/pulse-margin steps` checks that rule against converged fixed-step runs (a step halved until a halving moves no figure by more than 0.05% or 0.02 ps) on a list of points that spans the training grid, and holds delay and transition to a tenth of the gate's bound (0.5% or 0.2 ps) and input charge to 1%.

Every cell is checked against direct transients at the centre of every cell of its grid and at the grid's four corners (the `heldout` gate). Every cell is also checked for leakage at every written corner, whatever the gate says: in every input state, the model's value must lie within 25% of an ngspice operating point at gmin 1e-15, or the cell is left out. The grid is the kit's, with input transitions added above the kit's range until they cover the slowest output transition of any cell of the flavour at that corner. That transition is estimated from the training transients and the extraction currents, never from a model card, so the gate runs the same decks whatever the model. The estimate takes the largest ratio of output transition to the window's time scale at the fastest input of every training load, over the training corners of the interval of supplies and temperatures that holds the corner, which are the corners that the residual blends there (design review row DR57). A cell that misses 5% or 2 ps, whichever is larger, is left out of the library and must stand in `signoff/pending` with its error.

The tables of a cell that passes are then refined. In each round the worst interval of each axis gets a midpoint, while linear interpolation along a grid line, or bilinear interpolation at the centre of a table cell, misses the model by more than 1% or 0.4 ps, whichever is larger. Each axis takes at most 32 inserted points, and the output node is integrated in steps that move it by at most 0.5% of V_DD, so that the model's own step error stays well inside that budget (design review row DR69). A table that still misses at that limit is a miss like a gate miss, so its cell is left out and must stand in `signoff/pending` with its worst interpolation error.

The CI plan is a fixed sample meant to fit 60 minutes on 2 cores: inv_4 and nand3_1 of both flavours. It writes the kit's corner tt_025C_1v80 and the held-out corners tt_n40C_0v80, tt_085C_0v70, tt_125C_0v70 and tt_025C_1v20, so that the gate sees both temperature extremes at a held-out supply and a supply between training supplies at a held-out temperature. It extracts cards at tt only, because it writes only tt corners, at -40, 25, 50, 85 and 125 C. The supply floors, which are not built yet, will use ngspice DC runs at sf and fs and no cards.

In the CI run of commit 3216b27, from a clean clone with an empty HOME and pinned to 2 cores, ten files are written: hd inv_4 at tt_025C_1v80, tt_125C_0v70 and tt_n40C_0v80, hd nand3_1 at tt_025C_1v20, tt_085C_0v70, tt_125C_0v70 and tt_n40C_0v80, hdll inv_4 at tt_025C_1v80 and tt_n40C_0v80, and hdll nand3_1 at tt_085C_0v70. signoff's direct runs of the ten passed, and its median error against the kit's tables at the kit's corner tt_025C_1v80 is 4.6% for hd and 13.2% for hdll. 41 of the gate's 5,456 points miss. hd nand3_1 misses in fall delay at 1.8 V from 1,075 ps of input, by up to 3.74 of the bound, and hdll inv_4 in rise delay at tt_125C_0v70 by 2.43 at 222 ns. Both inv_4 miss in transition at tt_085C_0v70 at inputs of 69 ns and more, and at one slow input at tt_025C_1v20. hdll nand3_1 misses in delay at the slowest input at tt_025C_1v80 (1.77), in transition at slow inputs at tt_125C_0v70 and tt_n40C_0v80, and at tt_025C_1v20 at 20 points, 17 of them fall delays at inputs of 38 ps and less (up to 1.12) and the worst a transition (1.39). hd nand3_1 passes at tt_025C_1v20, the corner between training supplies (DR75). Every table that is written meets the interpolation budget (DR69). Leakage is checked in every cell at every written corner, and every cell is within the bound, the worst being hd nand3_1 at tt_025C_1v80 (+23.7%). Every cell or corner that misses stands in `signoff/pending`. Where the source is at the bulk, the ekv2 cards are 2.0% to 3.9% off at worst over the on region, and with the source raised by 0.2 V to 1.0 V 1.6% to 4.5% off (DR76). The weak-inversion card, run at the gate's points by `make forms`, misses at 4,377 of the 5,456 points, by up to 14.23 of the bound, where ekv2 misses at 41 by up to 3.74 (DR71 and DR73). On the step-control list of 67 points, the transients were within 0.59 of a tenth of the gate's bound of converged fixed-step runs, with about 12 times fewer time points than those runs. `doc/results/ci.md` gives the figures, the table grids and the stage times of that run. `make check` took 1,544 s there, against 1,048 s in the CI run of b902555, 1,040 s in that of f62f61c, 849 s in that of 4f9517f, 1,122 s in that of 6b49747, 2,019 s in that of c73ad99 and 3,926 s in that of 337cf64 (design review rows DR48 to DR57, DR69 to DR73 and DR75). `doc/results/budget.md` profiles the Tcl stages and estimates every item of the specification's CI, which together now come to about 60 minutes against the 55 kept for them, so the sample's runs must get cheaper before the next item is built.

## Running it

You run the main job with

    bin/pulse-margin run

It runs extraction, the arc fit, the `heldout` gate against direct transients, the grid refinement, the Liberty writer and the report on the `ci` plan, which is the default and today the only plan under `plans/`. Add `--model wi`, `--model ekv` or `--model ekv2` to choose the current model (weak inversion only, one EKV channel, or the default two-channel card). `bin/pulse-margin heldout` runs the same stages up to the gate's verdict and writes no Liberty. `bin/pulse-margin forms --model wi` runs the fit and the gate's transients with another card and keeps its records for the report's model-forms table, with no verdict. `bin/pulse-margin steps` runs the step-control list and writes `build/report/steps.dict`, which the report's step-control table reads. ngspice runs in parallel, one thread per run, and the card fits, the arc fit and the table refinement run in as many Tcl worker processes. Both use the number of cores, or `PULSE_MARGIN_JOBS` if you set it. The kit is found under `$PDK_ROOT`, which must name the folder that holds `sky130A` and `sky130_fd_sc_hdll`. The command prints its usage, with the plans that exist, when an option is unknown or has no value.

You run everything that CI runs with

    make check

It runs the tcltest suite (each test file in a tclsh of its own, as many at once as there are cores, with each file's output printed whole in file order) and the Python checks, the CI plan, the weak-inversion card at the gate's points (`make forms`), the independent scipy refit of the model cards and both sign-off runs, in that order, then writes the report again with the sign-off figures, and prints the time each stage took. On a fresh machine it first creates `build/pyenv` and installs numpy and scipy into it. `.ci/run` does the same after it has printed `signoff/pending` and installed any missing Debian packages. Separate targets exist for each stage (`make test`, `make run`, `make forms`, `make refit`, `make signoff`, `make report`). `make clean` removes the build outputs but keeps the ngspice cache in `build/runs` and the venv, and `make distclean` removes all of `build/`.

## Requirements

| Tool | Used for | Source |
|---|---|---|
| Tcl 8.6 and tcllib 2.0 | the product and its tcltest suite | Debian packages tcl and tcllib |
| ngspice 45 | every simulation | installed on the machine |
| Python 3 with numpy and scipy | the independent checks in `check/` | PyPI, installed into `build/pyenv` by `make pyenv` |
| OpenSTA and Yosys | reading the written Liberty inside `signoff` | installed on the machine |
| `signoff` | the project's sign-off, run whole by `make check` | installed on the machine |

Every package is the one asked for. None had to be replaced by the nearest version a registry served.

`signoff` runs once with `signoff/hd.toml` and once with `signoff/hdll.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, and no release is cut while that file holds a row.

## Layout

| Path | Contents |
|---|---|
| `bin/` | the `pulse-margin` command |
| `lib/pulsemargin/` | the Tcl package, one file per stage |
| `decks/` | SPICE deck templates |
| `plans/` | corner plans (`ci`) |
| `check/` | independent Python checks |
| `signoff/` | sign-off configurations and `pending` |
| `tests/` | tcltest files, with `cases/` for inputs written here, `fixtures/` for kit excerpts and `faults/` for fault patches |
| `doc/` | `design_review.rst` and committed results |
| `samples/` | a few written Liberty files |

## Outputs

| Path | Contents |
|---|---|
| `build/lib/FLAVOUR/CORNER/CELL.lib` | one Liberty file per cell and corner (for example `build/lib/hd/tt_n40C_0v80/sky130_fd_sc_hd__inv_4.lib`) |
| `build/report/` | the report of the last run, with fit errors and the results of the `heldout` gate |
| `doc/results/ci.md` | the committed summary of the CI plan |
| `doc/results/budget.md` | the Tcl profile and the estimated CI budget of every item of the specification |
| `build/runs/` | the ngspice cache, keyed by deck and kit files |
