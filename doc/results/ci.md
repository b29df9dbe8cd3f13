# Results of the ci plan

This file is written by bin/pulse-margin (commit 7af69d0, plan ci, model ekv2). The tables below come from that run.

## Temperature range

pulse-margin models cells from -40 C to 125 C. Any temperature outside that range extrapolates the models, and no gate of this project has measured their error there.

Every temperature of this plan lies inside that range.

## Extracted cards at tt, 25 C

The default card (ekv2) holds a main channel and an edge channel, and each has its own n, V_T, beta, theta and linear DIBL (sigma_dibl). Besides the raised-source terms (gamma, kappa, phi and the four raised-source splines), which the next table shows, the table leaves out channel-length modulation (lambda), the quadratic DIBL that both channels share (dibl2), the drain factor of the reverse current (drain_factor), the drain leakage (junction, conductance, gidl and gidl_field), the gate correction spline (correction) and the drain correction spline (drain_correction).

| Device | Main n | Main V_T (V) | Main beta (A/V^2) | Main theta (1/V) | Main sigma_dibl | Edge n | Edge V_T (V) | Edge beta (A/V^2) | Edge theta (1/V) | Edge sigma_dibl |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 1.000 | 0.790 | 1.322e-04 | 0.621 | 0.1014 | 1.504 | 0.694 | 4.980e-04 | 0.000 | 0.0580 |
| pfet_01v8_hvt | 1.047 | 0.803 | 1.642e-04 | 0.000 | 0.0732 | 1.399 | 0.667 | 2.864e-05 | 0.000 | 0.0591 |
| nfet_01v8_lod | 1.110 | 0.793 | 2.796e-04 | 0.248 | 0.0804 | 1.482 | 0.700 | 2.688e-04 | 0.000 | 0.0568 |
| pfet_01v8_hvt_l018 | 1.000 | 0.720 | 1.283e-04 | 0.046 | 0.0479 | 1.327 | 0.631 | 5.558e-05 | 0.000 | 0.0355 |

## Raised-source terms at tt, 25 C

A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its n by 1 - kappa V_S. The last column is the largest coefficient of the four raised-source splines.

| Device | Main gamma (V^0.5) | Main kappa (1/V) | Edge gamma (V^0.5) | Edge kappa (1/V) | phi (V) | Largest spline coefficient |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.251 | 0.450 | 0.275 | 0.123 | 0.422 | 0.996 |
| pfet_01v8_hvt | 0.251 | -0.125 | 0.308 | 0.098 | 0.511 | 0.476 |
| nfet_01v8_lod | 0.242 | 0.275 | 0.286 | 0.109 | 0.418 | 0.991 |
| pfet_01v8_hvt_l018 | 0.367 | -0.011 | 0.386 | 0.062 | 0.549 | 0.536 |

## Fit error of each form at tt

Each entry gives the worst and the rms relative current error over the on region (V_G of at least 0.5 V and of at least V_D / 2), as the extraction records it. The rows marked raised source hold the same figures for the ekv2 card on the rows with the source at 0.2, 0.4, 0.8, 1 V, with V_G and V_D taken from the source.

| Device | Form | -40 C | 25 C | 50 C | 85 C | 125 C |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | wi | 753.3% / 165.5% | 568.7% / 128.2% | 530.0% / 124.1% | 461.0% / 113.5% | 401.9% / 103.7% |
| nfet_01v8 | ekv | 194.3% / 41.2% | 115.4% / 27.9% | 101.2% / 24.9% | 79.5% / 20.1% | 60.3% / 16.4% |
| nfet_01v8 | ekv2 | 3.2% / 1.0% | 3.0% / 0.9% | 3.2% / 1.0% | 2.9% / 0.9% | 2.9% / 0.9% |
| nfet_01v8 | ekv2, raised source | 3.1% / 0.8% | 1.7% / 0.7% | 2.2% / 0.8% | 2.0% / 0.7% | 1.6% / 0.7% |
| pfet_01v8_hvt | wi | over 1000% / 219.8% | 580.7% / 142.3% | 487.6% / 124.9% | 398.9% / 103.5% | 309.7% / 88.4% |
| pfet_01v8_hvt | ekv | 725.7% / 199.3% | 403.0% / 108.2% | 276.9% / 78.7% | 159.8% / 49.1% | 80.5% / 26.1% |
| pfet_01v8_hvt | ekv2 | 3.3% / 1.3% | 3.9% / 1.4% | 3.8% / 1.4% | 3.5% / 1.3% | 2.6% / 0.9% |
| pfet_01v8_hvt | ekv2, raised source | 4.5% / 1.1% | 4.1% / 1.2% | 3.4% / 1.1% | 3.1% / 1.1% | 2.7% / 0.8% |
| nfet_01v8_lod | wi | 991.9% / 200.9% | 585.5% / 134.6% | 552.2% / 131.9% | 484.9% / 121.8% | 421.0% / 110.8% |
| nfet_01v8_lod | ekv | 194.8% / 42.1% | 118.2% / 29.2% | 106.2% / 26.8% | 86.0% / 22.2% | 65.7% / 17.9% |
| nfet_01v8_lod | ekv2 | 3.4% / 1.0% | 3.0% / 0.9% | 3.2% / 1.0% | 3.0% / 0.9% | 2.8% / 0.9% |
| nfet_01v8_lod | ekv2, raised source | 2.5% / 0.8% | 1.8% / 0.7% | 2.1% / 0.8% | 2.0% / 0.7% | 1.9% / 0.7% |
| pfet_01v8_hvt_l018 | wi | 753.2% / 178.1% | 421.5% / 116.9% | 361.0% / 102.4% | 270.2% / 92.4% | 221.4% / 83.6% |
| pfet_01v8_hvt_l018 | ekv | 400.5% / 138.4% | 342.7% / 100.0% | 229.9% / 71.8% | 127.8% / 42.0% | 58.8% / 21.8% |
| pfet_01v8_hvt_l018 | ekv2 | 2.4% / 0.6% | 2.9% / 1.0% | 2.5% / 0.9% | 2.7% / 0.8% | 2.0% / 0.4% |
| pfet_01v8_hvt_l018 | ekv2, raised source | 3.0% / 0.7% | 3.1% / 0.8% | 2.1% / 0.7% | 2.2% / 0.7% | 1.6% / 0.5% |

## Held-out accuracy

Each row is the worst of the gate's points at the corner against a direct transient: the centre of every cell of the unrefined grid, every entry and midpoint along its edges, the plan's probes and, for a written table, points between its written entries. Where the table is written, its value read bilinearly is judged as well as the model (a written figure). A ratio above 1 misses 5% or 2 ps, whichever is larger. A training corner checks the written tables there, and its rows are not held-out figures. At every predicted corner the opposing network of each arc is scaled so that the model switches where an ngspice DC sweep of that arc at that corner does, at the output's 20%, 50% and 80% levels, so a written corner costs DC sweeps but no transient.

| Corner | Arc edge | Worst figure | Error | Ratio | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v20 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -5.9% | 1.18 | miss |
| tt_025C_1v20 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -4.2% | 0.84 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | written transition | +3.6% | 0.71 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -3.5% | 0.70 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | transition | +3.6% | 0.72 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | -1.5% | 0.30 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +4.7% | 0.94 | pass |
| tt_025C_1v20 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +1.8% | 0.35 | pass |
| tt_025C_1v20 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -5.1% | 1.01 | miss |
| tt_025C_1v20 | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | +6.1% | 1.11 | miss |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 A->Y fall when B&C | delay | +5.3% | 1.07 | miss |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 A->Y rise when B&C | transition | -2.3% | 0.46 | pass |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 B->Y fall when A&C | transition | +10.0% | 2.00 | miss |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 B->Y rise when A&C | transition | +2.5% | 0.50 | pass |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 C->Y fall when A&B | transition | +6.9% | 1.39 | miss |
| tt_025C_1v20 | sky130_fd_sc_hdll__nand3_1 C->Y rise when A&B | transition | -2.1% | 0.42 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y fall | written delay | -5.3% | 0.89 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | +3.4% | 0.68 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | delay | -81.6% | 2.88 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | -3.8% | 0.54 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | delay | +28.6% | 5.71 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | +1.8% | 0.37 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | delay | -12.3% | 1.79 | miss |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +6.9% | 1.18 | miss |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | written delay | -53.4% | 0.74 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | written transition | +10.3% | 0.60 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 A->Y fall when B&C | transition | +3.3% | 0.66 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 A->Y rise when B&C | transition | +2.9% | 0.59 | pass |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 B->Y fall when A&C | delay | -8.1% | 1.62 | miss |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 B->Y rise when A&C | transition | +6.2% | 1.04 | miss |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 C->Y fall when A&B | transition | -6.1% | 1.17 | miss |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand3_1 C->Y rise when A&B | delay | +2.6% | 0.53 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -7.3% | 1.46 | miss |
| tt_085C_0v70 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | +1.3% | 0.25 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | transition | -4.3% | 0.87 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | written transition | +2.3% | 0.46 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | written transition | -3.9% | 0.79 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | delay | +1.0% | 0.19 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | -2.5% | 0.50 | pass |
| tt_085C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +3.0% | 0.59 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | -5.9% | 1.18 | miss |
| tt_085C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y rise | transition | -5.2% | 1.03 | miss |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 A->Y fall when B&C | transition | -3.6% | 0.72 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 A->Y rise when B&C | transition | +2.3% | 0.47 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 B->Y fall when A&C | transition | +4.2% | 0.84 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 B->Y rise when A&C | transition | -4.0% | 0.80 | pass |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 C->Y fall when A&B | transition | -6.2% | 1.25 | miss |
| tt_085C_0v70 | sky130_fd_sc_hdll__nand3_1 C->Y rise when A&B | transition | -3.5% | 0.71 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__inv_4 A->Y fall | written transition | +4.5% | 0.91 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -2.0% | 0.41 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | transition | -2.5% | 0.49 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | +1.7% | 0.33 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | transition | +6.6% | 1.32 | miss |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | +0.9% | 0.18 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +4.4% | 0.89 | pass |
| tt_125C_0v70 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | +1.8% | 0.36 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y fall | transition | +3.6% | 0.71 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__inv_4 A->Y rise | delay | -12.1% | 2.43 | miss |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 A->Y fall when B&C | delay | +2.2% | 0.43 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 A->Y rise when B&C | delay | -3.3% | 0.66 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 B->Y fall when A&C | transition | +5.9% | 1.18 | miss |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 B->Y rise when A&C | transition | -3.3% | 0.67 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 C->Y fall when A&B | transition | -3.6% | 0.71 | pass |
| tt_125C_0v70 | sky130_fd_sc_hdll__nand3_1 C->Y rise when A&B | transition | +3.7% | 0.74 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y fall | transition | -3.1% | 0.63 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__inv_4 A->Y rise | transition | -4.7% | 0.93 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C | transition | +2.2% | 0.44 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C | transition | +2.8% | 0.56 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y fall when A&C | transition | -5.1% | 1.02 | miss |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 B->Y rise when A&C | transition | -3.2% | 0.64 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y fall when A&B | transition | +1.5% | 0.31 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hd__nand3_1 C->Y rise when A&B | transition | -1.5% | 0.30 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y fall | written transition | +1.3% | 0.26 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__inv_4 A->Y rise | written transition | +4.0% | 0.80 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 A->Y fall when B&C | transition | +4.0% | 0.80 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 A->Y rise when B&C | transition | +4.1% | 0.81 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 B->Y fall when A&C | transition | -3.7% | 0.74 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 B->Y rise when A&C | transition | -2.0% | 0.39 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 C->Y fall when A&B | delay | +3.4% | 0.67 | pass |
| tt_n40C_0v80 | sky130_fd_sc_hdll__nand3_1 C->Y rise when A&B | transition | -6.6% | 1.32 | miss |

## Gate points

Each row counts the gate's points in one flavour at one corner and those above 5% or 2 ps. A slow miss has one of the two largest input transitions that the gate tried on its cell. A training corner is marked, because the correction was fitted on transients there and its points are not held-out figures. The second table adds up the held-out corners alone.

| Flavour | Corner | Points | Misses | Share | Slow misses | Other misses |
| --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v20 | 1696 | 3 | 0.2% | 3 | 0 |
| hd | tt_025C_1v80 | 1071 | 26 | 2.4% | 19 | 7 |
| hd | tt_085C_0v70 | 2136 | 5 | 0.2% | 1 | 4 |
| hd | tt_125C_0v70 | 1467 | 5 | 0.3% | 0 | 5 |
| hd | tt_n40C_0v80 | 1472 | 1 | 0.1% | 0 | 1 |
| hdll | tt_025C_1v20 | 832 | 59 | 7.1% | 1 | 58 |
| hdll | tt_025C_1v80 | 896 | 7 | 0.8% | 5 | 2 |
| hdll | tt_085C_0v70 | 1234 | 9 | 0.7% | 1 | 8 |
| hdll | tt_125C_0v70 | 1152 | 8 | 0.7% | 7 | 1 |
| hdll | tt_n40C_0v80 | 1720 | 2 | 0.1% | 0 | 2 |

| Flavour | Held-out corners | Points | Misses | Share |
| --- | --- | --- | --- | --- |
| hd | 5 | 7842 | 40 | 0.5% |
| hdll | 5 | 5834 | 85 | 1.5% |

## Model forms

Each entry is the worst ratio of the model to the gate's bound over the gate's own held-out points of both flavours at the corner, without the points between written entries and the written values, which only the default form has. A corner is above threshold when V_DD is above the V_T of every device, as the paper's gm/ID extraction gives it at that temperature.

| Corner | Largest V_T (V) | Above threshold | ekv2 | wi |
| --- | --- | --- | --- | --- |
| tt_025C_1v20 | 0.703 | yes | 2.00 | 8.36 |
| tt_025C_1v80 | 0.703 | yes | 5.71 | 6.28 |
| tt_085C_0v70 | 0.675 | yes | 1.46 | 14.26 |
| tt_125C_0v70 | 0.668 | yes | 2.43 | 8.25 |
| tt_n40C_0v80 | 0.733 | yes | 1.32 | 13.58 |
| Every corner above threshold |  |  | 5.71 | 14.26 |
| Points that miss there |  |  | 125 of 10488 | 8034 of 10488 |

## Leakage

Each row compares the model's leakage with an ngspice operating point at gmin 1e-15 in every input state of every cell at every written corner, whether or not the cell passed the gate, and shows the state with the largest error. In a stack the model adds the junction current that an ngspice DC run measured into the bulk at every diffusion above it. The bound is 25%.

| Flavour | Cell | Corner | State | Model (W) | ngspice (W) | Error | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | sky130_fd_sc_hd__inv_4 | tt_025C_1v20 | A=0 | 3.941e-13 | 3.545e-13 | +11.2% | pass |
| hd | sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | A=1 | 1.127e-11 | 1.091e-11 | +3.3% | pass |
| hd | sky130_fd_sc_hd__inv_4 | tt_085C_0v70 | A=1 | 1.824e-12 | 1.812e-12 | +0.7% | pass |
| hd | sky130_fd_sc_hd__inv_4 | tt_125C_0v70 | A=1 | 3.593e-11 | 3.634e-11 | -1.1% | pass |
| hd | sky130_fd_sc_hd__inv_4 | tt_n40C_0v80 | A=1 | 3.52e-14 | 3.458e-14 | +1.8% | pass |
| hd | sky130_fd_sc_hd__nand3_1 | tt_025C_1v20 | A=0 B=0 C=1 | 4.29e-14 | 3.632e-14 | +18.1% | pass |
| hd | sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | A=0 B=0 C=1 | 7.682e-14 | 6.209e-14 | +23.7% | pass |
| hd | sky130_fd_sc_hd__nand3_1 | tt_085C_0v70 | A=0 B=0 C=0 | 1.881e-13 | 1.546e-13 | +21.7% | pass |
| hd | sky130_fd_sc_hd__nand3_1 | tt_125C_0v70 | A=0 B=0 C=0 | 1.143e-12 | 9.851e-13 | +16.1% | pass |
| hd | sky130_fd_sc_hd__nand3_1 | tt_n40C_0v80 | A=1 B=1 C=1 | 2.64e-14 | 2.594e-14 | +1.8% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_025C_1v20 | A=1 | 1.033e-13 | 9.666e-14 | +6.8% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_025C_1v80 | A=1 | 2.571e-12 | 2.529e-12 | +1.7% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_085C_0v70 | A=0 | 1.774e-12 | 1.779e-12 | -0.3% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_125C_0v70 | A=0 | 1.219e-11 | 1.227e-11 | -0.7% | pass |
| hdll | sky130_fd_sc_hdll__inv_4 | tt_n40C_0v80 | A=1 | 3.498e-14 | 3.461e-14 | +1.1% | pass |
| hdll | sky130_fd_sc_hdll__nand3_1 | tt_025C_1v20 | A=0 B=0 C=1 | 2.907e-14 | 2.699e-14 | +7.7% | pass |
| hdll | sky130_fd_sc_hdll__nand3_1 | tt_025C_1v80 | A=0 B=0 C=1 | 5.501e-14 | 4.785e-14 | +15.0% | pass |
| hdll | sky130_fd_sc_hdll__nand3_1 | tt_085C_0v70 | A=0 B=0 C=0 | 8.974e-14 | 7.859e-14 | +14.2% | pass |
| hdll | sky130_fd_sc_hdll__nand3_1 | tt_125C_0v70 | A=0 B=0 C=0 | 5.269e-13 | 4.809e-13 | +9.6% | pass |
| hdll | sky130_fd_sc_hdll__nand3_1 | tt_n40C_0v80 | A=1 B=1 C=0 | 4.151e-14 | 4.21e-14 | -1.4% | pass |

## Against the kit's tables

The median error of delays and slews against the kit's tables comes from the sign-off reports of the same build.

| Flavour | Corner | Median error |
| --- | --- | --- |
| hd | tt_025C_1v80 | 4.8% (plain netlist) |
| hdll | tt_025C_1v80 | 13.9% (plain netlist) |

## Table grids

index_1 holds the kit's input transitions, the points added above them to cover the slowest output transition, and the points inserted by refinement. index_2 holds the kit's loads and the inserted points. The last column is the worst interpolation error at a midpoint or cell centre, in units of its budget: 1% or 0.4 ps, or less where the model's own error leaves less room. A cell above 1 is left out of the library.

| Flavour | Cell | Corner | index_1 (kit + added + inserted) | index_2 (kit + inserted) | Worst interpolation | Written |
| --- | --- | --- | --- | --- | --- | --- |
| hd | inv_4 | tt_025C_1v80 | 30 (7 + 1 + 22) | 31 (7 + 24) | 0.96 | yes |
| hd | inv_4 | tt_125C_0v70 | 38 (7 + 5 + 26) | 33 (7 + 26) | 0.93 | yes |
| hd | inv_4 | tt_n40C_0v80 | 49 (7 + 10 + 32) | 36 (7 + 29) | 1.27 | no |
| hd | nand3_1 | tt_025C_1v20 | 27 (7 + 2 + 18) | 25 (7 + 18) | 0.94 | yes |
| hd | nand3_1 | tt_085C_0v70 | 31 (7 + 6 + 18) | 24 (7 + 17) | 0.90 | yes |
| hdll | inv_4 | tt_025C_1v80 | 20 (7 + 0 + 13) | 21 (7 + 14) | 0.94 | yes |
| hdll | inv_4 | tt_n40C_0v80 | 38 (7 + 8 + 23) | 30 (7 + 23) | 0.96 | yes |

## Transients

Direct characterisation would need one transient per entry of every delay table written, as counted here.

| Training transients | Transients for the written tables by direct characterisation |
| --- | --- |
| 15840 | 16002 |

## Written Liberty

6 files were written under build/plans/ci/lib.

## Step control

Each transient's largest step is a 250th of the input ramp, at most 5 window time scales and at least a 100th of one, each run stops once the ramp has ended and the output is within 0.1% of V_DD of its final rail, and the deck sets ".option method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-18 trtol=0.5". 67 points of the training grid were run with that rule and with a fixed step halved until a halving moved no figure by more than 0.05% or 0.02 ps (commit 7af69d0, plan ci, 16 s). Ratios are in units of a tenth of the gate's bound: 0.5% or 0.2 ps for delay and transition, 1.0% for input charge.

| Figure | Worst ratio | Point | Time points, rule | Time points, reference |
| --- | --- | --- | --- | --- |
| delay | -0.44 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C tt_n40C_0v60, input 0.005 tau, load 0.5 fF | 113 | 3831 |
| transition | +0.60 | sky130_fd_sc_hd__nand3_1 A->Y fall when B&C tt_n40C_1v10, input 800 tau, load 22.06 fF | 372 | 7824 |
| input charge | -0.10 | sky130_fd_sc_hd__nand3_1 A->Y rise when B&C tt_n40C_0v60, input 0.005 tau, load 0.5 fF | 113 | 3831 |
| all points |  |  | 25780 | 291931 |

## Run time

The run used 2 cores. Stages of bin/pulse-margin come first, then the make targets that followed it.

| Stage | Work | Seconds |
| --- | --- | --- |
| run: kit |  | 0 |
| run: extraction | 20 card fits, 1 ngspice runs started, 0 taken from the cache | 144 |
| run: training | 15840 transients, 48 ngspice runs started, 0 taken from the cache | 123 |
| run: transfer | 184 DC sweeps, 20 ngspice runs started, 0 taken from the cache | 32 |
| run: fit | 16 arc edges, 16 fitted, 0 taken from an earlier run, in 2 Tcl workers | 147 |
| run: heldout | 10488 transients, 64 ngspice runs started, 0 taken from the cache | 81 |
| run: tables | 7 tables, 7 refined, 0 taken from an earlier run, in 2 Tcl workers | 223 |
| run: written | 3188 transients between written entries, 20 ngspice runs started, 0 taken from the cache | 28 |
| run: leakage | 100 operating points of 20 cells, 101 ngspice runs started, 0 taken from the cache | 21 |
| run: liberty |  | 2 |
| run: report |  | 2 |
| make test |  | 108 |
| make run |  | 803 |
| make forms |  | 154 |
| make refit |  | 1 |
| make signoff |  | 335 |
| make test, run, forms, refit and signoff |  | 1401 |
