"""Netlist digest."""

import hashlib
import os
import re
import sys
from pathlib import Path

from hasp_lna import ReadoutError

# The cells as a run simulates them (schematic or extracted), written by signoff into each run folder
CELLS = "cells.spice"

# The hand-written levels above the cells, which signoff copies into the deck itself
LEVELS = (
    "spice/coil.spice",
    "spice/hasp_lna_die.spice",
    "spice/hasp_lna_die_loads.spice",
    "spice/hasp_lna.spice",
    "spice/package.spice",
    "spice/hasp_lna_top.spice",
    "spice/package_top.spice",
)

INCLUDE = re.compile(r"(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)", re.IGNORECASE)


def relative_to_root(target, root):
    """target relative to root where it is an absolute path under root, else target unchanged."""
    if not os.path.isabs(target):
        return target
    for base, path in ((os.path.abspath(root), os.path.normpath(target)),
                       (os.path.realpath(root), os.path.realpath(target))):
        if path == base or path.startswith(base.rstrip(os.sep) + os.sep):
            return os.path.relpath(path, base)
    return target


def digest_lines(path, root):
    """Lines of a netlist that the digest covers, with include paths made relative to root."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReadoutError(f"{path}: netlist is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadoutError(f"{path}: netlist cannot be read ({error})") from None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.fullmatch(line.rstrip())
        if match:
            head, quote, target, tail = match.groups()
            line = f"{head}{quote}{relative_to_root(target, root)}{quote}{tail}"
        yield line.rstrip()


def netlist_digest(paths, root):
    """SHA-256 in hex over the netlists in the given order, without comments or blank lines."""
    digest = hashlib.sha256()
    for path in paths:
        for line in digest_lines(path, root):
            digest.update(line.encode("utf-8") + b"\n")

        # Close each file, so lines moved from one file to the next change the digest
        digest.update(b"\0")
    return digest.hexdigest()


def run_digest(folder, root):
    """Digest of the cells that a run folder simulated and the SPICE levels above them under root."""
    paths = [Path(folder) / CELLS] + [Path(root) / name for name in LEVELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReadoutError(f"netlists missing: {', '.join(missing)}")
    return netlist_digest(paths, root)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m hasp_lna.digest RUN_FOLDER [ROOT]", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    root = Path(arguments[1]) if len(arguments) == 2 else Path.cwd()
    try:
        print(run_digest(folder, root))
    except ReadoutError as error:
        print(f"digest: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
