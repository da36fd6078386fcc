"""Detector conversion curve."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from hasp_lna import ReadoutError
from hasp_lna.digest import run_digest
from hasp_lna.detector import CONFIG, CURVE, READINGS, project_kit, read_readings, write_curve

BENCH = "testmode"
CORNER = "typ"
TONES_DBM = tuple(-45.0 + 2.5 * step for step in range(11))
TONE_TOLERANCE_DB = 0.05
WORK = Path("build/curve")


def load_config(root):
    """The project's configuration merged with the files it includes, as signoff reads them."""
    merged = {}
    path = root / CONFIG
    while True:
        config = tomllib.loads(path.read_text(encoding="utf-8"))
        for key, value in config.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif key != "include":
                merged.setdefault(key, value)
        if "include" not in config:
            return merged
        path = root / config["include"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(name, table, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return lines


def cell_lines(config):
    """The cells, their layout keys, the variables they name and the spice options, as TOML lines."""
    lines = []
    for name in ("vars", "library", "spice"):
        if name in config:
            lines += toml_table(name, config[name]) + [""]
    for cell in config.get("cell", []):
        lines += toml_table("cell", cell, array=True) + [""]
    return lines


def one_bench_config(config, corner_names, reason, bench, spec):
    """A configuration of the project's cells and options at some corners, with one bench and one row.

    Returns its TOML text and the corners it holds, and refuses corner names that the project lacks.
    """
    corners = [corner for corner in config["corner"] if corner["name"] in corner_names]
    missing = [name for name in corner_names if name not in [corner["name"] for corner in corners]]
    if missing:
        raise ReadoutError("the configuration lacks the corners " + ", ".join(missing))
    lines = [f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("models", {"no_liberty": reason}) + [""]
    for corner in corners:
        lines += toml_table("corner", corner, array=True) + [""]
    lines += cell_lines(config)
    lines += toml_table("bench", bench, array=True) + [""]
    lines += toml_table("spec", spec, array=True)
    return "\n".join(lines) + "\n", corners


def netlist_words(config):
    """Which cells a configuration simulates as extracted from their layouts."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "schematic netlists"
    listed = config.get("library", {}).get("cells", [])
    names = ", ".join(drawn[:-1]) + " and " + drawn[-1] if len(drawn) > 1 else drawn[0]
    if all(cell in drawn for cell in listed):
        return (f"with {names} extracted from their layouts (capacitance only) and the kit's standard cells "
                "from the kit's netlists")
    return f"with {names} extracted from their layouts (capacitance only) and the other cells as schematics"


def curve_config(config):
    """A configuration that runs the test-mode deck alone, at the typical corner, without its readout."""
    corner = next((entry for entry in config.get("corner", []) if entry["name"] == CORNER), None)
    bench = next((entry for entry in config.get("bench", []) if entry["name"] == BENCH), None)
    if corner is None or bench is None:
        raise ReadoutError(f"{CONFIG}: corner {CORNER} or bench {BENCH} is missing")
    lines = [f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("models", {"no_liberty": "the detector's conversion curve, from the project's "
                                                 "own cells and test-mode deck"}) + [""]
    lines += toml_table("corner", corner, array=True) + [""]
    lines += cell_lines(config)
    deck = {key: bench[key] for key in ("name", "deck", "command", "cell", "minutes", "may_fail") if key in bench}
    if "command" in deck:
        deck["command"] += " --readings-only"
    lines += toml_table("bench", deck, array=True) + [""]
    lines += toml_table("spec", {"name": "curve_difference", "figure": f"{BENCH}.det_diff_mv", "min": 0,
                                 "unit": "mV", "about": "tone-on less tone-off detector reading"},
                        array=True)
    return "\n".join(lines) + "\n", corner


def corner_words(corner):
    words = [corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
    passives = [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
    return ", ".join(words + (passives or ["passives typical"]))


def run_tones(root, config_path, out, tones, cores, log):
    """Run the deck once for each tone and stream signoff's report to the log."""
    command = ["signoff", "sim", str(config_path), BENCH, "--corner", CORNER, "-j", str(cores),
               "--out", str(out), "--at", "tone_dbm=" + ",".join(f"{tone:g}" for tone in tones)]
    print("curve: " + " ".join(command), flush=True)
    with subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            print("  " + line.rstrip(), flush=True)
            log.append(line.rstrip())
    if process.returncode != 0:
        raise ReadoutError(f"signoff sim exited with {process.returncode}")


def collect(out, tones, root):
    """Readings of every run, one for each requested tone, and the digest of the cells they simulated."""
    found = {}
    digests = set()
    for path in sorted((out / "spec" / BENCH).glob(f"*/{READINGS}")):
        digests.add(run_digest(path.parent, root))
        readings = read_readings(path)
        if "pout_dbm" not in readings:
            raise ReadoutError(f"{path}: readings lack pout_dbm")
        tone = min(tones, key=lambda requested: abs(requested - readings["tone_dbm"]))
        if abs(tone - readings["tone_dbm"]) > TONE_TOLERANCE_DB:
            raise ReadoutError(f"{path}: tone of {readings['tone_dbm']} dBm matches no requested tone")
        if tone in found:
            raise ReadoutError(f"{path}: a second run for the tone of {tone:g} dBm")
        found[tone] = readings
    missing = [f"{tone:g}" for tone in tones if tone not in found]
    if missing:
        raise ReadoutError(f"no readings for the tones {', '.join(missing)} dBm in {out}")

    # Refuse a sweep whose runs simulated different cells
    if len(digests) != 1:
        raise ReadoutError(f"the runs in {out} simulated {len(digests)} different sets of cells")
    return [found[tone] for tone in tones], digests.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the detector's conversion curve at the typical corner.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(CURVE), help="curve file, under the root")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()

    try:
        # Write the configuration for the sweep
        config = load_config(root)
        text, corner = curve_config(config)
        work = root / WORK
        work.mkdir(parents=True, exist_ok=True)
        config_path = work / "curve.toml"
        config_path.write_text(text, encoding="utf-8")
        print(f"curve: configuration {config_path.relative_to(root)}", flush=True)

        # Run the tones and read them back
        log = []
        run_tones(root, config_path.relative_to(root), WORK / "signoff", TONES_DBM, args.cores, log)
        runs, digest = collect(work / "signoff", TONES_DBM, root)
        print(f"curve: netlist digest {digest}", flush=True)
        for readings in runs:
            diff = readings["det_on_mv"] - readings["det_off_mv"]
            print(f"curve: tone {readings['tone_dbm']:7.2f} dBm  difference {diff:9.4f} mV  "
                  f"output {readings['pout_dbm']:7.2f} dBm", flush=True)

        # Write the curve and the sweep's report beside it
        header = {
            "generator": "hasp_lna.curve (make curve), the testmode bench (hasp_lna.testmode) through "
                         "signoff sim on the cells that signoff/hasp-lna.toml simulates, "
                         f"tones {TONES_DBM[0]:g} to {TONES_DBM[-1]:g} dBm",
            "kit": project_kit(root),
            "corner": corner_words(corner),
            "digest": digest,
            "maps": "det_diff_mv (tone on less tone off) to pout_dbm, the 2.4 GHz power into the "
                    "50 ohm load at rf_out in test mode, from the transient's Fourier component",
        }
        curve_path = root / args.out
        write_curve(curve_path, header,
                    [readings["tone_dbm"] for readings in runs],
                    [readings["det_on_mv"] - readings["det_off_mv"] for readings in runs],
                    [readings["pout_dbm"] for readings in runs])
        curve_path.with_suffix(".log").write_text("\n".join(log) + "\n", encoding="utf-8")
    except (ReadoutError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"curve: error: {error}", file=sys.stderr)
        return 1
    print(f"curve: wrote {curve_path.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
