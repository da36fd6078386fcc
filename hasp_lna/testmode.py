"""Test-mode bench"""

import argparse
import os
import shutil
import sys
from pathlib import Path

from hasp_lna import ReadoutError
from hasp_lna import detector
from hasp_lna.model_bench import open_run, run_deck, write_cells, write_spiceinit

DECKS = Path("benches/testmode")
CELLS = "testmode_cells.spice"
INPUTS = "testmode_inputs.spice"
LOGIC = Path("build/cosim/lna_ctrl")
DEFAULT_TONE_DBM = -30.0
READING_NAMES = ("tone_dbm", "det_off_mv", "det_on_mv", "pout_dbm", "points")

# The tone starts at 3.3 us, after the tone-off reading from 3.2 us
READY_BY_US = 3.2
STOP_US = 3.35


def log(text):
    print(f"testmode: {text}", file=sys.stderr, flush=True)


def write_inputs(work, settings, root):
    """Cells, .spiceinit, the compiled logic and the include file of both decks."""
    write_cells(work, settings["SIGNOFF_NETLIST"], CELLS, "hasp_lna.testmode")
    write_spiceinit(work, root)
    if not (root / LOGIC).is_file():
        raise ReadoutError(f"{LOGIC} is missing; make cosim compiles it")
    shutil.copy(root / LOGIC, work / LOGIC.name)
    try:
        tone_dbm = float(os.environ.get("SIGNOFF_TONE_DBM", DEFAULT_TONE_DBM))
    except ValueError:
        raise ReadoutError(f"SIGNOFF_TONE_DBM is not a number: {os.environ['SIGNOFF_TONE_DBM']!r}") from None
    lines = ["* Inputs of the test-mode decks, written by hasp_lna.testmode",
             f".include {Path(settings['SIGNOFF_HEADER']).resolve()}", f".include {(work / CELLS).resolve()}",
             f".param tone_dbm={tone_dbm:.6g}"]
    (work / INPUTS).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the test-mode decks and infer S21 from the detector.")
    parser.add_argument("--readings-only", action="store_true",
                        help="write the readings and stop, as the conversion curve's sweep needs")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        settings, work = open_run(log)
        write_inputs(work, settings, root)

        # Run the normal-mode .sp and the test-mode transient in two sessions, because Icarus runs
        # once in an ngspice session and a second analysis finds it spent
        normal = run_deck(work, root, "normal.sp", ("s21_sp_db",), DECKS, log)
        tone = run_deck(work, root, "tone.sp", READING_NAMES + ("ready_us", "stop_us"), DECKS, log)
        if tone["stop_us"] < STOP_US - 1e-4:
            raise ReadoutError(f"tone.sp: the transient stopped at {tone['stop_us']} us")
        if tone["ready_us"] > READY_BY_US:
            raise ReadoutError(f"tone.sp: ready rose at {tone['ready_us']:.3f} us, after the tone-off "
                               f"reading began at {READY_BY_US} us")

        # Write the readings for the readout, closed by an end line
        readings = {"s21_sp_db": normal["s21_sp_db"], **{name: tone[name] for name in READING_NAMES}}
        lines = [f"{name} = {value!r}" for name, value in readings.items()]
        (work / detector.READINGS).write_text("\n".join(lines + ["end"]) + "\n", encoding="utf-8")
    except ReadoutError as error:
        print(f"testmode: error: {error}", file=sys.stderr)
        return 1

    for name, value in dict(readings, ready_us=tone["ready_us"]).items():
        print(f"{name} = {value:.6g}")
    print(f"det_diff_mv = {tone['det_on_mv'] - tone['det_off_mv']:.6g}")
    sys.stdout.flush()
    if args.readings_only:
        return 0

    # Infer the gain from the readings and the conversion curve
    return detector.main(["--root", str(root)])


if __name__ == "__main__":
    sys.exit(main())
