"""IIP3 and compression on transistors"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hasp_lna import ReadoutError  # noqa: E402
from hasp_lna.curve import corner_words, load_config, netlist_words, one_bench_config  # noqa: E402

WORK = Path("build/iip3")
RESULTS = Path("results/iip3.md")
TABLE = Path("results/iip3.csv")
CORNERS = ["typ", "fast_cold", "slow_cold", "slow_hot"]

# Sweeps of each gain: its gs_en, corners and levels. Low gain is swept 12 dB higher, about its step,
# and also at slow_cold, where the reference current is least, and at slow_hot, where the model's
# low-gain compression point is least.
SWEEPS = [
    {"gain": "receive", "low": 0, "corners": ["typ", "fast_cold"],
     "two_tone_dbm": [-45, -42, -39, -36, -33, -30, -28],
     "one_tone_dbm": [-40, -26, -21, -18, -16, -14, -11]},
    {"gain": "low", "low": 1, "corners": ["typ", "fast_cold", "slow_cold", "slow_hot"],
     "two_tone_dbm": [-33, -30, -27, -24, -21, -18, -16],
     "one_tone_dbm": [-30, -16, -12, -10, -9, -8, -7, -6, -5]},
]
MODEL_FIGURES = {"receive": ("iip3_dbm", "p1db_dbm"), "low": ("iip3_low_dbm", "p1db_low_dbm")}
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def tones_config(config):
    """The project's cells and options at the corners of the sweeps, with the tone deck as the only bench.
    Its one row only makes signoff sim print the gain, so it is a stretch row: a tone well past the
    low gain's compression point reads less than 0 dB, and that is a figure, not a failed run."""
    return one_bench_config(config, CORNERS, "linearity runs outside CI",
                            {"name": "tones", "deck": "benches/iip3_tones.sp", "minutes": 30},
                            {"name": "gain", "figure": "tones.gain_db", "min": 0, "stretch": True, "unit": "dB"})


def run_levels(config_path, out, corner, levels, second, low, cores, reuse=False):
    """Run the tone deck at each level, or read the runs of an earlier sweep, and return their figures"""
    if reuse:
        try:
            runs, stopped = read_levels(out, corner, levels)
            print(f"iip3: read the earlier runs in {out}", flush=True)
            return runs, stopped
        except ReadoutError as error:
            print(f"iip3: running {out} again, because {error}", flush=True)
    command = ["signoff", "sim", str(config_path), "tones", "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(out),
               "--at", f"second={second}", "--at", f"low={low}", "--at", "tone_dbm=" + ",".join(f"{level:g}" for level in levels)]
    print("iip3: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.rstrip(), flush=True)

    # A level whose transient stopped is kept as stopped; any other failure ends the sweep
    runs, stopped = read_levels(out, corner, levels)
    if result.returncode != 0 and not stopped:
        raise ReadoutError(f"signoff sim exited with {result.returncode}: {result.stderr.strip()}")
    return runs, stopped


def read_levels(out, corner, levels):
    """Figures of each run's log, one folder for each level, and the levels whose transient stopped with
    'timestep too small', each with the line that says so"""
    runs, stopped = {}, {}
    for log in sorted((ROOT / out / "spec" / "tones").glob(f"{corner}_*/run.log")):
        text = log.read_text(encoding="utf-8")
        halt = next((line.strip() for line in text.splitlines() if "timestep too small" in line.lower()), None)
        if halt is not None:
            match = re.search(r"_tone_dbm_(-?[0-9.]+)$", log.parent.name)
            if not match:
                raise ReadoutError(f"{log}: a stopped run whose folder names no level")
            stopped[float(match.group(1))] = halt
            continue
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ReadoutError(f"{log}: unreadable figure in {line!r}") from None
        needed = ["tone_dbm", "fund1_dbm", "fund2_dbm", "im3_low_dbm", "im3_high_dbm", "gain_db", "stop_us"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise ReadoutError(f"{log}: no {', '.join(missing)}")
        if figures["stop_us"] < 3.0499:
            raise ReadoutError(f"{log}: the transient stopped at {figures['stop_us']} us")
        level = min(levels, key=lambda requested: abs(requested - figures["tone_dbm"]))
        if abs(level - figures["tone_dbm"]) > 0.05 or level in runs:
            raise ReadoutError(f"{log}: tone of {figures['tone_dbm']} dBm matches no requested level")
        runs[level] = figures
    missing = [f"{level:g}" for level in levels if level not in runs and level not in stopped]
    if missing:
        raise ReadoutError(f"no run at {corner} for the levels {', '.join(missing)} dBm")
    if len(runs) < 2:
        raise ReadoutError(f"fewer than two levels ran at {corner}")
    return [runs[level] for level in levels if level in runs], stopped


def im3_dbm(run):
    """Mean power of the two third-order products"""
    return 10 * math.log10((10 ** (run["im3_low_dbm"] / 10) + 10 ** (run["im3_high_dbm"] / 10)) / 2)


def fundamental_dbm(run):
    return 10 * math.log10((10 ** (run["fund1_dbm"] / 10) + 10 ** (run["fund2_dbm"] / 10)) / 2)


def intercepts(runs):
    """Input intercept of each level, and whether its IM3 slope to every neighbour is 3 within 0.3"""
    rows = []
    for index, run in enumerate(runs):
        slopes = []
        for other in (index - 1, index + 1):
            if 0 <= other < len(runs):
                rise = im3_dbm(runs[other]) - im3_dbm(run)
                slopes.append(rise / (runs[other]["tone_dbm"] - run["tone_dbm"]))
        kept = all(abs(slope - SLOPE) <= SLOPE_TOLERANCE for slope in slopes)
        intercept = run["tone_dbm"] + (fundamental_dbm(run) - im3_dbm(run)) / 2
        rows.append({"tone_dbm": run["tone_dbm"], "fundamental_dbm": fundamental_dbm(run),
                     "im3_dbm": im3_dbm(run), "slopes": slopes, "kept": kept, "iip3_dbm": intercept})
    return rows


def compression_point(runs):
    """Input level where the gain falls 1 dB below that of the weakest tone, by linear interpolation"""
    small_signal = runs[0]["gain_db"]
    for lower, upper in zip(runs, runs[1:]):
        drop_lower = small_signal - lower["gain_db"]
        drop_upper = small_signal - upper["gain_db"]
        if drop_lower < 1 <= drop_upper:
            share = (1 - drop_lower) / (drop_upper - drop_lower)
            return lower["tone_dbm"] + share * (upper["tone_dbm"] - lower["tone_dbm"]), small_signal
    return None, small_signal


def model_figures(corner):
    """The model bench's figures at one corner, from signoff/hasp-lna.toml"""
    out = WORK / f"model_{corner}"
    command = ["signoff", "sim", "signoff/hasp-lna.toml", "model", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    print("iip3: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.rstrip(), flush=True)
    if result.returncode != 0:
        raise ReadoutError(f"signoff sim model exited with {result.returncode}")
    logs = list((ROOT / out / "spec" / "model").glob(f"{corner}*/command.log"))
    if len(logs) != 1:
        raise ReadoutError(f"expected one model run at {corner} in {out}, found {len(logs)}")
    figures = {}
    for line in logs[0].read_text(encoding="utf-8").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for name in MODEL_FIGURES["receive"] + MODEL_FIGURES["low"]:
        if name not in figures:
            raise ReadoutError(f"{logs[0]}: the model printed no {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 and one-tone compression of the whole circuit.")
    parser.add_argument("--cores", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true",
                        help="read the tone runs of the last sweep again, and run only the sweeps it lacks")
    args = parser.parse_args(argv)

    try:
        # Write the configuration of the tone runs
        config = load_config(ROOT)
        text, corners = tones_config(config)
        (ROOT / WORK).mkdir(parents=True, exist_ok=True)
        config_path = WORK / "iip3.toml"
        (ROOT / config_path).write_text(text, encoding="utf-8")
        print(f"iip3: configuration {config_path}", flush=True)

        csv = ["# generator: tools/iip3.py (make iip3), benches/iip3_tones.sp through signoff sim",
               "gain,corner,run,tone_dbm,gain_db,fundamental_dbm,im3_dbm,iip3_dbm,kept"]
        summary = []
        unread = []
        halted = []
        for sweep in SWEEPS:
            for corner in (entry for entry in corners if entry["name"] in sweep["corners"]):
                name, gain = corner["name"], sweep["gain"]

                # Sweep two tones, then one tone
                two, two_stopped = run_levels(config_path, WORK / f"two_{gain}_{name}", name,
                                              sweep["two_tone_dbm"], 1, sweep["low"], args.cores, args.reuse)
                one, one_stopped = run_levels(config_path, WORK / f"one_{gain}_{name}", name,
                                              sweep["one_tone_dbm"], 0, sweep["low"], args.cores, args.reuse)
                for kind, levels in (("two-tone", two_stopped), ("one-tone", one_stopped)):
                    for level, line in sorted(levels.items()):
                        halted.append(f"the {kind} run at {level:g} dBm in {gain} gain at {name} stopped ({line})")
                        csv.append(f"{gain},{name},{kind},{level:g},stopped,,,,")
                rows = intercepts(two)
                for row, run in zip(rows, two):
                    csv.append(f"{gain},{name},two-tone,{row['tone_dbm']:g},{run['gain_db']:.3f},"
                               f"{row['fundamental_dbm']:.3f},{row['im3_dbm']:.3f},{row['iip3_dbm']:.3f},"
                               f"{'yes' if row['kept'] else 'no'}")
                    print(f"iip3: {gain} {name} {row['tone_dbm']:6.1f} dBm  fundamental "
                          f"{row['fundamental_dbm']:7.2f}  IM3 {row['im3_dbm']:8.2f}  slopes "
                          f"{', '.join(f'{s:.2f}' for s in row['slopes'])}  IIP3 {row['iip3_dbm']:6.2f}"
                          f"{'' if row['kept'] else '  (dropped)'}", flush=True)
                for run in one:
                    csv.append(f"{gain},{name},one-tone,{run['tone_dbm']:g},{run['gain_db']:.3f},"
                               f"{run['fund1_dbm']:.3f},,,")
                kept = [row["iip3_dbm"] for row in rows if row["kept"]]
                p1db, small_signal = compression_point(one)

                # Keep a corner without a slope-3 level in the record as unread, and fail at the end
                if kept:
                    iip3 = sum(kept) / len(kept)
                else:
                    iip3 = None
                    slopes = [slope for row in rows for slope in row["slopes"]]
                    unread.append(f"no two-tone level in {gain} gain at {name} has an IM3 slope of 3 within "
                                  f"0.3 (slopes {min(slopes):.2f} to {max(slopes):.2f})")
                summary.append((sweep, corner, iip3, len(kept), p1db, small_signal, one[-1]))
                print(f"iip3: {gain} {name} IIP3 {'not read' if iip3 is None else f'{iip3:.2f} dBm'} from "
                      f"{len(kept)} levels, input P1dB "
                      f"{'beyond the sweep' if p1db is None else f'{p1db:.2f} dBm'}", flush=True)

        # Run the model at the same corners
        models = {corner["name"]: model_figures(corner["name"]) for corner in corners}
    except (ReadoutError, OSError) as error:
        print(f"iip3: error: {error}", file=sys.stderr)
        return 1

    # Write the table and the report
    (ROOT / TABLE).write_text("\n".join(csv) + "\n", encoding="utf-8")
    receive, low = SWEEPS
    lines = ["IIP3 and compression of hasp-lna",
             "================================", "",
             "Written by ``tools/iip3.py`` (``make iip3``), which runs ``benches/iip3_tones.sp`` through "
             "``signoff sim`` on the whole circuit in its package, "
             f"{netlist_words(config)}, with rf_out loaded by 50 ohm, in receive (gs_en low) and in low gain "
             "(gs_en high). Two tones at 2.43 and 2.45 GHz of equal available power sweep "
             f"{receive['two_tone_dbm'][0]} to {receive['two_tone_dbm'][-1]} dBm a tone in receive and "
             f"{low['two_tone_dbm'][0]} to {low['two_tone_dbm'][-1]} dBm in low gain, and the products at 2.41 "
             "and 2.47 GHz are read from the Fourier components of rf_out over the last 50 ns. A level is kept "
             "only where the IM3 slope to each neighbouring level is 3 within 0.3, and IIP3 is the mean input "
             "intercept of the kept levels. One tone at 2.43 GHz sweeps "
             f"{receive['one_tone_dbm'][0]} to {receive['one_tone_dbm'][-1]} dBm in receive and "
             f"{low['one_tone_dbm'][0]} to {low['one_tone_dbm'][-1]} dBm in low gain for the input 1 dB "
             "compression point, against the gain of the weakest tone. The model's figures come from the model "
             "bench (``signoff sim signoff/hasp-lna.toml model``) at the same corner.", "",
             "| gain | corner | transistor IIP3 (dBm) | levels kept | model IIP3 (dBm) | model less transistors (dB) "
             "| transistor input P1dB (dBm) | model input P1dB (dBm) | small-signal gain (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for sweep, corner, iip3, count, p1db, small_signal, last in summary:
        model = models[corner["name"]]
        iip3_name, p1db_name = MODEL_FIGURES[sweep["gain"]]
        p1db_text = f"{p1db:.2f}" if p1db is not None else f"above {last['tone_dbm']:g}"
        iip3_text = "not read" if iip3 is None else f"{iip3:.2f}"
        error_text = "not read" if iip3 is None else f"{model[iip3_name] - iip3:+.2f}"
        lines.append(f"| {sweep['gain']} | {corner_words(corner)} | {iip3_text} | {count} of "
                     f"{len(sweep['two_tone_dbm'])} | {model[iip3_name]:.2f} | {error_text} | {p1db_text} | "
                     f"{model[p1db_name]:.2f} | {small_signal:.2f} |")
    lines += ["", "Each level's figures are in ``results/iip3.csv``.", ""]
    if unread:
        lines += ["The transistor IIP3 was not read where no level kept an IM3 slope of 3 within 0.3: "
                  + "; ".join(unread) + ". The intercept of each level is in the table file.", ""]
    if halted:
        lines += ["These runs stopped and are left out of their sweep, so a compression point past the last "
                  "level that ran is given as above it: " + "; ".join(halted) + ".", ""]
    (ROOT / RESULTS).write_text("\n".join(lines), encoding="utf-8")
    print(f"iip3: wrote {RESULTS} and {TABLE}")
    if unread or halted:
        for message in unread + halted:
            print(f"iip3: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
