# Results of the ci plan

This file is written by bin/pulse-margin (commit 3d18c3b, plan ci, model ekv2). The tables below come from that run.

## Extracted cards at tt, 25 C

The default card (ekv2) holds a main channel with theta and an edge channel, and sigma_dibl applies to both.

| Device | Main n | Main V_T (V) | Main beta (A/V^2) | theta | Edge n | Edge V_T (V) | Edge beta (A/V^2) | sigma_dibl |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 1.299 | 0.753 | 1.328e-03 | 1.344 | 1.363 | 0.603 | 6.554e-05 | 0.0607 |
| pfet_01v8_hvt | 1.300 | 0.847 | 3.210e-04 | 0.417 | 1.474 | 0.614 | 1.065e-05 | 0.0465 |
| nfet_01v8_lod | 1.392 | 0.787 | 1.439e-03 | 1.493 | 1.366 | 0.626 | 3.884e-05 | 0.0555 |
| pfet_01v8_hvt_l018 | 1.230 | 0.779 | 2.503e-04 | 0.115 | 1.510 | 0.556 | 1.003e-05 | 0.0268 |

## Fit error of each form at tt

Each entry gives the worst and the rms relative current error over the on region (V_G of at least 0.5 V and of at least V_D / 2), as the extraction records it.

| Device | Form | -40 C | 0 C | 25 C | 85 C | 125 C |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| nfet_01v8 | ekv | 194.3% / 41.2% | 136.8% / 31.7% | 115.4% / 27.9% | 79.5% / 20.1% | 60.3% / 16.4% |
| nfet_01v8 | ekv2 | 25.5% / 7.1% | 19.8% / 6.0% | 16.4% / 5.4% | 12.9% / 4.4% | 11.8% / 4.1% |
| pfet_01v8_hvt | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| pfet_01v8_hvt | ekv | 725.7% / 199.3% | 813.5% / 199.0% | 403.0% / 108.2% | 159.8% / 49.1% | 80.5% / 26.1% |
| pfet_01v8_hvt | ekv2 | 30.7% / 8.2% | 23.3% / 5.8% | 19.1% / 4.9% | 11.4% / 3.7% | 9.3% / 3.4% |
| nfet_01v8_lod | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| nfet_01v8_lod | ekv | 194.8% / 42.1% | 139.8% / 33.0% | 118.2% / 29.2% | 86.0% / 22.2% | 65.7% / 17.9% |
| nfet_01v8_lod | ekv2 | 30.7% / 7.4% | 22.7% / 6.1% | 18.2% / 5.4% | 15.9% / 4.5% | 14.4% / 4.1% |
| pfet_01v8_hvt_l018 | wi | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% | over 1000% / over 1000% |
| pfet_01v8_hvt_l018 | ekv | 400.5% / 138.4% | 522.5% / 142.4% | 342.7% / 100.0% | 127.8% / 42.0% | 58.8% / 21.8% |
| pfet_01v8_hvt_l018 | ekv2 | 27.3% / 7.0% | 20.7% / 4.9% | 17.8% / 4.2% | 10.5% / 4.1% | 7.8% / 2.3% |

## Held-out accuracy

Each row is the worst of the points of the corner's grid (every cell centre and the four corners), against a direct transient. A ratio above 1 misses 5% or 2 ps, whichever is larger. A training corner checks the written tables there, and its rows are not held-out figures.

| Corner | Arc edge | Worst figure | Error | Ratio | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | +10.1% | 2.03 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -4.5% | 0.90 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -14.0% | 2.80 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -4.4% | 0.70 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | -7.6% | 1.51 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | -3.5% | 0.70 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | delay | -7.7% | 1.53 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | -3.8% | 0.76 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -5.1% | 1.01 | miss |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | -3.1% | 0.45 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -4.2% | 0.84 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | +3.7% | 0.74 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -6.7% | 1.33 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -5.6% | 1.12 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | -3.8% | 0.77 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | -3.3% | 0.67 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +10.4% | 2.08 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +4.2% | 0.85 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -4.4% | 0.89 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | -7.4% | 1.48 | miss |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__inv_4 A->Y fall | delay | +3.9% | 0.35 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -6.2% | 0.45 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | transition | +4.3% | 0.86 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | delay | +1.3% | 0.26 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | transition | +5.5% | 1.09 | miss |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | +1.2% | 0.25 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | delay | +6.1% | 1.22 | miss |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +3.2% | 0.64 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hdll__inv_4 A->Y fall | delay | +206.2% | 0.71 | pass |
| tt_125C_1v80 (training corner) | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | +1.8% | 0.35 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -8.6% | 1.73 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -11.2% | 2.23 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -9.5% | 1.90 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | delay | +8.6% | 1.72 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | -6.4% | 1.28 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | delay | +9.9% | 1.98 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +5.6% | 1.11 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | delay | +10.0% | 1.99 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -7.4% | 1.47 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | delay | +16.8% | 3.36 | miss |

## Against the kit's tables

The median error of delays and slews against the kit's tables comes from the sign-off reports of the same build.

| Flavour | Corner | Median error |
| --- | --- | --- |

No sign-off report gave a kit median figure.

## Table grids

index_1 holds the kit's input transitions, the points added above them to cover the slowest output transition, and the points inserted by refinement. index_2 holds the kit's loads and the inserted points. The last column is the worst interpolation error at a midpoint or cell centre, in units of the 1% or 0.4 ps budget. A cell above 1 is left out of the library.

| Flavour | Cell | Corner | index_1 (kit + added + inserted) | index_2 (kit + inserted) | Worst interpolation | Written |
| --- | --- | --- | --- | --- | --- | --- |
| hd | inv_4 | tt_085C_0v70 | 32 (7 + 5 + 20) | 27 (7 + 20) | 1.75 | no |
| hd | inv_4 | tt_125C_1v80 | 21 (7 + 0 + 14) | 25 (7 + 18) | 1.00 | yes |
| hdll | inv_4 | tt_125C_1v80 | 20 (7 + 0 + 13) | 21 (7 + 14) | 0.94 | yes |

## Transients

Direct characterisation would need one transient per entry of every delay table written, as counted here.

| Training transients | Transients for the written tables by direct characterisation |
| --- | --- |
| 4620 | 1890 |

## Written Liberty

2 files were written under build/lib.

## Run time

The run used 2 cores. Stages of bin/pulse-margin come first, then the make targets that followed it.

| Stage | Work | Seconds |
| --- | --- | --- |
| run: kit |  | 1 |
| run: extraction | 1 ngspice sessions, 20 card fits | 32 |
| run: training | 4620 transients, 60 ngspice sessions started | 596 |
| run: fit | 10 arc edges in 2 Tcl workers | 153 |
| run: heldout | 2404 transients, 40 ngspice sessions started | 389 |
| run: tables | 3 tables refined in 2 Tcl workers | 117 |
| run: liberty |  | 0 |
| run: report |  | 0 |
| make test |  | 28 |
| make run |  | 1288 |
| make refit |  | 1 |
| make signoff |  | 68 |
| make test, run, refit and signoff |  | 1385 |
