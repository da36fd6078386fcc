"""Model bench"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from hasp_lna import NUMBER, ReadoutError, logical_lines, read_complete_text, read_text, spice_number
from hasp_lna import model
from hasp_lna.detector import CURVE, check_curve, project_kit, read_curve
from hasp_lna.digest import run_digest

DECKS = Path("benches/model")
PARAMETER_FILE = "model_parameters.json"
CELLS = "model_cells.spice"
INPUTS = "model_inputs.spice"
OPERATING_POINT = "operating_point.spice"
FREQUENCY = 2.4e9

# Kit cells that spice/hasp_lna_die.spice places and that the cells of a command bench may lack
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1")
KIT_CELL_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Window of the gate-voltage fit about the operating point, and its polynomial degree
FIT_HALF_WIDTH = 0.05
FIT_DEGREE = 5

# The knee is where the core's DC current at the operating gate bias has fallen by this share
KNEE_DROP = 0.05

# Half width of the window on which low gain's saturated output characteristic is fitted as a line
KNEE_LINE_HALF_WIDTH = 0.1

# Largest share by which the low-gain sweep's current at the bias may differ from the gm sweep's
LOW_SWEEP_TOLERANCE = 0.03

# Two tones at the gate of the core alone, on a 20 MHz grid so that a 50 ns window holds whole periods
TONES_HZ = (2.38e9, 2.42e9)
TONE_WINDOW = (16e-9, 66e-9)

# One tone at the gate in low gain, in as many fixtures as tone_low.sp holds, read over 12 periods
LOW_TONES = 8
LOW_TONE_WINDOW = (4e-9, 9e-9)

# Elements of lna_core that the low-gain fixtures give again, kept under low_ and the same name
LOW_GAIN_ELEMENTS = ("gm_rf_s", "gm_rf_deg", "cascode_gain", "cascode_deg", "gate_shunt_s", "gate_shunt_f",
                     "gate_source_s", "gate_source_f", "source_shunt_s", "source_shunt_f", "drain_shunt_s",
                     "drain_shunt_f")

# Offsets on the detector pair's gate for its curvature
DETECTOR_HALF_WIDTH = 0.02
DETECTOR_DEGREE = 6

PRINTED = re.compile(rf"^(\w+) = ({NUMBER})(?:,({NUMBER}))?\s*$")


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# SPICE text

def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    return logical_lines(read_text(path))


def instance(lines, name, where):
    """Tokens and key=value pairs of the one line that places name."""
    found = [line.split() for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise ReadoutError(f"{where}: expected one line for {name}, found {len(found)}")
    tokens = found[0]
    keys = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return tokens, keys


def subcircuit(lines, name, where):
    """Body lines of a subcircuit."""
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise ReadoutError(f"{where}: no complete subcircuit {name}")


def package_bonds(body, where):
    """Bond wires of a package body as an L from the board into an inner node and an R from there to
    the die, with their couplings: {L name: (board, die, henry, ohm)} and {(L, L): k}."""
    elements = [line.split() for line in body]
    inductors = {words[0].lower(): words for words in elements if words[0][0] in "lL"}
    resistors = [words for words in elements if words[0][0] in "rR"]
    bonds = {}
    for name, words in inductors.items():
        if len(words) != 4:
            raise ReadoutError(f"{where}: '{' '.join(words)}' is not an L between two nodes with a value")
        inner = words[2]
        found = [r for r in resistors if len(r) == 4 and inner in r[1:3]]
        users = [w for w in elements if inner in w[1:] and w is not words and w not in found]
        if len(found) != 1 or users:
            raise ReadoutError(f"{where}: {words[0]} does not run into exactly one R and nothing else")
        die = found[0][2] if found[0][1] == inner else found[0][1]
        bonds[name] = (words[1], die, spice_number(words[3], where), spice_number(found[0][3], where))

    couplings = {}
    for words in elements:
        if words[0][0] not in "kK":
            continue
        if len(words) != 4 or words[1].lower() not in bonds or words[2].lower() not in bonds:
            raise ReadoutError(f"{where}: '{' '.join(words)}' does not couple two bond wires of the package")
        k = spice_number(words[3], where)
        if not 0 < k < 1:
            raise ReadoutError(f"{where}: {words[0]} has k = {words[3]}, not between 0 and 1")
        couplings[frozenset((words[1].lower(), words[2].lower()))] = k
    return bonds, couplings


def source_row(source, couplings, input_bond, where):
    """The source pad's bonds in their order beside each other, the one beside rf_in's first, with the
    coupling factor of neighbours and of rf_in's bond to the first."""
    pairs = {pair: k for pair, k in couplings.items() if pair <= set(source)}
    if len(source) > 1 and len(pairs) not in (0, len(source) - 1):
        raise ReadoutError(f"{where}: the source pad's {len(source)} bonds are coupled in {len(pairs)} pairs, "
                           f"where the model takes them as a row of neighbours")
    factors = set(pairs.values())
    if len(factors) > 1:
        raise ReadoutError(f"{where}: the source pad's bonds are coupled by {sorted(factors)}, where the model "
                           "takes one factor")

    beside_input = [name for name in source if frozenset((input_bond, name)) in couplings]
    if len(beside_input) > 1:
        raise ReadoutError(f"{where}: rf_in's bond is coupled to {len(beside_input)} source bonds")

    # Walk the row from an end, the end beside rf_in's bond where there is one
    neighbours = {name: [other for other in source if frozenset((name, other)) in pairs] for name in source}
    ends = [name for name in source if len(neighbours[name]) <= 1]
    start = beside_input[0] if beside_input else (ends[0] if ends else None)
    if start not in ends:
        raise ReadoutError(f"{where}: rf_in's bond sits beside {start}, which is not at the end of the "
                           "source pad's row")
    row = [start]
    while len(row) < len(source) and pairs:
        following = [name for name in neighbours[row[-1]] if name not in row]
        if len(following) != 1:
            raise ReadoutError(f"{where}: the source pad's bonds do not form one row of neighbours")
        row.append(following[0])
    if pairs and len(row) != len(source):
        raise ReadoutError(f"{where}: the source pad's bonds do not form one row of neighbours")
    input_k = couplings[frozenset((input_bond, start))] if beside_input else 0.0
    return row, (factors.pop() if factors else 0.0), input_k


def passive_parameters(root):
    """Coils, bond wires, pads and pins as spice/ writes them."""
    top = root / "spice/hasp_lna.spice"
    coils = root / "spice/coil.spice"
    package = root / "spice/package.spice"
    top_lines, coil_lines, package_lines = spice_lines(top), spice_lines(coils), spice_lines(package)
    values = {}

    # Coils of the top level
    for name, key in (("xlg", "lg"), ("xls", "ls"), ("xld", "ld")):
        tokens, keys = instance(top_lines, name, top)
        if "coil" not in tokens or "l" not in keys or "q" not in keys:
            raise ReadoutError(f"{top}: {name} is not a coil with l and q")
        values[f"{key}_h"] = spice_number(keys["l"], top)
        values[f"{key}_q"] = spice_number(keys["q"], top)

    # Coil loss frequency
    coil_body = subcircuit(coil_lines, "coil", coils)
    match = re.search(rf"\*\s*({NUMBER})\s*\*\s*l\s*/\s*q", " ".join(coil_body))
    if not match:
        raise ReadoutError(f"{coils}: the coil's R is not 2 pi f0 l / q")
    values["coil_q_hz"] = float(match.group(1))

    # The source coil must return to the die's own source pad, not to the paddle
    tokens, _ = instance(top_lines, "xls", top)
    headers = [line.split() for line in top_lines if line.split()[:2] == [".subckt", "hasp_lna"]]
    if len(headers) != 1:
        raise ReadoutError(f"{top}: expected one .subckt hasp_lna, found {len(headers)}")
    top_pins = headers[0][2:]
    package_body = subcircuit(package_lines, "hasp_lna_pkg", package)
    die_tokens = instance(package_body, "xdie", package)[0]
    if len(tokens) < 3 or tokens[2] not in top_pins or len(die_tokens) != len(top_pins) + 2:
        raise ReadoutError(f"{top}: xls does not return to a pin of hasp_lna that the package places")
    source_pad = die_tokens[1 + top_pins.index(tokens[2])]

    # Bond wires that the model holds, read from the package
    bonds, couplings = package_bonds(package_body, package)

    def bonds_between(board, die):
        return [name for name, bond in bonds.items() if bond[:2] == (board, die)]

    named = {}
    for board, die in (("rf_in", "pad_rf_in"), ("rf_out", "pad_rf_out"), ("vdd", "pad_vdd")):
        found = bonds_between(board, die)
        if len(found) != 1:
            raise ReadoutError(f"{package}: expected one bond wire from {board} to {die}, found {len(found)}")
        named[board] = found[0]
    source, paddle = bonds_between("vss", source_pad), bonds_between("vss", "vss_die")
    if not source:
        raise ReadoutError(f"{package}: no bond wire from vss to the source pad {source_pad}")
    if not paddle:
        raise ReadoutError(f"{package}: no paddle bond wires from vss to vss_die")
    held = list(named.values()) + source + paddle
    kinds = {bonds[name][2:] for name in held}
    if len(kinds) != 1:
        raise ReadoutError(f"{package}: the model takes one bond wire, and these differ in L or R: "
                           f"{', '.join(sorted(held))}")
    values["bond_h"], values["bond_ohm"] = kinds.pop()

    row, values["source_bond_k"], values["input_source_k"] = source_row(source, couplings, named["rf_in"],
                                                                         package)
    values["source_bonds"] = len(source)
    values["paddle_bonds"] = len(paddle)

    # Paddle bonds beside vdd's and rf_out's
    for pin, key in (("vdd", "vdd_paddle"), ("rf_out", "output_paddle")):
        beside = {name: k for pair, k in couplings.items() if named[pin] in pair
                  for name in pair - {named[pin]} if name in paddle}
        if len(set(beside.values())) > 1:
            raise ReadoutError(f"{package}: the paddle bonds beside {pin}'s are coupled by "
                               f"{sorted(set(beside.values()))}, where the model takes one factor")
        values[f"{key}_bonds"] = len(beside)
        values[f"{key}_k"] = next(iter(beside.values()), 0.0)

    # Refuse a coupling among the held bonds that the model has no place for, and name those to
    # bonds that it does not hold
    placed = {frozenset((named["rf_in"], row[0]))} | {pair for pair in couplings if pair <= set(source)} | \
             {pair for pair in couplings if len(pair & set(paddle)) == 1 and pair & {named["vdd"], named["rf_out"]}}
    for pair in couplings:
        if pair <= set(held) and pair not in placed:
            raise ReadoutError(f"{package}: the model holds no coupling between {' and '.join(sorted(pair))}")
    twice = [name for name in paddle if all(frozenset((name, named[pin])) in couplings for pin in ("vdd", "rf_out"))]
    if twice:
        raise ReadoutError(f"{package}: {', '.join(twice)} sits beside both vdd's and rf_out's bonds, where the "
                           "model takes a paddle bond beside one of them")
    left_out = sorted(" and ".join(sorted(pair)) for pair in couplings if pair & set(held) and not pair <= set(held))
    log(f"source pad {source_pad}: bonds {' '.join(row)}, k {values['source_bond_k']:g} between neighbours, "
        f"k {values['input_source_k']:g} to rf_in's; paddle bonds beside vdd's {values['vdd_paddle_bonds']}, "
        f"beside rf_out's {values['output_paddle_bonds']}; couplings to bonds outside the model: "
        f"{', '.join(left_out) if left_out else 'none'}")

    # Pad and pin capacitance, the source pad's as every other pad's
    values["pad_f"] = spice_number(instance(package_body, "cp_rf_in", package)[0][3], package)
    values["pin_f"] = spice_number(instance(package_body, "cl_rf_in", package)[0][3], package)
    source_caps = [words for words in map(str.split, package_body) if words[0][0] in "cC" and source_pad in words[1:3]]
    if len(source_caps) != 1 or spice_number(source_caps[0][3], package) != values["pad_f"] \
            or "vss_die" not in source_caps[0][1:3]:
        raise ReadoutError(f"{package}: the source pad {source_pad} needs one pad capacitance to vss_die, "
                           f"{values['pad_f']:g} F as rf_in's")
    return values


def core_device(netlist, model_name, nodes):
    """Width and length of the one device of a model between two nets in lna_core."""
    body = subcircuit(spice_lines(netlist), "lna_core", netlist)
    found = []
    for line in body:
        words = line.split()
        if len(words) > 3 and model_name in words[3:5] and {words[1], words[2]} == set(nodes):
            found.append(dict(word.lower().split("=", 1) for word in words if "=" in word))
    if len(found) != 1 or "w" not in found[0] or "l" not in found[0]:
        raise ReadoutError(f"{netlist}: expected one {model_name} from {nodes[0]} to {nodes[1]} in lna_core, "
                           f"found {len(found)}")
    return found[0]["w"], found[0]["l"]


def gate_wiring_capacitance(netlist):
    """Extracted wiring capacitance of the gate net to every net but g, whose share lies beside Cin."""
    body = subcircuit(spice_lines(netlist), "lna_core", netlist)
    total = 0.0
    for line in body:
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4 and "gate" in words[1:3]:
            other = words[2] if words[1] == "gate" else words[1]
            if other != "g":
                total += spice_number(words[3], netlist)
    return total


# Run folder

def write_cells(work, netlist, name=CELLS, writer="hasp_lna.model_bench"):
    """signoff's cells with the kit cells that spice/hasp_lna_die.spice places and they lack."""
    cells = f"* signoff's cells with the kit cells they lack, written by {writer}\n" + read_text(netlist)
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", cells, re.IGNORECASE | re.MULTILINE))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for cell in KIT_CELLS:
        if cell not in defined:
            body = subcircuit(spice_lines(pdk / KIT_CELL_NETLIST), cell, pdk / KIT_CELL_NETLIST)
            ports = next(line for line in read_text(pdk / KIT_CELL_NETLIST).splitlines()
                         if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.IGNORECASE)).strip()
            cells += f"\n* {cell}\n{ports}\n" + "\n".join(body) + f"\n.ends {cell}\n"
    (work / name).write_text(cells, encoding="utf-8")


def write_spiceinit(work, root):
    """One thread, the kit's compiled models and the project root on the source path."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (work / ".spiceinit").write_text("\n".join(init) + "\n", encoding="utf-8")


def source_return_inductance(passives):
    """The source bonds in a row as one wire: every bond carries an equal share of the current, and
    neighbours are coupled by source_bond_k."""
    count = int(passives["source_bonds"])
    coupling = np.eye(count) + passives["source_bond_k"] * (np.eye(count, k=1) + np.eye(count, k=-1))
    return passives["bond_h"] * coupling.sum() / count ** 2


def write_inputs(work, header, netlist, root, passives):
    """The cells with any missing kit cells, the .spiceinit and the include file of every deck."""
    write_cells(work, netlist)
    write_spiceinit(work, root)

    coil_parameters = " ".join(f"{key}={passives[key]:.6g}" for key in
                               ("lg_h", "lg_q", "ls_h", "ls_q", "ld_h", "ld_q"))
    lines = ["* Inputs of the model's decks, written by hasp_lna.model_bench",
             f".include {Path(header).resolve()}", f".include {(work / CELLS).resolve()}",
             f".param {coil_parameters}",
             f".param source_return_ohm={passives['bond_ohm'] / passives['source_bonds']:.6g}",
             f".param source_return_h={source_return_inductance(passives):.6g}",
             f".param bond_h={passives['bond_h']:.6g} bond_ohm={passives['bond_ohm']:.6g} pad_f={passives['pad_f']:.6g}"]
    (work / INPUTS).write_text("\n".join(lines) + "\n", encoding="utf-8")


def run_deck(work, root, name, expected=(), decks=DECKS, report=log):
    """Run one deck of benches/model (or of decks) in the run folder and return what it printed."""
    shutil.copy(root / decks / name, work / name)
    report(f"ngspice -b {name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{Path(name).stem}.log").write_text(text, encoding="utf-8")
    if result.returncode != 0:
        raise ReadoutError(f"{name}: ngspice exited with {result.returncode}, see {Path(name).stem}.log")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*error", line, re.IGNORECASE) or "too small" in line.lower()
               or "simulation(s) aborted" in line.lower()]
    if trouble:
        raise ReadoutError(f"{name}: {trouble[0].strip()}")

    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            real = float(match.group(2))
            printed[match.group(1)] = complex(real, float(match.group(3))) if match.group(3) else real
    missing = [key for key in expected if key not in printed]
    if missing:
        raise ReadoutError(f"{name}: no figure for {', '.join(missing)}")
    return printed


def real(printed, name, deck):
    """A figure that the deck must print as a real number."""
    if isinstance(printed[name], complex):
        raise ReadoutError(f"{deck}: {name} was printed as a complex number")
    return printed[name]


def read_table(path, columns):
    """Columns of a wrdata file, each written as scale and value pairs."""
    text = read_complete_text(path)
    try:
        data = np.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError:
        raise ReadoutError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 10:
        raise ReadoutError(f"{path}: expected {2 * columns} columns and at least 10 rows")
    if not np.isfinite(data).all():
        raise ReadoutError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1::2]


# Block readings

def fit_transfer(gate_source, current, centre):
    """Taylor coefficients of the drain current about centre from a polynomial fit."""
    inside = np.abs(gate_source - centre) <= FIT_HALF_WIDTH
    if gate_source.min() > centre - FIT_HALF_WIDTH or gate_source.max() < centre + FIT_HALF_WIDTH:
        raise ReadoutError(f"the sweep, {gate_source.min():.4f} to {gate_source.max():.4f} V, does not cover "
                           f"{centre:.4f} V +- {FIT_HALF_WIDTH} V")
    if inside.sum() < 4 * FIT_DEGREE:
        raise ReadoutError(f"only {inside.sum()} sweep points within the fit's window")
    coefficients = np.polynomial.polynomial.polyfit(gate_source[inside] - centre, current[inside], FIT_DEGREE)
    return coefficients


def knee_voltage(drain, current, drain_op):
    """Drain voltage below which the core's current has fallen by KNEE_DROP."""
    at_op = float(np.interp(drain_op, drain, current))
    below = np.flatnonzero((drain < drain_op) & (current < (1 - KNEE_DROP) * at_op))
    if not len(below):
        raise ReadoutError(f"the output sweep never falls {KNEE_DROP:.0%} below {at_op * 1e3:.4f} mA")
    index = below[-1]
    target = (1 - KNEE_DROP) * at_op
    return float(np.interp(target, current[index:index + 2], drain[index:index + 2]))


def low_gain_sweep(work, bias, current):
    """M1's current and M2a's share against gate-source voltage in low gain, refused where M1's
    current at the bias differs from the gm sweep's by more than LOW_SWEEP_TOLERANCE."""
    _, columns = read_table(work / "gate_low_sweep.txt", 3)
    gate_source, source, drain = columns[:, 0], columns[:, 1], columns[:, 2]
    if np.any(np.diff(gate_source) <= 0) or not gate_source[0] < bias < gate_source[-1]:
        raise ReadoutError(f"gate_low_sweep.txt: the gate-source voltage does not rise through {bias:.4f} V")
    at_bias = float(np.interp(bias, gate_source, source))
    if abs(at_bias / current - 1) > LOW_SWEEP_TOLERANCE:
        raise ReadoutError(f"gate_low_sweep.txt: M1 draws {at_bias * 1e3:.4f} mA at the bias, the gm sweep "
                           f"{current * 1e3:.4f} mA")
    share = float(np.interp(bias, gate_source, drain)) / at_bias
    log(f"low-gain sweep: {gate_source[0]:.3f} to {gate_source[-1]:.3f} V, M1 {at_bias * 1e3:.4f} mA at the "
        f"bias, M2a's share {share:.4f}, M1 {source.max() * 1e3:.2f} mA at the top")
    return {"low_sweep_gate_source_v": tuple(gate_source), "low_sweep_source_a": tuple(source),
            "low_sweep_drain_a": tuple(drain)}


def knee_below_line(drain, current, drain_op):
    """Drain voltage below which the current has fallen by KNEE_DROP of its value at drain_op under the
    straight line of the saturated characteristic, fitted within KNEE_LINE_HALF_WIDTH of drain_op. In
    low gain M2c holds mid, so M2a's current falls along its output conductance well before the knee."""
    window = np.abs(drain - drain_op) <= KNEE_LINE_HALF_WIDTH
    if drain.min() > drain_op - KNEE_LINE_HALF_WIDTH or drain.max() < drain_op + KNEE_LINE_HALF_WIDTH \
            or window.sum() < 10:
        raise ReadoutError(f"the output sweep does not cover {drain_op:.4f} V +- {KNEE_LINE_HALF_WIDTH} V with "
                           "10 points")
    slope, offset = np.polyfit(drain[window], current[window], 1)
    at_op = slope * drain_op + offset
    if slope < 0 or at_op <= 0:
        raise ReadoutError(f"the output characteristic at {drain_op:.4f} V is not a saturated current "
                           f"({at_op * 1e3:.4f} mA, {slope * 1e3:.4f} mS)")
    shortfall = slope * drain + offset - current
    below = np.flatnonzero((drain < drain_op) & (shortfall > KNEE_DROP * at_op))
    if not len(below):
        raise ReadoutError(f"the output sweep never falls {KNEE_DROP:.0%} below its saturated line")
    index = below[-1]
    return float(np.interp(KNEE_DROP * at_op, shortfall[[index + 1, index]], drain[[index + 1, index]]))


def core_parameters(reading, omega, gate_wiring):
    """lna_core's small-signal elements from its fixtures: gate drive (a), source drive (b), drain
    drive (c), output drive (d), supply drive (e), switch (g), Cext alone (h), gate drive with mid
    held (i) and Rb alone (j)."""
    k = reading["a_gate"]
    cin = -reading["b_ig"] / reading["b_gate"]
    g_shunt = reading["a_ig"] - cin * (1 - k)
    gate_total = cin * (1 - k) / k
    gate_source = (cin + gate_total) * reading["b_gate"]
    gate_vss = gate_total - gate_source

    # M1 behind its gate resistance, from the gate with mid held, less Cext, Rb and the wiring
    cext = reading["h_ia"].imag / omega
    rb = reading["j_ia"]
    held = cin * (1 - reading["i_gate"]) / reading["i_gate"]
    device = 1 / (held - 1j * omega * (cext + gate_wiring) - rb)
    cgs = -1 / (omega * device.imag)
    rg = device.real

    # What the loaded gate shows beyond those elements is the drain's feedback through mid
    gate_source_rest = gate_source - 1j * omega * cext - 1 / device
    gate_vss_rest = gate_vss - rb

    # Channel current per external gate voltage, then what reaches the drain
    channel = (reading["a_is"] - gate_source * k) / k
    tap = -reading["c_io"]
    drain_shunt = reading["c_id"] - tap
    out_shunt = reading["d_io"] - tap
    drain = (reading["a_id"] - drain_shunt * reading["a_d"] - tap * (reading["a_d"] - reading["a_out"])) / k
    alpha = drain / channel
    gm = channel * device * 1j * omega * cgs
    source_shunt = reading["b_is"] - (gate_source + channel) * (1 - reading["b_gate"])
    switch = reading["g_ia"]

    def series(impedance):
        return impedance.real, -1 / (omega * impedance.imag)

    def shunt(admittance):
        return admittance.real, admittance.imag / omega

    values = {"cext_f": cext, "cgs_f": cgs, "rg_ohm": rg,
              "gm_rf_s": abs(gm), "gm_rf_deg": math.degrees(cmath.phase(gm)),
              "cascode_gain": abs(alpha), "cascode_deg": math.degrees(cmath.phase(alpha))}

    # M2c's share, drawn from steer, where the low-gain gate drive holds it
    if "a_isteer" in reading:
        steer = reading["a_isteer"] / k / channel
        values["steer_gain"], values["steer_deg"] = abs(steer), math.degrees(cmath.phase(steer))
    for name, admittance in (("g_shunt", g_shunt), ("rb", rb), ("gate_shunt", gate_vss_rest),
                             ("gate_source", gate_source_rest), ("source_shunt", source_shunt),
                             ("drain_shunt", drain_shunt), ("out_shunt", out_shunt), ("switch_off", switch)):
        values[f"{name}_s"], values[f"{name}_f"] = shunt(admittance)
    for name, admittance in (("cin", cin), ("tap", tap), ("decoupler", reading["e_iv"])):
        values[f"{name}_ohm"], values[f"{name}_f"] = series(1 / admittance)
    return values


def low_gain_parameters(reading, low, omega, gate_wiring):
    """lna_core's elements in low gain: the fixtures of core.sp taken again with the gate drives in
    low gain (la to lc, each named as its normal-mode fixture with an l in front), the rest from normal
    mode, where the mode does not reach them. steer is held in the gate and supply drives, and driven
    on its own supply in lk."""
    merged = dict(reading)
    merged.update({name[1:]: value for name, value in low.items() if name[:3] in ("la_", "lb_", "lc_")})
    elements = core_parameters(merged, omega, gate_wiring)
    values = {f"low_{key}": elements[key] for key in LOW_GAIN_ELEMENTS}
    values["steer_gain"], values["steer_deg"] = elements["steer_gain"], elements["steer_deg"]
    values.update(steer_network(low, omega))
    return values


def steer_network(low, omega):
    """Rsteer, what else steer presents, and the supply's decoupler in low gain, from the steer drive
    (lk) and the supply drive with steer held (le)."""
    # Rsteer carries the current into lk's supply, and Csteer with M2c's drain takes the rest
    feed = low["lk_iv"]
    rest = low["lk_isteer"] - feed

    # Take Rsteer out of le's supply current, because le holds steer
    decoupler = 1 / (low["le_iv"] - feed)
    if decoupler.imag >= 0:
        raise ReadoutError(f"the supply in low gain less Rsteer shows {decoupler:.4g} ohm, not a decoupler")
    return {"steer_feed_s": feed.real, "steer_feed_f": feed.imag / omega,
            "steer_shunt_s": rest.real, "steer_shunt_f": rest.imag / omega,
            "low_decoupler_ohm": decoupler.real, "low_decoupler_f": -1 / (omega * decoupler.imag)}


def tone_components(time, signal, frequencies, window=TONE_WINDOW, run="the two-tone run"):
    """Complex amplitudes at the given frequencies over the tone window."""
    inside = (time >= window[0] - 1e-15) & (time < window[1] - 1e-15)
    steps = np.diff(time[inside])
    if inside.sum() < 1000 or np.ptp(steps) > 1e-3 * steps.mean():
        raise ReadoutError(f"{run} is not on an even grid of at least 1000 points over its window")
    t = time[inside]
    return [2 * np.mean(signal[inside] * np.exp(-2j * np.pi * f * t)) for f in frequencies]


def low_gain_tones(work):
    """Fundamentals of the low-gain one-tone fixtures: the gate-source and drain amplitudes and the
    admittance at g of each, refused where the gate-source amplitude does not rise from one to the
    next."""
    time, columns = read_table(work / "tone_low.txt", 5 * LOW_TONES)
    omega = 2 * math.pi * FREQUENCY
    values = {"low_tone_gate_source_v": [], "low_tone_drain_v": [], "low_tone_input_s": [], "low_tone_input_f": []}
    for fixture in range(LOW_TONES):
        drive, drain, gate, source, current = columns[:, 5 * fixture:5 * fixture + 5].T
        drive, drain, gate_source, into = (tone_components(time, signal, (FREQUENCY,), LOW_TONE_WINDOW,
                                                           "the low-gain one-tone run")[0]
                                           for signal in (drive, drain, gate - source, -current))
        admittance = into / drive
        values["low_tone_gate_source_v"].append(abs(gate_source))
        values["low_tone_drain_v"].append(abs(drain))
        values["low_tone_input_s"].append(admittance.real)
        values["low_tone_input_f"].append(admittance.imag / omega)
    gate_source = np.array(values["low_tone_gate_source_v"])
    if np.any(np.diff(gate_source) <= 0):
        raise ReadoutError("tone_low.txt: the gate-source amplitude does not rise with the tone at g")
    transfer = np.array(values["low_tone_drain_v"]) / gate_source
    log(f"low-gain tones: gate-source {gate_source[0] * 1e3:.2f} to {gate_source[-1] * 1e3:.1f} mV, drain per "
        f"gate-source {transfer[0]:.4f} at the weakest, compression "
        + ", ".join(f"{20 * math.log10(ratio):.2f}" for ratio in transfer / transfer[0]) + " dB")
    return {key: tuple(items) for key, items in values.items()}


def output_cubic(work, parameters):
    """The output stage's cubic coefficient, from the drain's third-order products in the two-tone
    run of the core with its coils, less what M1's gm3 puts there."""
    time, columns = read_table(work / "two_tone.txt", 3)
    low, high = TONES_HZ
    third = (2 * low - high, 2 * high - low)
    drain = tone_components(time, columns[:, 0], (low, high) + third)
    gate = tone_components(time, columns[:, 1] - columns[:, 2], (low, high))
    ratio = (abs(drain[2]) / abs(drain[0]) + abs(drain[3]) / abs(drain[1])) / 2
    drain_amplitude = (abs(drain[0]) + abs(drain[1])) / 2

    # M1's share, with the gate-source amplitude taken across Cgs behind rg
    omega = 2 * math.pi * FREQUENCY
    behind_rg = abs(1 + 1j * omega * parameters["cgs_f"] * parameters["rg_ohm"])
    gate_amplitude = (abs(gate[0]) + abs(gate[1])) / 2 / behind_rg
    m1_ratio = 0.75 * abs(parameters["gm3_a_v3"] / parameters["gm_s"]) * gate_amplitude ** 2
    log(f"two tones: drain {drain_amplitude * 1e3:.2f} mV a tone, third-order ratio {ratio:.4g}, "
        f"M1's share {m1_ratio:.4g}")
    return max(ratio - m1_ratio, 0.0) / (0.75 * drain_amplitude ** 2)


def detector_curvature(work):
    """Second derivative of det_p - det_n against the offset on the pair's gate, at zero offset."""
    offset, columns = read_table(work / "detector_sweep.txt", 1)
    difference = columns[:, 0]
    inside = np.abs(offset) <= DETECTOR_HALF_WIDTH
    if offset.min() > -DETECTOR_HALF_WIDTH or offset.max() < DETECTOR_HALF_WIDTH or inside.sum() < 20:
        raise ReadoutError("the detector sweep does not cover its fit's window")
    coefficients = np.polynomial.polynomial.polyfit(offset[inside], difference[inside], DETECTOR_DEGREE)
    if coefficients[2] <= 0:
        raise ReadoutError("the detector's DC curve bends the wrong way")
    return 2 * coefficients[2]


# Bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ReadoutError(f"{', '.join(missing)} not set; run through signoff sim")
    return {name: os.environ[name] for name in names}


def open_run(report):
    """The run's settings and folder, with a line that names its corner."""
    settings = environment()
    work = Path(settings["SIGNOFF_DIR"]).resolve()
    report(f"corner {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C, "
           f"in {work}")
    return settings, work


def check_detector_curve(work, root):
    """The conversion curve, refused if it was taken from other cells than these."""
    curve = read_curve(root / CURVE)
    digest = run_digest(work, root)
    check_curve(curve, digest, project_kit(root))
    return curve


def measure(work, root, settings):
    """Every block simulation of one corner, and the parameters they give."""
    omega = 2 * math.pi * FREQUENCY
    passives = passive_parameters(root)
    write_inputs(work, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], root, passives)
    parameters = dict(passives, frequency_hz=FREQUENCY, vdd_v=float(settings["SIGNOFF_VDD"]),
                      temp_c=float(settings["SIGNOFF_TEMP"]))

    # Operating point and transistor S21 of the whole circuit
    whole = run_deck(work, root, "whole.sp", ("supply_a", "gate_v", "source_v", "drain_v", "mid_v", "casc_v",
                                               "ibias_v", "s21"))
    for name in ("supply_a", "gate_v", "source_v", "drain_v", "mid_v", "casc_v", "ibias_v"):
        real(whole, name, "whole.sp")
    gate_source_op = whole["gate_v"] - whole["source_v"]
    log(f"operating point: supply {whole['supply_a'] * 1e3:.3f} mA, gate-source {gate_source_op:.4f} V, "
        f"drain {whole['drain_v']:.4f} V")

    # The same in low gain
    whole_low = run_deck(work, root, "whole_low.sp", ("supply_a", "gate_v", "source_v", "drain_v", "mid_v",
                                                       "steer_v", "casc_lo_v", "casc_hi_v", "s21"))
    for name in ("supply_a", "gate_v", "source_v", "drain_v", "mid_v", "steer_v", "casc_lo_v", "casc_hi_v"):
        real(whole_low, name, "whole_low.sp")
    log(f"operating point in low gain: supply {whole_low['supply_a'] * 1e3:.3f} mA, gate-source "
        f"{whole_low['gate_v'] - whole_low['source_v']:.4f} V, drain {whole_low['drain_v']:.4f} V, mid "
        f"{whole_low['mid_v']:.4f} V, steer {whole_low['steer_v']:.4f} V, casc_lo {whole_low['casc_lo_v']:.4f} V, "
        f"casc_hi {whole_low['casc_hi_v']:.4f} V")

    # Drain current against gate-source voltage
    run_deck(work, root, "gm.sp")
    bias, columns = read_table(work / "gm_sweep.txt", 2)
    gate_source, current = columns[:, 0], columns[:, 1]
    if np.any(np.diff(gate_source) <= 0):
        raise ReadoutError("gm_sweep.txt: the gate-source voltage does not rise with the bias current")
    if not gate_source[0] <= gate_source_op <= gate_source[-1]:
        raise ReadoutError(f"gm_sweep.txt: the whole circuit's gate-source voltage {gate_source_op:.4f} V lies "
                           f"outside the sweep's {gate_source[0]:.4f} to {gate_source[-1]:.4f} V")
    coefficients = fit_transfer(gate_source, current, gate_source_op)
    ibias_op = float(np.interp(gate_source_op, gate_source, bias))
    parameters.update(gate_source_v=gate_source_op, m1_current_a=coefficients[0], gm_s=coefficients[1],
                      gm2_a_v2=coefficients[2], gm3_a_v3=coefficients[3], drain_v=whole["drain_v"],
                      mid_v=whole["mid_v"], casc_v=whole["casc_v"])

    # Hold the core at that bias in the block decks
    netlist = Path(settings["SIGNOFF_NETLIST"])
    cext_w, cext_l = core_device(netlist, "cap_cmim", ("gate", "s"))
    rb_w, rb_l = core_device(netlist, "rppd", ("ibias", "gate"))
    lines = ["* Operating point from whole.sp and gm.sp, written by hasp_lna.model_bench",
             f".param ibias_op={ibias_op:.8g} source_op={whole['source_v']:.8g} drain_op={whole['drain_v']:.8g}",
             f".param mid_op={whole['mid_v']:.8g} ibias_v_op={whole['ibias_v']:.8g}",
             f".param drain_low_op={whole_low['drain_v']:.8g} steer_low_op={whole_low['steer_v']:.8g}",
             f".param gate_low_op={whole_low['gate_v']:.8g}",
             f".param cext_w={cext_w} cext_l={cext_l} rb_w={rb_w} rb_l={rb_l}"]
    (work / OPERATING_POINT).write_text("\n".join(lines) + "\n", encoding="utf-8")

    # Terminal admittances, drain noise and the output characteristic
    names = ["gate_source_v", "a_ig", "a_gate", "a_is", "a_id", "a_d", "a_out", "b_ig", "b_gate", "b_is",
             "b_id", "b_d", "b_out", "c_id", "c_io", "c_is", "c_ig", "d_io", "d_id", "e_iv", "g_ia", "h_ia",
             "i_ig", "i_gate", "j_ia", "drain_noise_a2"]
    core = run_deck(work, root, "core.sp", names)
    if abs(core["gate_source_v"] - gate_source_op) > 2e-3:
        raise ReadoutError(f"core.sp holds the gate-source voltage at {core['gate_source_v']:.4f} V, "
                           f"the whole circuit at {gate_source_op:.4f} V")
    reading = {name: complex(core[name]) for name in names[1:-1]}
    parameters.update(core_parameters(reading, omega, gate_wiring_capacitance(netlist)))
    parameters["drain_noise_a2_hz"] = real(core, "drain_noise_a2", "core.sp")
    drain_sweep, columns = read_table(work / "output_sweep.txt", 1)
    parameters["knee_v"] = knee_voltage(drain_sweep, columns[:, 0], whole["drain_v"])

    # The same fixtures in low gain, with steer
    names = ["gate_source_low_v", "la_ig", "la_gate", "la_is", "la_id", "la_d", "la_out", "la_isteer", "lb_ig",
             "lb_gate", "lb_is", "lc_id", "lc_io", "le_iv", "lk_isteer", "lk_iv"]
    core_low = run_deck(work, root, "core_low.sp", names)
    if abs(real(core_low, "gate_source_low_v", "core_low.sp") - gate_source_op) > 2e-3:
        raise ReadoutError(f"core_low.sp holds the gate-source voltage at {core_low['gate_source_low_v']:.4f} V, "
                           f"the whole circuit at {gate_source_op:.4f} V")
    low = {name: complex(core_low[name]) for name in names[1:]}
    parameters.update(low_gain_parameters(reading, low, omega, gate_wiring_capacitance(netlist)))

    # Low gain's large-signal pieces: the drain's level and M2a's knee, and M1's swept transfer
    run_deck(work, root, "gate_low.sp")
    drain_sweep, columns = read_table(work / "output_low_sweep.txt", 1)
    parameters["drain_low_v"] = whole_low["drain_v"]
    parameters["knee_low_v"] = knee_below_line(drain_sweep, columns[:, 0], whole_low["drain_v"])
    parameters.update(low_gain_sweep(work, gate_source_op, parameters["m1_current_a"]))
    run_deck(work, root, "tone_low.sp")
    parameters.update(low_gain_tones(work))

    # Third-order products of the core with its coils and load
    run_deck(work, root, "two_tone.sp")
    parameters["output_cubic_v2"] = output_cubic(work, parameters)

    # Detector: curvature of the pair, coupling and loading of the switch when on
    detector = run_deck(work, root, "detector.sp", ("ibias_a", "det_gate", "switch_on"))
    if abs(real(detector, "ibias_a", "detector.sp") / ibias_op - 1) > 0.05:
        raise ReadoutError(f"bias_cgm in detector.sp gives {detector['ibias_a'] * 1e6:.2f} uA, the core's "
                           f"operating point needs {ibias_op * 1e6:.2f} uA")
    parameters["detector_curvature_v"] = detector_curvature(work)
    parameters["detector_coupling"] = abs(detector["det_gate"])
    parameters["switch_on_s"] = detector["switch_on"].real
    parameters["switch_on_f"] = detector["switch_on"].imag / omega
    transistors = {"transistor_s21_db": 20 * math.log10(abs(whole["s21"])),
                   "transistor_s21_low_db": 20 * math.log10(abs(whole_low["s21"]))}
    return parameters, transistors


def main():
    root = Path.cwd()
    try:
        settings, work = open_run(log)
        parameters, transistors = measure(work, root, settings)
        model.write_parameters(work / PARAMETER_FILE, parameters,
                               "hasp_lna.model_bench, block simulations of benches/model at corner "
                               f"{settings['SIGNOFF_CORNER']}")

        # Run the model from the file it wrote
        fitted = model.read_parameters(work / PARAMETER_FILE)
        # Leave the detector's error out where the curve was taken from other cells, because no row
        # judges it here and the gain and IIP3 must still show a changed circuit
        try:
            curve = check_detector_curve(work, root)
        except ReadoutError as error:
            log(f"detector_error_db left out: {error}")
            curve = None
        omitted = {}
        figures = model.figures(fitted, curve, omitted)
        for name, reason in omitted.items():
            log(f"{name} left out: {reason}")
        if "p1db_low_dbm" in figures:
            swing = model.low_gain_tone_swing(fitted, figures["p1db_low_dbm"])
            log(f"at the low-gain P1dB: gate-source {swing['gate_v']:.4f} V, {swing['input']:.4f} of the "
                f"small-signal swing with {swing['change_s'] * 1e3:.3f} mS more at g, core's compression "
                f"{swing['core']:.4f}")
        if "p1db_low_swept_dbm" in figures:
            swing = model.low_gain_swing(fitted, figures["p1db_low_swept_dbm"])
            log(f"at the swept low-gain P1dB: gate-source {swing['gate_v']:.4f} V, M1's current {swing['total']:.4f} "
                f"and M2a's share {swing['share']:.4f} of small-signal, drain {swing['drain_v']:.4f} V against "
                f"{figures['drain_headroom_low_v']:.4f} V of headroom to M2a's knee")
    except ReadoutError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    figures.update(transistors)
    figures["s21_error_db"] = figures["model_s21_db"] - transistors["transistor_s21_db"]
    figures["transistor_step_db"] = transistors["transistor_s21_db"] - transistors["transistor_s21_low_db"]
    figures["s21_low_error_db"] = figures["model_s21_low_db"] - transistors["transistor_s21_low_db"]
    for name in sorted(model.PARAMETERS):
        log(f"parameter {name} = {fitted[name]:.6g} {model.PARAMETERS[name]}")
    for name in model.CURVES:
        log(f"curve {name}: {len(fitted[name])} points from {fitted[name][0]:.6g} to {fitted[name][-1]:.6g} "
            f"{model.CURVES[name]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
