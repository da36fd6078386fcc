"""Test-mode detector readout."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hasp_lna import ReadoutError, read_text

CURVE = Path("results/curve.csv")
READINGS = "testmode.txt"
CONFIG = Path("signoff/hasp-lna.toml")
HEADER_KEYS = ("generator", "kit", "corner", "digest", "maps")
COLUMNS = ("tone_dbm", "det_diff_mv", "pout_dbm")
READING_KEYS = ("s21_sp_db", "tone_dbm", "det_off_mv", "det_on_mv")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MINIMUM_POINTS = 3


@dataclass
class Curve:
    """Detector difference against output power, both ascending."""
    header: dict
    tone_dbm: np.ndarray
    diff_mv: np.ndarray
    pout_dbm: np.ndarray

    @property
    def digest(self):
        return self.header["digest"]


def parse_number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise ReadoutError(f"{where}: '{text.strip()}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReadoutError(f"{where}: {text.strip()} is not finite")
    return value


def read_curve(path):
    """Curve from a file written by write_curve, refused if its header or table is incomplete."""
    path = Path(path)
    lines = read_text(path, "conversion curve is missing, run make curve",
                      "conversion curve cannot be read").splitlines()

    # Split the comment header from the table
    header = {}
    table = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon and key.strip() in HEADER_KEYS:
                header[key.strip()] = value.strip()
            continue
        table.append((number, line))
    missing = [key for key in HEADER_KEYS if not header.get(key)]
    if missing:
        raise ReadoutError(f"{path}: header lacks {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{64}", header["digest"]):
        raise ReadoutError(f"{path}: digest '{header['digest']}' is not a SHA-256 in hex")
    if not table or tuple(cell.strip() for cell in table[0][1].split(",")) != COLUMNS:
        raise ReadoutError(f"{path}: the table must start with the columns {','.join(COLUMNS)}")

    # Read the rows
    rows = []
    for number, line in table[1:]:
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise ReadoutError(f"{path}:{number}: expected {len(COLUMNS)} columns, found {len(cells)}")
        rows.append([parse_number(cell, f"{path}:{number}") for cell in cells])
    if len(rows) < MINIMUM_POINTS:
        raise ReadoutError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} are needed")
    tone, diff, pout = (np.array(column) for column in zip(*rows))

    # Refuse a curve that the log-log rule cannot invert
    if np.any(diff <= 0):
        raise ReadoutError(f"{path}: every detector difference must be positive")
    if np.any(np.diff(diff) <= 0) or np.any(np.diff(pout) <= 0):
        raise ReadoutError(f"{path}: difference and output power must both rise from row to row")
    return Curve(header, tone, diff, pout)


def write_curve(path, header, tone_dbm, diff_mv, pout_dbm, title="hasp-lna detector conversion curve"):
    """Write a curve in the form that read_curve takes."""
    lines = [f"# {title}"]
    lines += [f"# {key}: {header[key]}" for key in HEADER_KEYS]
    lines.append(",".join(COLUMNS))
    for row in sorted(zip(tone_dbm, diff_mv, pout_dbm)):
        lines.append(",".join(f"{value:.6g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def check_curve(curve, digest, kit):
    """Refuse a curve taken from other netlists, another kit or another corner."""
    if curve.digest != digest:
        raise ReadoutError(f"curve was taken from netlists with digest {curve.digest}, "
                           f"the netlists now give {digest}; run make curve")
    if curve.header["kit"] != kit:
        raise ReadoutError(f"curve was taken on kit {curve.header['kit']}, the project uses {kit}")
    if curve.header["corner"].split(",")[0].strip() != "typ":
        raise ReadoutError(f"curve was taken at corner '{curve.header['corner']}', not at typ")


def output_power(curve, diff_mv):
    """Output power in dBm for a detector difference, linear in log difference between points."""
    if not math.isfinite(diff_mv) or diff_mv <= 0:
        raise ReadoutError(f"detector difference {diff_mv:.6g} mV is not above zero, "
                           "so the tone-on reading is not above the tone-off reading")
    if diff_mv < curve.diff_mv[0] or diff_mv > curve.diff_mv[-1]:
        raise ReadoutError(f"detector difference {diff_mv:.6g} mV lies outside the curve, "
                           f"{curve.diff_mv[0]:.6g} to {curve.diff_mv[-1]:.6g} mV")
    return float(np.interp(math.log10(diff_mv), np.log10(curve.diff_mv), curve.pout_dbm))


def read_readings(path):
    """The deck's readings, refused if a line is unparsed, a value is missing or the end line is absent."""
    path = Path(path)
    text = read_text(path, "the deck wrote no readings", "readings cannot be read")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ReadoutError(f"{path}: readings are truncated, the end line is missing")
    readings = {}
    for number, line in enumerate(lines[:-1], 1):
        name, equals, value = line.partition("=")
        if not equals:
            raise ReadoutError(f"{path}:{number}: cannot read '{line}'")
        readings[name.strip()] = parse_number(value, f"{path}:{number} ({name.strip()})")
    missing = [key for key in READING_KEYS if key not in readings]
    if missing:
        raise ReadoutError(f"{path}: readings lack {', '.join(missing)}")
    return readings


def s21_error(curve, readings):
    """Inferred S21 less the .sp S21, in dB, with the inferred S21 itself."""
    diff_mv = readings["det_on_mv"] - readings["det_off_mv"]
    pout_dbm = output_power(curve, diff_mv)
    s21_detector_db = pout_dbm - readings["tone_dbm"]
    return s21_detector_db - readings["s21_sp_db"], s21_detector_db


def project_kit(root):
    """Kit named by the project's configuration or the files it includes."""
    path = Path(root) / CONFIG
    seen = set()
    while path not in seen:
        seen.add(path)
        try:
            config = tomllib.loads(path.read_text(encoding="utf-8"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReadoutError(f"{path}: cannot read the configuration ({error})") from None
        if "kit" in config:
            return config["kit"]
        if "include" not in config:
            break
        path = Path(root) / config["include"]
    raise ReadoutError(f"{Path(root) / CONFIG}: names no kit")


def main(argv=None, digest_function=None):
    parser = argparse.ArgumentParser(description="Infer S21 from the test-mode detector readings.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--curve", help="conversion curve (default: results/curve.csv under the root)")
    parser.add_argument("--readings", help=f"deck readings (default: $SIGNOFF_DIR/{READINGS})")
    args = parser.parse_args(argv)
    root = Path(args.root)

    try:
        # Find the readings
        if args.readings:
            readings_path = Path(args.readings)
        elif os.environ.get("SIGNOFF_DIR"):
            readings_path = Path(os.environ["SIGNOFF_DIR"]) / READINGS
        else:
            raise ReadoutError("no readings given and SIGNOFF_DIR is not set")

        # Load the curve and check it against the cells that this run simulated
        if digest_function is None:
            from hasp_lna.digest import run_digest as digest_function
        curve_path = Path(args.curve) if args.curve else root / CURVE
        curve = read_curve(curve_path)
        digest = digest_function(readings_path.parent, root)
        check_curve(curve, digest, project_kit(root))
        print(f"detector: curve {curve_path}, {len(curve.diff_mv)} points, digest {digest[:12]} matches")

        # Infer the gain
        readings = read_readings(readings_path)
        error_db, s21_detector_db = s21_error(curve, readings)
    except ReadoutError as error:
        print(f"detector: error: {error}", file=sys.stderr)
        return 1

    diff_mv = readings["det_on_mv"] - readings["det_off_mv"]
    print(f"detector: difference {diff_mv:.4f} mV for a {readings['tone_dbm']:.2f} dBm tone, "
          f"S21 {s21_detector_db:.3f} dB from the detector, {readings['s21_sp_db']:.3f} dB from .sp")
    print(f"s21_error_db = {error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
