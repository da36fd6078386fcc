"""lna_ctrl logic bench and reset test."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/lna_ctrl.sv"]

BENCH_PREFIX = "lna_ctrl_tb: "
BENCH_SUMMARY = re.compile(r"lna_ctrl_tb: (\d+) checks, (\d+) failures")
RESET_PREFIX = "lna_ctrl_reset_tb: "
RESET_SUMMARY = re.compile(
    r"lna_ctrl_reset_tb: (\d+) checks, (\d+) unknown outputs, (\d+) outputs not cleared in reset")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+\w?s\)")


class LogicError(RuntimeError):
    """A bench that could not be built, run or read."""


@dataclass
class Simulation:
    name: str
    top: str
    sources: list


SIMULATIONS = [
    Simulation("bench", "lna_ctrl_tb", ["tb/lna_ctrl_model.sv", "tb/lna_ctrl_tb.sv"]),
    Simulation("reset", "lna_ctrl_reset_tb", ["tb/lna_ctrl_reset_tb.sv"]),
]


def log(message):
    print(f"run_logic: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def summary_line(lines, pattern):
    """Lines of the output, refused unless every one is known and the summary stands once, last."""
    if not lines:
        raise LogicError("the simulation printed nothing")
    if not FINISH.fullmatch(lines[-1]):
        raise LogicError(f"the simulation did not reach $finish (last line: '{lines[-1]}')")
    summaries = [line for line in lines if pattern.fullmatch(line)]
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line, found {len(summaries)}")
    if len(lines) < 2 or lines[-2] != summaries[0]:
        raise LogicError("the summary line is not the last line before $finish")
    return pattern.fullmatch(summaries[0])


def classify(lines, prefix, kinds):
    """Count the lines of each kind, refusing any line of no known kind."""
    counts = {kind: 0 for kind in kinds}
    for number, line in enumerate(lines, 1):
        if line.startswith(prefix) or FINISH.fullmatch(line):
            continue
        for kind in kinds:
            if line.startswith(kind):
                counts[kind] += 1
                break
        else:
            raise LogicError(f"line {number} is not the bench's own: '{line}'")
    return counts


def parse_bench(text):
    """Failures of the self-checking bench."""
    lines = text.splitlines()
    match = summary_line(lines, BENCH_SUMMARY)
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogicError("the bench made no checks")
    counts = classify(lines, BENCH_PREFIX, ["FAIL at "])
    if counts["FAIL at "] != failures:
        raise LogicError(f"the bench counts {failures} failures but printed {counts['FAIL at ']}")
    return failures


def parse_reset(text):
    """Unknown outputs and outputs not cleared in reset, from the reset test."""
    lines = text.splitlines()
    match = summary_line(lines, RESET_SUMMARY)
    checks, unknown, not_cleared = (int(group) for group in match.groups())
    if checks == 0:
        raise LogicError("the reset test made no checks")
    counts = classify(lines, RESET_PREFIX, ["UNKNOWN at ", "NOT CLEARED at "])
    if counts["UNKNOWN at "] != unknown:
        raise LogicError(f"the reset test counts {unknown} unknown outputs but printed {counts['UNKNOWN at ']}")
    if counts["NOT CLEARED at "] != not_cleared:
        raise LogicError(f"the reset test counts {not_cleared} outputs not cleared "
                         f"but printed {counts['NOT CLEARED at ']}")
    return unknown, not_cleared


def simulate(simulation, work):
    """Compile and run one top in Icarus, and return what vvp printed."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = work / f"{simulation.top}.vvp"
    sources = [str(PROJECT_ROOT / path) for path in RTL + simulation.sources]
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing")

    # Compile
    log(f"compiling {simulation.top}")
    image.unlink(missing_ok=True)
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-s", simulation.top, "-o", str(image), *sources],
                            cwd=work, capture_output=True, text=True)
    (work / f"{simulation.top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {simulation.top} (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}")

    # Run
    log(f"running {simulation.top}")
    result = subprocess.run([vvp, "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / f"{simulation.top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {simulation.top} (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr}")
    if result.stderr.strip():
        raise LogicError(f"vvp wrote to stderr on {simulation.top}:\n{result.stderr}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log(f"working in {work}")

    try:
        outputs = {simulation.name: simulate(simulation, work) for simulation in SIMULATIONS}
        failures = parse_bench(outputs["bench"])
        unknown, not_cleared = parse_reset(outputs["reset"])
    except LogicError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    log(f"bench failures {failures}, reset test: {unknown} unknown outputs, "
        f"{not_cleared} outputs not cleared in reset")
    print(f"failures = {failures + not_cleared}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
