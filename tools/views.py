"""IP views: xschem symbols and Touchstone files"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from datasheet import CONFIG, CORNERS, DatasheetError, drawn_cells, merged_grid, simulate  # noqa: E402
from hasp_lna import ReadoutError, read_text  # noqa: E402
from hasp_lna.curve import corner_words, load_config  # noqa: E402
from hasp_lna.frsnim import SPICEINIT, header as corner_header  # noqa: E402
from hasp_lna.touchstone import read_s2p  # noqa: E402

LEAVES = ("lna_core", "bias_cgm", "test_switch", "rf_detector")
TOP = "hasp_lna"
TOP_NETLIST = Path("spice/hasp_lna.spice")
DIE_NETLIST = Path("spice/hasp_lna_die.spice")

# Netlists that the top symbol includes, the die level first
DEFINITIONS = (DIE_NETLIST, TOP_NETLIST)
SYMBOLS = Path("xschem")
WORK = Path("build/views")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2/libs.tech/xschem/xschemrc"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Pins drawn on the right of each symbol, with vdd on top, vss at the bottom and the rest on the left
RIGHT = {
    "lna_core": ("d", "out"),
    "bias_cgm": ("ibias", "idet", "bias_ok"),
    "test_switch": ("b",),
    "rf_detector": ("det_p", "det_n"),
    TOP: ("rf_out", "det_p", "det_n", "bias_ok"),
}
PITCH = 20

# Ground pins at the bottom, side by side where a cell has more than one (hasp_lna's vss_src)
BOTTOM = ("vss", "vss_src")
BOTTOM_PITCH = 80
TOP_NOTE = ("The testbench must also include spice/coil.spice, "
            "the four leaf cells and sg13g2_stdcell.spice")
STUB = 20

# The typical sp run's supply current and the testbench's must agree within this share
SUPPLY_TOLERANCE = 0.01
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def say(text):
    print(f"views: {text}", flush=True)


# Netlists

def logical_lines(text):
    """SPICE lines with their + continuations joined, as (first line number, text)."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def subckt_pins(path, name):
    """Pins of one .subckt in a netlist, in order, without its parameters."""
    path = Path(path)
    text = read_text(path, "netlist is missing", "netlist cannot be read")
    found = []
    for number, line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                pins.append(word)
            found.append((number, pins))
    if not found:
        raise ReadoutError(f"{path}: no .subckt {name}")
    if len(found) > 1:
        raise ReadoutError(f"{path}: .subckt {name} appears {len(found)} times")
    number, pins = found[0]
    if not pins:
        raise ReadoutError(f"{path}:{number}: .subckt {name} has no pins")
    return pins


def instance_pins(netlist, instance, cell):
    """Nets of one instance line in an xschem netlist, refused when it places another cell."""
    netlist = Path(netlist)
    text = read_text(netlist, "xschem wrote no netlist", "netlist cannot be read")
    for number, line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if len(words) < 2 or words[-1] != cell:
                raise ReadoutError(f"{netlist}:{number}: {instance} does not place {cell}: '{line.strip()}'")
            return words[1:-1]
    raise ReadoutError(f"{netlist}: no instance {instance}")


def code_lines(path):
    """Lines of a netlist that are neither comments nor blank."""
    text = read_text(path, "netlist is missing", "netlist cannot be read")
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


# Symbols

def pin_places(name, pins):
    """Each pin's end, the box edge it starts from and its side, with the box's half width and height."""
    right = [pin for pin in pins if pin in RIGHT.get(name, ())]
    top = [pin for pin in pins if pin == "vdd"]
    bottom = [pin for pin in pins if pin in BOTTOM]
    left = [pin for pin in pins if pin not in right + top + bottom]
    rows = max(len(left), len(right), 1)
    half_height = PITCH * (rows + 1) // 2 + PITCH // 2
    half_width = 100 if name == TOP else 80
    first = -PITCH * (rows - 1) // 2
    places = {}
    for index, pin in enumerate(left):
        places[pin] = (-half_width - STUB, first + PITCH * index, -half_width, "left")
    for index, pin in enumerate(right):
        places[pin] = (half_width + STUB, first + PITCH * index, half_width, "right")
    for pin in top:
        places[pin] = (0, -half_height - STUB, -half_height, "top")
    for index, pin in enumerate(bottom):
        x = BOTTOM_PITCH * index - BOTTOM_PITCH * (len(bottom) - 1) // 2
        places[pin] = (x, half_height + STUB, half_height, "bottom")
    return places, half_width, half_height


def symbol_text(name, pins, source, definition=None):
    """An xschem symbol of type subcircuit with its pins in netlist order."""
    places, half_width, half_height = pin_places(name, pins)
    header = [f"v {{xschem version=3.4.7 file_version=1.2", f"* Generated by tools/views.py (make views) from {source}",
              "}", "G {}"]
    attributes = ["type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"']
    if definition:
        attributes.append(f'spice_sym_def="{definition}"')
    lines = header + ["K {" + "\n".join(attributes) + "}", "V {}", "S {}", "E {}"]
    lines.append(f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} "
                 f"{-half_width} {half_height} {-half_width} {-half_height} {{}}")

    # Write the pins in netlist order, because xschem takes @pinlist from the order of the pin boxes
    for pin in pins:
        x, y, edge, side = places[pin]
        if side in ("left", "right"):
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        else:
            lines.append(f"L 4 {x} {y} {x} {edge} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
        if side == "left":
            lines.append(f"T {{{pin}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{pin}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"T {{{pin}}} 5 {edge + 3} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} {x + 5} {edge - 15} 0 0 0.2 0.2 {{}}")
    if definition:
        lines.append(f"T {{{TOP_NOTE}}} {-half_width} {half_height + STUB + 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {-half_height - STUB - 20} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_width - 30} {-half_height - STUB - 16} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def top_definition():
    """spice_sym_def that includes the die level and the analog top, found beside the symbol's folder."""
    lines = [f".include [file normalize [file dirname [abs_sym_path hasp_lna.sym]]/../{path.as_posix()}]"
             for path in DEFINITIONS]
    return "tcleval(" + "\n".join(lines) + ")"


def write_symbols():
    """Write a symbol for each leaf cell from its netlist and one for the analog top."""
    pins = {}
    for cell in LEAVES:
        source = Path("build/xschem") / f"{cell}.spice"
        if not source.is_file():
            raise DatasheetError(f"{source} is missing, run make netlists")
        pins[cell] = subckt_pins(source, cell)
        (SYMBOLS / f"{cell}.sym").write_text(symbol_text(cell, pins[cell], source))
        say(f"wrote {SYMBOLS / cell}.sym, pins {' '.join(pins[cell])}")
    pins[TOP] = subckt_pins(TOP_NETLIST, TOP)
    sources = " and ".join(path.as_posix() for path in DEFINITIONS)
    (SYMBOLS / f"{TOP}.sym").write_text(symbol_text(TOP, pins[TOP], sources, top_definition()))
    say(f"wrote {SYMBOLS / TOP}.sym, pins {' '.join(pins[TOP])}, defined by {sources}")
    return pins


# Checks in xschem

def xschem_netlist(schematic, out, name):
    """Netlist a schematic with the kit's xschemrc and the project's symbols on the library path."""
    home = WORK / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home.resolve()), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                       XSCHEM_USER_LIBRARY_PATH=str(SYMBOLS.resolve()))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
               "-o", str(out.resolve()), "-N", name, str(schematic)]
    say(" ".join(command))
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    log = out / (Path(name).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    netlist = out / name
    if result.returncode != 0 or not netlist.is_file() or not netlist.read_text().rstrip().endswith(".end"):
        raise DatasheetError(f"xschem gave no complete netlist of {schematic}, see {log}")
    return netlist


def check_cell_netlists(pins):
    """Netlist each leaf again beside its new symbol and refuse any change from build/xschem."""
    out = WORK / "cells"
    for cell in LEAVES:
        say(f"tools/netlist.sh xschem/{cell}.sch {out}")
        result = subprocess.run(["tools/netlist.sh", f"xschem/{cell}.sch", str(out)], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"tools/netlist.sh xschem/{cell}.sch failed: {result.stderr.strip()}")
        fresh, built = code_lines(out / f"{cell}.spice"), code_lines(Path("build/xschem") / f"{cell}.spice")
        if fresh != built:
            raise DatasheetError(f"{out / cell}.spice differs from build/xschem/{cell}.spice beside the symbol")
        if subckt_pins(out / f"{cell}.spice", cell) != pins[cell]:
            raise DatasheetError(f"{out / cell}.spice: pin order differs from the symbol's")
    say(f"netlists of {', '.join(LEAVES)} with their symbols present equal build/xschem")


def placement(symbol, instance, x, y, pins, nets):
    """Lines of a schematic that place a symbol and label each of its pins."""
    places, _, _ = pin_places(symbol, pins)
    lines = [f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={instance}}}"]
    for index, pin in enumerate(pins):
        px, py, _, side = places[pin]
        flip = 1 if side == "right" else 0
        lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l_{instance}_{index} lab={nets[pin]}}}")
    return lines


def schematic_text(body):
    return "\n".join(["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
                     + body) + "\n"


def check_placements(pins):
    """Place every symbol in a throwaway testbench and check each instance line's pin order."""
    folder = WORK / "testbench"
    folder.mkdir(parents=True, exist_ok=True)
    body = []
    for index, cell in enumerate(LEAVES + (TOP,)):
        nets = {pin: f"{cell}_{pin}" for pin in pins[cell]}
        body += placement(cell, f"x_{cell}", 400 * index, 0, pins[cell], nets)
    schematic = folder / "placed.sch"
    schematic.write_text(schematic_text(body))
    netlist = xschem_netlist(schematic, folder, "placed.spice")

    for cell in LEAVES + (TOP,):
        placed = instance_pins(netlist, f"x_{cell}", cell)
        expected = [f"{cell}_{pin}" for pin in pins[cell]]
        if placed != expected:
            raise DatasheetError(f"{netlist}: x_{cell} connects {' '.join(placed)}, expected {' '.join(expected)}")
        say(f"x_{cell}: {' '.join(placed)} {cell}, in .subckt order")
    for cell in LEAVES:
        if subckt_pins(netlist, cell) != pins[cell]:
            raise DatasheetError(f"{netlist}: .subckt {cell} pins differ from the symbol's")
    for path in DEFINITIONS:
        include = f".include {(ROOT / path).resolve()}"
        if include not in code_lines(netlist):
            raise DatasheetError(f"{netlist}: no line '{include}' from the spice_sym_def of {TOP}.sym")
        say(f"{TOP}.sym brings in {path} by '{include}'")


# A testbench of the top symbol, with the bias of the sp bench at typ
TOP_BENCH = """\
{header}.include {stdcells}
.include {coil}
{leaves}
vsup n_vdd 0 1.2
ven n_en_src 0 1.2
ren n_en_src n_en 1k
rdet n_det_en 0 1k
rtsw n_tsw_en 0 1k
rgs n_gs_en 0 1k
rin n_rf_in 0 50
rout n_rf_out 0 50
rdp n_det_p 0 10meg
rdn n_det_n 0 10meg
cok n_bias_ok 0 5f
vss n_vss 0 0
vss_src n_vss_src 0 0
.option method=gear reltol=1e-4
.control
op
let supply_ma = -i(vsup) * 1e3
print supply_ma
.endc"""


def check_top_bench(typ_run):
    """Simulate the top symbol placed in a testbench and compare its supply current with the sp run's."""
    folder = WORK / "top_bench"
    folder.mkdir(parents=True, exist_ok=True)
    nets = {pin: f"n_{pin}" for pin in subckt_pins(TOP_NETLIST, TOP)}
    leaves = "\n".join(f".include {(Path('build/xschem') / f'{cell}.spice').resolve()}" for cell in LEAVES)
    code = TOP_BENCH.format(header=corner_header("typ"), stdcells=STDCELLS, coil=(Path("spice/coil.spice")).resolve(),
                            leaves=leaves)
    body = placement(TOP, "x1", 0, 0, list(nets), nets)
    body.append('C {code.sym} 0 300 0 0 {name=bench only_toplevel=false value="' + code + '"}')
    schematic = folder / "top_bench.sch"
    schematic.write_text(schematic_text(body))
    netlist = xschem_netlist(schematic, folder, "top_bench.spice")
    (folder / ".spiceinit").write_text(SPICEINIT)

    say(f"ngspice -b {netlist.name} in {folder}")
    result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    if result.returncode != 0 or "supply_ma" not in figures:
        raise DatasheetError(f"ngspice gave no supply current for {netlist}, see {folder / 'ngspice.log'}")

    reference = read_figure(typ_run.folder / "run.log", "supply_ma")
    share = abs(figures["supply_ma"] / reference - 1)
    say(f"{TOP}.sym in a testbench at typ (schematic leaves): {figures['supply_ma']:.4f} mA from the supply, "
        f"the sp run at typ {reference:.4f} mA")
    if not share <= SUPPLY_TOLERANCE:
        raise DatasheetError(f"the testbench draws {figures['supply_ma']:.4f} mA, the sp run {reference:.4f} mA")


def read_figure(log, name):
    text = read_text(log, "the run wrote no log", "log cannot be read")
    values = [float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m and m.group(1) == name]
    if not values:
        raise ReadoutError(f"{log}: no figure {name}")
    return values[-1]


# Touchstone files

# Gains with their bench, file name and words for the header
GAINS = {
    "receive": ("sp", "hasp_lna_{corner}.s2p", "with en high, gs_en low (receive) and the test mode off"),
    "low": ("sp_low", "hasp_lna_low_{corner}.s2p", "with en and gs_en high (low gain) and the test mode off"),
}


def touchstone_text(run, corner, wide, band, state):
    frequency, s = merged_grid(wide, band)
    lines = [
        f"! hasp-lna S-parameters at {corner_words(corner)}",
        f"! Generated by tools/views.py (make views) from the {run.bench} bench, {run.command}",
        f"! Run folder {run.folder}, with {' and '.join(run.extracted)} extracted from their layouts "
        "(capacitance only) and the other cells from their schematics",
        "! Port 1 is the rf_in pin and port 2 the rf_out pin of hasp_lna_pkg, so the bond wires and pads "
        f"are included, {state}",
        "! wide.s2p (50 points a decade, 10 MHz to 20 GHz) with band.s2p (1 MHz steps, 2.4 to 2.484 GHz) "
        "in place of its points there",
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12"
        "          ReS22          ImS22",
    ]
    for point, matrix in zip(frequency, s):
        values = [point]
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            values += [matrix[row, column].real, matrix[row, column].imag]
        lines.append(" ".join(f"{value: .9e}" for value in values))
    return "\n".join(lines) + "\n"


def write_touchstone(runs, corners, gain):
    _, pattern, state = GAINS[gain]
    for name in CORNERS:
        run = runs[name]
        wide, band = read_s2p(run.folder / "wide.s2p"), read_s2p(run.folder / "band.s2p")
        path = WORK / pattern.format(corner=name)
        path.write_text(touchstone_text(run, corners[name], wide, band, state))

        # Read the file back and compare it with the run's own
        written = read_s2p(path)
        if not np.allclose(written.s[np.isin(written.f, band.f)], band.s, rtol=1e-7, atol=1e-12):
            raise DatasheetError(f"{path}: the band points differ from {run.folder / 'band.s2p'}")
        say(f"wrote {path}, {len(written.f)} points from {written.f[0] / 1e9:g} to {written.f[-1] / 1e9:g} GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the IP's xschem symbols, check them in xschem, and "
                                                 "write its Touchstone files of both gains into build/views/.")
    parser.parse_args(argv)
    os.chdir(ROOT)
    WORK.mkdir(parents=True, exist_ok=True)
    for tool in ("xschem", "ngspice", "signoff"):
        if shutil.which(tool) is None:
            say(f"error: {tool} is not on PATH")
            return 1

    try:
        # Write the symbols and check them in xschem
        pins = write_symbols()
        check_cell_netlists(pins)
        check_placements(pins)

        # Run the sp benches of both gains on the extracted cells and write each corner's Touchstone file
        config = load_config(Path.cwd())
        corners = {corner["name"]: corner for corner in config["corner"]}
        for gain, (bench, _, _) in GAINS.items():
            runs = simulate(CONFIG, bench, WORK / bench, drawn_cells(config), "views")
            if gain == "receive":
                check_top_bench(runs["typ"])
            write_touchstone(runs, corners, gain)
    except (DatasheetError, ReadoutError, OSError, KeyError) as error:
        say(f"error: {error}")
        return 1
    say("every view written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
