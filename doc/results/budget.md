# CI budget

The specification gives CI 60 minutes on 2 cores, and the design keeps 55 of them for the items below. The first row is measured. The others are estimates, built from the rates that the same run measured, for parts that are not built yet. Every figure is wall time on 2 cores, taken as half the CPU seconds where the work runs in parallel.

## Measured rates

These rates come from the 2-core CI run of commit c73ad99 (`taskset -c 0,1`, a clean clone, an empty HOME), whose stage times are in `doc/results/ci.md`.

| Work | Measured | Rate |
| --- | --- | --- |
| training transients | 7,200 in 418 s | 0.116 CPU s a transient, with one model load per session of 40 transients |
| gate transients | 2,404 in 159 s | 0.132 CPU s a transient |
| arc fit, with the gate's predictions | 10 arc edges in 245 s | 49 CPU s an arc edge |
| table refinement | 22 arc edges by corner in 308 s | 28 CPU s an arc edge at one corner |
| card fits | 20 in 310 s | 31 CPU s a card |

Before the step control of design review row DR44, a training transient took 0.425 CPU s (the 2-core CI run of 337cf64).

## Where the Tcl time goes

These profiles wrap the named procedures of one arc edge or one table in a single tclsh, on the build of the CI plan at commit c725849. Other runs shared the machine, so the seconds are a guide and the shares are the figure.

| Work | Part | Seconds | Share |
| --- | --- | --- | --- |
| fit and gate predictions, hd nand3_1 C->Y rise | drive tables, 18 training and 4 gate corners | 49.7 | 52% |
| | capacitance search, 28 pairs of 90 integrations | 33.6 | 35% |
| | residuals and gate predictions | 12.5 | 13% |
| fit and gate predictions, hd inv_4 A->Y fall | capacitance search, 15 pairs | 19.5 | 44% |
| | drive tables | 10.9 | 25% |
| | residuals and gate predictions | 13.5 | 31% |
| refinement, hd nand3_1 at tt_085C_0v70 (32 by 21, 15,498 predictions) | integrations | 193.4 | 79% |
| | residual interpolation | 32.6 | 13% |
| | the rest | 20.0 | 8% |
| refinement, hd inv_4 at tt_025C_1v80 (23 by 24, 4,230 predictions) | integrations | 47.6 | 86% |
| | the rest | 8.0 | 14% |

An integration of the output node takes about 700 lookups of the drive table, and those lookups were nearly all of its time. Commit c73ad99 halved the lookup (19.5 us to 8.8 us on one core), and the refinement of hd nand3_1 at tt_085C_0v70 then took 152.7 s, with the same grid and worst error.

## Items

| Item | Transients | CPU s | Minutes on 2 cores | Basis |
| --- | --- | --- | --- | --- |
| today's sample (hd inv_4 and nand3_1, hdll inv_4, four corners, three faults) | 9,604 | | 33.7 | measured: `make check` of the run above |
| cells that the path check forces (hd xor2_1, hdll nand3_1, hdll xor2_1, about 22 arc edges) | 21,120 | 6,080 | 53 | 22 arc edges at the rates above: 15,840 training and 5,280 gate transients, the fit, and refinement at four corners, plus about 2 minutes of signoff |
| supply floors | DC only | 60 | 0.5 | about 13 supplies by 2 corners by the input states of 6 cells, a DC operating point each |
| Monte Carlo, one class | 100 | 250 | 2 | 100 tt_mm decks of one transient with copies, and their DC extraction |
| depth chains, one flavour and one edge | about 130 | 1,900 | 16 | the fourth review's estimate (row R4-3), made before the step control |
| timed paths | about 20 | 60 | 0.5 | a few paths of about 10 stages, and one Yosys and OpenSTA run |
| ss corners (the sample at one ss corner) | 600 | 980 | 8 | 20 card fits, 10 arc edges gated and refined at one corner |
| sum | | | about 114 | |

The sum is about twice the 55 minutes. The cells that the path check forces cost more than today's sample, because every arc edge pays for training, the fit, the gate and refinement. The items that do not grow with arc edges (tests, card fits, signoff, the depth chains, Monte Carlo, floors and paths) come to about 33 minutes, which leaves about 22 minutes for the per-arc-edge work of 32 arc edges. That work now costs about 1.9 minutes an arc edge, so it must come to about a third of that. A training transient's cost is now mostly ngspice's own steps, because the model load of each session (about 0.43 s, as the simulation cost issue measured it) is about a tenth of a 40-transient session, and the fit is above its target of about 20 CPU seconds an arc edge (`project:fit_cost` in `signoff/pending`). None of these cuts is made yet.
