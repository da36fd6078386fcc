"""Model sweep over supply and temperature for the datasheet."""

import argparse
import subprocess
import sys
from pathlib import Path

from hasp_lna import ReadoutError
from hasp_lna import model
from hasp_lna.model_bench import PARAMETER_FILE, check_detector_curve

CONFIG = Path("signoff/hasp-lna.toml")
BENCH = "model"
CORNER = "typ"
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)
WORK = Path("build/model-work/sweep")
TABLE = Path("results/model.csv")
COLUMNS = ("vdd", "temp_c", "s21_db", "nf_db", "iip3_dbm", "p1db_dbm", "detector_error_db")


def run_points(root, out, cores):
    """Run the model bench at the typical corner over every supply and temperature."""
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", CORNER, "-j", str(cores), "--out", str(out),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES)]
    print("model_sweep: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(result.stdout.rstrip(), flush=True)
    if result.returncode != 0:
        raise ReadoutError(f"signoff sim exited with {result.returncode}: {result.stderr.strip()}")


def collect(root, out):
    """One row for each supply and temperature, from the parameter file of its run."""
    rows = {}
    for path in sorted((root / out / "spec" / BENCH).glob(f"{CORNER}_*/{PARAMETER_FILE}")):
        parameters = model.read_parameters(path)
        curve = check_detector_curve(path.parent, root)
        point = (round(parameters["vdd_v"], 3), round(parameters["temp_c"], 1))
        if point in rows:
            raise ReadoutError(f"{path}: a second run at {point[0]} V, {point[1]} C")
        rows[point] = {
            "vdd": parameters["vdd_v"], "temp_c": parameters["temp_c"], "s21_db": model.s21_db(parameters),
            "nf_db": model.nf_db(parameters), "iip3_dbm": model.iip3_dbm(parameters),
            "p1db_dbm": model.p1db_dbm(parameters),
            "detector_error_db": model.detector_error_db(parameters, curve),
        }
    missing = [f"{vdd} V {temp} C" for vdd in SUPPLIES for temp in TEMPERATURES
               if (round(vdd, 3), round(float(temp), 1)) not in rows]
    if missing:
        raise ReadoutError(f"no parameter file in {out} for {', '.join(missing)}")
    return [rows[key] for key in sorted(rows)]


def write_table(path, rows):
    lines = [f"# generator: hasp_lna.model_sweep, hasp_lna.model from the model bench's block simulations at "
             f"tt through signoff sim, supplies {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V and temperatures "
             f"{', '.join(f'{temp:g}' for temp in TEMPERATURES)} C",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.4g}" if name in ("vdd", "temp_c") else f"{row[name]:.3f}"
                              for name in COLUMNS))
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the model over supply and temperature at tt.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--cores", type=int, default=2, help="bench runs at once")
    parser.add_argument("--reuse", action="store_true", help="read the runs of the last sweep again")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()

    try:
        if not args.reuse:
            run_points(root, WORK, args.cores)
        rows = collect(root, WORK)
        write_table(root / TABLE, rows)
    except ReadoutError as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print("model_sweep: " + "  ".join(f"{name} {row[name]:.3f}" for name in COLUMNS), flush=True)
    print(f"model_sweep: wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
