#!/usr/bin/env python3
"""Independent refit of the paper extraction"""

import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
GMIN = 1e-15
N_TOLERANCE = 0.01
VT_TOLERANCE = 0.005
BETA_TOLERANCE = 0.02


class CheckError(Exception):
    pass


def temp_from_label(label):
    if len(label) != 4 or not label.endswith("C"):
        raise CheckError(f"temperature label {label} is not in the kit's style")
    if label.startswith("n"):
        return -int(label[1:3])
    return int(label[:3])


def read_sweep(path):
    if not path.is_file():
        raise CheckError(f"missing sweep file {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["vg", "id_diode", "id_sat"]:
        raise CheckError(f"{path}: header is not vg,id_diode,id_sat")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            point = [float(field) for field in row]
        except ValueError:
            raise CheckError(f"{path} line {number}: not a number") from None
        if len(point) != 3 or not all(math.isfinite(value) for value in point):
            raise CheckError(f"{path} line {number}: expected three finite numbers")
        values.append(point)
    if len(values) < 3:
        raise CheckError(f"{path}: too few points")
    table = np.array(values)
    return table[:, 0], np.abs(table[:, 1])


def diode_current(vg, n, vt, beta, ut):
    # Drain tied to the gate, source and bulk at 0
    def softplus(x):
        return np.logaddexp(0.0, x)
    forward = softplus((vg - vt) / (2 * n * ut))
    reverse = softplus((vg - vt - n * vg) / (2 * n * ut))
    return 2 * n * beta * ut * ut * (forward ** 2 - reverse ** 2)


def paper_extraction(vg, current, temp):
    ut = BOLTZMANN_OVER_CHARGE * (temp + 273.15)

    # Central-difference gm/ID on the interior points
    ratio = np.full(len(vg), np.nan)
    inner = (current[:-2] > 0) & (current[2:] > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = (np.log(current[2:]) - np.log(current[:-2])) / (vg[2:] - vg[:-2])
    ratio[1:-1] = np.where(inner, slope, np.nan)

    # Plateau above 5 U_T and 100 times the gmin floor
    eligible = (vg > 5 * ut) & (current >= 100 * GMIN * vg) & np.isfinite(ratio)
    eligible[0] = False
    if not eligible.any():
        raise CheckError("no gm/ID plateau")
    best = int(np.argmax(np.where(eligible, ratio, -np.inf)))
    plateau = ratio[best]
    n = 1.0 / (ut * plateau)

    # Fit range ends where gm/ID has halved
    after = np.where((np.arange(len(vg)) > best) & np.isfinite(ratio) & (ratio <= 0.5 * plateau))[0]
    if len(after) == 0:
        raise CheckError("gm/ID never halves")
    half = int(after[0])
    fit_vg = vg[best:half + 1]
    fit_current = current[best:half + 1]

    def residuals(params):
        vt, log_beta = params
        model = diode_current(fit_vg, n, vt, math.exp(log_beta), ut)
        return np.log(np.maximum(model, 1e-300)) - np.log(fit_current)

    start_vt = vg[half] - 0.05
    unit = diode_current(vg[half], n, start_vt, 1.0, ut)
    start = [start_vt, math.log(current[half] / unit)]
    result = least_squares(residuals, start, method="lm", xtol=1e-12, ftol=1e-12)
    vt, log_beta = result.x
    return n, vt, math.exp(log_beta)


def compare(models_dir):
    models_dir = Path(models_dir)
    corners = sorted(path.parent for path in models_dir.glob("*/cards.json"))
    if not corners:
        raise CheckError(f"no cards.json under {models_dir}")
    compared = 0
    outside = 0
    for corner_dir in corners:
        corner = corner_dir.name
        try:
            cards = json.loads((corner_dir / "cards.json").read_text())
        except json.JSONDecodeError as error:
            raise CheckError(f"{corner_dir / 'cards.json'}: {error}") from None
        sweeps = sorted((corner_dir / "sweeps").glob("*.csv"))
        if not sweeps:
            raise CheckError(f"no sweeps under {corner_dir}")
        for path in sweeps:
            device, label = path.stem.rsplit("_", 1)
            temp = temp_from_label(label)
            try:
                channel = cards[device][str(temp)]["paper"]["channels"][0]
            except (KeyError, IndexError, TypeError):
                raise CheckError(f"{device} {corner} {temp}C: no paper card in cards.json") from None
            vg, current = read_sweep(path)
            try:
                n, vt, beta = paper_extraction(vg, current, temp)
            except CheckError as error:
                raise CheckError(f"{device} {corner} {temp}C: {error}") from None
            errors = {
                "n": abs(channel["n"] / n - 1),
                "vt": abs(channel["vt"] - vt),
                "beta": abs(channel["beta"] / beta - 1),
            }
            good = (errors["n"] <= N_TOLERANCE and errors["vt"] <= VT_TOLERANCE
                    and errors["beta"] <= BETA_TOLERANCE)
            compared += 1
            outside += 0 if good else 1
            print(f"{device} {corner} {temp}C: n {n:.4f} ({100 * errors['n']:.2f}%), "
                  f"vt {vt:.4f} V ({1000 * errors['vt']:.2f} mV), "
                  f"beta {beta:.4e} ({100 * errors['beta']:.2f}%) {'ok' if good else 'OUTSIDE'}")
    return compared, outside


def main(arguments):
    if len(arguments) != 1:
        print("usage: python check/refit.py BUILD_MODELS_DIR", file=sys.stderr)
        return 1
    try:
        compared, outside = compare(arguments[0])
    except CheckError as error:
        print(f"refit: {error}", file=sys.stderr)
        return 1
    print(f"refit: {compared} compared, {outside} outside")
    return 1 if outside > 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
