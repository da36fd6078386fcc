"""Datasheet plots"""

import argparse
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hasp_lna import ReadoutError, read_text  # noqa: E402
from hasp_lna.curve import cell_lines, load_config, toml_table, toml_value  # noqa: E402
from hasp_lna.detector import CURVE, check_curve, parse_number, project_kit, read_curve  # noqa: E402
from hasp_lna.digest import run_digest  # noqa: E402
from hasp_lna.noise import NOISE_FREQUENCY, nf_db, noise_figure_db, read_noise_spectrum  # noqa: E402
from hasp_lna.sparams import BAND_HIGH, BAND_LOW, magnitude_db  # noqa: E402
from hasp_lna.stability import WIDE_HIGH, WIDE_LOW, least_mu, mu  # noqa: E402
from hasp_lna.touchstone import read_s2p  # noqa: E402
from results import number, read_figures, worst  # noqa: E402

CONFIG = Path("signoff/hasp-lna.toml")
CORNERS = ("typ", "slow_hot", "fast_cold", "slow_cold")
COLOURS = {"typ": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue", "slow_cold": "tab:purple"}
JOBS = 2
TABLE_JOBS = 4
WORK = Path("build/datasheet")
DOC = Path("doc")

NOISE_BENCH = "datasheet_noise"
NOISE_DECK = "benches/datasheet_noise.sp"
NOISE_CONFIG = WORK / "noise.toml"

MODEL = Path("results/model.csv")
MODEL_COLUMNS = ("vdd", "temp_c", "s21_db", "nf_db", "iip3_dbm", "p1db_dbm")
MODEL_DETECTOR = "detector_error_db"
MODEL_SUPPLIES = (1.08, 1.2, 1.32)
MODEL_TEMPERATURES = (-40.0, 27.0, 125.0)
MODEL_TOLERANCE = 1e-6

# Limits drawn on the plots, from the specification's rows
S21_MIN_DB = 9.0
S11_MAX_DB = -8.0
S11_STRETCH_DB = -10.0
NF_MAX_DB = 4.5
NF_STRETCH_DB = 3.0
MU_MIN = 1.0
IIP3_MIN_DBM = -12.0
DETECTOR_ERROR_DB = 1.5
TEST_TONE_DBM = -30.0

# About 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100
PNG_LIMIT = 80_000
PALETTE = 64
TITLE_WIDTH = 110

EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by\b")


class DatasheetError(RuntimeError):
    """A run that did not finish or a plot that cannot be drawn."""


@dataclass
class Run:
    """One finished run of a bench at a corner."""
    bench: str
    corner: str
    folder: Path
    out: Path
    command: str
    extracted: list


@dataclass
class ModelTable:
    """The model's figures against supply and temperature."""
    path: Path
    generator: str
    columns: dict

    @property
    def has_detector(self):
        return MODEL_DETECTOR in self.columns


def say(text, tag="datasheet"):
    print(f"{tag}: {text}", flush=True)


def extracted_cells(cells_file):
    """Cells that a run simulated from their layouts, from the comment above each in cells.spice."""
    text = read_text(cells_file, "the run wrote no cells file", "cells file cannot be read")
    return [match.group(1) for match in map(EXTRACTED.match, text.splitlines()) if match]


def drawn_cells(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def netlist_words(extracted):
    return "extracted " + " and ".join(extracted)


# Runs

def printed_figures(lines, bench, corner):
    """Whether signoff sim printed a line of figures for the bench at the corner. signoff ends a long
    line with 'and N more'."""
    printed = re.compile(rf"{re.escape(bench)} {re.escape(corner)}: \w+=[^,\s]+(?:, \w+=[^,\s]+)*"
                         r"(?: and \d+ more)?")
    return any(printed.fullmatch(line.strip()) for line in lines)


def simulate(config_path, bench, out, drawn, tag="datasheet"):
    """Run one bench at the four corners through signoff, and return each corner's finished run."""
    command = ["signoff", "sim", str(config_path), bench, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(JOBS), "--out", str(out)]
    words = " ".join(command)
    say(words, tag)
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            print("  " + line.rstrip(), flush=True)
            lines.append(line.rstrip())
    if process.returncode != 0:
        raise DatasheetError(f"{words} exited with {process.returncode}")

    # Refuse a corner whose run printed no figures or left no cells file
    runs = {}
    for corner in CORNERS:
        if not printed_figures(lines, bench, corner):
            raise DatasheetError(f"{words}: the run at {corner} printed no figures, so it did not finish")
        folder = Path(out) / "spec" / bench / corner
        if not any((folder / log).is_file() for log in ("run.log", "command.log")):
            raise DatasheetError(f"{folder}: no run.log or command.log, so the run at {corner} did not finish")
        extracted = extracted_cells(folder / "cells.spice")
        missing = [cell for cell in drawn if cell not in extracted]
        if missing:
            raise DatasheetError(f"{folder}: {', '.join(missing)} simulated from the schematic, "
                                 "the plots need the extracted cells")
        runs[corner] = Run(bench, corner, folder, Path(out), words, extracted)
    return runs


def noise_config(config):
    """The project's cells and corners with the noise sweep as its one bench."""
    nf_row = next((row for row in config.get("spec", []) if row["name"] == "nf"), None)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if nf_row is None or missing:
        raise DatasheetError(f"{CONFIG}: the row nf or the corners {', '.join(missing)} are missing")
    lines = [f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("models", {"no_liberty": "the datasheet's noise sweep, from the project's own "
                                                 "cells and deck"}) + [""]
    for name in CORNERS:
        lines += toml_table("corner", corners[name], array=True) + [""]
    lines += cell_lines(config)
    lines += toml_table("bench", {"name": NOISE_BENCH, "deck": NOISE_DECK, "post": "python3 -m hasp_lna.noise",
                                  "minutes": 2}, array=True) + [""]
    row = {key: nf_row[key] for key in ("min", "max", "unit", "about") if key in nf_row}
    lines += toml_table("spec", {"name": "nf", "figure": f"{NOISE_BENCH}.nf_db", **row}, array=True)
    return "\n".join(lines) + "\n"


# Plot helpers

def new_figure(columns=1, rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False)
    return figure, axes.ravel()


def save(figure, name, title, source):
    """Write a plot into doc/ as a palette PNG, and refuse one over the size limit."""
    figure.suptitle("\n".join(textwrap.fill(line, TITLE_WIDTH) for line in title.split("\n")), fontsize=8)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    plt.close(figure)

    # Quantize to a palette, because antialiased lines in full colour take two to three times the space
    text = PngInfo()
    text.add_text("Title", title.replace("\n", " "))
    text.add_text("Software", "tools/datasheet.py (make datasheet)")
    text.add_text("Source", source)
    path = DOC / name
    image.convert("RGB").quantize(colors=PALETTE).save(path, optimize=True, pnginfo=text)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    say(f"wrote {path} ({size / 1000:.1f} kB) from {source}")
    return path


def mark_band(axis):
    axis.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="tab:green", alpha=0.2, lw=0)


def limit_line(axis, value, text, style="--", side="right"):
    axis.axhline(value, color="grey", ls=style, lw=0.8)
    place = 0.99 if side == "right" else 0.01
    axis.annotate(text, (place, value), xycoords=("axes fraction", "data"), xytext=(0, 2),
                  textcoords="offset points", fontsize=6, color="dimgrey", ha=side)


# S-parameters and stability

def merged_grid(wide, band):
    """Frequencies and S matrices of the wide sweep with the band sweep in place of its points in band."""
    outside = (wide.f < band.f[0]) | (wide.f > band.f[-1])
    frequency = np.concatenate([wide.f[outside], band.f])
    s = np.concatenate([wide.s[outside], band.s])
    order = np.argsort(frequency)
    return frequency[order], s[order]


def read_sparams(runs):
    networks = {}
    for corner, run in runs.items():
        wide = read_s2p(run.folder / "wide.s2p")
        band = read_s2p(run.folder / "band.s2p")
        networks[corner] = (wide, band)
    return networks


def plot_sparams(runs, networks):
    figure, (gain, match, reverse) = new_figure(3)
    for corner in CORNERS:
        frequency, s = merged_grid(*networks[corner])
        shown = (frequency >= 1e9) & (frequency <= 4e9)
        ghz = frequency[shown] / 1e9
        colour = COLOURS[corner]
        gain.plot(ghz, magnitude_db(s[shown, 1, 0]), color=colour, lw=1, label=corner)
        match.plot(ghz, magnitude_db(s[shown, 0, 0]), color=colour, lw=1)
        match.plot(ghz, magnitude_db(s[shown, 1, 1]), color=colour, lw=1, ls="--")
        reverse.plot(ghz, magnitude_db(s[shown, 0, 1]), color=colour, lw=1)
    for axis in (gain, match, reverse):
        mark_band(axis)
        axis.set_xlim(1, 4)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    limit_line(gain, S21_MIN_DB, "S21 limit 9 dB", side="left")
    limit_line(match, S11_MAX_DB, "S11 limit -8 dB", side="left")
    limit_line(match, S11_STRETCH_DB, "stretch -10 dB", ":", side="left")
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 solid, S22 dashed (dB)")
    reverse.set_ylabel("S12 (dB)")
    gain.legend(loc="lower center")
    first = runs["typ"]
    title = (f"S21, S11, S22 and S12 at four corners, {netlist_words(first.extracted)}\n"
             f"signoff sim sp ({first.out}), band 2.4 to 2.4835 GHz shaded")
    return save(figure, "plot_sparams.png", title, first.command)


def plot_mu(runs, networks):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        wide = networks[corner][0]
        least, where = least_mu(wide, WIDE_LOW, WIDE_HIGH)
        say(f"least mu at {corner}: {least:.4f} at {where / 1e9:.4g} GHz")
        inside = (wide.f >= WIDE_LOW) & (wide.f <= WIDE_HIGH)
        axis.semilogx(wide.f[inside] / 1e9, mu(wide)[inside], color=COLOURS[corner], lw=1,
                      label=f"{corner}, least {least:.3f}")
        axis.plot(where / 1e9, least, "o", color=COLOURS[corner], ms=3)
    mark_band(axis)
    limit_line(axis, MU_MIN, "limit 1")
    axis.set_xlim(WIDE_LOW / 1e9, WIDE_HIGH / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("mu")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper left")
    first = runs["typ"]
    title = (f"mu from 10 MHz to 20 GHz at four corners, {netlist_words(first.extracted)}\n"
             f"signoff sim sp ({first.out}), wide.s2p")
    return save(figure, "plot_mu.png", title, first.command)


def plot_gain_step(runs, networks, low_runs, low_networks):
    figure, (gain, match) = new_figure(2)
    for corner in CORNERS:
        colour = COLOURS[corner]
        for (wide, band), style, label in ((networks[corner], "-", corner), (low_networks[corner], "--", None)):
            frequency, s = merged_grid(wide, band)
            shown = (frequency >= 1e9) & (frequency <= 4e9)
            ghz = frequency[shown] / 1e9
            gain.plot(ghz, magnitude_db(s[shown, 1, 0]), color=colour, lw=1, ls=style, label=label)
            if style == "--":
                match.plot(ghz, magnitude_db(s[shown, 0, 0]), color=colour, lw=1, ls=style, label=corner)
        step_db = read_figures(low_runs[corner].folder).get("step_db")
        if step_db is None:
            raise DatasheetError(f"{low_runs[corner].folder}: the sp_low run printed no step_db")
        say(f"gain step at {corner}: {float(step_db):.3f} dB")
    for axis in (gain, match):
        mark_band(axis)
        axis.set_xlim(1, 4)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    limit_line(match, S11_MAX_DB, "low-gain S11 target -8 dB", side="left")
    gain.set_ylabel("S21, receive solid, low gain dashed (dB)")
    match.set_ylabel("S11 in low gain (dB)")
    gain.legend(loc="lower center")
    match.legend(loc="lower center")
    first = low_runs["typ"]
    title = (f"S21 in both gains and S11 in low gain at four corners, {netlist_words(first.extracted)}\n"
             f"signoff sim sp ({runs['typ'].out}) and sp_low ({first.out}), band shaded")
    return save(figure, "plot_gain_step.png", title, first.command)


# Noise

def plot_noise(runs):
    figure, (axis,) = new_figure()
    highest = NF_MAX_DB
    for corner in CORNERS:
        path = runs[corner].folder / "noise_spectrum.txt"
        frequency, inoise = read_noise_spectrum(path)
        figure_db = np.array([noise_figure_db(float(value)) for value in inoise])
        highest = max(highest, float(figure_db.max()))
        at_band = nf_db(path, NOISE_FREQUENCY)
        say(f"NF at {corner}: {at_band:.3f} dB at 2.4 GHz, {figure_db.min():.3f} to {figure_db.max():.3f} dB "
            f"from {frequency[0] / 1e9:.3g} to {frequency[-1] / 1e9:.3g} GHz")
        axis.plot(frequency / 1e9, figure_db, color=COLOURS[corner], lw=1,
                  label=f"{corner}, {at_band:.2f} dB at 2.4 GHz")
        axis.plot(NOISE_FREQUENCY / 1e9, at_band, "o", color=COLOURS[corner], ms=3)
    axis.axvline(NOISE_FREQUENCY / 1e9, color="grey", lw=0.8, ls=":")
    limit_line(axis, NF_MAX_DB, "limit 4.5 dB")
    limit_line(axis, NF_STRETCH_DB, "stretch 3 dB at typ", ":")
    axis.set_ylim(0, highest + 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    first = runs["typ"]
    title = (f"NF at four corners, {netlist_words(first.extracted)}\n"
             f"signoff sim {NOISE_BENCH} ({first.out}), 290 K source, noiseless load")
    return save(figure, "plot_nf.png", title, first.command)


# Detector

def plot_curve(digest_run):
    curve = read_curve(CURVE)
    digest = run_digest(digest_run.folder, Path.cwd())
    check_curve(curve, digest, project_kit(Path.cwd()))
    say(f"{CURVE}: {len(curve.diff_mv)} points, digest {digest[:12]} matches the model run at typ")

    figure, (axis,) = new_figure()
    axis.semilogy(curve.pout_dbm, curve.diff_mv, "o-", color="black", lw=1, ms=3)
    test_pout = float(np.interp(TEST_TONE_DBM, curve.tone_dbm, curve.pout_dbm))
    axis.axvline(test_pout, color="grey", lw=0.8, ls=":")
    axis.annotate(f"{TEST_TONE_DBM:g} dBm test tone", (test_pout, 0.02), xycoords=("data", "axes fraction"),
                  xytext=(3, 0), textcoords="offset points", fontsize=6, color="dimgrey")
    axis.set_xlabel("output power into 50 ohm at rf_out, test mode (dBm)")
    axis.set_ylabel("det_p - det_n, tone on less tone off (mV)")
    axis.grid(alpha=0.3, which="both")
    title = (f"Detector conversion curve at typ, {netlist_words(digest_run.extracted)}\n"
             f"{CURVE} (make curve), netlist digest equal to that of the model bench at typ")
    return save(figure, "plot_detector_curve.png", title, f"{CURVE} ({curve.header['generator']})")


# Results table

DATASHEET = DOC / "datasheet.rst"
TABLE_BEGIN = ".. results: written by tools/datasheet.py"
TABLE_END = ".. end of results"
TABLE_BENCHES = ("sp", "noise", "sp_low", "noise_low", "startup", "power", "function", "step", "testmode",
                 "model")

# Figures of the table with the specification's limit and the sense of worst
TABLE_FIGURES = [
    ("sp", "s21_db", "S21 at 2.4 GHz (dB)", "at least 9", "least"),
    ("sp", "s11_db", "S11, worst from 2.4 to 2.4835 GHz (dB)", "at most -8 (-10 stretch)", "greatest"),
    ("sp", "mu_min", "least mu, 10 MHz to 20 GHz", "above 1", "least"),
    ("noise", "nf_db", "NF at 2.4 GHz (dB)", "at most 4.5 (3 stretch at typ)", "greatest"),
    ("startup", "iref_ua", "reference current after start-up (uA)", "at least 10", "least"),
    ("power", "supply_mw", "supply power, receive mode (mW)", "at most 12 at typ", "greatest"),
    ("function", "gain_db", "gain of a -30 dBm tone from power-up with lna_ctrl (dB)", "at least 9", "least"),
    ("function", "bias_ok_us", "bias_ok rises, rst_n released at 1.1 us (us)", "none", "greatest"),
    ("function", "ready_us", "ready rises (us)", "none", "greatest"),
    ("function", "core_settling_pct", "core current when ready rises, less its settled value (%)",
     "within 1, or the gain is refused", "farthest"),
    ("testmode", "s21_error_db", "detector S21 less .sp S21 at 27 C (dB)", "within 1.5", "farthest"),
    ("model", "iip3_dbm", "IIP3, model (dBm)", "at least -12", "least"),
    ("model", "s21_error_db", "model S21 less transistor S21 (dB)", "within 0.5", "farthest"),
    ("sp_low", "step_db", "gain step, receive less low gain at 2.4 GHz (dB)", "10 to 14 (own)", "farthest"),
    ("sp_low", "s21_db", "S21 in low gain at 2.4 GHz (dB)", "none", "least"),
    ("sp_low", "s11_db", "S11 in low gain, worst in band (dB)", "at most -8 (own)", "greatest"),
    ("sp_low", "mu_min", "least mu in low gain, 10 MHz to 20 GHz", "above 1 (own)", "least"),
    ("noise_low", "nf_db", "NF in low gain at 2.4 GHz (dB)", "at most 10 (own)", "greatest"),
    ("model", "p1db_dbm", "input P1dB in receive, model (dBm)", "none", "least"),
    ("model", "p1db_low_dbm", "input P1dB in low gain, model (dBm)", "at least -10 (own stretch)", "least"),
    ("model", "s21_low_error_db", "model S21 less transistor S21 in low gain (dB)", "within 0.5 (own)",
     "farthest"),
    ("step", "step_error_db", "step of a -30 dBm tone through lna_ctrl less the .sp step (dB)", "within 1 (own)",
     "farthest"),
    ("step", "settle_ns", "mode pin edge to the step settled within 0.1 dB (ns)", "none", "greatest"),
    ("step", "ready_held", "ready held through 01 to 11 (1 when held)", "1 (own)", "least"),
]


def run_words(name):
    """A run folder's name as its corner and sweep point, such as fast_cold, temp 27, vdd 1.08."""
    corner = next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), name)
    sweep = name[len(corner):].strip("_").split("_")
    pairs = [f"{key} {value}" for key, value in zip(sweep[::2], sweep[1::2])]
    return ", ".join([corner] + pairs)


def table_rows(out):
    """Each figure at typ and at its worst run, with that run's corner and sweep point."""
    rows = []
    for bench, name, label, limit, sense in TABLE_FIGURES:
        found = []
        for folder in sorted((out / "spec" / bench).iterdir()):
            value = read_figures(folder).get(name)
            if value is not None:
                found.append((float(value), folder.name))
        if not found:
            raise DatasheetError(f"{out}: no run of bench {bench} printed {name}")
        typical = [value for value, folder in found if folder == "typ" or folder.startswith("typ_")]
        typ_column = number(worst(typical, sense)) if typical else "not held"

        # Give no worst for a bench that runs at typ alone, because its figure is not a worst
        if len(typical) == len(found):
            rows.append((label, limit, typ_column, "typ alone", "no other corner", bench))
            continue
        worst_value = worst([value for value, _ in found], sense)
        where = next(folder for value, folder in found if value == worst_value)
        rows.append((label, limit, typ_column, number(worst_value), run_words(where), bench))
    return rows


def cells_words(config):
    """The cells that a run simulates as extracted and those it simulates as schematics, in words."""
    drawn = drawn_cells(config)
    schematic = [cell for cell in config.get("library", {}).get("cells", []) if cell not in drawn]
    words = "the extracted " + (", ".join(drawn[:-1]) + " and " + drawn[-1] if len(drawn) > 1 else drawn[0])
    if schematic:
        return words + " with " + " and ".join(schematic) + " as schematics"
    return words + " with the kit's standard cells from the kit's netlists"


def write_results_table(out, words, cells):
    """The datasheet's results table, written between its markers in doc/datasheet.rst."""
    rows = table_rows(out)
    lines = [TABLE_BEGIN, "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 18 10 10 18 10", "",
             "   * - Figure", "     - Limit", "     - typ", "     - Worst", "     - Worst at", "     - Bench"]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    lines += ["", f"Written by ``tools/datasheet.py`` (``make datasheet``) from ``{words}``, on "
              f"{cells}. The typ "
              "column gives the worst over the supplies that a row sweeps at typ. The Worst column is the "
              "worst of the corners at which the row's bench runs (typ, slow_hot, fast_cold and slow_cold, "
              "or typ alone), not the worst over the whole supply and temperature range.", "", TABLE_END]
    text = read_text(DATASHEET)
    if text.count(TABLE_BEGIN) != 1 or text.count(TABLE_END) != 1:
        raise DatasheetError(f"{DATASHEET}: the results table's markers are missing")
    head, _, rest = text.partition(TABLE_BEGIN)
    _, _, tail = rest.partition(TABLE_END)
    DATASHEET.write_text(head + "\n".join(lines) + tail, encoding="utf-8")
    for row in rows:
        say(f"results: {row[0]}: typ {row[2]}, worst {row[3]} at {row[4]}")
    say(f"wrote the results table of {DATASHEET}")


def simulate_table(cells):
    """Every bench at its rows' corners on the extracted cells, for the results table."""
    out = WORK / "results"
    command = ["signoff", "sim", str(CONFIG), *TABLE_BENCHES, "--samples", "0", "-j", str(TABLE_JOBS),
               "--out", str(out)]
    words = " ".join(command)
    say(words)
    result = subprocess.run(command, capture_output=True, text=True)
    print(textwrap.indent(result.stdout.rstrip(), "  "), flush=True)
    if result.returncode != 0:
        raise DatasheetError(f"{words} exited with {result.returncode}")
    write_results_table(out, words, cells)
    return out


# Model

def read_model_table(path):
    """The model's table, refused when its generator, a column, a grid point or a number is missing."""
    path = Path(path)
    text = read_text(path, "model table is missing, so the model plots cannot be drawn",
                     "model table cannot be read")
    if not text.strip():
        raise ReadoutError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise ReadoutError(f"{path}: last line has no line end, so the file was cut short")
    lines = text.splitlines()

    # Take the generator from the leading comments
    comments = []
    while len(comments) < len(lines) and lines[len(comments)].startswith("#"):
        comments.append(lines[len(comments)][1:].strip())
    if not comments or not comments[0]:
        raise ReadoutError(f"{path}: the first line must be a comment naming the generator")
    keyed = [comment.partition(":")[2].strip() for comment in comments
             if comment.partition(":")[0].strip().lower() == "generator"]
    generator = keyed[0] if keyed and keyed[0] else comments[0]

    # Read the header and the rows
    body = [(number, line) for number, line in enumerate(lines, 1) if number > len(comments) and line.strip()]
    if not body:
        raise ReadoutError(f"{path}: no header line after the comments")
    header = [cell.strip() for cell in body[0][1].split(",")]
    missing = [name for name in MODEL_COLUMNS if name not in header]
    if missing:
        raise ReadoutError(f"{path}: the header lacks {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ReadoutError(f"{path}: the header names a column twice")
    rows = []
    for number, line in body[1:]:
        if line.startswith("#"):
            raise ReadoutError(f"{path}:{number}: comment among the rows")
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(header):
            raise ReadoutError(f"{path}:{number}: {len(cells)} columns, the header has {len(header)}")
        rows.append([parse_number(cell, f"{path}:{number} ({name})") for cell, name in zip(cells, header)])
    if not rows:
        raise ReadoutError(f"{path}: no rows")
    columns = {name: np.array(values) for name, values in zip(header, zip(*rows))}

    # Refuse a grid with a repeated or a missing point of supply and temperature
    points = list(zip(columns["vdd"], columns["temp_c"]))
    for index, point in enumerate(points):
        if any(np.allclose(point, other, atol=MODEL_TOLERANCE) for other in points[:index]):
            raise ReadoutError(f"{path}: {point[0]:g} V, {point[1]:g} C appears twice")
    absent = [f"{vdd:g} V {temp:g} C" for vdd in MODEL_SUPPLIES for temp in MODEL_TEMPERATURES
              if not any(np.allclose((vdd, temp), point, atol=MODEL_TOLERANCE) for point in points)]
    if absent:
        raise ReadoutError(f"{path}: no row at {', '.join(absent)}")
    return ModelTable(path, generator, columns)


def supply_lines(table):
    """Row indices for each supply, ordered by temperature."""
    groups = []
    for vdd in np.unique(table.columns["vdd"]):
        rows = np.flatnonzero(np.isclose(table.columns["vdd"], vdd, atol=MODEL_TOLERANCE))
        groups.append((float(vdd), rows[np.argsort(table.columns["temp_c"][rows])]))
    return groups


def model_axes(axis, table, column, label):
    for (vdd, rows), colour in zip(supply_lines(table), ("tab:blue", "black", "tab:red", "tab:green", "tab:orange")):
        axis.plot(table.columns["temp_c"][rows], table.columns[column][rows], "o-", color=colour, lw=1, ms=3,
                  label=f"{vdd:g} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(label)
    axis.grid(alpha=0.3)


def plot_model(table, out=None):
    figure, (gain, noise, intercept) = new_figure(3)
    model_axes(gain, table, "s21_db", "S21 at 2.4 GHz (dB)")
    model_axes(noise, table, "nf_db", "NF at 2.4 GHz (dB)")
    model_axes(intercept, table, "iip3_dbm", "IIP3 (dBm)")
    limit_line(gain, S21_MIN_DB, "limit 9 dB")
    limit_line(noise, NF_MAX_DB, "limit 4.5 dB")
    limit_line(intercept, IIP3_MIN_DBM, "limit -12 dBm")
    gain.legend(loc="best")
    title = ("S21, NF and IIP3 of the model against supply and temperature (model, not simulated)\n"
             f"{table.path} (make model), block simulations at tt on the extracted cells")
    return save(figure, out or "plot_model.png", title, f"{table.path} ({table.generator})")


def plot_model_detector(table, out=None):
    figure, (axis,) = new_figure()
    model_axes(axis, table, MODEL_DETECTOR, "detector error (dB)")
    limit_line(axis, DETECTOR_ERROR_DB, "+1.5 dB, row held at 27 C")
    limit_line(axis, -DETECTOR_ERROR_DB, "-1.5 dB, row held at 27 C")
    axis.legend(loc="best")
    title = ("Detector error of the model against supply and temperature (model, not simulated)\n"
             f"{table.path} (make model), curve from typ at 27 C used everywhere")
    return save(figure, out or "plot_model_detector.png", title, f"{table.path} ({table.generator})")


# Steps

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet's simulations and draw its plots into doc/.")
    parser.parse_args(argv)
    os.chdir(ROOT)
    WORK.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(exist_ok=True)
    failures = []

    def step(name, action, *arguments):
        try:
            return action(*arguments)
        except (DatasheetError, ReadoutError, OSError) as error:
            say(f"error: {name}: {error}")
            failures.append(name)
            return None

    config = load_config(Path.cwd())
    drawn = drawn_cells(config)
    say(f"drawn cells to be simulated as extracted: {', '.join(drawn)}")

    # Run the sp bench and draw the S-parameters and mu
    sp_runs = step("sp runs", simulate, CONFIG, "sp", WORK / "sp", drawn)
    if sp_runs:
        networks = step("sp files", read_sparams, sp_runs)
        if networks:
            step("plot_sparams.png", plot_sparams, sp_runs, networks)
            step("plot_mu.png", plot_mu, sp_runs, networks)
    else:
        failures += ["plot_sparams.png", "plot_mu.png"]

    # Run the low-gain sp bench and draw both gains
    low_runs = step("sp_low runs", simulate, CONFIG, "sp_low", WORK / "sp_low", drawn)
    low_networks = step("sp_low files", read_sparams, low_runs) if low_runs else None
    if sp_runs and networks and low_networks:
        step("plot_gain_step.png", plot_gain_step, sp_runs, networks, low_runs, low_networks)
    else:
        failures.append("plot_gain_step.png")

    # Sweep the noise figure through a configuration of the project's cells
    text = step("noise configuration", noise_config, config)
    noise_runs = None
    if text:
        NOISE_CONFIG.write_text(f"# Written by tools/datasheet.py from {CONFIG}\n" + text)
        say(f"configuration {NOISE_CONFIG}")
        noise_runs = step("noise runs", simulate, NOISE_CONFIG, NOISE_BENCH, WORK / "noise", drawn)
    if noise_runs:
        step("plot_nf.png", plot_noise, noise_runs)
    else:
        failures.append("plot_nf.png")

    # Draw the detector curve, checked against the cells of the model bench at typ, a command bench
    # with the cells of the testmode bench
    model_runs = step("model runs", simulate, CONFIG, "model", WORK / "model", drawn)
    if model_runs:
        step("plot_detector_curve.png", plot_curve, model_runs["typ"])
    else:
        failures.append("plot_detector_curve.png")

    # Run every bench for the results table
    step("results table", simulate_table, cells_words(config))

    # Draw the model's figures
    table = step("model table", read_model_table, MODEL)
    if table:
        step("plot_model.png", plot_model, table)
        if table.has_detector:
            step("plot_model_detector.png", plot_model_detector, table)
        else:
            stale = DOC / "plot_model_detector.png"
            say(f"{MODEL} has no {MODEL_DETECTOR} column, so there is no detector-error plot"
                + (f" and {stale} is removed" if stale.exists() else ""))
            stale.unlink(missing_ok=True)
    else:
        failures.append("plot_model.png")

    if failures:
        say(f"failed: {', '.join(dict.fromkeys(failures))}")
        return 1
    say("every plot written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
