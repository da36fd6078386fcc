"""hasp-lna product code."""

import re
from pathlib import Path


# Logs of a signoff run folder that hold what a deck, its readout or a command bench printed
RUN_LOGS = ("run.log", "post.log", "command.log")


# SPICE numbers with their scale suffixes
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_NUMBER = re.compile(rf"({NUMBER})(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ReadoutError(ValueError):
    """A simulator output or netlist that a readout cannot use."""


def spice_number(text, where, kind="SPICE number"):
    """Value of a SPICE number such as 5.25n or 2meg, or a ReadoutError that names where it stood."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ReadoutError(f"{where}: '{text}' is not a {kind}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def logical_lines(text):
    """Lines of a netlist with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_text(path, missing="file is missing", unreadable="cannot be read"):
    """Text of a file, or a ReadoutError that names the file."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReadoutError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadoutError(f"{path}: {unreadable} ({error})") from None


def read_complete_text(path):
    """Text of a simulator output, refused when it is empty or its last line was cut short."""
    text = read_text(path)
    if not text.strip():
        raise ReadoutError(f"{Path(path)}: file is empty")

    # Refuse a last line without its line end, because a number cut short still parses
    if not text.endswith("\n"):
        raise ReadoutError(f"{Path(path)}: last line has no line end, so the file was cut short")
    return text
