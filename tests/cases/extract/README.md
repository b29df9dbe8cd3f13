# Extraction test cases

`nfet_01v8_025C.csv` is the nfet_01v8 sweep at 25 C from the project's own extraction at process corner tt (`extract::run {tt ss ff sf fs} {-40 0 25 85 125}`, deck decks/extract.sp with ngspice 45). It was copied unchanged from build/models/tt/sweeps/.
