"""S-parameter readouts."""

import os
import sys
from pathlib import Path

import numpy as np

from hasp_lna import ReadoutError
from hasp_lna.stability import RF_LOW, WIDE_HIGH, least_mu
from hasp_lna.touchstone import points_between, point_at, read_s2p, require_linear_grid

GAIN_FREQUENCY = 2.4e9
BAND_LOW = 2.4e9
BAND_HIGH = 2.4835e9
BAND_STEP = 1e6


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def s21_db(network, frequency=GAIN_FREQUENCY):
    """S21 in dB at a grid point."""
    return float(magnitude_db(network.s[point_at(network, frequency), 1, 0]))


def s12_db(network, frequency=GAIN_FREQUENCY):
    """S12 in dB at a grid point."""
    return float(magnitude_db(network.s[point_at(network, frequency), 0, 1]))


def worst_s11_db(network, f_low=BAND_LOW, f_high=BAND_HIGH, max_step=BAND_STEP):
    """Largest S11 in dB from f_low to f_high, on a grid of max_step or finer."""
    require_linear_grid(network, f_low, f_high, max_step)
    return float(magnitude_db(network.s[points_between(network, f_low, f_high), 0, 0]).max())


def readouts(band_path, wide_path):
    """The sp bench's figures from its band and wide Touchstone files."""
    band = read_s2p(band_path)
    wide = read_s2p(wide_path)
    require_linear_grid(band, BAND_LOW, BAND_HIGH, BAND_STEP)
    mu_whole, mu_whole_hz = least_mu(wide)
    mu_rf, mu_rf_hz = least_mu(wide, RF_LOW, WIDE_HIGH)
    return {
        "s21_db": s21_db(band, GAIN_FREQUENCY),
        "s11_db": worst_s11_db(band, BAND_LOW, BAND_HIGH),
        "s12_db": s12_db(band, GAIN_FREQUENCY),
        "mu_min": mu_whole,
        "mu_min_ghz": mu_whole_hz / 1e9,
        "mu_rf_min": mu_rf,
        "mu_rf_ghz": mu_rf_hz / 1e9,
    }


def main(arguments):
    if len(arguments) == 2:
        band_path, wide_path = (Path(argument) for argument in arguments)
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        band_path, wide_path = folder / "band.s2p", folder / "wide.s2p"
    else:
        print("usage: python3 -m hasp_lna.sparams [BAND.s2p WIDE.s2p], "
              "or set SIGNOFF_DIR to the folder that holds band.s2p and wide.s2p", file=sys.stderr)
        return 2

    print(f"sparams: reading {band_path} and {wide_path}", file=sys.stderr)
    try:
        figures = readouts(band_path, wide_path)
    except ReadoutError as error:
        print(f"sparams: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
