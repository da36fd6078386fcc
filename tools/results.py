"""Results table"""

import json
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hasp-lna.toml"
BENCHES = ["sp", "noise", "startup", "power", "function", "testmode"]
CORNERS = ["typ", "slow_hot", "fast_cold", "slow_cold"]
DRAWN = ["lna_core", "rf_detector"]
OUT = Path("build/results")

# Figures of the table, in the order shown, with the specification's limit and the sense of worst
FIGURES = [
    ("sp", "s21_db", "S21 at 2.4 GHz", "dB", "at least 9", "least"),
    ("sp", "s11_db", "S11, worst from 2.4 to 2.4835 GHz", "dB", "at most -8 (-10 stretch)", "greatest"),
    ("sp", "mu_min", "least mu, 10 MHz to 20 GHz", "", "above 1", "least"),
    ("sp", "mu_rf_min", "least mu, 1 to 20 GHz", "", "no row, the RF margin", "least"),
    ("noise", "nf_db", "NF at 2.4 GHz", "dB", "at most 4.5 (3 stretch at typ)", "greatest"),
    ("startup", "iref_ua", "reference current after start-up, least", "uA", "at least 10", "least"),
    ("power", "supply_mw", "supply power, normal mode", "mW", "at most 12 at typ", "greatest"),
    ("function", "gain_db", "whole-circuit gain of a -30 dBm tone", "dB", "at least 9", "least"),
    ("testmode", "s21_error_db", "detector S21 less .sp S21, worst of 1.08, 1.2, 1.32 V at 27 C",
     "dB", "within 1.5", "farthest"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b.*$")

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


def run(command):
    """Run a command from the root, stream its output, and return its output and CPU seconds"""
    print("results: " + " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, cpu


def simulate(netlist):
    """Run every bench at its rows' corners on the schematic or the extracted cells"""
    out = OUT / netlist
    command = ["signoff", "sim", CONFIG, *BENCHES, "--samples", "0", "-j", "8", "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    result, cpu = run(command)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: signoff sim on the {netlist} exited with {result.returncode}")
    return out, cpu


def worst(values, sense):
    if sense == "least":
        return min(values)
    if sense == "greatest":
        return max(values)
    return max(values, key=abs)


def corner_figure(out, bench, name, corner, sense):
    """A figure at one corner, the worst over the runs that a row's sweep makes there"""
    spec = ROOT / out / "spec" / bench
    folders = [spec / corner] + sorted(spec.glob(f"{corner}_*"))
    values = [float(figures[name]) for figures in map(read_figures, folders) if name in figures]
    return worst(values, sense) if values else None


def drawn_cells():
    """Area, verdict and CPU time of each drawn cell's own configuration"""
    rows = []
    for cell in DRAWN:
        result, cpu = run(["signoff", "run", f"signoff/{cell}.toml"])
        verdict = next((line for line in reversed(result.stdout.splitlines()) if VERDICT.match(line)), None)
        report = ROOT / f"build/signoff/{cell}/report.json"
        if verdict is None or not report.is_file():
            sys.stdout.write(result.stdout + result.stderr)
            raise SystemExit(f"results: signoff run signoff/{cell}.toml gave no verdict or report")
        figures = json.loads(report.read_text())["figures"]
        area = figures.get(f"{cell}.area_um2")
        if area is None:
            raise SystemExit(f"results: {report} has no {cell}.area_um2")
        rows.append((cell, float(area), VERDICT.match(verdict).group(1), cpu))
    return rows


def whole_run():
    """CPU time and last line of the whole sign-off of the circuit"""
    result, cpu = run(["signoff", "run", CONFIG])
    verdict = next((line for line in reversed(result.stdout.splitlines()) if VERDICT.match(line)), None)
    if verdict is None:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: signoff run {CONFIG} gave no verdict")
    return verdict, cpu


def number(value):
    return "not run" if value is None else f"{value:.2f}" if abs(value) < 1000 else f"{value:.0f}"


def table(outs, cpu, cells, whole):
    lines = [
        BEGIN,
        "",
        "Each cell gives the schematic figure, then the figure with lna_core and rf_detector extracted.",
        "",
        "| figure | unit | limit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for bench, name, label, unit, limit, sense in FIGURES:
        cells_text = []
        for corner in CORNERS:
            pair = [corner_figure(outs[netlist], bench, name, corner, sense)
                    for netlist in ("schematic", "extracted")]
            cells_text.append("not held here" if pair == [None, None]
                              else f"{number(pair[0])} / {number(pair[1])}")
        lines.append(f"| {label} | {unit} | {limit} | " + " | ".join(cells_text) + " |")
    lines += [
        "",
        f"The figures come from `signoff sim {CONFIG} {' '.join(BENCHES)} --samples 0`, once with "
        "`--schematic` and once on the extracted cells (capacitance only), written by `make results` "
        "(`tools/results.py`). Each bench runs at the corners of its rows, so supply power stands at "
        "typ alone and the detector at 27 C. The runs took "
        f"{cpu['schematic']:.0f} s of CPU on the schematic and {cpu['extracted']:.0f} s on the "
        "extracted cells.",
        "",
        "| drawn cell | area (um2) | own sign-off | CPU time (s) |",
        "|---|---|---|---|",
    ]
    for cell, area, verdict, seconds in cells:
        lines.append(f"| {cell} | {area:.0f} | SIGNOFF {verdict} (`signoff run signoff/{cell}.toml`) | {seconds:.0f} |")
    verdict, seconds = whole
    lines += [
        "",
        f"The whole `signoff run {CONFIG}`, with its mismatch samples and faults, took {seconds:.0f} s "
        f"of CPU and ended in `{verdict}`.",
        "",
        END,
    ]
    return "\n".join(lines)


def main():
    outs, cpu = {}, {}
    for netlist in ("schematic", "extracted"):
        outs[netlist], cpu[netlist] = simulate(netlist)
    cells = drawn_cells()
    whole = whole_run()
    text = table(outs, cpu, cells, whole)
    out = ROOT / OUT / "results.md"
    out.write_text(text + "\n")
    readme = ROOT / "README.md"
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
