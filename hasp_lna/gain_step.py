"""Low-gain S-parameter readouts and the gain step."""

import os
import sys
from pathlib import Path

from hasp_lna import ReadoutError
from hasp_lna.sparams import BAND_HIGH, BAND_LOW, BAND_STEP, GAIN_FREQUENCY, readouts, s21_db
from hasp_lna.touchstone import read_s2p, require_linear_grid


def gain_step_readouts(band_path, wide_path, high_path):
    """Low-gain figures from its band and wide files, and the step from the normal-mode band file."""
    figures = readouts(band_path, wide_path)
    high = read_s2p(high_path)
    require_linear_grid(high, BAND_LOW, BAND_HIGH, BAND_STEP)
    figures["s21_high_db"] = s21_db(high, GAIN_FREQUENCY)
    figures["step_db"] = figures["s21_high_db"] - figures["s21_db"]
    return figures


def main(arguments):
    if len(arguments) == 3:
        band_path, wide_path, high_path = (Path(argument) for argument in arguments)
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        band_path, wide_path, high_path = folder / "band.s2p", folder / "wide.s2p", folder / "high.s2p"
    else:
        print("usage: python3 -m hasp_lna.gain_step [BAND.s2p WIDE.s2p HIGH.s2p], "
              "or set SIGNOFF_DIR to the folder that holds band.s2p, wide.s2p and high.s2p", file=sys.stderr)
        return 2

    print(f"gain_step: reading {band_path}, {wide_path} and {high_path}", file=sys.stderr)
    try:
        figures = gain_step_readouts(band_path, wide_path, high_path)
    except ReadoutError as error:
        print(f"gain_step: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
