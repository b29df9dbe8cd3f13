# Extraction test cases

The files below hold nfet_01v8 at 25 C from the project's own extraction at process corner tt (`extract::run {tt ss ff sf fs} {-40 0 25 85 125}`, deck decks/extract.sp with ngspice 45). They were copied unchanged from build/models/tt.

| File | Copied from | Contents |
|---|---|---|
| `nfet_01v8_025C.csv` | `sweeps/nfet_01v8_025C.csv` | gate sweep with the drain tied to the gate and at 1.8 V |
| `nfet_01v8_025C_grid.csv` | `grids/nfet_01v8_025C.csv` | gate sweeps at the eleven fixed drain voltages |
