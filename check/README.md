# Independent refit

The refit repeats the paper's extraction in Python (numpy and scipy) from the sweeps that the extraction writes, and compares the result with the `paper` card of every device, corner and temperature. It shares no code with the Tcl product. Run it after an extraction:

    python check/refit.py build/plans/ci/models

It prints one line per comparison and a last line `refit: N compared, M outside`, and exits with status 1 if any card is outside the limits, or if a file is missing or garbled.

## Extraction rule

Both sides apply the same rule to the sweep with the drain tied to the gate (`id_diode`):

1. gm/ID at each interior point is the central difference of ln(I) over the two neighbouring points.
2. The plateau is the largest gm/ID among the points with VG above 5 U_T and a current of at least 100 × 1e-15 S × VG. The 0 V point is never used. n = 1 / (U_T × plateau), with U_T = k (T + 273.15) / q.
3. vt and beta are fitted by least squares on ln(I) with the EKV expression (theta 0, sigma_dibl 0, vd = vg), over the points from the plateau point to the first point above it whose gm/ID is at most half the plateau value, both included.

## Limits

| Quantity | Limit |
|---|---|
| n | 1% |
| vt | 5 mV |
| beta | 2% |

The tests of the check itself run with `python -m unittest discover -s check`.
