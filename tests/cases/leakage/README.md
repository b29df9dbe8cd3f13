# Leakage test cases

`write_cards.tcl` writes the ekv2 cards of a flavour's nfet and pfet at tt and -40 C from a build of the CI plan (`tclsh tests/cases/leakage/write_cards.tcl BUILD_FOLDER FLAVOUR`), so that `tests/leakage.test` can solve a cold stack without extracting at -40 C.

| File | Cards | Written from |
| --- | --- | --- |
| `hd_nand3_1_n40C.dict` | nfet_01v8 and pfet_01v8_hvt | the build of the 2-core CI run of commit f62f61c |
| `hdll_nand3_1_n40C.dict` | nfet_01v8_lod and pfet_01v8_hvt_l018 | a build of the CI plan with the code of this file's commit, on 6 cores |
