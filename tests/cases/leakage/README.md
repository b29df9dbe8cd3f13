# Leakage test cases

`hd_nand3_1_n40C.dict` is written by `write_cards.tcl` from the build of the 2-core CI run of commit f62f61c (`tclsh tests/cases/leakage/write_cards.tcl BUILD_FOLDER`). It holds the ekv2 cards of nfet_01v8 and pfet_01v8_hvt at tt and -40 C, so that `tests/leakage.test` can solve a cold stack without extracting at -40 C.
