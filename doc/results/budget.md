# CI budget

The specification gives CI 60 minutes on 2 cores, and the design keeps 55 of them for the items below. The first row is measured, and so is the rate of the depth chains. The others are estimates, built from the rates that the same run measured, for parts that are not built yet. Every figure is wall time on 2 cores, taken as half the CPU seconds where the work runs in parallel.

## Measured rates

These rates come from the 2-core CI run of commit 83e855f (`taskset -c 0,1`, a clean clone, an empty HOME), with the figures of 1bb35c6 and 3216b27 beside them. The stage times of the latest run, of 7af69d0, are in `doc/results/ci.md`, and its host ran the card fits, whose decks and code have not changed since 83e855f, in 144 s against 141 s. The host of 3e2bbb0 was slower: the card fits took 272 s there, and the ngspice stages between 1.3 and 1.5 times as long for the same decks. Other work ran on the machine's other cores during the runs of 83e855f and 1bb35c6 and none during that of 3216b27. That plan holds inv_4 and nand3_1 of both flavours (design review row DR54). The earlier columns are the same stages in the 2-core CI runs of commits 337cf64, c73ad99, 26f4a94, 151fd44, 6b49747, 8758ed1, 4f9517f, 76d46c5 and f62f61c. The plans of 151fd44 and earlier held hdll inv_4 without hdll nand3_1. Other runs shared the machine's other cores during most of these runs, and the same work has differed by up to half between runs (card fits took 224 s at 6b49747, 215 s at 8758ed1 and 141 s at 4f9517f with the same decks and code), so the rates are a guide.

| Work | 337cf64 | c73ad99 | 26f4a94 | 151fd44 | 6b49747 | 8758ed1 | 4f9517f | 76d46c5 | f62f61c | 3216b27 | 1bb35c6 | 83e855f | 3e2bbb0 | 7af69d0 | Rate at 3216b27 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| training transients | 1,530 s | 418 s | 121 s | 83 s | 142 s | 129 s | 88 s | 83 s | 91 s | 122 s | 111 s | 122 s | 194 s | 123 s | 0.017 CPU s a transient, 14,400 in one session per arc edge and temperature |
| DC sweeps | |  | |  | |  | 31 s | 29 s | 34 s | 38 s | 30 s | 33 s | 44 s | 32 s | 0.41 CPU s a sweep of 2,000 steps, 184 |
| gate transients | 439 s | 159 s | 37 s | 32 s | 53 s | 40 s | 32 s | 35 s | 34 s | 46 s | 50 s | 81 s | 124 s | 81 s | 0.017 CPU s a transient, 5,456 |
| gate transients between written entries | | | | | | | | | | | | 28 s | 38 s | 28 s | 0.017 CPU s a transient, 3,238 at 83e855f |
| arc fit with the gate's predictions | 655 s | 245 s | 198 s | 98 s | 172 s | 155 s | 115 s | 111 s | 147 s | 174 s | 117 s | 148 s | 262 s | 147 s | 22 CPU s an arc edge, 16 |
| table refinement | | 308 s | 133 s | 87 s | 133 s | 141 s | 153 s | 138 s | 209 s | 335 s | 274 s | 148 s | 397 s | 223 s | 17 CPU s an arc edge at one corner, 40 |
| card fits, 20 | | 310 s | 236 s | 208 s | 224 s | 215 s | 141 s | 138 s | 146 s | 173 s | 144 s | 141 s | 272 s | 144 s | 17 CPU s a card |
| weak-inversion card at the gate's points (`make forms`) | |  | |  | |  | |  | | 145 s | 108 s | 134 s | 234 s | 154 s | 18 CPU s an arc edge, 16, fit and gate predictions as above |
| `make check` | 3,926 s | 2,019 s | 1,242 s | 896 s | 1,122 s | 1,036 s | 849 s | 832 s | 1,040 s | 1,544 s | 1,226 s | 1,269 s | 2,333 s | 1,418 s | |

A training transient took 0.425 CPU s at 337cf64 (a fixed step of a 20,000th of its window), 0.116 CPU s at c73ad99 (ngspice's own step control below a largest step, DR44), 0.034 CPU s at 26f4a94, where each run stops once the output has settled (DR48), and 0.023 CPU s at 151fd44, where one session holds every supply of an arc edge at one temperature (DR53). The largest step of at most 5 window time scales (DR55) added 39% time points on the step-control list, but no rise of the training stage stood out from the run-to-run spread above. The gate's transients went from 0.365 to 0.132, 0.031, 0.027 and 0.015 CPU s. The fit, with the gate's predictions, went from 131 to 49, 40, 20, 21 and 14 CPU s an arc edge. At 4f9517f 10 tables were refined in place of 7, because hdll nand3_1 passed the gate at two more corners and hd nand3_1 at one (DR56). At 76d46c5 8 tables were refined, because the slower inputs of DR57 left hdll nand3_1 at tt_085C_0v70 and tt_125C_0v70 behind the gate, and the gate ran 4,624 transients in place of 4,240. The card fits took no longer with the wider monotonic scan of DR63, within the spread between runs. The cache, plan, checksum and lock repairs of DR79 to DR87 changed no model stage and no deck, and the stages of 1bb35c6 lie within that spread of 3216b27's. They add to CI the tests of `tests/plan.test` (command runs against a fake ngspice that stops at its first start) and the new cases of `tests/ngspice.test`, `tests/fit.test`, `tests/refine.test` and `tests/kit.test`, and the test stage took 105 s against 124 s at 3216b27. Keying a deck now reads the content of every file it loads, once a process: 63 to 73 ms for the tt section's 118 files, then 5 to 6 ms a deck.

The gate of DR88 runs at every entry and midpoint along each grid's edges as well as at its cell centres, 10,487 transients in place of 5,456, and another 3,238 between the entries of the written tables. At 83e855f those took 81 s and 28 s, and the arc fit, which predicts at every gate point, took 148 s. Five tables passed the gate and one more was refined but missed between its entries, so the refinement took 148 s for six tables against 274 s for ten at 1bb35c6.

Training at 25 window time scales as well (DR89) added 1,440 training transients, and hd inv_4 at tt_025C_1v80 passed the gate and added a table and its points between written entries, so the run of 3e2bbb0 refined 7 tables and ran 3,532 transients between written entries.

Where the model's own error leaves interpolation less room (DR90), the tables take more points: in the run of 7af69d0 the six written tables changed by -1 to +3 entries an axis, 16,002 written delay entries against 14,806, and hd inv_4 at tt_n40C_0v80 grew by 9 and 6 entries to the limit of 32 inserted input transitions and has no points between written entries now, so that run ran 3,188 of them. The CI plan's new probe adds one gate transient.

In the run of 7af69d0 the refinement took about 446 CPU s (223 s on 2 workers) for the 16,002 entries of the written delay tables, while the gate's transients took 0.015 CPU s each (81 s on 2 cores for 10,488), so simulating every written entry directly would have cost about 247 CPU s, a ratio of 1.8. In the run of 3e2bbb0 the refinement took about 794 CPU s (397 s on 2 workers) for the 14,806 entries of the written delay tables, while the gate's transients took 0.024 CPU s each (124 s on 2 cores for 10,487), so simulating every written entry directly would have cost about 350 CPU s, a ratio of 2.3. Part of the rise from 1.45 is the host, on which the Tcl stages slowed more than the ngspice stages. In the run of 83e855f the refinement took about 296 CPU s (148 s on 2 workers) for the 13,198 entries of the written delay tables, while the gate's transients took 0.015 CPU s each, so simulating every written entry directly would have cost about 204 CPU s. Predicting the tables therefore cost about 1.45 times as much as simulating them, before training, the arc fit and the card fits are counted. The same figures of 1bb35c6 give 548 CPU s against about 612 CPU s for 33,378 entries, a ratio of 0.90. The model does not yet cost far less than the simulation it replaces.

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

An integration of the output node now takes about 7 ms on these arcs. A drive table of hd nand3_1 C->Y rise takes about a sixth of its time at c725849, with equal entries (design review row DR51), and after the input ramp each crossing comes from the settling integral (DR50). Since these profiles the capacitance search ranks its pairs with steps four times longer and scores only the chosen pair with the integration's own steps (DR52), which took the 10 fits of the CI plan from 247 s to 152 s with equal corrections (the code of 3b3ec62 against that of 2928ca3). A capacitance search on the middle training temperature only, an uncommitted trial on 26f4a94, would have cut the fit of hd nand3_1 C->Y rise from 51 s to 34 s, but in a run of the CI plan it raised the gate's misses from 7 to 9: hd nand3_1 A->Y fall missed at the two slowest inputs at tt_025C_1v80 and C->Y rise at 87.8 ps at tt_125C_1v80, while its miss at tt_n40C_0v80 cleared. It was not kept.

## Items

| Item | Transients | CPU s | Minutes on 2 cores | Basis |
| --- | --- | --- | --- | --- |
| today's sample (inv_4 and nand3_1 of both flavours, five corners, three faults, and the weak-inversion card at the gate's points) | 29,516 and 184 DC sweeps | | 23.6 | measured: `make check` of the run of 7af69d0 above (38.9 at 3e2bbb0 on the slower host, 21.2 at 83e855f, 20.4 at 1bb35c6) |
| cells that the path check forces (hd xor2_1 and hdll xor2_1, 16 arc edges, gated and written at one mapped corner each) | 12,580 and 152 DC sweeps | 1,310 | 13 | training at 18 corners (11,520 transients, 184 CPU s), DC sweeps (59 CPU s), the fit (576 CPU s) and refinement at one corner (477 CPU s), both at twice the one-stage rate because each arc has two stages, the gate at one corner (1,060 transients, 16 CPU s), and about 2 minutes of signoff |
| supply floors | DC only | 60 | 0.5 | about 13 supplies by 2 corners by the input states of 6 cells, a DC operating point each |
| Monte Carlo, one class | 100 | 250 | 2 | 100 tt_mm decks of one transient with copies, and their DC extraction |
| depth chains, hd, one input edge | 400 | 1,360 | 11.5 | measured here, below: one chain a transient, 4 chains a deck for 100 decks, 3.4 CPU s a chain |
| timed paths | about 20 | 60 | 0.5 | a few paths of about 10 stages, and one Yosys and OpenSTA run |
| ss corners (the sample at one ss corner) | 1,100 | 550 | 7 | 20 card fits (292 CPU s), 16 arc edges gated and refined at one corner (260 CPU s), and about 2 minutes of signoff |
| sum | | | about 58 | |

With the sample as measured at 7af69d0 the sum is about 58 minutes, 3 over the 55 kept for these items (about 73 with the sample's time at 3e2bbb0, on the slower host). The other rows are estimates from the rates of 83e855f. The sample's runs must get cheaper before the next of these items is built. Between the runs of b902555 and 3216b27 `make check` went from 1,048 s to 1,544 s: the weak-inversion card at the gate's points added 145 s (DR73), training at 10 input transitions in place of 8 added 2,880 transients (DR72), the gated and written corner tt_025C_1v20 added 832 gate transients, one table and a corner of signoff (DR75), hdll nand3_1 at tt_085C_0v70 passed the gate and added another table, and the card fits took 173 s against 141 s, with the same decks and the drain junction of DR76. The largest parts are signoff (347 s), the refinement (335 s), the fit (174 s) and the card fits (173 s). The path check's cells are gated and written only at the corner that the timed paths map, one a flavour, and the full plan covers them at every corner. The fit now takes about 22 CPU seconds an arc edge, and the per-arc-edge work of the sample (training, DC sweeps, the fit, the gate at five corners and the refinement of the written tables) about 89 CPU seconds, against 64 at f62f61c. The integration steps of 0.5% of V_DD and the 32 inserted points of DR69 took the fit from 111 s to 147 s and the refinement from 138 s to 209 s between 76d46c5 and f62f61c. The junction runs of DR70 added 4 ngspice runs and about a second to the leakage stage, and `make check` took 1,048 s in the 2-core CI run of b902555.

## Depth chains

The chains' row rests on trial runs made by hand while commit 4f9517f was written, with chain decks that are not in the repository because the depth stage is not built yet. They ran one hd inv_4 chain of 33 stages (depth 32 and the inv_4 that loads it) on tt_mm at 0.6 V and 25 C, with `chgtol=1e-18`, a largest step of 10 ns and a rising input. The converged reference is a largest step of 0.25 ns, which moved the 32nd stage's delay by 0.002% from 0.5 ns.

| Deck | Time points | CPU s | 2nd stage delay | 32nd stage delay |
| --- | --- | --- | --- | --- |
| one chain, trtol 0.5 (the transient decks' own) | 1,952 | 6.3 to 7.0 | -0.02% | -0.03% |
| one chain, trtol 2 | 996 | 4.8 | -0.10% | -0.13% |
| one chain, ngspice's default trtol of 7 | 561 | 3.1 to 3.7 | -0.26% | -0.33% |
| four chains in one transient, trtol 0.5 | 4,303 | 107 | | |
| four hdll chains in one transient, trtol 0.5 | 4,202 | 12.7 | | |

Each chain must run in a transient of its own. Under mismatch the four chains' edges drift apart, so one transient takes the time points of all four and evaluates every device at each of them. With ngspice's default trtol a chain is within the tenth of the gate's bound (0.5%), and 2.3 of its CPU seconds are set-up (loading the models and expanding 264 mismatched devices). hdll inv_4 is one instance with m=4 and costs 1.6 CPU seconds a chain, but over 60 chains its sigma/mean at depth 2 was 0.52 against 0.11 for hd over 19 (draws that no seed fixed, see below), so a standard error of 0.005 would take about 5,000 hdll chains. CI therefore runs the hd chains, 4 a deck for 100 decks, at about 3.4 CPU seconds a chain. In these runs `set rndseed` in `.spiceinit` did not repeat a deck's draws, and `.option seed=1001` in the deck did, so the Monte Carlo decks must set their seed in their own text.
