# Extraction test cases

The files below hold nfet_01v8 at 25 C from the project's own extractions at process corner tt, with deck decks/extract.sp and ngspice 45. They were copied unchanged from build/models/tt, where the extraction kept its files before each plan had a folder of its own under build/plans. The sweep and the grid come from `extract::run {tt ss ff sf fs} {-40 0 25 85 125}`, and the raised-source rows from the CI plan's extraction (`extract::run {tt} {-40 25 50 85 125}`) after the deck gained them.

| File | Copied from | Contents |
|---|---|---|
| `nfet_01v8_025C.csv` | `sweeps/nfet_01v8_025C.csv` | gate sweep with the drain tied to the gate and at 1.8 V |
| `nfet_01v8_025C_grid.csv` | `grids/nfet_01v8_025C.csv` | gate sweeps at the eleven fixed drain voltages |
| `nfet_01v8_025C_raised.csv` | `grids/nfet_01v8_025C_raised.csv` | gate sweeps with the source at 0.2, 0.4 and 0.8 V and the drain 0.05 to 1.0 V above it |

`raised_hand.py` is no copy. It works out the hand values of `raised_residuals_match_hand_values` in `tests/extract.test` with the channel formula written out and scipy's BSpline (run it with `build/pyenv/bin/python tests/cases/extract/raised_hand.py`).
