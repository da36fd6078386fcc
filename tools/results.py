"""Typical results table"""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hasp-lna.toml"
BENCHES = ["sp", "noise", "startup", "power", "function", "testmode"]

# Figures of the table, in the order shown, with the specification's limit
FIGURES = [
    ("sp", "s21_db", "S21 at 2.4 GHz", "dB", "at least 9"),
    ("sp", "s11_db", "S11, worst from 2.4 to 2.4835 GHz", "dB", "at most -8 (-10 stretch)"),
    ("sp", "mu_min", "least mu, 10 MHz to 20 GHz", "", "above 1"),
    ("noise", "nf_db", "NF at 2.4 GHz", "dB", "at most 4.5 (3 stretch)"),
    ("startup", "iref_ua", "reference current after start-up, least", "uA", "at least 10"),
    ("power", "supply_mw", "supply power, normal mode", "mW", "at most 12"),
    ("function", "gain_db", "whole-circuit gain of a -30 dBm tone", "dB", "at least 9"),
    ("testmode", "s21_error_db", "S21 inferred from the detector less S21 from .sp", "dB", "within 1.5"),
]

# Benches whose row makes more than one run at typ
RUN_NOTES = {
    "startup": ", three transients in one deck",
    "testmode": ", three runs at 1.08, 1.2 and 1.32 V",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

BEGIN = "<!-- results: written by tools/results.py -->"
END = "<!-- end of results -->"


def read_figures(folder):
    """Figures that a run's deck and readout printed as 'name = number'"""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def run_bench(bench):
    """Run one bench at typ and return the figures it printed"""
    print(f"results: signoff sim {CONFIG} {bench} --corner typ --samples 0", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "typ", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    # Read the typical run, or its 1.2 V run where the row sweeps the supply
    spec = ROOT / f"build/signoff/hasp-lna.sim.{bench}/spec/{bench}"
    folder = spec / "typ"
    if not folder.is_dir():
        folder = next(iter(sorted(spec.glob("typ_*vdd_1.2"))), folder)
    figures = read_figures(folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0 or not figures:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: bench {bench} gave no figures")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures, cpu


def table(all_figures, cpu):
    lines = [
        BEGIN,
        "",
        "| figure | value | unit | limit | bench |",
        "|---|---|---|---|---|",
    ]
    for bench, name, label, unit, limit in FIGURES:
        value = all_figures.get(bench, {}).get(name, "not printed")
        lines.append(f"| {label} | {value} | {unit} | {limit} | {bench} |")
    lines += [
        "",
        "Schematic figures at the typical corner (tt, 1.2 V, 27 C), each from "
        f"`signoff sim {CONFIG} BENCH --corner typ --samples 0`, written by `make results`.",
        "",
        "| bench | CPU time at typ (s) | time points of one run |",
        "|---|---|---|",
    ]
    for bench in BENCHES:
        points = all_figures[bench].get("points", all_figures[bench].get("points_slow", "no transient"))
        lines.append(f"| {bench} | {cpu[bench]:.1f}{RUN_NOTES.get(bench, '')} | {points} |")
    lines += [
        "",
        "CPU time is that of the signoff sim process and its ngspice and readout children, one mismatch-free run.",
        "",
        END,
    ]
    return "\n".join(lines)


def main():
    all_figures, cpu = {}, {}
    for bench in BENCHES:
        all_figures[bench], cpu[bench] = run_bench(bench)
    text = table(all_figures, cpu)
    out = ROOT / "build/results.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    readme = ROOT / "README.md"
    if readme.exists():
        body = readme.read_text()
        if BEGIN in body and END in body:
            head, _, rest = body.partition(BEGIN)
            _, _, tail = rest.partition(END)
            readme.write_text(head + text + tail)
            print("results: README.md table renewed")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
