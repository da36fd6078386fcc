"""Detector settling under a held tone"""

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hasp_lna import RUN_LOGS, ReadoutError  # noqa: E402
from hasp_lna.curve import corner_words, load_config, one_bench_config  # noqa: E402

WORK = Path("build/settling")
CONFIG = WORK / "settling.toml"
OUT = WORK / "signoff"
TABLE = Path("results/settling.csv")
REPORT = Path("results/settling.md")
BENCH = "settling"
DECK = "benches/rf_detector_settling.sp"
CORNERS = ["typ", "slow_hot", "fast_cold", "slow_cold"]
CORES = 2

# Reading times after the tone starts, each with the figure that the deck prints for it
TIMES = [("50 ns", "det_diff_50ns_mv"), ("100 ns", "det_diff_100ns_mv"), ("200 ns", "det_diff_200ns_mv"),
         ("500 ns", "det_diff_500ns_mv"), ("1 us", "det_diff_1us_mv"), ("2 us", "det_diff_2us_mv")]
FIGURES = ["det_off_mv"] + [figure for _, figure in TIMES] + ["points"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)\s*$")
VERDICT = re.compile(r"^row \w+, (met|missed|not measured)\b")
DETECTOR = "rf_detector"
EXTRACTED = re.compile(rf"^\*\s*{DETECTOR}, extracted by\b", re.MULTILINE)


def settling_config(config):
    """The project's cells and options at the four corners, with the settling deck as the only bench"""
    return one_bench_config(config, CORNERS, "detector settling runs outside CI",
                            {"name": BENCH, "deck": DECK, "minutes": 30},
                            {"name": "settled_response", "figure": f"{BENCH}.det_diff_2us_mv", "min": 1,
                             "unit": "mV", "about": "detector difference 2 us into a 45 mV 2.4 GHz tone"})


def run_corners(corners, cores):
    """Run the deck at every corner through signoff, and return its report lines and CPU seconds"""
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", ",".join(corner["name"] for corner in corners),
               "--samples", "0", "-j", str(cores), "--out", str(OUT)]
    print("settling: " + " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for line in result.stdout.splitlines():
        print("  " + line, flush=True)
    print(f"settling: signoff sim exited with {result.returncode} after {cpu:.0f} s of CPU and {wall:.0f} s "
          "of wall time", flush=True)
    return result, cpu, wall


def read_run(folder):
    """Figures that one run printed, every one of them required"""
    if not folder.is_dir():
        raise ReadoutError(f"{folder}: no run folder")

    # Refuse a run of the detector's schematic
    cells = folder / "cells.spice"
    if not cells.is_file() or not EXTRACTED.search(cells.read_text(encoding="utf-8", errors="replace")):
        raise ReadoutError(f"{cells}: {DETECTOR} was not simulated from its extracted layout")

    # Read the printed figures
    figures = {}
    for log in RUN_LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match or match.group(1) not in FIGURES:
                continue
            if not re.fullmatch(NUMBER, match.group(2)):
                raise ReadoutError(f"{path}: unreadable figure in {line!r}")
            if match.group(1) in figures:
                raise ReadoutError(f"{path}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReadoutError(f"{folder}: no reading of {', '.join(missing)}")
    return figures


def moves(figures):
    """Move of each reading from the one at 50 ns, in percent of that reading"""
    first = figures[TIMES[0][1]]
    if not first > 0:
        raise ReadoutError(f"the reading at {TIMES[0][0]} is {first:g} mV, so no move can be referred to it")
    return [100 * (figures[figure] - first) / first for _, figure in TIMES]


def csv_lines(corners, runs):
    lines = [f"# generator: tools/settling.py (make settling), {DECK} through signoff sim",
             "corner,after_tone_start,det_diff_mv,move_from_50ns_pct"]
    for corner in corners:
        figures = runs[corner["name"]]
        for (when, figure), move in zip(TIMES, moves(figures)):
            lines.append(f"{corner['name']},{when},{figures[figure]:.5f},{move:.4f}")
    return lines


def report_lines(corners, runs, verdicts, cpu, wall, cores):
    """The Markdown record of the run"""
    largest = max(abs(move) for corner in corners for move in moves(runs[corner["name"]]))
    lines = [f"<!-- Generated by tools/settling.py (make settling) from {DECK} through signoff sim -->",
             "", "# Detector settling", "",
             f"Written by `tools/settling.py` (`make settling`) from `signoff sim {CONFIG} {BENCH} --corner "
             f"{','.join(CORNERS)} --samples 0 -j {cores}`, whose configuration holds the cells and spice "
             "options of signoff/hasp-lna.toml at the four corners. The deck places rf_detector alone, "
             "simulated from its extracted layout (capacitance only), so lna_core, extracted in the "
             "configuration, is not in these runs. The detector sees the 45 mV tone of the rf_detector_tone "
             "bench behind 50 ohm, with 3 pF and 10 Mohm of voltmeter on each output. The tone starts 3 us "
             "after power-up and is held for 2 us. A reading is det_p - det_n averaged over the 24 periods "
             "(10 ns) that end at the time given, less the reading over the 100 ns before the tone, so the "
             "reading at 50 ns takes the window of the testmode bench. The move is the change from the "
             "reading at 50 ns in percent of it.", "",
             "| corner | off (uV) | " + " | ".join(f"{when} (mV)" for when, _ in TIMES) + " | "
             + " | ".join(f"move at {when} (%)" for when, _ in TIMES[1:]) + " |",
             "|---|---|" + "---|" * (2 * len(TIMES) - 1)]
    for corner in corners:
        figures = runs[corner["name"]]
        cells = [corner_words(corner), f"{figures['det_off_mv'] * 1e3:.3g}"]
        cells += [f"{figures[figure]:.4f}" for _, figure in TIMES]
        cells += [f"{move:+.3f}" for move in moves(figures)[1:]]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"The largest move from 50 ns to any later time is {largest:.3f}% over the four corners.",
              f"The runs took {cpu:.0f} s of CPU and {wall:.0f} s of wall time, {cores} at once. "
              "These runs are outside CI.", "", "## signoff's report", "", "```"] + verdicts + ["```", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Detector reading under a tone held for 2 us at four corners.")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not 1 <= args.cores <= CORES:
        parser.error(f"--cores must be 1 or {CORES}")

    try:
        # Write the configuration
        config = load_config(ROOT)
        text, corners = settling_config(config)
        (ROOT / WORK).mkdir(parents=True, exist_ok=True)
        (ROOT / CONFIG).write_text(f"# Written by tools/settling.py from signoff/hasp-lna.toml\n\n{text}",
                                   encoding="utf-8")
        print(f"settling: configuration {CONFIG}", flush=True)

        # Run the four corners
        result, cpu, wall = run_corners(corners, args.cores)

        # Read every corner's readings, naming each one that is missing
        runs, errors = {}, []
        for corner in corners:
            try:
                runs[corner["name"]] = read_run(ROOT / OUT / "spec" / BENCH / corner["name"])
            except ReadoutError as error:
                errors.append(str(error))
        if errors:
            raise ReadoutError("readings missing:\n  " + "\n  ".join(errors))
        if result.returncode != 0:
            raise ReadoutError(f"signoff sim exited with {result.returncode}: {result.stderr.strip()}")
        for corner in corners:
            shown = ", ".join(f"{when} {move:+.3f}%" for (when, _), move in
                              zip(TIMES[1:], moves(runs[corner["name"]])[1:]))
            print(f"settling: {corner['name']} reads {runs[corner['name']][TIMES[0][1]]:.4f} mV at 50 ns, "
                  f"moves {shown}", flush=True)

        # Write the table and the record
        verdicts = [line for line in result.stdout.splitlines() if VERDICT.match(line)]
        table = csv_lines(corners, runs)
        report = report_lines(corners, runs, verdicts, cpu, wall, args.cores)
    except (ReadoutError, OSError) as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    (ROOT / TABLE).write_text("\n".join(table) + "\n", encoding="utf-8")
    (ROOT / REPORT).write_text("\n".join(report), encoding="utf-8")
    print(f"settling: wrote {TABLE} and {REPORT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
