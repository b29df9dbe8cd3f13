# Hand values of raised_residuals_match_hand_values in tests/extract.test

import numpy as np
from scipy.interpolate import BSpline

ut = 8.617333262e-5 * (25 + 273.15)
n0, vt, beta, gamma, kappa, phi = 1.3, 0.5, 1e-4, 0.2, 0.1, 0.5
k = np.arange(1, 19)
splines = {
    "g": 0.02 * k - 0.1,
    "h": 0.1 - 0.01 * k,
    "k": 0.3 * np.sin(k),
    "q": 0.002 * k * k - 0.05,
}
knots = 0.3 + 0.1 * (np.arange(22) - 3)

def value(name, x):
    x = min(max(x, 0.3), 1.8)
    return float(BSpline(knots, splines[name], 3, extrapolate=False)(x))

def softplus(x):
    return float(np.logaddexp(0.0, x))

def current(vg, vs, vd):
    vgs, vds = vg - vs, vd - vs
    lift = gamma * (np.sqrt(phi + vs) - np.sqrt(phi))
    n = n0 * (1.0 - kappa * vs)
    width = 2.0 * n * ut
    pinch = vgs - vt - lift
    forward = softplus(pinch / width)
    reverse = softplus((pinch - n * vds) / width)
    channel = 2.0 * n * beta * ut * ut * (forward ** 2 - reverse ** 2)
    x = vgs - lift
    g, h, s, q = (value(name, x) for name in "ghkq")
    exponent = vs * (g + h * (1.0 - np.exp(-vds / 0.2)) + s * vds) + vs * vs * q
    return channel, x, (g, h, s, q), exponent, channel * np.exp(exponent)

for point in [(1.0, 0.3, 1.0), (1.6, 0.8, 1.7)]:
    channel, x, values, exponent, total = current(*point)
    print(point, "channel %.7e" % channel, "x %.7f" % x, "g h k q", ["%.6f" % v for v in values],
          "exponent %.7f" % exponent, "I %.7e" % total)
