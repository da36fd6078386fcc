"""Results table"""

import json
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hasp_lna import RUN_LOGS  # noqa: E402
from hasp_lna.fingers import parse_value  # noqa: E402
from hasp_lna.frsnim import SPICEINIT, header  # noqa: E402

CONFIG = "signoff/hasp-lna.toml"
BENCHES = ["sp", "noise", "sp_low", "noise_low", "startup", "power", "function", "step", "testmode", "model"]
CORNERS = ["typ", "slow_hot", "fast_cold", "slow_cold"]
DRAWN = ["lna_core", "bias_cgm", "test_switch", "rf_detector", "hasp_lna_die"]

# The conversion curve is taken on the extracted cells, so the test-mode readout refuses the schematic
EXTRACTED_ONLY = ["testmode"]
OUT = Path("build/results")

# Figures of the table, in the order shown, with the specification's limit and the sense of worst
FIGURES = [
    ("sp", "s21_db", "S21 at 2.4 GHz", "dB", "at least 9 (12.5 own)", "least"),
    ("sp", "s11_db", "S11, worst from 2.4 to 2.4835 GHz", "dB", "at most -8 (-10 stretch, -12 own)", "greatest"),
    ("sp", "s12_db", "S12 at 2.4 GHz", "dB", "at most -30 (own)", "greatest"),
    ("sp", "mu_min", "least mu, 10 MHz to 20 GHz", "", "above 1", "least"),
    ("sp", "mu_rf_min", "least mu, 1 to 20 GHz", "", "no row, the RF margin", "least"),
    ("noise", "nf_db", "NF at 2.4 GHz", "dB", "at most 4.5 (3 stretch at typ, 2.7 own, 2.0 own at typ)",
     "greatest"),
    ("startup", "iref_ua", "reference current after start-up, least", "uA", "at least 10", "least"),
    ("power", "supply_mw", "supply power, normal mode", "mW", "at most 12 at typ", "greatest"),
    ("function", "gain_db", "whole-circuit gain of a -30 dBm tone", "dB", "at least 9", "least"),
    ("function", "core_settling_pct", "core current when ready rises, less its settled value", "%",
     "no row, within 1 or the gain is refused", "farthest"),
    ("testmode", "s21_error_db", "detector S21 less .sp S21, worst of 1.08, 1.2, 1.32 V at 27 C",
     "dB", "within 1.5", "farthest"),
    ("model", "iip3_dbm", "IIP3 from the model", "dBm", "at least -12", "least"),
    ("model", "s21_error_db", "model S21 less transistor S21 at 2.4 GHz", "dB", "within 0.5", "farthest"),
    ("sp_low", "step_db", "gain step, S21 in receive less S21 in low gain", "dB", "10 to 14 (own)", "farthest"),
    ("sp_low", "s21_db", "S21 in low gain at 2.4 GHz", "dB", "no row", "least"),
    ("sp_low", "s11_db", "S11 in low gain, worst from 2.4 to 2.4835 GHz", "dB", "at most -8 (own)", "greatest"),
    ("sp_low", "mu_min", "least mu in low gain, 10 MHz to 20 GHz", "", "above 1 (own)", "least"),
    ("noise_low", "nf_db", "NF in low gain at 2.4 GHz", "dB", "at most 10 (own)", "greatest"),
    ("model", "p1db_low_dbm", "input P1dB in low gain from the model", "dBm", "at least -10 (own stretch)", "least"),
    ("model", "s21_low_error_db", "model S21 less transistor S21 in low gain", "dB", "within 0.5 (own)",
     "farthest"),
    ("step", "step_error_db", "whole-circuit step of a -30 dBm tone through lna_ctrl less the .sp step", "dB",
     "within 1 (own)", "farthest"),
    ("step", "settle_ns", "time from the mode pin's edge to the step settled within 0.1 dB", "ns",
     "no row", "greatest"),
    ("step", "ready_held", "ready held up through the change from 01 to 11 (1 when held)", "", "1 (own)",
     "least"),
]

# Rows that only the whole sign-off run judges, with their limits
WHOLE_ROWS = [
    ("mismatch samples, least S21", "spec.s21_mismatch", "dB", "at least 9"),
    ("mismatch samples, farthest detector error", "spec.detector_mismatch", "dB", "within 1.5"),
    ("failed checks of the logic bench", "spec.logic_bench", "", "0"),
    ("unknown outputs after reset", "spec.logic_reset", "", "0"),
    ("worst setup slack, slow and fast, 5% derate", "spec.flow_setup", "ns", "at least 0"),
    ("worst hold slack, slow and fast, 5% derate", "spec.flow_hold", "ns", "at least 0"),
    ("violations left by the router", "spec.flow_route", "", "0"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b.*$")

BEGIN = "<!-- results: written by tools/results.py -->"
END = "<!-- end of results -->"


def read_figures(folder):
    """Figures that a run's deck and readout printed as 'name = number'"""
    figures = {}
    for log in RUN_LOGS:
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
    benches = [bench for bench in BENCHES if netlist == "extracted" or bench not in EXTRACTED_ONLY]
    command = ["signoff", "sim", CONFIG, *benches, "--samples", "0", "-j", "8", "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    result, cpu = run(command)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: signoff sim on the {netlist} exited with {result.returncode}")
    return out, cpu


def simulate_fingers():
    """sp and noise at typ on signoff's own finger-by-finger extraction of lna_core"""
    out = OUT / "fingers"
    result, _ = run(["signoff", "sim", CONFIG, "sp", "noise", "--corner", "typ", "--samples", "0",
                     "-D", "merged=", "--out", str(out)])
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: signoff sim on signoff's own extraction exited with {result.returncode}")
    return out


# M1 in each form a netlist writes it, at the core's bias, drain and source AC grounded
GATE_DECK = """M1 as each netlist writes it, series gate impedance at 2.4 GHz
{header}
{forms}
.control
ac lin 1 2.4e9 2.4e9
{measures}
.endc
.end
"""

# Netlists of lna_core whose RF devices the table compares
NETLISTS = {
    "schematic": "build/xschem/lna_core.spice",
    "fingers": "build/magic/lna_core.spice",
    "merged": "build/extracted_rf/lna_core.spice",
}


def gate_network(gate_v, forms):
    """Series gate resistance and capacitance of M1 in each form (instances, fingers, finger width)"""
    folder = ROOT / OUT / "gate"
    folder.mkdir(parents=True, exist_ok=True)
    blocks, measures = [], []
    for index, (instances, fingers, finger_width) in enumerate(forms):
        blocks.append(f"vd{index} d{index} 0 1.2\nvg{index} g{index} 0 dc {gate_v} ac 1")
        blocks += [f"xm{index}_{k} d{index} g{index} 0 0 sg13_lv_nmos w={fingers * finger_width:g}u "
                   f"l=0.13u ng={fingers} rfmode=1" for k in range(instances)]
        measures += [f"let z{index} = -1/i(vg{index})",
                     f"let r{index} = real(z{index})",
                     f"let c{index} = -1e15/(2*pi*2.4e9*imag(z{index}))",
                     f'echo "r{index} = $&r{index}"',
                     f'echo "c{index} = $&c{index}"']
    (folder / "gate.sp").write_text(GATE_DECK.format(header=header("typ"), forms="\n".join(blocks),
                                                     measures="\n".join(measures)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"results: ngspice -b gate.sp in {folder.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, capture_output=True, text=True)
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    if result.returncode != 0 or len(figures) != 2 * len(forms):
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit("results: the gate deck gave no figures")
    return {form: (figures[f"r{index}"], figures[f"c{index}"]) for index, form in enumerate(forms)}


def rf_devices(netlist):
    """Lines of M1 and M2 in a netlist of lna_core, by gate net"""
    path = ROOT / netlist
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing, run make netlists extracted")
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and fields[2] in ("gate", "casc"):
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in parameters:
                raise SystemExit(f"results: {path} has an M1 or M2 line without w")
            entry = devices.setdefault(fields[2], {"lines": 0, "w": set(), "ng": set(), "rfmode": set(),
                                                   "fingers": 0, "width": 0.0})
            entry["lines"] += 1
            entry["w"].add(parameters["w"])
            entry["ng"].add(parameters.get("ng", "not given"))
            entry["rfmode"].add(parameters.get("rfmode", "not given"))
            entry["fingers"] += int(parameters.get("ng", "1"))
            entry["width"] += parse_value(parameters["w"], str(path)) * 1e6
    if set(devices) != {"gate", "casc"}:
        raise SystemExit(f"results: {path} has no M1 or M2 lines")
    return devices


def form(entry):
    """Instances, fingers per instance and finger width (um) of a device whose lines are all alike"""
    if len(entry["ng"]) != 1 or len(entry["w"]) != 1:
        raise SystemExit("results: the lines of one device differ in size")
    return entry["lines"], entry["fingers"] // entry["lines"], entry["width"] / entry["fingers"]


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


def signoff_run(config):
    """Verdict line and CPU time of a whole signoff run, refused when it has no verdict or fails"""
    result, cpu = run(["signoff", "run", config])
    verdict = next((line for line in reversed(result.stdout.splitlines()) if VERDICT.match(line)), None)
    if verdict is None or VERDICT.match(verdict).group(1) in ("FAIL", "ERROR"):
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"results: signoff run {config} ended in {verdict or 'no verdict'}")
    return verdict, cpu


def drawn_cells():
    """Area, verdict and CPU time of each drawn cell's own configuration"""
    rows = []
    for cell in DRAWN:
        verdict, cpu = signoff_run(f"signoff/{cell}.toml")
        report = ROOT / f"build/signoff/{cell}/report.json"
        if not report.is_file():
            raise SystemExit(f"results: signoff run signoff/{cell}.toml left no {report}")
        area = json.loads(report.read_text())["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise SystemExit(f"results: {report} has no {cell}.area_um2")
        rows.append((cell, float(area), VERDICT.match(verdict).group(1), cpu))
    return rows


def longest_runs(out):
    """Longest wall time of one run of each bench, from the times its deck (or command) and log were written"""
    longest = {}
    for bench in BENCHES:
        times = [(folder / log).stat().st_mtime - (folder / start).stat().st_mtime
                 for folder in (ROOT / out / "spec" / bench).iterdir()
                 for log, start in (("run.log", "run.sp"), ("command.log", "command.log.cmd"))
                 if (folder / start).is_file() and (folder / log).is_file()]
        if not times:
            raise SystemExit(f"results: no run of bench {bench} in {out}")
        longest[bench] = max(times)
    return longest


def number(value):
    if value is None:
        return "not run"
    if 0 < abs(value) < 0.01:
        return f"{value:.3f}"
    return f"{value:.2f}" if abs(value) < 1000 else f"{value:.0f}"


def device_text(entry):
    ng = "/".join(sorted(entry["ng"]))
    return (f"{entry['lines']} line{'s' if entry['lines'] > 1 else ''}, "
            + (f"ng={ng}" if ng != "not given" else "ng not given")
            + f", w={'/'.join(sorted(entry['w']))}, rfmode={'/'.join(sorted(entry['rfmode']))}")


def rf_table(outs, fingers_out, devices, gate):
    """NF and S11 at typ on the three netlists of lna_core, and how its RF devices are written"""
    figures = [("noise", "nf_db", "NF at 2.4 GHz (dB)", "greatest"),
               ("sp", "s11_db", "S11, worst in band (dB)", "greatest"),
               ("sp", "s21_db", "S21 at 2.4 GHz (dB)", "least")]
    lines = ["", "| at typ | schematic | signoff's extraction, finger by finger | extraction with the fingers merged |",
             "|---|---|---|---|"]
    for bench, name, label, sense in figures:
        values = [corner_figure(out, bench, name, "typ", sense)
                  for out in (outs["schematic"], fingers_out, outs["extracted"])]
        lines.append(f"| {label} | " + " | ".join(number(value) for value in values) + " |")
    lines += ["", "| device | schematic | signoff's extraction, finger by finger | extraction with the fingers merged |",
              "|---|---|---|---|"]
    for name, net in (("M1", "gate"), ("M2a", "casc")):
        lines.append(f"| {name} | " + " | ".join(device_text(devices[netlist][net]) for netlist in NETLISTS) + " |")
    m1 = [gate[form(devices[netlist]["gate"])] for netlist in NETLISTS]
    lines += [
        "| M1 series gate resistance at 2.4 GHz | " + " | ".join(f"{r:.1f} ohm" for r, _ in m1) + " |",
        "| M1 gate capacitance at 2.4 GHz | " + " | ".join(f"{c:.0f} fF" for _, c in m1) + " |",
        "",
        "The first table comes from the same runs as the results above, and from `signoff sim "
        f"{CONFIG} sp noise --corner typ --samples 0 -D merged=` for signoff's own extraction. The "
        "device lines are read from `" + "`, `".join(NETLISTS.values()) + "`, and the gate figures from a "
        "deck (`build/results/gate/gate.sp`) that biases M1 in each of these forms at the core's gate voltage, "
        "with drain and source AC grounded.",
    ]
    return lines


def table(outs, cpu, cells, whole, fingers_out, devices, gate):
    lines = [
        BEGIN,
        "",
        "Each cell gives the schematic figure, then the figure with the four analog cells extracted. "
        "A limit marked own is a row of the project's own in `signoff/hasp-lna.toml`, a target of the "
        "quieter core or of the gain step beyond the specification, judged on the extracted cells like the "
        "locked rows.",
        "",
        "| figure | unit | limit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for bench, name, label, unit, limit, sense in FIGURES:
        cells_text = []
        for corner in CORNERS:
            pair = [corner_figure(outs[netlist], bench, name, corner, sense)
                    for netlist in ("schematic", "extracted")]
            if pair == [None, None]:
                cells_text.append("not held here")
            elif bench in EXTRACTED_ONLY:
                cells_text.append(f"extracted only / {number(pair[1])}")
            else:
                cells_text.append(f"{number(pair[0])} / {number(pair[1])}")
        lines.append(f"| {label} | {unit} | {limit} | " + " | ".join(cells_text) + " |")
    lines += [
        "",
        f"The figures come from `signoff sim {CONFIG} {' '.join(BENCHES)} --samples 0`, once with "
        "`--schematic` and once on the extracted cells (capacitance only), written by `make results` "
        "(`tools/results.py`). Each bench runs at the corners of its rows, so supply power stands at "
        "typ alone and the detector at 27 C. The detector's conversion curve is taken on the extracted "
        "cells, so its readout refuses the schematic and the detector row has no schematic figure. "
        "The runs took "
        f"{cpu['schematic']:.0f} s of CPU on the schematic and {cpu['extracted']:.0f} s on the "
        "extracted cells. The longest run of each bench on the extracted cells took "
        + ", ".join(f"{seconds:.0f} s ({bench})" for bench, seconds in longest_runs(outs["extracted"]).items())
        + " of wall time, with eight runs at once.",
    ]
    lines += rf_table(outs, fingers_out, devices, gate)
    lines += [
        "",
        "| drawn cell | area (um2) | own sign-off | CPU time (s) |",
        "|---|---|---|---|",
    ]
    for cell, area, verdict, seconds in cells:
        lines.append(f"| {cell} | {area:.0f} | SIGNOFF {verdict} (`signoff run signoff/{cell}.toml`) | {seconds:.0f} |")
    verdict, seconds = whole
    report = ROOT / "build/signoff/hasp-lna/report.json"
    if not report.is_file():
        raise SystemExit(f"results: signoff run {CONFIG} left no {report}")
    judged = json.loads(report.read_text())["figures"]
    lines += ["", "| row of the whole run | unit | limit | figure |", "|---|---|---|---|"]
    for label, key, unit, limit in WHOLE_ROWS:
        if key not in judged:
            raise SystemExit(f"results: {report} has no figure {key}")
        lines.append(f"| {label} | {unit} | {limit} | {number(float(judged[key]))} |")
    lines += [
        "",
        "These figures come from the whole run below: the mismatch rows from ten fixed-seed samples at "
        "typ on the extracted cells, the logic rows from the RTL in Icarus, and the flow rows from the "
        "routed lna_ctrl.",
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
    fingers_out = simulate_fingers()
    devices = {netlist: rf_devices(path) for netlist, path in NETLISTS.items()}
    gate_v = read_figures(ROOT / outs["schematic"] / "spec" / "sp" / "typ").get("gate_v")
    if gate_v is None:
        raise SystemExit("results: the sp bench printed no gate_v at typ")
    gate = gate_network(float(gate_v), sorted({form(entry["gate"]) for entry in devices.values()}))
    cells = drawn_cells()
    whole = signoff_run(CONFIG)
    text = table(outs, cpu, cells, whole, fingers_out, devices, gate)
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
