# Delay test cases

Each file holds the model of one arc edge that `tests/delay.test` integrates. Run the generator named beside it on a build folder of the CI plan to write it again.

| File | Arc edge | Corner | Model | Written from | Generator |
| --- | --- | --- | --- | --- | --- |
| `inv_4_fall_025C.dict` | hd inv_4 A->Y fall | tt_025C_1v80 | corner model, ekv2 | the build of the 2-core CI run of 76d46c5 | `write_corner_model.tcl BUILD hd inv_4 "*A->Y fall*" tt_025C_1v80 inv_4_fall_025C.dict`, which repeats the steps of that commit's `write_inv_4_model.tcl` |
| `nand3_1_fall_n40C.dict` | hd nand3_1 B->Y fall when A&C | tt_n40C_0v80 | corner model, ekv2 | a build of the CI plan with the code of this file's commit, on 6 cores | `write_corner_model.tcl BUILD hd nand3_1 "*B->Y fall*" tt_n40C_0v80 nand3_1_fall_n40C.dict` |
| `nand3_1_fall_wi_050C.dict` | hd nand3_1 A->Y fall when B&C | tt_050C_1v80, a training corner | edge model with the weak-inversion card, matched to the DC curve, no capacitances | a build of the CI plan with the code of this file's commit, on 6 cores | `write_wi_nand3_model.tcl BUILD` |

A corner model holds the drive tables after the switching-point match, the fitted capacitances and the settling table.
