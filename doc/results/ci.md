# Results of the ci plan

This file is written by bin/pulse-margin (commit 7727f84, plan ci, model ekv2). The tables below come from that run.

## Extracted cards at tt, 25 C

The default card (ekv2) holds a main channel with theta and an edge channel, and sigma_dibl applies to both.

| Device | Main n | Main V_T (V) | Main beta (A/V^2) | theta | Edge n | Edge V_T (V) | Edge beta (A/V^2) | sigma_dibl |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 1.518 | 0.720 | 3.832e-04 | 0.000 | 1.415 | 0.536 | 3.747e-05 | 0.1134 |
| pfet_01v8_hvt | 1.171 | 0.809 | 7.133e-05 | 0.041 | 1.372 | 0.691 | 3.162e-05 | 0.0901 |
| nfet_01v8_lod | 1.547 | 0.775 | 2.915e-04 | 0.000 | 1.462 | 0.599 | 3.244e-05 | 0.1094 |
| pfet_01v8_hvt_l018 | 1.000 | 0.738 | 1.550e-04 | 0.347 | 1.345 | 0.691 | 1.171e-04 | 0.0406 |

## Fit error of each form at tt

Each entry gives the worst and the rms relative current error over the on region (V_G of at least 0.5 V and of at least V_D / 2), as the extraction records it.

| Device | Form | -40 C | 25 C | 50 C | 85 C | 125 C |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| nfet_01v8 | ekv | 194.3% / 41.2% | 115.4% / 27.9% | 101.2% / 24.9% | 79.5% / 20.1% | 60.3% / 16.4% |
| nfet_01v8 | ekv2 | 9.7% / 2.7% | 9.1% / 2.4% | 7.4% / 2.1% | 7.0% / 2.2% | 6.2% / 2.3% |
| pfet_01v8_hvt | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| pfet_01v8_hvt | ekv | 725.7% / 199.3% | 403.0% / 108.2% | 276.9% / 78.7% | 159.8% / 49.1% | 80.5% / 26.1% |
| pfet_01v8_hvt | ekv2 | 8.5% / 2.3% | 5.9% / 1.9% | 4.4% / 1.8% | 6.8% / 2.2% | 5.6% / 2.3% |
| nfet_01v8_lod | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| nfet_01v8_lod | ekv | 194.8% / 42.1% | 118.2% / 29.2% | 106.2% / 26.8% | 86.0% / 22.2% | 65.7% / 17.9% |
| nfet_01v8_lod | ekv2 | 8.5% / 2.3% | 9.3% / 2.5% | 7.7% / 2.2% | 7.1% / 2.5% | 5.8% / 2.1% |
| pfet_01v8_hvt_l018 | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| pfet_01v8_hvt_l018 | ekv | 400.5% / 138.4% | 342.7% / 100.0% | 229.9% / 71.8% | 127.8% / 42.0% | 58.8% / 21.8% |
| pfet_01v8_hvt_l018 | ekv2 | 4.5% / 1.0% | 2.6% / 0.9% | 2.6% / 0.9% | 4.6% / 1.0% | 4.5% / 0.8% |

## Held-out accuracy

Each row is the worst of the points of the corner's grid (every cell centre and the four corners), against a direct transient. A ratio above 1 misses 5% or 2 ps, whichever is larger. A training corner checks the written tables there, and its rows are not held-out figures.

| Corner | Arc edge | Worst figure | Error | Ratio | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | +6.0% | 1.21 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | +6.6% | 1.32 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -73.8% | 2.54 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -3.1% | 0.49 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | +15.6% | 2.10 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | delay | -2.9% | 0.54 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | delay | -11.5% | 2.30 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | delay | -3.9% | 0.70 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | delay | +11.5% | 0.72 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | -4.2% | 0.83 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -3.6% | 0.71 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y rise | delay | -6.2% | 1.23 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | +4.4% | 0.89 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -3.0% | 0.59 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | -14.7% | 2.93 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | -2.3% | 0.46 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +7.9% | 1.57 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | -2.5% | 0.50 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -6.0% | 1.19 | miss |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y rise | delay | -4.5% | 0.89 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -2.2% | 0.44 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -7.6% | 0.56 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | transition | +5.2% | 1.04 | miss |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -2.4% | 0.47 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | +4.4% | 0.89 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | delay | -3.7% | 0.52 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | delay | +4.3% | 0.86 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | delay | -4.0% | 0.76 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hdll__inv_4 A->Y fall | delay | +319.0% | 1.09 | miss |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | -11.1% | 0.59 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -2.1% | 0.42 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y rise | delay | -6.5% | 1.29 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -3.5% | 0.70 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | delay | +3.2% | 0.64 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | -11.6% | 2.31 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | +5.1% | 1.01 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | -4.1% | 0.83 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +5.3% | 1.06 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -2.2% | 0.44 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | delay | -5.2% | 1.04 | miss |

## Gate points

Each row counts the gate's points in one flavour at one corner and those above 5% or 2 ps. A slow miss has one of the two largest input transitions that the gate tried on its cell.

| Flavour | Corner | Points | Misses | Share | Slow misses | Other misses |
| --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 320 | 14 | 4.4% | 10 | 4 |
| hd | tt_085C_0v70 | 560 | 12 | 2.1% | 0 | 12 |
| hd | tt_125C_1v80 | 320 | 2 | 0.6% | 0 | 2 |
| hd | tt_n40C_0v80 | 752 | 8 | 1.1% | 0 | 8 |
| hdll | tt_025C_1v80 | 80 | 0 | 0.0% | 0 | 0 |
| hdll | tt_085C_0v70 | 128 | 2 | 1.6% | 2 | 0 |
| hdll | tt_125C_1v80 | 80 | 1 | 1.2% | 1 | 0 |
| hdll | tt_n40C_0v80 | 164 | 1 | 0.6% | 0 | 1 |

## Leakage

Each row compares the model's leakage of one input state (all inputs low) with an ngspice operating point at gmin 1e-15. The bound is 25%.

| Flavour | Cell | Corner | State | Model (W) | ngspice (W) | Error | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | sky130_fd_sc_hd__inv_4 | tt_125C_1v80 | A=0 | 1.867e-10 | 1.786e-10 | +4.5% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_025C_1v80 | A=0 | 3.929e-13 | 4.033e-13 | -2.6% | pass |

## Against the kit's tables

The median error of delays and slews against the kit's tables comes from the sign-off reports of the same build.

| Flavour | Corner | Median error |
| --- | --- | --- |
| hdll | tt_025C_1v80 | 16.4% (plain netlist) |

## Table grids

index_1 holds the kit's input transitions, the points added above them to cover the slowest output transition, and the points inserted by refinement. index_2 holds the kit's loads and the inserted points. The last column is the worst interpolation error at a midpoint or cell centre, in units of the 1% or 0.4 ps budget. A cell above 1 is left out of the library.

| Flavour | Cell | Corner | index_1 (kit + added + inserted) | index_2 (kit + inserted) | Worst interpolation | Written |
| --- | --- | --- | --- | --- | --- | --- |
| hd | inv_4 | tt_125C_1v80 | 22 (7 + 0 + 15) | 22 (7 + 15) | 0.93 | yes |
| hdll | inv_4 | tt_025C_1v80 | 21 (7 + 0 + 14) | 23 (7 + 16) | 0.99 | yes |

## Transients

Direct characterisation would need one transient per entry of every delay table written, as counted here.

| Training transients | Transients for the written tables by direct characterisation |
| --- | --- |
| 7200 | 1934 |

## Written Liberty

2 files were written under build/lib.

## Run time

The run used 2 cores. Stages of bin/pulse-margin come first, then the make targets that followed it.

| Stage | Work | Seconds |
| --- | --- | --- |
| run: kit |  | 0 |
| run: extraction | card fits: 20, process corners: 1 | 142 |
| run: training | 7200 transients, 150 ngspice sessions started | 1182 |
| run: fit | 10 arc edges in 2 Tcl workers | 477 |
| run: heldout | 2404 transients, 40 ngspice sessions started | 430 |
| run: tables | 2 tables refined in 2 Tcl workers | 37 |
| run: leakage | 2 DC runs, 2 ngspice sessions started | 0 |
| run: liberty |  | 0 |
| run: report |  | 0 |
| make test |  | 184 |
| make run |  | 2270 |
| make refit |  | 1 |
| make signoff |  | 215 |
| make test, run, refit and signoff |  | 2670 |
