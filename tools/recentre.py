"""Input match re-centred on the extracted core"""

import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hasp_lna import ReadoutError  # noqa: E402
from hasp_lna.noise import nf_db  # noqa: E402
from hasp_lna.sparams import readouts  # noqa: E402
from hasp_lna.touchstone import point_at, read_s2p  # noqa: E402

CONFIG = "signoff/hasp-lna.toml"
WORK = ROOT / "build/recentre"
RESULTS = ROOT / "results/recentre.md"
TABLE = ROOT / "results/recentre.csv"
CORNERS = ["typ", "slow_hot", "fast_cold", "slow_cold"]

# Grid of the sweep: Lg and Ls in nH, Cext as the side of its square cmim in um
LG_NH = [6.0, 6.5, 7.0, 7.5]
LS_NH = [0.1, 0.15, 0.2, 0.25]
CEXT_UM = [13.0, 14.0, 15.0, 16.0]

# Targets of the second release, on the extracted core
S21_MIN_DB = 12.5
S11_MAX_DB = -12.0
NF_TYP_MAX_DB = 2.0
NF_MAX_DB = 2.7
S12_MAX_DB = -30.0

# Guard band on S11 and S21 for mismatch and for Cext's plates, which the sweep does not redraw
GUARD_DB = 1.0

COIL_LG = re.compile(r"^(xlg rf_in g coil l=)\S+", re.MULTILINE)
COIL_LS = re.compile(r"^(xls s \S+ coil l=)\S+", re.MULTILINE)
CEXT = re.compile(r"^(X\S+ gate s cap_cmim) l=\S+ w=\S+", re.MULTILINE)


def substitute(pattern, replacement, text, what):
    text, count = pattern.subn(replacement, text)
    if count != 1:
        raise ReadoutError(f"the deck holds {count} lines of {what}, not one")
    return text


def templates(corner):
    """Decks that signoff writes for the sp and noise benches at a corner, copied into the sweep"""
    for bench in ("sp", "noise"):
        out = WORK / "signoff" / f"{bench}_{corner}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        print("recentre: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReadoutError(f"signoff sim {bench} at {corner} exited with {result.returncode}: "
                               f"{result.stderr.strip()}")
        source = out / "spec" / bench / corner
        target = WORK / "templates" / bench / corner
        target.mkdir(parents=True, exist_ok=True)
        for name in ("run.sp", "cells.spice"):
            shutil.copy(source / name, target / name)
        shutil.copy(out / "spice" / ".spiceinit", target / ".spiceinit")


def run_point(point):
    """Figures of one point at one corner"""
    lg, ls, cext, corner = point
    figures = {"lg_nh": lg, "ls_nh": ls, "cext_um": cext, "corner": corner}
    folder = WORK / "points" / f"lg{lg:g}_ls{ls:g}_cext{cext:g}_{corner}"
    for bench in ("sp", "noise"):
        source = WORK / "templates" / bench / corner
        run = folder / bench
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / ".spiceinit", run / ".spiceinit")
        deck = substitute(COIL_LG, rf"\g<1>{lg:g}n", (source / "run.sp").read_text(), "Lg")
        deck = substitute(COIL_LS, rf"\g<1>{ls:g}n", deck, "Ls")
        cells = substitute(CEXT, rf"\1 l={cext:g}u w={cext:g}u", (source / "cells.spice").read_text(), "Cext")
        (run / "run.sp").write_text(deck)
        (run / "cells.spice").write_text(cells)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReadoutError(f"ngspice exited with {result.returncode} in {run}")
        if bench == "sp":
            figures.update(readouts(run / "band.s2p", run / "wide.s2p"))
            band = read_s2p(run / "band.s2p")
            index = point_at(band, 2.4e9)
            figures["s12_db"] = float(20 * np.log10(abs(band.s[index, 0, 1])))
        else:
            figures["nf_db"] = nf_db(run / "noise_spectrum.txt")
    shutil.rmtree(folder)
    return figures


def worst(rows):
    """Worst figure over the corners of each point"""
    points = {}
    for row in rows:
        points.setdefault((row["lg_nh"], row["ls_nh"], row["cext_um"]), {})[row["corner"]] = row
    summary = []
    for (lg, ls, cext), corners in points.items():
        if sorted(corners) != sorted(CORNERS):
            raise ReadoutError(f"point Lg {lg} nH, Ls {ls} nH, Cext {cext} um lacks a corner")
        summary.append({
            "lg_nh": lg, "ls_nh": ls, "cext_um": cext,
            "s11_db": max(row["s11_db"] for row in corners.values()),
            "s21_db": min(row["s21_db"] for row in corners.values()),
            "s12_db": max(row["s12_db"] for row in corners.values()),
            "nf_typ_db": corners["typ"]["nf_db"],
            "nf_db": max(row["nf_db"] for row in corners.values()),
            "mu_min": min(row["mu_min"] for row in corners.values()),
        })
    return summary


def margin(point):
    """Least margin in dB of a point to the four targets, negative where one is missed"""
    return min(point["s21_db"] - S21_MIN_DB, NF_TYP_MAX_DB - point["nf_typ_db"],
               NF_MAX_DB - point["nf_db"], S11_MAX_DB - point["s11_db"])


def meets(point):
    return margin(point) >= 0


def guarded(point):
    return (meets(point) and point["s21_db"] >= S21_MIN_DB + GUARD_DB
            and point["s11_db"] <= S11_MAX_DB - GUARD_DB)


def write_record(rows, summary, chosen):
    with TABLE.open("w", newline="") as handle:
        handle.write("# written by tools/recentre.py (make recentre)\n")
        names = ["lg_nh", "ls_nh", "cext_um", "corner", "s21_db", "s11_db", "s12_db", "nf_db", "mu_min"]
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})

    ranked = sorted(summary, key=lambda point: (not guarded(point), point["nf_typ_db"]))
    lines = [
        "<!-- written by tools/recentre.py (make recentre) -->",
        "",
        "# Input match re-centred on the extracted core",
        "",
        f"The sweep runs the sp and noise benches on the extracted lna_core, with its fingers merged, at "
        f"{', '.join(CORNERS)} for each Lg, Ls and Cext of the grid ({len(summary)} points, "
        f"{len(rows) * 2} ngspice runs). Lg and Ls are the lumped coils of the analog top, and Cext is "
        "the square cmim from the M1 gate to its source, given by its side. Cext is changed on its device "
        "line of the extracted netlist only, so its plates' wiring stays as drawn. A point meets the targets "
        f"when its worst S21 is at least {S21_MIN_DB} dB, its NF is at most {NF_TYP_MAX_DB} dB at typ and "
        f"{NF_MAX_DB} dB at every corner, and its worst S11 in band is at most {S11_MAX_DB} dB. Of the "
        f"points that also keep {GUARD_DB:g} dB in hand on S11 and S21, the one with the lowest NF at typ "
        "is chosen.",
        "",
    ]
    if chosen is None:
        lines += ["No point of the grid meets the targets.", ""]
    else:
        lines += [f"Chosen: Lg {chosen['lg_nh']:g} nH, Ls {chosen['ls_nh']:g} nH and Cext "
                  f"{chosen['cext_um']:g} um square.", ""]
    lines += ["Worst over the four corners, best points first:", "",
              "| Lg (nH) | Ls (nH) | Cext (um) | S11 (dB) | S21 (dB) | S12 (dB) | NF typ (dB) | NF (dB) | "
              "least mu | least margin (dB) | guarded |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in ranked[:15]:
        lines.append(f"| {point['lg_nh']:g} | {point['ls_nh']:g} | {point['cext_um']:g} | "
                     f"{point['s11_db']:.2f} | {point['s21_db']:.2f} | {point['s12_db']:.2f} | "
                     f"{point['nf_typ_db']:.2f} | {point['nf_db']:.2f} | {point['mu_min']:.3f} | "
                     f"{margin(point):.2f} | {'yes' if guarded(point) else 'no'} |")
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()

    shutil.rmtree(WORK, ignore_errors=True)
    try:
        # Write each corner's decks once
        for corner in CORNERS:
            templates(corner)

        # Run every point at every corner
        points = list(itertools.product(LG_NH, LS_NH, CEXT_UM, CORNERS))
        print(f"recentre: {len(points)} points and corners, {arguments.jobs} at once", flush=True)
        rows = []
        with ThreadPoolExecutor(arguments.jobs) as pool:
            for number, row in enumerate(pool.map(run_point, points), 1):
                rows.append(row)
                if number % 20 == 0:
                    print(f"recentre: {number} of {len(points)} done", flush=True)

        # Pick and write the record
        summary = worst(rows)
        candidates = [point for point in summary if guarded(point)]
        chosen = min(candidates, key=lambda point: point["nf_typ_db"]) if candidates else None
        write_record(rows, summary, chosen)
    except (ReadoutError, OSError) as error:
        print(f"recentre: error: {error}", file=sys.stderr)
        return 1
    if any(math.isnan(row[key]) for row in rows for key in ("s11_db", "s21_db", "nf_db")):
        print("recentre: error: a figure is not a number", file=sys.stderr)
        return 1
    print(f"recentre: wrote {RESULTS} and {TABLE}")
    if chosen is None:
        print("recentre: no point meets the targets", file=sys.stderr)
        return 1
    print(f"recentre: chosen Lg {chosen['lg_nh']:g} nH, Ls {chosen['ls_nh']:g} nH, Cext {chosen['cext_um']:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
