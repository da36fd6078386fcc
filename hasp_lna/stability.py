"""Two-port stability readouts."""

import numpy as np

from hasp_lna import ReadoutError
from hasp_lna.touchstone import points_between, require_log_grid

WIDE_LOW = 10e6
WIDE_HIGH = 20e9
POINTS_PER_DECADE = 10

# Below about 1 GHz mu tends to 1/|S22|, which the rppd at out sets, so the RF margin is read above it
RF_LOW = 1e9


def mu(network):
    """Edwards-Sinsky mu at every grid point, above 1 where the two-port is unconditionally stable."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_mu(network, f_low=WIDE_LOW, f_high=WIDE_HIGH, points_per_decade=POINTS_PER_DECADE):
    """Least mu from f_low to f_high, on a grid of at least points_per_decade, and its frequency."""
    require_log_grid(network, f_low, f_high, points_per_decade)
    inside = points_between(network, f_low, f_high)
    values = mu(network)[inside]
    if np.isnan(values).any():
        raise ReadoutError(f"{network.name}: mu is undefined at some points")
    worst = int(np.argmin(values))
    return float(values[worst]), float(network.f[inside][worst])


def mu_min(network, f_low=WIDE_LOW, f_high=WIDE_HIGH, points_per_decade=POINTS_PER_DECADE):
    """Least mu from f_low to f_high, on a grid of at least points_per_decade."""
    return least_mu(network, f_low, f_high, points_per_decade)[0]
