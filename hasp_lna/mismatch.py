"""Mismatch statistics at typ."""

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hasp_lna import RUN_LOGS, ReadoutError, read_complete_text
from hasp_lna.curve import cell_lines, corner_words, load_config, netlist_words, toml_table, toml_value
from hasp_lna.detector import READINGS, project_kit, read_readings
from hasp_lna.digest import run_digest

CORNER = "typ"
BENCHES = ("sp", "noise", "startup", "testmode")
ROWS = ("s21", "s11", "nf", "bias_startup", "detector")

# Table rows in the order shown, each with the simulated row whose samples it reads
TABLE_ROWS = (
    ("s21", "s21"),
    ("s11", "s11"),
    ("s11_stretch", "s11"),
    ("nf", "nf"),
    ("nf_typ", "nf"),
    ("bias_startup", "bias_startup"),
    ("detector", "detector"),
)

SAMPLES = 100
CORES = 3
WORK = Path("build/mismatch")
OUT = Path("results/mismatch.md")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(rf"{CORNER} sample (\d+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)(?: (on [^:]+))?:")


@dataclass
class Statistics:
    """Figures of one row over its samples, with the worst sample against the row's limit."""
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    outside: int


def margin(value, minimum=None, maximum=None):
    """Distance inside the limit, negative outside it."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    if not margins:
        raise ReadoutError("a row needs a min or a max")
    return min(margins)


def statistics(values, minimum=None, maximum=None):
    """Mean, sample sigma (n - 1), worst sample and count outside, for values keyed by sample number."""
    if not values:
        return None
    samples = sorted(values)
    numbers = [values[sample] for sample in samples]
    count = len(numbers)
    mean = math.fsum(numbers) / count
    sigma = math.sqrt(math.fsum((number - mean) ** 2 for number in numbers) / (count - 1)) \
        if count > 1 else math.nan

    # Pick the least margin, and the lowest sample number among equals
    worst_sample = min(samples, key=lambda sample: (margin(values[sample], minimum, maximum), sample))
    outside = sum(1 for number in numbers if margin(number, minimum, maximum) < 0)
    return Statistics(count, mean, sigma, values[worst_sample], worst_sample, outside)


def read_values(path, rows):
    """Per-sample values from signoff's values.csv, keyed by row and sample number, with each row's netlists."""
    path = Path(path)
    text = read_complete_text(path)
    records = list(csv.reader(text.splitlines()))
    if not records or tuple(records[0]) != VALUES_COLUMNS:
        raise ReadoutError(f"{path}: the header must be {','.join(VALUES_COLUMNS)}")

    values = {row: {} for row in rows}
    netlists = {row: set() for row in rows}
    for number, record in enumerate(records[1:], 2):
        where = f"{path}:{number}"
        if len(record) != len(VALUES_COLUMNS):
            raise ReadoutError(f"{where}: expected {len(VALUES_COLUMNS)} columns, found {len(record)}")
        row, place, value, _, netlist = (cell.strip() for cell in record)
        if row not in values:
            raise ReadoutError(f"{where}: row '{row}' was not run")
        match = SAMPLE.fullmatch(place)
        if not match:
            raise ReadoutError(f"{where}: '{place}' is not a sample at {CORNER}")
        if not re.fullmatch(NUMBER, value):
            raise ReadoutError(f"{where}: '{value}' is not a number")
        sample = int(match.group(1))
        if sample in values[row]:
            raise ReadoutError(f"{where}: a second value for {row} at {place}")
        values[row][sample] = float(value)
        netlists[row].add(netlist)
    return values, netlists


def missing_samples(values, samples):
    return [sample for sample in range(1, samples + 1) if sample not in values]


def printed_figures(folder):
    """Figures that a run's deck and readout printed as 'name = number'."""
    figures = {}
    for log in RUN_LOGS:
        path = folder / log
        if path.is_file():
            for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run_folder(spec, bench, sample):
    return spec / bench / f"{CORNER}_sample_{sample}"


def explain_missing(spec, figure, sample):
    """What the run folder of a sample that values.csv lacks shows."""
    bench, name = figure.split(".", 1)
    folder = run_folder(spec, bench, sample)
    if not folder.is_dir():
        return f"sample {sample}: no run folder"
    printed = printed_figures(folder).get(name)
    if not printed:
        return f"sample {sample}: {bench} printed no {name}, see {bench}/{folder.name}"
    shown = ", ".join(f"{value:g}" for value in printed)
    return (f"sample {sample}: {bench} printed {name} = {shown}, which signoff did not record, "
            f"see {bench}/{folder.name}")


def seed_words(spec, samples):
    """How each run was seeded, from the decks that signoff wrote."""
    checked, unlike = 0, []
    for bench in BENCHES:
        for sample in range(1, samples + 1):
            # Read a deck's own header, or the header file that signoff gives a command bench
            folder = run_folder(spec, bench, sample)
            deck = next((folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()), None)
            if deck is None:
                continue
            match = SEED.search(deck.read_text(encoding="utf-8", errors="replace"))
            checked += 1
            if not match or int(match.group(1)) != sample:
                unlike.append(f"{bench} sample {sample} ({'seed ' + match.group(1) if match else 'no seed'})")
    if not checked:
        return "No run deck was found, so the seeds are not known."
    if unlike:
        return (f"Of {checked} run decks, these do not carry `.option seed=N` for their sample N: "
                + ", ".join(unlike) + ".")
    return (f"signoff writes `.option seed=N` into the deck of sample N, and all {checked} run decks of "
            "the four benches carry it, so each sample is a fixed draw that a rerun repeats "
            "(no `--seed` was given).")


def shared_draw_words(spec, sp_values):
    """Agreement between the sp bench's S21 and the testmode bench's own .sp gain, sample by sample."""
    differences = []
    for sample, s21 in sorted(sp_values.items()):
        path = run_folder(spec, "testmode", sample) / READINGS
        try:
            differences.append(abs(read_readings(path)["s21_sp_db"] - s21))
        except ReadoutError:
            continue
    if not differences:
        return "The testmode runs left no readings to compare with the sp bench."
    largest = max(differences)
    words = (f"The testmode deck repeats the .sp gain, and over {len(differences)} samples its s21_sp_db "
             f"differs from the sp bench's s21_db of the same sample by {largest:.4f} dB at most")
    if largest < 0.01:
        return words + ", so a sample number stands for the same mismatch draw in both benches."
    return words + "."


def mismatch_config(config, samples):
    """The project's cells, options and the four benches at typ, with the rows taken at every sample."""
    corner = next((entry for entry in config.get("corner", []) if entry["name"] == CORNER), None)
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    rows = {entry["name"]: entry for entry in config.get("spec", [])}
    missing = [name for name in BENCHES if name not in benches] + [name for name in ROWS if name not in rows]
    if corner is None or missing:
        raise ReadoutError(f"the configuration lacks {', '.join(([CORNER] if corner is None else []) + missing)}")

    lines = [f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("models", {"no_liberty": f"mismatch samples at {CORNER}, outside CI"}) + [""]
    lines += toml_table("corner", corner, array=True) + [""]
    lines += cell_lines(config)
    for name in BENCHES:
        lines += toml_table("bench", benches[name], array=True) + [""]

    # Drop the corner list and the detector's supply sweep, so every row runs at typ, 1.2 V
    for name in ROWS:
        row = {key: value for key, value in rows[name].items()
               if key not in ("at", "corners", "reason", "samples")}
        row["samples"] = samples
        lines += toml_table("spec", row, array=True) + [""]
    return "\n".join(lines), corner


def limit_words(row):
    minimum, maximum = row.get("min"), row.get("max")
    if minimum is not None and maximum is not None:
        words = f"{minimum:g} to {maximum:g}"
    elif minimum is not None:
        words = f"at least {minimum:g}"
    else:
        words = f"at most {maximum:g}"
    return words + (", stretch" if row.get("stretch") else "")


def watch_runs(spec, total, done, interval=30):
    """Print the count of run folders that signoff has made, because it reports only at the end."""
    shown = 0
    while not done.wait(interval):
        started = sum(1 for bench in BENCHES for _ in (spec / bench).glob(f"{CORNER}_sample_*"))
        if started != shown:
            print(f"mismatch: {started} of {total} runs started", flush=True)
            shown = started


def run_signoff(root, config_path, out, samples, cores):
    """Run the four benches and stream signoff's report, returning its exit status and lines."""
    command = ["signoff", "sim", str(config_path), *BENCHES, "--corner", CORNER, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    print("mismatch: " + " ".join(command), flush=True)
    lines = []
    done = threading.Event()
    watcher = threading.Thread(target=watch_runs, args=(root / out / "spec", samples * len(BENCHES), done),
                               daemon=True)
    watcher.start()
    try:
        with subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            for line in process.stdout:
                print("  " + line.rstrip(), flush=True)
                lines.append(line.rstrip())
    finally:
        done.set()
        watcher.join()
    return process.returncode, lines


def number(value, digits=4):
    return "n/a" if value is None or math.isnan(value) else f"{value:.{digits}f}"


def report(header, table_rows, found, missing, verdicts, spec):
    """The Markdown record of the run."""
    if len(table_rows) != len(found):
        raise ReadoutError(f"{len(table_rows)} table rows but statistics for {len(found)}")
    lines = ["# Mismatch at the typical corner", "", header, "",
             "| row | figure | unit | samples read | mean | sigma | worst | worst sample | limit | outside |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, result in zip(table_rows, found):
        cells = [row["name"], f"`{row['figure']}`", row.get("unit", "")]
        if result is None:
            cells += ["0", "n/a", "n/a", "n/a", "none", limit_words(row), "n/a"]
        else:
            cells += [str(result.count), number(result.mean), number(result.sigma), number(result.worst),
                      f"{CORNER} sample {result.worst_sample}", limit_words(row), str(result.outside)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Sigma is the sample standard deviation (n - 1). The worst sample is the one with the "
              "least margin to the row's limit, and a sample exactly at the limit is inside it."]
    if missing:
        lines += ["", "## Missing samples", "", f"Run folders are under {spec}.", ""]
        lines += [f"- {row}: {note}" for row, notes in missing.items() for note in notes]
    lines += ["", "## signoff's report", "", "```"] + verdicts + ["```"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Run mismatch samples at {CORNER} and keep their statistics.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at once")
    parser.add_argument("--out", default=str(OUT), help="report file, under the root")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    if args.samples < 1:
        parser.error("--samples must be at least 1")

    try:
        # Write the configuration
        config = load_config(root)
        text, corner = mismatch_config(config, args.samples)
        work = root / WORK
        work.mkdir(parents=True, exist_ok=True)
        config_path = work / "mismatch.toml"
        config_path.write_text(f"# Written by hasp_lna.mismatch from signoff/hasp-lna.toml\n\n{text}\n",
                               encoding="utf-8")
        print(f"mismatch: configuration {config_path.relative_to(root)}, {args.samples} samples", flush=True)

        # Run the samples, timing the signoff process and its children
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        status, output = run_signoff(root, config_path.relative_to(root), WORK / "signoff", args.samples,
                                     args.cores)
        wall = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print(f"mismatch: signoff sim exited with {status} after {cpu:.0f} s of CPU and {wall:.0f} s of wall time",
              flush=True)

        # Read the samples back
        spec = work / "signoff" / "spec"
        values, netlists = read_values(spec / "values.csv", ROWS)
        rows = {entry["name"]: entry for entry in config["spec"]}
        unknown = [name for name, _ in TABLE_ROWS if name not in rows]
        if unknown:
            raise ReadoutError(f"the configuration lacks the rows {', '.join(unknown)}")
        table_rows, row_statistics, missing, lacking = [], [], {}, {}
        for name, source in TABLE_ROWS:
            row = rows[name]
            result = statistics(values[source], row.get("min"), row.get("max"))
            table_rows.append(row)
            row_statistics.append(result)
            if result is None:
                print(f"mismatch: {name}: no samples read", flush=True)
            else:
                print(f"mismatch: {name}: {result.count} samples, mean {number(result.mean)}, "
                      f"sigma {number(result.sigma)}, worst {number(result.worst)} at sample "
                      f"{result.worst_sample}, {result.outside} outside {limit_words(row)}", flush=True)
        for name in ROWS:
            absent = missing_samples(values[name], args.samples)
            if absent:
                lacking[name] = absent
                missing[name] = [explain_missing(spec, rows[name]["figure"], sample) for sample in absent]
                print(f"mismatch: {name}: {len(absent)} of {args.samples} samples missing", flush=True)

        # Note the cells that each bench's samples simulated, and refuse samples that simulated others
        digests = {}
        for bench in BENCHES:
            bench_digests = {run_digest(folder, root) for folder in (spec / bench).glob(f"{CORNER}_sample_*")}
            if len(bench_digests) != 1:
                raise ReadoutError(f"the {bench} runs in {spec} simulated {len(bench_digests)} different sets "
                                   "of cells")
            digests.setdefault(bench_digests.pop(), []).append(bench)
        digest_words = "; ".join(f"{' and '.join(benches)} {digest}" for digest, benches in digests.items())
        print(f"mismatch: netlist digests {digest_words}", flush=True)

        # Describe the run in signoff's own words
        verdicts = [line for line in output if VERDICT.match(line) or line.startswith("Not a sign-off")]
        phrases = sorted({match.group(3) for match in map(VERDICT.match, output) if match and match.group(3)})
        recorded = sorted(set().union(*netlists.values()))
        simulated = (f"The samples simulate the cells {netlist_words(config)}. signoff reports the rows "
                     f"{' and '.join(phrases) or 'without naming the netlist'}, because some cells stay "
                     f"schematics, and values.csv gives the netlist as {' and '.join(recorded) or 'nothing'}.")
        header = " ".join([
            "Generated by `hasp_lna/mismatch.py` (`make mismatch`) from "
            f"`signoff sim {config_path.relative_to(root)} {' '.join(BENCHES)} --corner {CORNER} "
            f"--samples {args.samples} -j {args.cores}`, whose configuration holds the cells, spice options "
            f"and benches of signoff/hasp-lna.toml and its rows {', '.join(ROWS)} with samples = {args.samples}.",
            f"The kit is {project_kit(root)}, the corner is {corner['name']} "
            f"({corner_words(corner).split(', ', 1)[1]}), and the detector row runs without its supply sweep.",
            seed_words(spec, args.samples),
            shared_draw_words(spec, values["s21"]),
            simulated,
            f"signoff writes only the cells that a bench uses into its run folders, and the digests of the cells "
            f"that every sample of each bench simulated are: {digest_words}.",
            f"signoff sim exited with {status} after {cpu:.0f} s of CPU and {wall:.0f} s of wall time.",
            "These runs are outside CI.",
        ])

        # Write what was read, then fail on any missing sample
        out = root / args.out
        out.parent.mkdir(parents=True, exist_ok=True)
        text = report(header, table_rows, row_statistics, missing, verdicts, spec.relative_to(root))
        out.write_text(text, encoding="utf-8")
        print(f"mismatch: wrote {args.out}", flush=True)
        if missing:
            raise ReadoutError("samples missing: " + "; ".join(
                f"{name} samples {', '.join(map(str, samples))}" for name, samples in lacking.items()))
        if status != 0:
            raise ReadoutError(f"signoff sim exited with {status}")
    except (ReadoutError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
