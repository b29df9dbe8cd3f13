# CI budget

The specification gives CI 60 minutes on 2 cores, and the design keeps 55 of them for the items below. The first row is measured. The others are estimates, built from the rates that the same run measured, for parts that are not built yet. Every figure is wall time on 2 cores, taken as half the CPU seconds where the work runs in parallel.

## Measured rates

These rates come from the 2-core CI run of commit 26f4a94 (`taskset -c 0,1`, a clean clone, an empty HOME), whose stage times are in `doc/results/ci.md`. The earlier columns are the same stages in the 2-core CI runs of commits 337cf64 and c73ad99.

| Work | 337cf64 | c73ad99 | 26f4a94 | Rate at 26f4a94 |
| --- | --- | --- | --- | --- |
| training transients, 7,200 | 1,530 s | 418 s | 121 s | 0.034 CPU s a transient, with one model load per session of 40 transients |
| gate transients, 2,404 | 439 s | 159 s | 37 s | 0.031 CPU s a transient |
| arc fit with the gate's predictions, 10 arc edges | 655 s | 245 s | 198 s | 40 CPU s an arc edge |
| table refinement, 18 arc edges by corner at 26f4a94 | | 308 s | 133 s | 15 CPU s an arc edge at one corner |
| card fits, 20 | | 310 s | 236 s | 24 CPU s a card |
| `make check` | 3,926 s | 2,019 s | 1,242 s | |

A training transient took 0.425 CPU s at 337cf64 (a fixed step of a 20,000th of its window), 0.116 CPU s at c73ad99 (ngspice's own step control below a largest step, design review row DR44) and 0.034 CPU s at 26f4a94, where each run stops once the output has settled (DR48). The gate's transients went the same way, from 0.365 to 0.132 to 0.031 CPU s.

## Where the Tcl time goes

These profiles wrap the named procedures of one arc edge or one table in a single tclsh. Other runs shared the machine, so the seconds are a guide and the shares are the figure.

| Work | Commit | Part | Seconds | Share |
| --- | --- | --- | --- | --- |
| fit and gate predictions of hd nand3_1 C->Y rise, 18 training and 4 gate corners | c725849 | drive tables, 22 | 49.7 | 52% |
| | | capacitance search, 28 pairs of 90 integrations | 33.6 | 35% |
| | | residuals and gate predictions | 12.5 | 13% |
| fit of hd nand3_1 C->Y rise, 18 training corners, no gate predictions | 26f4a94 | drive tables, 18 | 6.8 | 24% |
| | | capacitance search, 24 pairs of 90 integrations | 17.8 | 64% |
| | | residuals and the rest | 3.4 | 12% |
| fit of hd inv_4 A->Y fall, 18 training corners, no gate predictions | 26f4a94 | drive tables, 18 | 5.0 | 20% |
| | | capacitance search, 28 pairs of 90 integrations | 15.9 | 64% |
| | | residuals and the rest | 3.8 | 16% |
| refinement, hd nand3_1 at tt_085C_0v70 (13,038 predictions) | a099fd1 with DR49 | integrations | 80.6 | 70% |
| | | residual interpolation | 20.7 | 18% |
| | | the rest | 13.8 | 12% |
| same | ffb518c | integrations | 56.8 | 73% |
| | | residual interpolation | 8.7 | 11% |
| | | the rest | 12.5 | 16% |

An integration of the output node now takes about 7 ms on these arcs, and integrations are about three quarters of both stages. A drive table of hd nand3_1 C->Y rise takes about a sixth of its time at c725849, with equal entries (design review row DR51), and after the input ramp each crossing comes from the settling integral (DR50). A capacitance search on the middle training temperature only would have cut the fit of hd nand3_1 C->Y rise from 51 s to 34 s, but in a run of the CI plan it raised the gate's misses from 7 to 9: hd nand3_1 A->Y fall missed at the two slowest inputs at tt_025C_1v80 and C->Y rise at 87.8 ps at tt_125C_1v80, while its miss at tt_n40C_0v80 cleared. It was not kept.

## Items

| Item | Transients | CPU s | Minutes on 2 cores | Basis |
| --- | --- | --- | --- | --- |
| today's sample (hd inv_4 and nand3_1, hdll inv_4, four corners, three faults) | 9,604 | | 20.7 | measured: `make check` of the run above |
| cells that the path check forces (hd xor2_1, hdll nand3_1, hdll xor2_1, about 22 arc edges) | 21,120 | 2,900 | 26 | 22 arc edges at the rates above: 15,840 training and 5,280 gate transients (700 CPU s), the fit (880 CPU s), and refinement at four corners (1,320 CPU s), plus about 2 minutes of signoff |
| supply floors | DC only | 60 | 0.5 | about 13 supplies by 2 corners by the input states of 6 cells, a DC operating point each |
| Monte Carlo, one class | 100 | 250 | 2 | 100 tt_mm decks of one transient with copies, and their DC extraction |
| depth chains, one flavour and one edge | about 130 | 1,900 | 16 | the fourth review's estimate (row R4-3), made before the step control |
| timed paths | about 20 | 60 | 0.5 | a few paths of about 10 stages, and one Yosys and OpenSTA run |
| ss corners (the sample at one ss corner) | 600 | 700 | 6 | 20 card fits, 10 arc edges gated and refined at one corner, and their signoff |
| sum | | | about 72 | |

The sum is about 17 minutes over the 55. The per-arc-edge work is still the largest share: training, the fit, the gate and refinement at four corners come to about 130 CPU seconds an arc edge, and the path check's cells pay it 22 times. The fit is about 40 CPU seconds an arc edge against the target of about 20 (`project:fit_cost` in `signoff/pending`), and the sum is `project:ci_budget`. The depth chains' row rests on R4-3's 14.7 s for one transient of three depth-32 chains at 0.6 V. The same three chains at 0.6 V and 25 C, run here with a largest step of 1 ns and chgtol 1e-18 and stopped once the last output settled, took 2,778 time points and 66 CPU seconds, so the step rule of the chain decks will decide that row when they are built.
