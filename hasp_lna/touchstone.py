"""Touchstone reader for wrs2p files."""

import re
from pathlib import Path

import numpy as np
import skrf

from hasp_lna import ReadoutError, read_complete_text

OPTION_TOKENS = ["hz", "s", "ri", "r"]
REFERENCE_IMPEDANCE = 50.0
COLUMNS = ["freq", "res11", "ims11", "res21", "ims21", "res12", "ims12", "res22", "ims22"]
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# wrs2p prints 7 significant digits, so a frequency is known to 1 part in 2e6
FREQUENCY_TOLERANCE = 1e-6


def parse_number(field, where):
    if not NUMBER.fullmatch(field):
        raise ReadoutError(f"{where}: '{field}' is not a number")
    return float(field)


def parse_option_line(tokens, where):
    words = [token.lower() for token in tokens]
    if len(words) != 5 or words[:4] != OPTION_TOKENS:
        raise ReadoutError(f"{where}: option line must read '# Hz S RI R 50' as wrs2p writes it, "
                           f"found '# {' '.join(tokens)}'")
    if parse_number(tokens[4], where) != REFERENCE_IMPEDANCE:
        raise ReadoutError(f"{where}: reference impedance must be 50 ohm, found {tokens[4]}")


def check_column_names(comment, where):
    names = [name.lower() for name in comment.split()]
    if names and names[0] == "freq" and names != COLUMNS:
        raise ReadoutError(f"{where}: column header '{comment.strip()}' is not the 2-port order "
                           f"freq S11 S21 S12 S22")


def read_s2p(path):
    """Read a 2-port Touchstone file as wrs2p writes it into an skrf Network."""
    path = Path(path)
    text = read_complete_text(path)

    # Parse option line, comments and data rows
    option_seen = False
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        content, _, comment = line.partition("!")
        check_column_names(comment, where)
        if not content.strip():
            continue
        if content.lstrip().startswith("#"):
            if option_seen or rows:
                raise ReadoutError(f"{where}: option line must come once, before the data")
            parse_option_line(content.strip()[1:].split(), where)
            option_seen = True
            continue
        if not option_seen:
            raise ReadoutError(f"{where}: data before the option line")
        fields = content.split()
        if len(fields) != len(COLUMNS):
            raise ReadoutError(f"{where}: {len(fields)} columns, a 2-port row needs {len(COLUMNS)} "
                               f"(frequency, then S11, S21, S12, S22 as real and imaginary parts)")
        rows.append([parse_number(field, where) for field in fields])
    if not option_seen:
        raise ReadoutError(f"{path}: no option line")
    if len(rows) < 2:
        raise ReadoutError(f"{path}: {len(rows)} data rows, a grid needs at least 2")

    # Check frequencies
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise ReadoutError(f"{path}: frequencies must be positive")
    falling = np.flatnonzero(np.diff(frequency) <= 0)
    if falling.size:
        raise ReadoutError(f"{path}: frequency {frequency[falling[0] + 1]:.6e} Hz does not rise "
                           f"above the one before it")

    # Assemble S matrices from the column order S11 S21 S12 S22
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((len(rows), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s,
                        z0=REFERENCE_IMPEDANCE, name=str(path))


def points_between(network, f_low, f_high):
    """Indices of the grid points from f_low to f_high, both included."""
    frequency = network.f
    inside = (frequency >= f_low * (1 - FREQUENCY_TOLERANCE)) & \
             (frequency <= f_high * (1 + FREQUENCY_TOLERANCE))
    return np.flatnonzero(inside)


def point_at(network, frequency):
    """Index of the grid point at one frequency."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > frequency * FREQUENCY_TOLERANCE:
        raise ReadoutError(f"{network.name}: no point at {frequency / 1e9:.4f} GHz, "
                           f"the nearest is {network.f[index] / 1e9:.6f} GHz")
    return index


def require_coverage(network, axis, low, high, max_step, tolerance, unit):
    """Refuse a grid that leaves part of [low, high] further than half a step from a point.

    axis is the frequency or its log10, in which low, high and max_step are given. Each end
    of the range must lie within half of the grid's own step of a grid point, and no step from
    the last point at or below low to the first point at or above high may exceed max_step.
    """
    name = network.name
    span = f"{network.f[0] / 1e9:.6g} to {network.f[-1] / 1e9:.6g} GHz"
    if axis[0] > low + (axis[1] - axis[0]) / 2 + tolerance:
        raise ReadoutError(f"{name}: grid {span} starts above the range it must cover "
                           f"({unit(low)} to {unit(high)})")
    if axis[-1] < high - (axis[-1] - axis[-2]) / 2 - tolerance:
        raise ReadoutError(f"{name}: grid {span} ends below the range it must cover "
                           f"({unit(low)} to {unit(high)})")
    first = max(int(np.searchsorted(axis, low + tolerance, side="right")) - 1, 0)
    last = min(int(np.searchsorted(axis, high - tolerance, side="left")), axis.size - 1)
    steps = np.diff(axis[first:last + 1])
    if steps.size and steps.max() > max_step + tolerance:
        widest = first + int(np.argmax(steps))
        raise ReadoutError(f"{name}: gap from {network.f[widest] / 1e9:.6g} to "
                           f"{network.f[widest + 1] / 1e9:.6g} GHz is wider than the grid allows "
                           f"over {unit(low)} to {unit(high)}")


def require_linear_grid(network, f_low, f_high, max_step):
    """Refuse a grid without points at max_step or finer over f_low to f_high."""
    tolerance = 2 * FREQUENCY_TOLERANCE * f_high
    require_coverage(network, network.f, f_low, f_high, max_step, tolerance,
                     lambda value: f"{value / 1e9:.6g} GHz")


def require_log_grid(network, f_low, f_high, points_per_decade):
    """Refuse a grid with fewer than points_per_decade over any part of f_low to f_high."""
    tolerance = 2 * FREQUENCY_TOLERANCE / np.log(10)
    require_coverage(network, np.log10(network.f), np.log10(f_low), np.log10(f_high),
                     1 / points_per_decade, tolerance,
                     lambda value: f"{10 ** value / 1e9:.6g} GHz")
