# Delay test cases

`inv_4_fall_025C.dict` is written by `write_inv_4_model.tcl` from the build of the 2-core CI run of commit 76d46c5 (`tclsh tests/cases/delay/write_inv_4_model.tcl BUILD_FOLDER`). It holds the corner model of hd inv_4 A->Y fall at tt_025C_1v80: the drive tables after the switching-point match, the fitted capacitances and the settling table. `tests/delay.test` integrates it at slow inputs to hold the default step to the interpolation budget.
