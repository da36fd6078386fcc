"""RF device fingers merged into the schematic's instances."""

import argparse
import re
import sys
from pathlib import Path

from hasp_lna import ReadoutError, logical_lines, read_text

RF_MODELS = ("sg13_lv_nmos",)
GEOMETRY = ("ad", "as", "pd", "ps", "w")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+=\S+)*)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+[^\s=]+)*)", re.IGNORECASE)


def parse_value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ReadoutError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line, where):
    """Name, nets and parameters of an RF instance line (rfmode=1), or None for any other line."""
    match = DEVICE.match(line)
    if not match or match.group(6) not in RF_MODELS:
        return None
    parameters = dict(pair.split("=", 1) for pair in match.group(7).split())
    if parameters.get("rfmode") != "1":
        return None
    return match.group(1), match.group(2, 3, 4, 5), parameters


def group_key(gate, bulk, length, drain, source):
    return gate, bulk, length, frozenset((drain, source))


def describe(key):
    gate, bulk, length, channel = key
    return f"gate {gate}, channel {' '.join(sorted(channel))}, bulk {bulk}, L {length}"


def netlist_nets(lines):
    """Every net named on a device line or on the subcircuit line."""
    nets = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        subckt = SUBCKT.match(line)
        if subckt:
            nets.update(subckt.group(2).split())
        elif fields[0][0].upper() in "XCRLM" and not fields[0].startswith("."):
            nets.update(field for field in fields[1:] if "=" not in field)
    return nets


def read_schematic(text, where="schematic"):
    """The schematic's RF devices, grouped by gate, bulk, length and channel nets.

    Each group gives its instance names, instance count and fingers per instance. Instances of one
    group must agree in size, because the extraction cannot tell them apart.
    """
    groups = {}
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        device = parse_device(line, f"{where}:{number}")
        if device is None:
            continue
        name, (drain, gate, source, bulk), parameters = device
        place = f"{where}:{number}"
        missing = [key for key in ("w", "l") if key not in parameters]
        if missing:
            raise ReadoutError(f"{place}: {name} lacks {', '.join(missing)}")
        if parse_value(parameters.get("m", "1"), place) != 1:
            raise ReadoutError(f"{place}: {name} has m={parameters['m']}; draw separate instances instead")
        fingers = int(parse_value(parameters.get("ng", "1"), place))
        width = parse_value(parameters["w"], place)
        key = group_key(gate, bulk, parameters["l"], drain, source)
        group = groups.setdefault(key, {"names": [], "drain": drain, "source": source,
                                        "fingers": fingers, "finger_width": width / fingers})
        if fingers != group["fingers"] or abs(width / fingers / group["finger_width"] - 1) > 1e-6:
            raise ReadoutError(f"{place}: {name} differs in size from {group['names'][0]} on the same nets")
        group["names"].append(name)
    if not groups:
        raise ReadoutError(f"{where}: no RF device (rfmode=1) in the schematic")
    return groups, netlist_nets(lines)


def read_fingers(lines, where):
    """Magic's one-finger RF devices, grouped by gate, bulk, length and channel nets."""
    groups = {}
    kept = []
    for number, line in enumerate(lines, 1):
        place = f"{where}:{number}"
        device = parse_device(line, place)
        if device is None:
            kept.append(line)
            continue
        _, (drain, gate, source, bulk), parameters = device
        missing = [key for key in GEOMETRY + ("l",) if key not in parameters]
        if missing:
            raise ReadoutError(f"{place}: RF device lacks {', '.join(missing)}")
        if parameters.get("ng", "1") != "1":
            raise ReadoutError(f"{place}: RF device is already multi-finger (ng={parameters['ng']})")
        rest = {k: v for k, v in parameters.items() if k not in GEOMETRY + ("l", "ng")}
        key = group_key(gate, bulk, parameters["l"], drain, source)
        if key not in groups:
            groups[key] = {"slot": len(kept), "rest": rest, "fingers": [], "place": place}
            kept.append(None)
        if groups[key]["rest"] != rest:
            raise ReadoutError(f"{place}: finger parameters differ from the first finger's")
        values = {name: parse_value(parameters[name], place) for name in GEOMETRY}
        groups[key]["fingers"].append((drain, values))
    if not groups:
        raise ReadoutError(f"{where}: no one-finger RF device to merge")
    return groups, kept


def net_fits(extracted, schematic, mapping, extracted_nets, schematic_nets):
    """Whether an extracted net can stand for a schematic net under the mapping so far.

    A net of the same name fits. Magic names an unlabelled net after its place, so a net whose name
    the schematic does not have may stand for a schematic net that the extraction does not name.
    """
    if extracted in mapping:
        return mapping[extracted] == schematic
    if schematic in mapping.values():
        return False
    return extracted == schematic or (extracted not in schematic_nets and schematic not in extracted_nets)


def pairings(extracted_key, schematic_key, mapping, extracted_nets, schematic_nets):
    """Every way the nets of an extracted group can stand for those of a schematic group."""
    gate, bulk, length, channel = extracted_key
    s_gate, s_bulk, s_length, s_channel = schematic_key
    if length != s_length or len(channel) != len(s_channel):
        return []
    found = []
    channel, s_channel = sorted(channel), sorted(s_channel)
    orders = [s_channel] if len(s_channel) == 1 else [s_channel, s_channel[::-1]]
    for order in orders:
        trial = dict(mapping)
        fits = True
        for extracted, schematic in zip([gate, bulk] + channel, [s_gate, s_bulk] + list(order)):
            if not net_fits(extracted, schematic, trial, extracted_nets, schematic_nets):
                fits = False
                break
            trial[extracted] = schematic
        if fits and trial not in found:
            found.append(trial)
    return found


def match_groups(extracted_keys, schematic_keys, extracted_nets, schematic_nets):
    """One schematic group for each extracted group, with consistent net names, or a ReadoutError."""
    solutions = []

    def search(index, mapping, used, chosen):
        if len(solutions) > 1:
            return
        if index == len(extracted_keys):
            solutions.append((dict(chosen), mapping))
            return
        key = extracted_keys[index]
        for candidate in schematic_keys:
            if candidate in used:
                continue
            for trial in pairings(key, candidate, mapping, extracted_nets, schematic_nets):
                chosen[key] = candidate
                search(index + 1, trial, used | {candidate}, chosen)
                del chosen[key]

    search(0, {}, frozenset(), {})
    if not solutions:
        # Name the first group that nothing in the schematic can stand for
        for key in extracted_keys:
            if not any(pairings(key, candidate, {}, extracted_nets, schematic_nets) for candidate in schematic_keys):
                raise ReadoutError(f"no schematic device matches the extracted RF group on {describe(key)}")
        raise ReadoutError("the extracted RF groups cannot all be matched to schematic devices at once")
    if len(solutions) > 1:
        raise ReadoutError("the extracted RF groups match the schematic devices in more than one way")
    chosen, mapping = solutions[0]
    left = [key for key in schematic_keys if key not in chosen.values()]
    if left:
        raise ReadoutError(f"no extracted RF fingers for the schematic's devices on {describe(left[0])}")
    return chosen, mapping


def read_subckts(texts):
    """Every .subckt of the given netlists: name to (ports, body lines)."""
    subckts = {}
    for where, text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                if words[1] in subckts:
                    raise ReadoutError(f"{where}: .subckt {words[1]} is defined twice")
                current = words[1]
                subckts[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(line)
    return subckts


def instance_lines(body):
    """Each line of a subcircuit body that places a subcircuit: name, nets, cell and parameters."""
    found = []
    for line in body:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        found.append((words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]))
    return found


def flatten(texts, top):
    """A cell's netlist with every subcircuit of the given netlists expanded in place.

    Nets and device names inside an instance x1 are written x1_n, as signoff's flat extraction
    writes them, and a device X2 inside x1 becomes Xx1_2. Lines that place a subcircuit the
    netlists do not define, such as a kit cell, are kept as devices.
    """
    subckts = read_subckts(texts)
    if top not in subckts:
        raise ReadoutError(f"no .subckt {top} in {', '.join(where for where, _ in texts)}")
    ports = subckts[top][0]
    lines = [f".subckt {top} {' '.join(ports)}"]

    def expand(cell, nets, prefix, depth):
        if depth > 20:
            raise ReadoutError(f"subcircuit {cell} places itself")
        for name, instance_nets, model, rest in instance_lines(subckts[cell][1]):
            mapped = [nets.get(net, f"{prefix}{net}") for net in instance_nets]
            if model in subckts:
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(mapped):
                    raise ReadoutError(f"{name} places {model} with {len(mapped)} nets, it has {len(inner_ports)} ports")
                expand(model, dict(zip(inner_ports, mapped)), f"{prefix}{name}_", depth + 1)
            else:
                flat_name = f"X{prefix}{name[1:]}" if prefix else name
                lines.append(" ".join([flat_name] + mapped + [model] + rest))

    expand(top, {port: port for port in ports}, "", 0)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def merge_fingers(text, schematic_text, where="netlist", schematic_where="schematic"):
    """The netlist with each group of one-finger RF devices written as the schematic's instances.

    A group's drain and source areas and perimeters are summed on the net that stands for the
    schematic's drain, because the extraction writes half of the fingers with drain and source
    swapped, and then split evenly over the instances.
    """
    schematic, schematic_nets = read_schematic(schematic_text, schematic_where)
    lines = text.splitlines()
    groups, kept = read_fingers(lines, where)
    chosen, mapping = match_groups(list(groups), list(schematic), netlist_nets(lines), schematic_nets)

    summary = []
    for key, group in groups.items():
        target = schematic[chosen[key]]
        names = target["names"]
        total = len(group["fingers"])
        if total % len(names):
            raise ReadoutError(
                f"{where}: {total} fingers on {describe(key)} do not divide into the {len(names)} instances "
                f"of the schematic ({', '.join(names)})")
        per_instance = total // len(names)
        if per_instance != target["fingers"]:
            raise ReadoutError(
                f"{where}: {total} fingers on {describe(key)} make {len(names)} instances of {per_instance}, "
                f"where the schematic has {target['fingers']} ({', '.join(names)})")

        # Sum each side on the net that stands for the schematic's drain
        drain = next(net for net in key[3] if mapping[net] == target["drain"]) if len(key[3]) == 2 else None
        sums = dict.fromkeys(GEOMETRY, 0.0)
        for finger_drain, values in group["fingers"]:
            flipped = drain is not None and finger_drain != drain
            sums["ad"] += values["as" if flipped else "ad"]
            sums["as"] += values["ad" if flipped else "as"]
            sums["pd"] += values["ps" if flipped else "pd"]
            sums["ps"] += values["pd" if flipped else "ps"]
            sums["w"] += values["w"]
        if abs(sums["w"] / total / target["finger_width"] - 1) > 0.01:
            raise ReadoutError(f"{where}: fingers on {describe(key)} are {sums['w'] / total * 1e6:.3g} um wide, "
                               f"where the schematic's are {target['finger_width'] * 1e6:.3g} um")

        # Write the instances in the place of the group's first finger
        gate, bulk, length, channel = key
        drain = drain or next(iter(channel))
        source = next((net for net in channel if net != drain), drain)
        rest = " ".join(f"{name}={value}" for name, value in group["rest"].items())
        share = {name: value / len(names) for name, value in sums.items()}
        kept[group["slot"]] = "\n".join(
            f"XRF_{name[1:]} {drain} {gate} {source} {bulk} {RF_MODELS[0]} "
            f"ad={share['ad']:.6g} pd={share['pd']:.6g} as={share['as']:.6g} ps={share['ps']:.6g} "
            f"w={share['w']:.6g} l={length} ng={per_instance} {rest}".rstrip()
            for name in names)
        summary.append((key, total, names, per_instance))
    return "\n".join(kept) + "\n", summary


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m hasp_lna.fingers",
                                     description="Merge the RF fingers of an extracted netlist into the schematic's "
                                                 "instances")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--top", help="the cell to flatten from the schematic, for an extraction of a level above "
                                      "the leaf cells")
    parser.add_argument("--cells", type=Path, nargs="+", default=[],
                        help="netlists of the subcircuits that the top cell places")
    try:
        args = parser.parse_args(arguments)
    except SystemExit as stop:
        return stop.code
    source, schematic, target = args.extracted, args.schematic, args.merged
    try:
        schematic_text = read_text(schematic, "schematic netlist is missing")
        if args.top:
            texts = [(str(schematic), schematic_text)]
            texts += [(str(path), read_text(path, "cell netlist is missing")) for path in args.cells]
            schematic_text = flatten(texts, args.top)
            print(f"fingers: {args.top} flattened from {', '.join(where for where, _ in texts)}")
        text, summary = merge_fingers(read_text(source, "extracted netlist is missing"), schematic_text,
                                      str(source), str(schematic))
    except ReadoutError as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 1
    for key, total, names, per_instance in summary:
        print(f"fingers: {total} fingers on {describe(key)} written as {len(names)} x {per_instance} "
              f"({', '.join(names)})")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {source.name} with the fingers of each RF device merged into the instances of "
              f"{schematic.name}, written by hasp_lna.fingers from signoff's extraction\n")
    target.write_text(header + text)
    print(f"fingers: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
