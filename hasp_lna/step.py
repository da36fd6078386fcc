"""Gain step bench"""

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from hasp_lna import ReadoutError, read_complete_text
from hasp_lna.model_bench import open_run, run_deck, write_cells, write_spiceinit

DECKS = Path("benches/step")
CELLS = "step_cells.spice"
INPUTS = "step_inputs.spice"
WAVE = "step_wave.txt"
LOGIC = Path("build/cosim/lna_ctrl")

TONE_HZ = 2.4e9
TONE_START = 4.96e-6
SWITCH_TIME = 5.0e-6
STOP_TIME = 5.25e-6

# Gain windows: 36 periods ahead of the mode change and at the end, and a sliding window of 8
# periods, stepped by one period, for the settling
READ_PERIODS = 36
SLIDE_PERIODS = 8
SETTLED_DB = 0.1

# A window may pass the wave's ends by rounding of the time points
EDGE_TOLERANCE = 1e-13

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*")


def log(text):
    print(f"step: {text}", file=sys.stderr, flush=True)


def read_wave(path):
    """Time, rf_out and the tone's EMF from wrdata with one time column and a header line."""
    path = Path(path)
    lines = read_complete_text(path).splitlines()
    header = lines[0].split()
    if header != ["time", "rf_out", "tone"]:
        raise ReadoutError(f"{path}:1: expected the header 'time rf_out tone', found '{lines[0].strip()}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        match = ROW.fullmatch(line)
        if not match:
            raise ReadoutError(f"{path}:{number}: expected three numbers, found '{line.strip()}'")
        rows.append([float(value) for value in match.groups()])
    if len(rows) < 2:
        raise ReadoutError(f"{path}: fewer than two time points")
    time, out, tone = np.array(rows).T
    if (np.diff(time) <= 0).any():
        raise ReadoutError(f"{path}: time does not rise")
    return time, out, tone


def amplitude(time, wave, start, stop, frequency=TONE_HZ):
    """Amplitude of the component at frequency over [start, stop], by trapezoidal integration of the
    wave against cos and sin on the simulator's own time points."""
    if start < time[0] - EDGE_TOLERANCE or stop > time[-1] + EDGE_TOLERANCE or stop <= start:
        raise ReadoutError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the wave, "
                           f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    phase = 2 * math.pi * frequency * points
    cosine = np.trapezoid(values * np.cos(phase), points)
    sine = np.trapezoid(values * np.sin(phase), points)
    return 2 * math.hypot(cosine, sine) / (stop - start)


def gain_db(time, out, tone, start, stop):
    """Voltage gain from the source EMF to the load, as S21 (twice the load over the EMF), in dB."""
    source = amplitude(time, tone, start, stop)
    if source == 0:
        raise ReadoutError(f"no tone from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return 20 * math.log10(2 * amplitude(time, out, start, stop) / source)


def step_readings(time, out, tone, switch=SWITCH_TIME, stop=STOP_TIME):
    """The tone's gain before the mode change and at the end, and how long after the change the gain
    stays within SETTLED_DB of its end value, judged on sliding windows."""
    period = 1 / TONE_HZ
    high = gain_db(time, out, tone, switch - READ_PERIODS * period, switch)
    low = gain_db(time, out, tone, stop - READ_PERIODS * period, stop)

    # The last sliding window outside the band ends where the gain is settled
    settled = switch
    start = switch
    while start + SLIDE_PERIODS * period <= stop + 1e-15:
        end = start + SLIDE_PERIODS * period
        if abs(gain_db(time, out, tone, start, min(end, stop)) - low) > SETTLED_DB:
            settled = end
        start += period
    return {"tone_high_db": high, "tone_low_db": low, "tone_step_db": high - low,
            "settle_ns": (settled - switch) * 1e9}


def write_inputs(work, settings, root):
    """Cells, .spiceinit, the compiled logic and the include file of both decks."""
    write_cells(work, settings["SIGNOFF_NETLIST"], CELLS, "hasp_lna.step")
    write_spiceinit(work, root)
    if not (root / LOGIC).is_file():
        raise ReadoutError(f"{LOGIC} is missing; make cosim compiles it")
    shutil.copy(root / LOGIC, work / LOGIC.name)
    lines = ["* Inputs of the gain step decks, written by hasp_lna.step",
             f".include {Path(settings['SIGNOFF_HEADER']).resolve()}", f".include {(work / CELLS).resolve()}"]
    (work / INPUTS).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main():
    root = Path.cwd()
    try:
        settings, work = open_run(log)
        write_inputs(work, settings, root)
        vdd = float(settings["SIGNOFF_VDD"])

        # Run the .sp and the transient in two sessions, because Icarus runs once in a session
        sp = run_deck(work, root, "sp.sp", ("s21_high_db", "s21_low_db"), DECKS, log)
        tone = run_deck(work, root, "tone.sp", ("ready_us", "ready_least_v", "gs_on_us", "stop_us", "points"),
                        DECKS, log)
        if tone["stop_us"] < STOP_TIME * 1e6 - 1e-4:
            raise ReadoutError(f"tone.sp: the transient stopped at {tone['stop_us']} us")
        if tone["ready_us"] * 1e-6 > TONE_START:
            raise ReadoutError(f"tone.sp: ready rose at {tone['ready_us']:.3f} us, after the tone started")

        # Read the step from the waves
        time, out, source = read_wave(work / WAVE)
        readings = step_readings(time, out, source)
    except ReadoutError as error:
        print(f"step: error: {error}", file=sys.stderr)
        return 1

    sp_step = sp["s21_high_db"] - sp["s21_low_db"]
    figures = {
        "s21_high_db": sp["s21_high_db"],
        "s21_low_db": sp["s21_low_db"],
        "sp_step_db": sp_step,
        **readings,
        "step_error_db": readings["tone_step_db"] - sp_step,
        "ready_us": tone["ready_us"],
        "ready_held": 1.0 if tone["ready_least_v"] > vdd / 2 else 0.0,
        "gs_on_ns": (tone["gs_on_us"] * 1e-6 - SWITCH_TIME) * 1e9,
        "points": tone["points"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
