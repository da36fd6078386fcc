"""hasp-lna product code."""

from pathlib import Path


# Logs of a signoff run folder that hold what a deck, its readout or a command bench printed
RUN_LOGS = ("run.log", "post.log", "command.log")


class ReadoutError(ValueError):
    """A simulator output or netlist that a readout cannot use."""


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
