"""Noise figure readout."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hasp_lna import ReadoutError, read_complete_text

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
NOISE_FREQUENCY = 2.4e9

# wrdata prints 9 significant digits, or numdgt + 1 where numdgt is set
FREQUENCY_TOLERANCE = 1e-8
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s*")


def read_noise_spectrum(path):
    """Frequency and inoise_spectrum (V/sqrt(Hz)) from a wrdata file of the noise1 plot."""
    path = Path(path)
    text = read_complete_text(path)

    # Accept only the two columns that wrdata writes for one real vector
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = ROW.fullmatch(line)
        if not match:
            raise ReadoutError(f"{path}:{number}: expected 'frequency inoise_spectrum' as wrdata "
                               f"writes one real vector, found '{line.strip()}'")
        rows.append([float(match.group(1)), float(match.group(2))])
    frequency, inoise = np.array(rows).T

    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise ReadoutError(f"{path}: frequencies must be positive and rising")
    if not (inoise > 0).all():
        raise ReadoutError(f"{path}: inoise_spectrum must be positive")
    return frequency, inoise


def noise_figure_db(inoise, resistance=SOURCE_RESISTANCE, temperature=REFERENCE_TEMPERATURE):
    """Noise figure in dB from the input-referred noise density, which includes the source's own."""
    return 10 * math.log10(inoise ** 2 / (4 * BOLTZMANN * temperature * resistance))


def nf_db(path, frequency=NOISE_FREQUENCY):
    """Noise figure in dB at one frequency of a noise spectrum file."""
    frequencies, inoise = read_noise_spectrum(path)
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > frequency * FREQUENCY_TOLERANCE:
        raise ReadoutError(f"{path}: no point at {frequency / 1e9:.4f} GHz")
    return noise_figure_db(float(inoise[index]))


def main(arguments):
    if len(arguments) == 1:
        path = Path(arguments[0])
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "noise_spectrum.txt"
    else:
        print("usage: python3 -m hasp_lna.noise [NOISE_SPECTRUM.txt], "
              "or set SIGNOFF_DIR to the folder that holds noise_spectrum.txt", file=sys.stderr)
        return 2

    print(f"noise: reading {path}", file=sys.stderr)
    try:
        value = nf_db(path)
    except ReadoutError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
