"""Read-failure probability of one bit from the sense differential, the cell-current spread, the sense offset
and the sampled noise.

A read fails when the sense differential that the cell builds before the isolation closes is smaller than
the amplifier's input error against it. The differential scales with the cell's read current, which spreads
over mismatch as I = I0 (1 + s z) with z standard normal. The error is the column's offset, mean m and sigma
sigma_os, plus noise of sigma_n; a cell holding 0 meets +offset and one holding 1 meets -offset, so both
signs of the mean count half each:

    P = E_z[ (Q((d(1 + s z) - m) / sigma) + Q((d(1 + s z) + m) / sigma)) / 2 ],  sigma^2 = sigma_os^2 + sigma_n^2
"""
import math

import numpy as np

from .bitline import ModelError

Z_SPAN = 8.0
Z_POINTS = 1601


def q_function(x):
    """Upper tail of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def read_failure_probability(current_factors, sense_diff_v, current_sigma, offset_mean_v, offset_sigma_v,
                             noise_sigma_v):
    """current_factors, sense_diff_v: the model's sense differential at scaled cell currents (ascending)."""
    factors = np.asarray(current_factors, dtype=float)
    differential = np.asarray(sense_diff_v, dtype=float)
    if factors.ndim != 1 or factors.shape != differential.shape or len(factors) < 2:
        raise ModelError("the sense differential needs a table over at least two current factors")
    if np.any(np.diff(factors) <= 0):
        raise ModelError("current factors must ascend")
    if current_sigma < 0 or offset_sigma_v < 0 or noise_sigma_v < 0:
        raise ModelError("a spread cannot be negative")
    sigma = math.hypot(offset_sigma_v, noise_sigma_v)

    z = np.linspace(-Z_SPAN, Z_SPAN, Z_POINTS)
    weight = np.exp(-z ** 2 / 2)
    weight /= weight.sum()
    d = np.interp(1 + current_sigma * z, factors, differential)
    if sigma == 0:
        fails = ((d <= offset_mean_v).astype(float) + (d <= -offset_mean_v)) / 2
    else:
        fails = np.array([(q_function((x - offset_mean_v) / sigma) + q_function((x + offset_mean_v) / sigma)) / 2
                          for x in d])
    return float(np.sum(weight * fails))
