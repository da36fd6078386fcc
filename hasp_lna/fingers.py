"""RF device fingers merged."""

import re
import sys
from pathlib import Path

from hasp_lna import ReadoutError, read_text

RF_MODELS = ("sg13_lv_nmos",)
GEOMETRY = ("ad", "as", "pd", "ps", "w")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+=\S+)*)\s*$", re.IGNORECASE)


def parse_value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ReadoutError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line, where):
    """Nets, model and parameters of an instance line, or None for any other line."""
    match = DEVICE.match(line)
    if not match or match.group(5) not in RF_MODELS:
        return None
    parameters = dict(pair.split("=", 1) for pair in match.group(6).split())
    if parameters.get("rfmode") != "1":
        return None
    missing = [key for key in GEOMETRY + ("l",) if key not in parameters]
    if missing:
        raise ReadoutError(f"{where}: RF device lacks {', '.join(missing)}")
    if parameters.get("ng", "1") != "1":
        raise ReadoutError(f"{where}: RF device is already multi-finger (ng={parameters['ng']})")
    return match.group(1, 2, 3, 4), parameters


def merge_fingers(text, where="netlist"):
    """The netlist with the one-finger RF devices of each gate, bulk, length and channel as one device.

    The fingers' drain and source areas and perimeters add up, taken in the orientation of the
    first finger, because the extraction writes half of them with drain and source swapped.
    """
    lines = text.splitlines()
    groups = {}
    kept = []
    for number, line in enumerate(lines, 1):
        device = parse_device(line, f"{where}:{number}")
        if device is None:
            kept.append(line)
            continue
        (drain, gate, source, bulk), parameters = device
        key = (gate, bulk, parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"slot": len(kept), "drain": drain, "source": source, "fingers": 0,
                           "rest": {k: v for k, v in parameters.items() if k not in GEOMETRY + ("l", "ng")},
                           **{name: 0.0 for name in GEOMETRY}}
            kept.append(None)
        group = groups[key]
        if group["rest"] != {k: v for k, v in parameters.items() if k not in GEOMETRY + ("l", "ng")}:
            raise ReadoutError(f"{where}:{number}: finger parameters differ from the first finger's")
        flipped = drain != group["drain"]
        values = {name: parse_value(parameters[name], f"{where}:{number}") for name in GEOMETRY}
        group["ad"] += values["as" if flipped else "ad"]
        group["as"] += values["ad" if flipped else "as"]
        group["pd"] += values["ps" if flipped else "pd"]
        group["ps"] += values["pd" if flipped else "ps"]
        group["w"] += values["w"]
        group["fingers"] += 1
    if not groups:
        raise ReadoutError(f"{where}: no one-finger RF device to merge")

    # Write each group back in the place of its first finger
    for index, (key, group) in enumerate(groups.items()):
        gate, bulk, length, _ = key
        rest = " ".join(f"{name}={value}" for name, value in group["rest"].items())
        kept[group["slot"]] = (
            f"XRF{index} {group['drain']} {gate} {group['source']} {bulk} {RF_MODELS[0]} "
            f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
            f"w={group['w']:.6g} l={length} ng={group['fingers']} {rest}".rstrip())
    return "\n".join(kept) + "\n", {key: group["fingers"] for key, group in groups.items()}


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m hasp_lna.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        text, groups = merge_fingers(read_text(source, "extracted netlist is missing"), str(source))
    except ReadoutError as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 1
    for (gate, bulk, length, channel), fingers in groups.items():
        print(f"fingers: {fingers} fingers of L {length} on gate {gate} ({' '.join(sorted(channel))}) "
              "merged into one device")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {source.name} with the fingers of each RF device merged, written by "
              "hasp_lna.fingers from signoff's extraction\n")
    target.write_text(header + text)
    print(f"fingers: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
