"""Small-signal model of hasp-lna."""

import json
import math
from pathlib import Path

import numpy as np

from hasp_lna import ReadoutError, read_text
from hasp_lna.detector import output_power

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
TEST_TONE_DBM = -30.0
COMPRESSION_DB = 1.0
SCAN_STEP_DB = 1.0
PERIOD_SAMPLES = 512

# Every key of a parameter file, with its unit. Admittances at the model's frequency are given as a
# conductance (_s) and a capacitance (_f), series elements as a resistance (_ohm) and a capacitance.
PARAMETERS = {
    # Corner
    "frequency_hz": "Hz", "vdd_v": "V", "temp_c": "C",
    # Coils and package, from spice/
    "lg_h": "H", "lg_q": "", "ls_h": "H", "ls_q": "", "ld_h": "H", "ld_q": "", "coil_q_hz": "Hz",
    "bond_h": "H", "bond_ohm": "ohm", "pad_f": "F", "pin_f": "F", "paddle_bonds": "",
    "source_bonds": "", "source_bond_k": "", "input_source_k": "",
    "vdd_paddle_bonds": "", "vdd_paddle_k": "", "output_paddle_bonds": "", "output_paddle_k": "",
    # Input of lna_core
    "cin_f": "F", "cin_ohm": "ohm", "g_shunt_s": "S", "g_shunt_f": "F", "rb_s": "S", "rb_f": "F",
    "gate_shunt_s": "S", "gate_shunt_f": "F", "gate_source_s": "S", "gate_source_f": "F",
    "cext_f": "F", "cgs_f": "F", "rg_ohm": "ohm",
    "source_shunt_s": "S", "source_shunt_f": "F",
    # M1 and its cascode at the model's frequency, behind the gate resistance
    "gm_rf_s": "S", "gm_rf_deg": "deg", "cascode_gain": "", "cascode_deg": "deg",
    "drain_noise_a2_hz": "A2/Hz",
    # Drain, tap and supply of lna_core, test switch off and on
    "drain_shunt_s": "S", "drain_shunt_f": "F", "tap_f": "F", "tap_ohm": "ohm",
    "out_shunt_s": "S", "out_shunt_f": "F", "decoupler_f": "F", "decoupler_ohm": "ohm",
    "switch_off_s": "S", "switch_off_f": "F", "switch_on_s": "S", "switch_on_f": "F",
    # DC fit of the drain current about the operating point, i = gm v + gm2 v^2 + gm3 v^3
    "gate_source_v": "V", "gm_s": "S", "gm2_a_v2": "A/V2", "gm3_a_v3": "A/V3",
    # Output stage
    "drain_v": "V", "mid_v": "V", "casc_v": "V", "knee_v": "V", "output_cubic_v2": "1/V2",
    # Detector
    "detector_curvature_v": "1/V", "detector_coupling": "",
    # Low gain: lna_core's elements that move with the mode, M2c's share into steer, what steer
    # presents, and M1's DC current for its clip
    "low_gm_rf_s": "S", "low_gm_rf_deg": "deg", "low_cascode_gain": "", "low_cascode_deg": "deg",
    "low_gate_shunt_s": "S", "low_gate_shunt_f": "F", "low_gate_source_s": "S", "low_gate_source_f": "F",
    "low_source_shunt_s": "S", "low_source_shunt_f": "F", "low_drain_shunt_s": "S", "low_drain_shunt_f": "F",
    "low_decoupler_ohm": "ohm", "low_decoupler_f": "F",
    "steer_gain": "", "steer_deg": "deg", "steer_feed_s": "S", "steer_feed_f": "F",
    "steer_shunt_s": "S", "steer_shunt_f": "F", "m1_current_a": "A",
    # Low gain's drain: its DC level and the knee of M2a's share
    "drain_low_v": "V", "knee_low_v": "V",
}

# Curves of a parameter file, lists of numbers, in groups of one length each. low_sweep: M1 in low
# gain, its gate net swept with the drain and steer held at their low-gain levels, as gate-source
# voltage, M1's current at its source and M2a's share at the drain. low_tone: lna_core in low gain
# with its coils and bonds, one tone at g of rising amplitude, as the fundamentals of the gate-source
# and drain voltages and the admittance at g.
CURVES = {"low_sweep_gate_source_v": "V", "low_sweep_source_a": "A", "low_sweep_drain_a": "A",
          "low_tone_gate_source_v": "V", "low_tone_drain_v": "V", "low_tone_input_s": "S", "low_tone_input_f": "F"}

# Each group's rising curve and its least number of points
CURVE_GROUPS = {"low_sweep": ("low_sweep_gate_source_v", 20), "low_tone": ("low_tone_gate_source_v", 5)}


# Parameter file

def write_parameters(path, parameters, generator):
    """Write a parameter file that read_parameters takes back."""
    missing = [key for key in list(PARAMETERS) + list(CURVES) if key not in parameters]
    if missing:
        raise ReadoutError(f"parameters lack {', '.join(missing)}")
    document = {"generator": generator, "units": dict(PARAMETERS, **CURVES),
                "parameters": {key: float(parameters[key]) for key in PARAMETERS},
                "curves": {key: [float(value) for value in parameters[key]] for key in CURVES}}
    Path(path).write_text(json.dumps(document, indent=1) + "\n", encoding="utf-8")


def finite_number(value):
    """Whether a value read from a parameter file is a finite int or float, and not a bool"""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_keys(path, table, known, what):
    """Refuse a table that lacks one of the known keys or holds another"""
    missing = [key for key in known if key not in table]
    if missing:
        raise ReadoutError(f"{path}: {what} lack {', '.join(missing)}")
    unknown = [key for key in table if key not in known]
    if unknown:
        raise ReadoutError(f"{path}: unknown {what} {', '.join(unknown)}")


def read_parameters(path):
    """Parameters from a file, refused when it is empty, cut short, garbled or lacks a key."""
    path = Path(path)
    text = read_text(path, "parameter file is missing", "parameter file cannot be read")
    if not text.strip():
        raise ReadoutError(f"{path}: parameter file is empty")
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReadoutError(f"{path}: parameter file is truncated or garbled ({error})") from None
    if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict):
        raise ReadoutError(f"{path}: no 'parameters' table")
    if not document.get("generator"):
        raise ReadoutError(f"{path}: the generator is not named")

    table = document["parameters"]
    check_keys(path, table, PARAMETERS, "parameters")
    parameters = {}
    for key, value in table.items():
        if not finite_number(value):
            raise ReadoutError(f"{path}: {key} = {value!r} is not a finite number")
        parameters[key] = float(value)
    positive = ("frequency_hz", "coil_q_hz", "lg_q", "ls_q", "ld_q", "paddle_bonds", "source_bonds", "cin_f",
                "tap_f", "decoupler_f", "gm_s", "low_gm_rf_s", "low_cascode_gain", "low_decoupler_f", "steer_gain",
                "m1_current_a")
    for key in positive:
        if parameters[key] <= 0:
            raise ReadoutError(f"{path}: {key} must be positive")
    for key in ("paddle_bonds", "source_bonds", "vdd_paddle_bonds", "output_paddle_bonds"):
        if parameters[key] < 0 or parameters[key] != round(parameters[key]):
            raise ReadoutError(f"{path}: {key} = {parameters[key]:g} is not a whole number of bond wires")
    if parameters["vdd_paddle_bonds"] + parameters["output_paddle_bonds"] > parameters["paddle_bonds"]:
        raise ReadoutError(f"{path}: more paddle bonds beside vdd and rf_out than the paddle has")
    for key in ("source_bond_k", "input_source_k", "vdd_paddle_k", "output_paddle_k"):
        if not 0 <= parameters[key] < 1:
            raise ReadoutError(f"{path}: {key} = {parameters[key]:g} is not a coupling factor from 0 to below 1")
    parameters.update(read_curves(path, document.get("curves"), parameters["gate_source_v"]))
    return parameters


def read_curves(path, table, bias):
    """The curves of a parameter file as tuples, refused when one is missing, garbled or of another
    length, or when the sweep's gate-source voltage does not rise through the bias."""
    if not isinstance(table, dict):
        raise ReadoutError(f"{path}: no 'curves' table")
    check_keys(path, table, CURVES, "curves")
    curves = {}
    for group, (rising, least) in CURVE_GROUPS.items():
        members = [key for key in CURVES if key.startswith(group + "_")]
        for key in members:
            values = table[key]
            if not isinstance(values, list) or len(values) < least:
                raise ReadoutError(f"{path}: curve {key} is not a list of at least {least} numbers")
            for value in values:
                if not finite_number(value):
                    raise ReadoutError(f"{path}: curve {key} holds {value!r}, not a finite number")
            curves[key] = tuple(float(value) for value in values)
        lengths = {len(curves[key]) for key in members}
        if len(lengths) != 1:
            raise ReadoutError(f"{path}: the {group} curves differ in length "
                               f"({', '.join(str(n) for n in sorted(lengths))})")
        if np.any(np.diff(curves[rising]) <= 0):
            raise ReadoutError(f"{path}: {rising} does not rise at every point")
    if curves["low_tone_gate_source_v"][0] <= 0:
        raise ReadoutError(f"{path}: low_tone_gate_source_v does not start above zero")
    gate_source = np.array(curves["low_sweep_gate_source_v"])
    if not gate_source[0] < bias < gate_source[-1]:
        raise ReadoutError(f"{path}: the low-gain sweep, {gate_source[0]:.4f} to {gate_source[-1]:.4f} V, does "
                           f"not hold the bias of {bias:.4f} V")
    return curves


# Elements

def angular_frequency(p):
    return 2 * math.pi * p["frequency_hz"]


def coil(p, inductance, q):
    """Series L and R, with R = 2 pi f0 L / Q from the coil model's frequency f0."""
    return 2 * math.pi * p["coil_q_hz"] * inductance / q + 1j * angular_frequency(p) * inductance


def bond(p):
    """One bond wire."""
    return p["bond_ohm"] + 1j * angular_frequency(p) * p["bond_h"]


def mutual(p, k):
    """Mutual impedance of two bond wires coupled by k."""
    return 1j * angular_frequency(p) * k * p["bond_h"]


def series_rc(p, resistance, capacitance):
    return resistance + 1 / (1j * angular_frequency(p) * capacitance)


def shunt_gc(p, conductance, capacitance):
    return conductance + 1j * angular_frequency(p) * capacitance


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * math.radians(degrees))


def moded(p, key, low_gain):
    """An element of lna_core in normal or low gain."""
    return p[f"low_{key}"] if low_gain else p[key]


def thermal(p):
    """4kT at the circuit's temperature, per ohm or per siemens."""
    return 4 * BOLTZMANN * (p["temp_c"] + 273.15)


class Network:
    """Nodal equations of a linear circuit at one frequency, with a branch current for each series
    element so that a zero impedance is a plain short. Node "0" is the board's ground."""

    def __init__(self):
        self.nodes = []
        self.series = []
        self.couplings = []
        self.shunts = []
        self.sources = []
        self.noise = []

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def add_series(self, a, b, impedance, noise_psd=0.0):
        """Series element from a to b; noise_psd is its noise voltage in V^2/Hz. Returns its branch."""
        self.node(a), self.node(b)
        self.series.append((a, b, complex(impedance)))
        if noise_psd > 0:
            self.noise.append((noise_psd, [("branch", len(self.series) - 1, 1.0)]))
        return len(self.series) - 1

    def add_coupling(self, first, second, impedance):
        """Mutual impedance between two series branches, each taken from its a to its b."""
        self.couplings.append((first, second, complex(impedance)))

    def add_shunt(self, a, b, admittance, noise_psd=0.0):
        """Admittance between a and b; noise_psd is its noise current in A^2/Hz."""
        self.node(a), self.node(b)
        self.shunts.append((a, b, complex(admittance)))
        if noise_psd > 0:
            self.noise.append((noise_psd, [("node", a, 1.0), ("node", b, -1.0)]))

    def add_source(self, into, leaving, control_plus, control_minus, transconductance):
        """Current transconductance * (v(control_plus) - v(control_minus)) from node leaving into node into."""
        for name in (into, leaving, control_plus, control_minus):
            self.node(name)
        self.sources.append((into, leaving, control_plus, control_minus, complex(transconductance)))

    def add_noise(self, psd, injections):
        """A noise current of psd A^2/Hz, injected as (node, share) pairs."""
        self.noise.append((psd, [("node", name, share) for name, share in injections]))

    def matrix(self):
        size = len(self.nodes) + len(self.series)
        matrix = np.zeros((size, size), dtype=complex)

        def stamp(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for a, b, admittance in self.shunts:
            i, j = self.node(a), self.node(b)
            stamp(i, i, admittance), stamp(j, j, admittance)
            stamp(i, j, -admittance), stamp(j, i, -admittance)
        for k, (a, b, impedance) in enumerate(self.series):
            i, j, row = self.node(a), self.node(b), len(self.nodes) + k
            stamp(i, row, 1), stamp(j, row, -1)
            stamp(row, i, 1), stamp(row, j, -1)
            matrix[row, row] -= impedance
        for first, second, impedance in self.couplings:
            first_row, second_row = len(self.nodes) + first, len(self.nodes) + second
            matrix[first_row, second_row] -= impedance
            matrix[second_row, first_row] -= impedance
        for into, leaving, plus, minus, gm in self.sources:
            i, j, c, d = self.node(into), self.node(leaving), self.node(plus), self.node(minus)
            stamp(j, c, gm), stamp(j, d, -gm)
            stamp(i, c, -gm), stamp(i, d, gm)
        return matrix

    def solve(self, injections):
        """Node voltages for currents injected into nodes, or voltages in series branches."""
        rhs = np.zeros(len(self.nodes) + len(self.series), dtype=complex)
        for kind, where, value in injections:
            if kind == "node":
                if self.node(where) is not None:
                    rhs[self.node(where)] += value
            else:
                rhs[len(self.nodes) + where] += value
        try:
            solution = np.linalg.solve(self.matrix(), rhs)
        except np.linalg.LinAlgError:
            raise ReadoutError("the model's nodal equations are singular") from None
        voltages = {"0": 0j}
        voltages.update({name: solution[index] for index, name in enumerate(self.nodes)})
        return voltages

    def output_noise(self, node, minus="0"):
        """Noise voltage density (V^2/Hz) of each noise source at node."""
        densities = []
        for psd, injections in self.noise:
            voltages = self.solve(injections)
            densities.append(psd * abs(voltages[node] - voltages[minus]) ** 2)
        return densities


# lna_core

def add_gate(network, p, g, s, vss, low_gain=False):
    """Cin, Rb, Cext and M1's gate resistance and Cgs. What the loaded gate shows beyond them, the
    drain's feedback through mid and the wiring, is taken as noiseless. The feedback falls with the
    drain's swing in low gain, so it has a value for each mode."""
    four_kt = thermal(p)
    cin = series_rc(p, p["cin_ohm"], p["cin_f"])
    network.add_series(g, "gate", cin, four_kt * max(cin.real, 0))
    network.add_shunt("gate", vss, shunt_gc(p, p["rb_s"], p["rb_f"]), four_kt * max(p["rb_s"], 0))
    network.add_shunt("gate", vss, shunt_gc(p, moded(p, "gate_shunt_s", low_gain), moded(p, "gate_shunt_f", low_gain)))
    network.add_shunt("gate", s, 1j * angular_frequency(p) * p["cext_f"])
    network.add_shunt("gate", s, shunt_gc(p, moded(p, "gate_source_s", low_gain),
                                          moded(p, "gate_source_f", low_gain)))
    network.add_series("gate", "gate_internal", p["rg_ohm"], four_kt * max(p["rg_ohm"], 0))
    network.add_shunt("gate_internal", s, 1j * angular_frequency(p) * p["cgs_f"])


def add_core(network, p, g, s, d, out, vdd, vss, low_gain=False):
    """lna_core as its small-signal circuit: the gate, M1 and the cascode as one transconductance,
    drain, tap, output and supply decoupler. In low gain M2c's share of M1's current is drawn from
    the node steer, which Rsteer feeds from vdd and Csteer holds to vss."""
    four_kt = thermal(p)
    add_gate(network, p, g, s, vss, low_gain)
    network.add_shunt(g, vss, shunt_gc(p, p["g_shunt_s"], p["g_shunt_f"]))
    network.add_shunt(s, vss, shunt_gc(p, moded(p, "source_shunt_s", low_gain), moded(p, "source_shunt_f", low_gain)))

    # M1's current reaches the drain through the cascode, the rest is lost at mid to vss
    gm = polar(moded(p, "gm_rf_s", low_gain), moded(p, "gm_rf_deg", low_gain))
    alpha = polar(moded(p, "cascode_gain", low_gain), moded(p, "cascode_deg", low_gain))
    steer = polar(p["steer_gain"], p["steer_deg"]) if low_gain else 0
    network.add_source(s, d, "gate_internal", s, alpha * gm)
    if low_gain:
        network.add_source(s, "steer", "gate_internal", s, steer * gm)
    network.add_source(s, vss, "gate_internal", s, (1 - alpha - steer) * gm)
    shares = [(s, 1.0), (d, -alpha), (vss, alpha + steer - 1)] + ([("steer", -steer)] if low_gain else [])
    network.add_noise(channel_noise(p), shares)

    # M2c's supply node
    if low_gain:
        network.add_shunt(vdd, "steer", shunt_gc(p, p["steer_feed_s"], p["steer_feed_f"]),
                          four_kt * max(p["steer_feed_s"], 0))
        network.add_shunt("steer", vss, shunt_gc(p, p["steer_shunt_s"], p["steer_shunt_f"]),
                          four_kt * max(p["steer_shunt_s"], 0))

    # Drain, tap and supply decoupler
    network.add_shunt(d, vss, shunt_gc(p, moded(p, "drain_shunt_s", low_gain), moded(p, "drain_shunt_f", low_gain)))
    tap = series_rc(p, p["tap_ohm"], p["tap_f"])
    network.add_series(d, out, tap, four_kt * max(tap.real, 0))
    network.add_shunt(out, vss, shunt_gc(p, p["out_shunt_s"], p["out_shunt_f"]),
                      four_kt * max(p["out_shunt_s"], 0))
    decoupler = series_rc(p, moded(p, "decoupler_ohm", low_gain), moded(p, "decoupler_f", low_gain))
    network.add_series(vdd, vss, decoupler, four_kt * max(decoupler.real, 0))


def amplifier(p, test_mode=False, low_gain=False):
    """The packaged amplifier between a 50 ohm source at rf_in and a noiseless 50 ohm load at rf_out.
    The source's noise, at 290 K, is the first noise source."""
    network = Network()
    four_kt = thermal(p)
    die = "vss_die"

    # Source and pin
    network.add_shunt("rf_in", "0", 1 / SOURCE_RESISTANCE,
                      4 * BOLTZMANN * REFERENCE_TEMPERATURE / SOURCE_RESISTANCE)
    network.add_shunt("rf_in", "0", 1j * angular_frequency(p) * p["pin_f"])

    # Coils around the core, the source coil to a pad of its own
    lg, ls, ld = coil(p, p["lg_h"], p["lg_q"]), coil(p, p["ls_h"], p["ls_q"]), coil(p, p["ld_h"], p["ld_q"])
    network.add_series("pad_in", "g", lg, four_kt * lg.real)
    network.add_series("s", "pad_source", ls, four_kt * ls.real)
    network.add_series("d", "vdd", ld, four_kt * ld.real)
    add_core(network, p, "g", "s", "d", "out", "vdd", die, low_gain)

    # Pads
    switch = ("switch_on_s", "switch_on_f") if test_mode else ("switch_off_s", "switch_off_f")
    network.add_shunt("out", die, shunt_gc(p, p[switch[0]], p[switch[1]]))
    for pad in ("pad_in", "pad_source", "vdd", "out"):
        network.add_shunt(pad, die, 1j * angular_frequency(p) * p["pad_f"])

    # Output pin and load
    network.add_shunt("rf_out", "0", 1j * angular_frequency(p) * p["pin_f"])
    network.add_shunt("rf_out", "0", 1 / LOAD_RESISTANCE)

    # Bond wires, each from the board to the die so that a coupling factor is positive. The supply
    # is ideal on the board.
    def wire(board, pad):
        return network.add_series(board, pad, bond(p), four_kt * p["bond_ohm"])

    input_bond, supply_bond, output_bond = wire("rf_in", "pad_in"), wire("0", "vdd"), wire("rf_out", "out")
    source_bonds = [wire("0", "pad_source") for _ in range(int(p["source_bonds"]))]
    paddle_bonds = [wire("0", die) for _ in range(int(p["paddle_bonds"]))]

    # Neighbours: the source bonds in a row with the first beside rf_in's, and paddle bonds beside
    # vdd's and rf_out's
    for first, second in zip(source_bonds, source_bonds[1:]):
        network.add_coupling(first, second, mutual(p, p["source_bond_k"]))
    network.add_coupling(input_bond, source_bonds[0], mutual(p, p["input_source_k"]))
    beside_supply = int(p["vdd_paddle_bonds"])
    beside_output = int(p["output_paddle_bonds"])
    for paddle in paddle_bonds[:beside_supply]:
        network.add_coupling(supply_bond, paddle, mutual(p, p["vdd_paddle_k"]))
    for paddle in paddle_bonds[beside_supply:beside_supply + beside_output]:
        network.add_coupling(output_bond, paddle, mutual(p, p["output_paddle_k"]))
    return network


def response(p, test_mode=False, low_gain=False):
    """Node voltages per volt of source EMF, the source as its Norton current."""
    return amplifier(p, test_mode, low_gain).solve([("node", "rf_in", 1 / SOURCE_RESISTANCE)])


# Gain and noise

def s21(p, test_mode=False, low_gain=False):
    """S21 between 50 ohm ports: twice the load voltage over the source EMF."""
    return 2 * response(p, test_mode, low_gain)["rf_out"] * math.sqrt(SOURCE_RESISTANCE / LOAD_RESISTANCE)


def s21_db(p, low_gain=False):
    return 20 * math.log10(abs(s21(p, low_gain=low_gain)))


def s11_db(p, low_gain=False):
    """Input reflection, from the voltage at rf_in against half the EMF."""
    return 20 * math.log10(abs(2 * response(p, low_gain=low_gain)["rf_in"] - 1))


def nf_db(p):
    """Noise figure: output noise of every source over that of the 50 ohm source at 290 K."""
    network = amplifier(p)
    contributions = network.output_noise("rf_out")
    source = contributions[0]
    return 10 * math.log10(sum(contributions) / source)


def held_gate_network(p):
    """The core's gate with g and s held at AC ground, as in the drain-noise fixture."""
    network = Network()
    add_gate(network, p, "0", "0", "0")
    return network


def channel_noise(p):
    """M1's channel noise current (A^2/Hz) before the cascode: the drain noise read with the gate
    held, less what the gate's own resistances put there through gm."""
    gm = polar(p["gm_rf_s"], p["gm_rf_deg"])
    alpha = polar(p["cascode_gain"], p["cascode_deg"])
    from_gate = sum(abs(alpha * gm) ** 2 * psd for psd in held_gate_network(p).output_noise("gate_internal"))
    drain = p["drain_noise_a2_hz"] - from_gate
    if drain <= 0:
        raise ReadoutError(f"the drain noise with the gate held, {p['drain_noise_a2_hz']:.4g} A^2/Hz, is not "
                           f"above what the gate's resistances put there, {from_gate:.4g} A^2/Hz")
    return drain / abs(alpha) ** 2


def channel_gamma(p):
    """Channel noise as gamma of 4kT gamma gm, with gm from the DC fit."""
    return channel_noise(p) / (thermal(p) * p["gm_s"])


# Large signals

def gate_voltage_gain(p, low_gain=False):
    """Voltage across Cgs, behind rg, per volt of source EMF."""
    voltages = response(p, low_gain=low_gain)
    return voltages["gate_internal"] - voltages["s"]


def drain_voltage_gain(p, low_gain=False):
    """Drain voltage per volt of source EMF."""
    voltages = response(p, low_gain=low_gain)
    return voltages["d"] - voltages["vss_die"]


def m1_ip3_v(p):
    """M1's own two-tone intercept amplitude across Cgs, sqrt(4/3 |gm/gm3|)."""
    if p["gm3_a_v3"] == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(p["gm_s"] / p["gm3_a_v3"]))


def output_ip3_v(p):
    """The output stage's two-tone intercept amplitude at the drain."""
    if p["output_cubic_v2"] <= 0:
        return math.inf
    return math.sqrt(4 / 3 / p["output_cubic_v2"])


def emf_to_dbm(emf):
    """Available power of a source of this EMF amplitude behind 50 ohm."""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def dbm_to_emf(dbm):
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def iip3_dbm(p):
    """Input intercept of M1's gm3 and the output stage's cubic, each referred to the source EMF
    through the model's own voltage gain, with their third-order products taken in phase."""
    inverse_square = (abs(gate_voltage_gain(p)) / m1_ip3_v(p)) ** 2 + \
                     (abs(drain_voltage_gain(p)) / output_ip3_v(p)) ** 2
    if inverse_square == 0:
        raise ReadoutError("neither M1 nor the output stage has a third-order term")
    return emf_to_dbm(1 / math.sqrt(inverse_square))


def drain_headroom_v(p):
    """Drain swing below its DC level before the cascode leaves saturation."""
    headroom = p["drain_v"] - p["knee_v"]
    if headroom <= 0:
        raise ReadoutError(f"the drain at {p['drain_v']:.4f} V sits below the knee at {p['knee_v']:.4f} V")
    return headroom


def output_limit_dbm(p):
    """Power into the load when the drain's fundamental reaches the headroom."""
    voltages = response(p)
    out_per_drain = abs(voltages["rf_out"] / (voltages["d"] - voltages["vss_die"]))
    amplitude = drain_headroom_v(p) * out_per_drain
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_RESISTANCE) / 1e-3)


def clipped_fundamental(amplitude, headroom):
    """Fundamental of a sine clipped on one side at headroom, over the sine's own."""
    if amplitude <= headroom:
        return 1.0
    angle = math.acos(headroom / amplitude)
    return 1 - (angle - math.sin(angle) * math.cos(angle)) / math.pi


def gain_ratio(p, input_dbm):
    """Large-signal gain over small-signal gain for one tone: M1's and the output stage's cubic
    terms, then the drain's one-sided clip."""
    emf = dbm_to_emf(input_dbm)
    gate = abs(gate_voltage_gain(p)) * emf
    m1 = 1 + 0.75 * p["gm3_a_v3"] / p["gm_s"] * gate ** 2
    drain = abs(drain_voltage_gain(p)) * emf * abs(m1)
    stage = 1 - 0.75 * p["output_cubic_v2"] * drain ** 2
    if m1 <= 0 or stage <= 0:
        return 0.0
    return m1 * stage * clipped_fundamental(drain * stage, drain_headroom_v(p))


def low_gain_ratio(p, input_dbm):
    """Large-signal gain over small-signal gain for one tone in low gain: M1's cubic term, then its
    current clipped on one side at its DC value, below which it would have to turn negative. The
    drain swings less by the cascode ratio, so its limit and the output stage's cubic are left out."""
    emf = dbm_to_emf(input_dbm)
    gate = abs(gate_voltage_gain(p, low_gain=True)) * emf
    m1 = 1 + 0.75 * p["gm3_a_v3"] / p["gm_s"] * gate ** 2
    if m1 <= 0:
        return 0.0
    return m1 * clipped_fundamental(p["gm_s"] * gate * m1, p["m1_current_a"])


def low_gain_headroom_v(p):
    """Low gain's drain swing below its DC level before M2a leaves saturation."""
    headroom = p["drain_low_v"] - p["knee_low_v"]
    if headroom <= 0:
        raise ReadoutError(f"the drain in low gain at {p['drain_low_v']:.4f} V sits below M2a's knee at "
                           f"{p['knee_low_v']:.4f} V")
    return headroom


def low_gain_currents(p, gate_source):
    """M1's current and M2a's share at these gate-source voltages, read off the low-gain sweep."""
    sweep = np.array(p["low_sweep_gate_source_v"])
    if gate_source.min() < sweep[0] or gate_source.max() > sweep[-1]:
        raise ReadoutError(f"a gate-source swing from {gate_source.min():.4f} to {gate_source.max():.4f} V leaves "
                           f"the low-gain sweep, {sweep[0]:.4f} to {sweep[-1]:.4f} V")
    return (np.interp(gate_source, sweep, p["low_sweep_source_a"]),
            np.interp(gate_source, sweep, p["low_sweep_drain_a"]))


def low_gain_harmonics(p, amplitude):
    """Fundamentals of M1's current and of M2a's share over one period of a gate-source swing of this
    amplitude about the bias."""
    phase = 2 * np.pi * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    total, drain = low_gain_currents(p, p["gate_source_v"] + amplitude * np.cos(phase))
    return {"total": 2 * np.mean(total * np.cos(phase)), "drain": 2 * np.mean(drain * np.cos(phase))}


def low_gain_transfer(p, amplitude):
    """Fundamentals of M1's current and of M2a's share, each over its small-signal value. The
    small-signal value is read with a swing of a tenth of the sweep's finest step, which stays on the
    segments beside the bias, so the ratio tends to exactly 1 at small swings."""
    reference = 0.1 * float(np.diff(p["low_sweep_gate_source_v"]).min())
    small = low_gain_harmonics(p, reference)
    if small["total"] <= 0 or small["drain"] <= 0:
        raise ReadoutError("the low-gain sweep's current does not rise through the bias")
    if amplitude <= reference:
        return 1.0, 1.0
    large = low_gain_harmonics(p, amplitude)
    scale = reference / amplitude
    return large["total"] / small["total"] * scale, large["drain"] / small["drain"] * scale


def low_gain_swing(p, input_dbm):
    """One tone in low gain: the gate-source amplitude, M1's current and M2a's share over their
    small-signal values from one period of that swing on the low-gain sweep, the drain's amplitude,
    and the gain over its small-signal value once the drain is clipped on one side at M2a's knee."""
    emf = dbm_to_emf(input_dbm)
    gate = abs(gate_voltage_gain(p, low_gain=True)) * emf
    total, share = low_gain_transfer(p, gate)
    drain = abs(drain_voltage_gain(p, low_gain=True)) * emf * share
    return {"gate_v": gate, "total": total, "share": share, "drain_v": drain,
            "ratio": share * clipped_fundamental(drain, low_gain_headroom_v(p))}


def low_gain_swing_ratio(p, input_dbm):
    return low_gain_swing(p, input_dbm)["ratio"]


def low_tone_admittance(p):
    return np.array(p["low_tone_input_s"]) + 1j * angular_frequency(p) * np.array(p["low_tone_input_f"])


def low_gain_core_change(p, amplitude):
    """lna_core's own compression in low gain at this gate-source amplitude, and the change in the
    admittance at g, both against the weakest tone of the one-tone fixtures and interpolated between
    them. Refuses an amplitude beyond the strongest tone."""
    gate_source = np.array(p["low_tone_gate_source_v"])
    if amplitude > gate_source[-1]:
        raise ReadoutError(f"a gate-source amplitude of {amplitude:.4f} V lies beyond the strongest low-gain tone, "
                           f"{gate_source[-1]:.4f} V")
    transfer = np.array(p["low_tone_drain_v"]) / gate_source
    admittance = low_tone_admittance(p)
    amplitude = max(amplitude, gate_source[0])
    compression = np.interp(amplitude, gate_source, transfer) / transfer[0]
    change = complex(np.interp(amplitude, gate_source, admittance.real) - admittance[0].real,
                     np.interp(amplitude, gate_source, admittance.imag) - admittance[0].imag)
    return compression, change


def low_gain_tone_swing(p, input_dbm, steps=40):
    """One tone in low gain on lna_core's own large-signal fixtures: the gate-source amplitude at which
    the model's input network, loaded at g by the fixture's change in admittance at that amplitude,
    gives back that amplitude (found by bisection), and the gain over its small-signal value from that
    amplitude and the core's own compression."""
    emf = dbm_to_emf(input_dbm)
    small = abs(gate_voltage_gain(p, low_gain=True)) * emf

    def gate_amplitude(change):
        network = amplifier(p, low_gain=True)
        network.add_shunt("g", "vss_die", change)
        voltages = network.solve([("node", "rf_in", 1 / SOURCE_RESISTANCE)])
        return abs(voltages["gate_internal"] - voltages["s"]) * emf

    low, high = 0.0, float(p["low_tone_gate_source_v"][-1])
    if high < gate_amplitude(low_gain_core_change(p, high)[1]):
        raise ReadoutError(f"at {input_dbm:.2f} dBm the gate-source amplitude lies beyond the strongest low-gain "
                           f"tone, {high:.4f} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if middle < gate_amplitude(low_gain_core_change(p, middle)[1]):
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    compression, change = low_gain_core_change(p, amplitude)
    return {"gate_v": amplitude, "input": amplitude / small, "core": compression, "change_s": change,
            "ratio": amplitude / small * compression}


def low_gain_tone_ratio(p, input_dbm):
    return low_gain_tone_swing(p, input_dbm)["ratio"]


def iip3_low_dbm(p):
    """Low-gain input intercept of M1's gm3 alone, referred to the source EMF through the low-gain gate
    voltage gain. The output stage's cubic is left out, because its two-tone fixture runs in normal
    mode, and in low gain the drain swings less by the cascode's ratio."""
    if p["gm3_a_v3"] == 0:
        raise ReadoutError("M1 has no third-order term, so the low-gain intercept is not defined")
    return emf_to_dbm(m1_ip3_v(p) / abs(gate_voltage_gain(p, low_gain=True)))


def p1db_dbm(p, low_dbm=-60.0, high_dbm=20.0, steps=60, low_gain=False, ratio=None):
    """Input power at which the gain has first fallen by 1 dB, by bisection. ratio gives the gain over
    its small-signal value at a level; by default it is gain_ratio, or low_gain_ratio in low gain."""
    ratio_of = ratio or (low_gain_ratio if low_gain else gain_ratio)

    def drop_db(dbm):
        ratio = ratio_of(p, dbm)
        return math.inf if ratio <= 0 else -20 * math.log10(ratio)

    if drop_db(low_dbm) >= COMPRESSION_DB:
        raise ReadoutError(f"the gain has fallen by {COMPRESSION_DB} dB already at {low_dbm} dBm")

    # Bracket the first crossing in steps, because with a positive gm3 the fitted cubic grows without
    # bound far beyond its fit window and takes the gain back up
    start = low_dbm
    while drop_db(min(start + SCAN_STEP_DB, high_dbm)) < COMPRESSION_DB:
        start += SCAN_STEP_DB
        if start >= high_dbm:
            raise ReadoutError(f"the gain does not fall by {COMPRESSION_DB} dB between {low_dbm} and {high_dbm} dBm")
    low_dbm, high_dbm = start, min(start + SCAN_STEP_DB, high_dbm)
    for _ in range(steps):
        middle = (low_dbm + high_dbm) / 2
        if drop_db(middle) < COMPRESSION_DB:
            low_dbm = middle
        else:
            high_dbm = middle
    return (low_dbm + high_dbm) / 2


# Test-mode detector

def detector_difference_mv(p, output_dbm):
    """det_p - det_n for a tone into the load, by the pair's square law: half the DC curvature of its
    differential output times the squared amplitude at its gate."""
    amplitude = p["detector_coupling"] * math.sqrt(2 * LOAD_RESISTANCE * 1e-3 * 10 ** (output_dbm / 10))
    return 1e3 * p["detector_curvature_v"] / 2 * amplitude ** 2


def detector_error_db(p, curve, tone_dbm=TEST_TONE_DBM):
    """S21 inferred through the conversion curve less the model's normal-mode S21."""
    output_dbm = tone_dbm + 20 * math.log10(abs(s21(p, test_mode=True)))
    inferred_dbm = output_power(curve, detector_difference_mv(p, output_dbm))
    return inferred_dbm - tone_dbm - s21_db(p)


# Figures

def figures(p, curve=None, omitted=None):
    """Every figure of the model, by name. A figure that the circuit does not reach, such as a 1 dB
    compression point where the gain only expands, goes into omitted with its reason."""
    values = {
        "model_s21_db": s21_db(p),
        "model_s11_db": s11_db(p),
        "model_nf_db": nf_db(p),
        "gm_ms": p["gm_s"] * 1e3,
        "gm2_ma_v2": p["gm2_a_v2"] * 1e3,
        "gm3_ma_v3": p["gm3_a_v3"] * 1e3,
        "channel_gamma": channel_gamma(p),
        "gate_voltage_gain": abs(gate_voltage_gain(p)),
        "drain_voltage_gain": abs(drain_voltage_gain(p)),
        "m1_ip3_v": m1_ip3_v(p),
        "output_ip3_v": output_ip3_v(p),
        "drain_headroom_v": drain_headroom_v(p),
        "output_limit_dbm": output_limit_dbm(p),
        "iip3_dbm": iip3_dbm(p),
    }
    try:
        values["p1db_dbm"] = p1db_dbm(p)
    except ReadoutError as error:
        if omitted is None:
            raise
        omitted["p1db_dbm"] = str(error)
    if curve is not None:
        values["detector_error_db"] = detector_error_db(p, curve)

    # Low gain
    values["model_s21_low_db"] = s21_db(p, low_gain=True)
    values["model_s11_low_db"] = s11_db(p, low_gain=True)
    values["model_step_db"] = values["model_s21_db"] - values["model_s21_low_db"]
    values["m1_current_ma"] = p["m1_current_a"] * 1e3
    values["gate_voltage_gain_low"] = abs(gate_voltage_gain(p, low_gain=True))
    values["drain_voltage_gain_low"] = abs(drain_voltage_gain(p, low_gain=True))
    values["drain_headroom_low_v"] = low_gain_headroom_v(p)
    values["iip3_low_dbm"] = iip3_low_dbm(p)

    # Low-gain compression on the core's one-tone fixtures, and beside it those on the swept transfer
    # with M2a's knee and at M1's bias current
    for name, options in (("p1db_low_dbm", {"ratio": low_gain_tone_ratio}),
                          ("p1db_low_swept_dbm", {"ratio": low_gain_swing_ratio}),
                          ("p1db_low_clip_dbm", {"low_gain": True})):
        try:
            values[name] = p1db_dbm(p, **options)
        except ReadoutError as error:
            if omitted is None:
                raise
            omitted[name] = str(error)
    return values
