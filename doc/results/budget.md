# CI budget

The specification gives CI 60 minutes on 2 cores, and the design keeps 55 of them for the items below. The first row is measured. The others are estimates, built from the rates that the same run measured, for parts that are not built yet. Every figure is wall time on 2 cores, taken as half the CPU seconds where the work runs in parallel.

## Measured rates

These rates come from the 2-core CI run of commit 6b49747 (`taskset -c 0,1`, a clean clone, an empty HOME), whose stage times are in `doc/results/ci.md`. That plan holds inv_4 and nand3_1 of both flavours (design review row DR54). The earlier columns are the same stages in the 2-core CI runs of commits 337cf64, c73ad99, 26f4a94 and 151fd44, whose plan held hdll inv_4 without hdll nand3_1.

| Work | 337cf64 | c73ad99 | 26f4a94 | 151fd44 | 6b49747 | Rate at 6b49747 |
| --- | --- | --- | --- | --- | --- | --- |
| training transients | 1,530 s | 418 s | 121 s | 83 s | 142 s | 0.025 CPU s a transient, 11,520 in one session per arc edge and temperature |
| gate transients | 439 s | 159 s | 37 s | 32 s | 53 s | 0.025 CPU s a transient, 4,240 |
| arc fit with the gate's predictions | 655 s | 245 s | 198 s | 98 s | 172 s | 21 CPU s an arc edge, 16 |
| table refinement | | 308 s | 133 s | 87 s | 133 s | 12 CPU s an arc edge at one corner, 22 |
| card fits, 20 | | 310 s | 236 s | 208 s | 224 s | 22 CPU s a card |
| `make check` | 3,926 s | 2,019 s | 1,242 s | 896 s | 1,122 s | |

A training transient took 0.425 CPU s at 337cf64 (a fixed step of a 20,000th of its window), 0.116 CPU s at c73ad99 (ngspice's own step control below a largest step, DR44), 0.034 CPU s at 26f4a94, where each run stops once the output has settled (DR48), and 0.023 CPU s at 151fd44, where one session holds every supply of an arc edge at one temperature (DR53). The gate's transients went from 0.365 to 0.132, 0.031 and 0.027 CPU s. The fit, with the gate's predictions, went from 131 to 49, 40, 20 and 21 CPU s an arc edge.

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

An integration of the output node now takes about 7 ms on these arcs. A drive table of hd nand3_1 C->Y rise takes about a sixth of its time at c725849, with equal entries (design review row DR51), and after the input ramp each crossing comes from the settling integral (DR50). Since these profiles the capacitance search ranks its pairs with steps four times longer and scores only the chosen pair with the integration's own steps (DR52), which took the 10 fits of the CI plan from 247 s to 152 s with equal corrections. A capacitance search on the middle training temperature only would have cut the fit of hd nand3_1 C->Y rise from 51 s to 34 s, but in a run of the CI plan it raised the gate's misses from 7 to 9: hd nand3_1 A->Y fall missed at the two slowest inputs at tt_025C_1v80 and C->Y rise at 87.8 ps at tt_125C_1v80, while its miss at tt_n40C_0v80 cleared. It was not kept.

## Items

| Item | Transients | CPU s | Minutes on 2 cores | Basis |
| --- | --- | --- | --- | --- |
| today's sample (inv_4 and nand3_1 of both flavours, four corners, three faults) | 15,760 | | 18.7 | measured: `make check` of the run above |
| cells that the path check forces (hd xor2_1 and hdll xor2_1, about 16 arc edges) | 15,760 | 1,510 | 15 | 16 arc edges at the rates above: 11,520 training and 4,240 gate transients (390 CPU s), the fit (340 CPU s), and refinement at four corners (770 CPU s), plus about 2 minutes of signoff |
| supply floors | DC only | 60 | 0.5 | about 13 supplies by 2 corners by the input states of 6 cells, a DC operating point each |
| Monte Carlo, one class | 100 | 250 | 2 | 100 tt_mm decks of one transient with copies, and their DC extraction |
| depth chains, one flavour and one edge | about 130 | 1,900 | 16 | the fourth review's estimate (row R4-3), made before the step control |
| timed paths | about 20 | 60 | 0.5 | a few paths of about 10 stages, and one Yosys and OpenSTA run |
| ss corners (the sample at one ss corner) | 1,100 | 730 | 6 | 20 card fits, 16 arc edges gated and refined at one corner, and their signoff |
| sum | | | about 59 | |

The sum is about 4 minutes over the 55, with the depth chains at the fourth review's estimate (`project:ci_budget` in `signoff/pending`). That estimate rests on 14.7 s for one transient of three depth-32 inv_4 chains at 0.6 V. The same three chains at 0.6 V and 25 C, run here with a largest step of 10 ns and stopped once the last output settled, took 45 CPU seconds and 1,944 time points with chgtol 1e-18, and 8.4 CPU seconds and 277 time points with ngspice's default chgtol, whose delay of the 32nd stage came out 0.14% earlier. At 45 CPU seconds a transient the chains' row would be about 49 minutes. The step rule of the chain decks, proven on the step-control list when they are built, will decide that row. The per-arc-edge work (training, the fit, the gate and refinement at four corners) comes to about 94 CPU seconds an arc edge, and the fit to about 21 of them. The step rule of the transients may also grow: one point of hdll nand3_1 misses its tenth (`project:step_control`), and a 400th of the ramp, which held the whole list in a trial, took 30% more time points.
