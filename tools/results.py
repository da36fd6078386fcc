"""Typical results table"""

import csv
import re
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

BEGIN = "<!-- results: written by tools/results.py -->"
END = "<!-- end of results -->"


def run_bench(bench):
    """Run one bench at typ and return the figures it printed"""
    print(f"results: signoff sim {CONFIG} {bench} --corner typ --samples 0", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "typ", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"{bench} typ: (.*)$", line)
        if match:
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    if result.returncode != 0 or not figures:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: bench {bench} gave no figures")
    return figures


def table(all_figures):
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
        END,
    ]
    return "\n".join(lines)


def main():
    all_figures = {bench: run_bench(bench) for bench in BENCHES}
    text = table(all_figures)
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
