"""Finger-regulated simultaneous noise and input matching sweep"""

import argparse
import cmath
import csv
import hashlib
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
Z0 = 50.0
DRAIN_CURRENT = 6e-3
LENGTH = "0.13u"

# Input network around the core, as placed in the package and the analog top
BOND_L, BOND_R = 1e-9, 0.2
PAD_C = 100e-15
LG_Q = 8.0

# M1's source coil returns through a pad and two coupled bond wires of its own to the board, and
# the paddle's four down-bonds in parallel carry the die's other returns
LS, LS_Q = 0.25e-9, 5.0
SOURCE_BONDS, SOURCE_BOND_K = 2, 0.5
PADDLE_L, PADDLE_R = 0.25e-9, 0.05
# Cin as drawn, two units, because one MIM device may not pass 5625 um2
CIN_SIDE = "57.28u"
CIN_UNITS = 2
CMIM_F_PER_UM2 = 1.5e-15

FINGERS = [8, 12, 16, 24, 32, 48, 64, 96]
FINGER_WIDTHS = [1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0]
CEXT_PF = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]
MAX_WIDTH_UM = 480.0

# M1 as parallel instances of these finger counts, where one divides the total. Eight instances
# bring the kit's fixed gate resistance down to 5 ohm, about half the loss resistance of Lg, and
# every further instance costs a guard ring of its own in the drawing.
FINGERS_PER_INSTANCE = [4, 8, 12, 16, 24, 32, 48, 64, 96]
MAX_INSTANCES = 8

# Share of the way from the conjugate input impedance to Zopt at which the source sits
SETTLE_SHARE = 0.5

# Bounds on the chosen point; a point whose bias loop could not reach 6 mA is left out
S11_PICK_DB = -14.0
LG_MAX = 6e-9
CURRENT_TOLERANCE = 0.03

# Mb is one finger of M1's width, so at least 32 fingers keep the mirror at 1:32 or more
MIN_FINGERS = 32

# Points within this NF of the lowest are taken as equal, and the smallest total width among them
# is picked. The NF surface is flat in the finger width once M1 is split, and a difference this small
# is below what the drawn layout moves, while a smaller device has less gate and junction capacitance.
NF_TIE_DB = 0.05

# Corners of the sweep: the typical one, and the slow, hot one on which the chosen point is run again
CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 125},
}

HEADER = """\
.lib {models}/cornerMOSlv.lib {mos}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.temp {temp}
"""

SPICEINIT = f"""\
set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
"""

# M1 and its cascode at the budget current. The gate is biased by a slow loop that holds
# the drain current, so each point sits at 6 mA; the 1 F capacitor opens the loop at RF.
CORE = """\
xcin1 core_in gate cap_cmim w={cin} l={cin}
xcin2 core_in gate cap_cmim w={cin} l={cin}
{cext}
xrb gate fbias 0 rppd w=0.5u l=10u b=0
{m1}
xm2 drn vdd mid die sg13_lv_nmos w={width}u l={length} ng={fingers} rfmode=1
vdd vdd 0 {vdd}
vsense vdd feed 0
lfeed feed drn 1u
cdc drn p2 1n
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
ls1 src sx {ls}
rls sx spad {ls_r}
cspad spad die {pad_c}
lsb1 spad sb1 {bond_l}
rsb1 sb1 0 {bond_r}
lsb2 spad sb2 {bond_l}
rsb2 sb2 0 {bond_r}
ksb lsb1 lsb2 {bond_k}
lpaddle die dx {paddle_l}
rpaddle dx 0 {paddle_r}
bloop bnode 0 v = 0.7 + 0.55*tanh(6000*({current} - i(vsense)))
rloop bnode fbias 1meg
cloop fbias 0 1
"""

# Port at the core input: device noise parameters and input impedance
AT_CORE = """\
frsnim point at the core input
{header}
v1 core_in 0 dc 0 ac 1 portnum 1 z0 50
{core}
.control
sp lin 3 2.39e9 2.41e9 1
let nfmin = real(NFmin[1])
let rn = real(Rn[1])
let gopt_re = real(SOpt[1])
let gopt_im = imag(SOpt[1])
let s11_re = real(S_1_1[1])
let s11_im = imag(S_1_1[1])
echo "nfmin_db = $&nfmin"
echo "rn = $&rn"
echo "gopt_re = $&gopt_re"
echo "gopt_im = $&gopt_im"
echo "s11_re = $&s11_re"
echo "s11_im = $&s11_im"
op
let id = i(vsense)
let vgs = v(gate) - v(src)
echo "id = $&id"
echo "vgs = $&vgs"
.endc
.end
"""

# Port at the pin: bond wire, pad and Lg in place, the match and NF that a 50 ohm source sees
AT_PIN = """\
frsnim point at the pin
{header}
v1 pin 0 dc 0 ac 1 portnum 1 z0 50
lbond pin bx {bond_l}
rbond bx pad {bond_r}
cpad pad die {pad_c}
lg pad gx {lg}
rlg gx core_in {lg_r}
{core}
.control
sp lin 3 2.39e9 2.41e9 1
let nf = real(NF[1])
let s11 = db(S_1_1[1])
let s21 = db(S_2_1[1])
echo "nf_db = $&nf"
echo "s11_db = $&s11"
echo "s21_db = $&s21"
.endc
.end
"""


def cext_line(cext_pf):
    if cext_pf <= 0:
        return "* no added gate-source capacitor"
    side = math.sqrt(cext_pf * 1e-12 / CMIM_F_PER_UM2)
    return f"xcext gate src cap_cmim w={side:.3f}u l={side:.3f}u"


def m1_lines(fingers, per_instance, finger_width):
    """M1 as separate instances, because m copies share one mismatch draw and ngspice can drop m"""
    width = f"{per_instance * finger_width:g}"
    return "\n".join(f"xm1_{index} mid gate src die sg13_lv_nmos w={width}u l={LENGTH} "
                     f"ng={per_instance} rfmode=1" for index in range(fingers // per_instance))


def core_text(fingers, per_instance, finger_width, cext_pf, corner):
    return CORE.format(
        cin=CIN_SIDE, cext=cext_line(cext_pf), m1=m1_lines(fingers, per_instance, finger_width),
        width=f"{fingers * finger_width:g}", length=LENGTH, fingers=fingers,
        vdd=CORNERS[corner]["vdd"], ls=LS, ls_r=OMEGA * LS / LS_Q, pad_c=PAD_C,
        bond_l=BOND_L, bond_r=BOND_R, bond_k=SOURCE_BOND_K,
        paddle_l=PADDLE_L, paddle_r=PADDLE_R, current=DRAIN_CURRENT)


def header(corner):
    return HEADER.format(models=MODELS, **CORNERS[corner])


def instance_counts(fingers):
    """Fingers per instance that divide the total into at most MAX_INSTANCES instances"""
    return [per for per in FINGERS_PER_INSTANCE
            if fingers % per == 0 and fingers // per <= MAX_INSTANCES]


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(("*", " ")):
            key, _, value = line.partition(" = ")
            try:
                values[key.strip()] = float(value.split(",")[0])
            except ValueError:
                pass
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}")
    return values


def refer_to_290k(figure_db, temp):
    """Noise figure referred to 290 K, because ngspice's .sp refers NF and NFmin to the circuit temperature"""
    factor = 10 ** (figure_db / 10)
    return 10 * math.log10(1 + (factor - 1) * (temp + 273.15) / 290.0)


def z_from_gamma(gamma):
    return Z0 * (1 + gamma) / (1 - gamma)


def source_impedance(lg):
    """Impedance that the 50 ohm source, bond wire, pad and Lg present at the core input"""
    z_bond = Z0 + BOND_R + 1j * OMEGA * BOND_L
    z_pad = 1 / (1j * OMEGA * PAD_C)
    z_node = z_bond * z_pad / (z_bond + z_pad)
    return z_node + OMEGA * lg / LG_Q + 1j * OMEGA * lg


def settle_lg(z_in, z_opt):
    """Lg that puts the source reactance between conj(Zin) and Zopt"""
    target = (-z_in.imag) + SETTLE_SHARE * (z_opt.imag - (-z_in.imag))
    best, best_error = 0.0, float("inf")
    for step in range(0, 401):
        lg = step * 0.05e-9
        error = abs(source_impedance(lg).imag - target)
        if error < best_error:
            best, best_error = lg, error
    return best


def point_name(fingers, per_instance, finger_width, cext_pf, corner):
    return f"{corner}_ng{fingers}_per{per_instance}_wf{finger_width:g}_c{cext_pf:g}"


def run_point(fingers, per_instance, finger_width, cext_pf, folder, corner="typ", lg=None):
    """One point: the port at the core input, then at the pin through an Lg that settle_lg picks unless given"""
    name = point_name(fingers, per_instance, finger_width, cext_pf, corner)
    core = core_text(fingers, per_instance, finger_width, cext_pf, corner)
    at_core = run_deck(AT_CORE.format(header=header(corner), core=core), folder, name + "_core")
    for key in ("nfmin_db", "rn", "gopt_re", "gopt_im", "s11_re", "s11_im", "id", "vgs"):
        if key not in at_core:
            raise RuntimeError(f"{name}: no {key} in the core-input run")
    z_opt = z_from_gamma(complex(at_core["gopt_re"], at_core["gopt_im"]))
    z_in = z_from_gamma(complex(at_core["s11_re"], at_core["s11_im"]))
    if lg is None:
        lg = settle_lg(z_in, z_opt)
    at_pin = run_deck(AT_PIN.format(header=header(corner), core=core, bond_l=BOND_L, bond_r=BOND_R,
                                    pad_c=PAD_C, lg=lg, lg_r=OMEGA * lg / LG_Q),
                      folder, name + "_pin")
    for key in ("nf_db", "s11_db", "s21_db"):
        if key not in at_pin:
            raise RuntimeError(f"{name}: no {key} in the pin run")
    temp = CORNERS[corner]["temp"]
    return {
        "fingers": fingers, "fingers_per_instance": per_instance, "instances": fingers // per_instance,
        "finger_width_um": finger_width, "width_um": fingers * finger_width, "cext_pf": cext_pf,
        "id_ma": at_core["id"] * 1e3, "vgs_v": at_core["vgs"],
        "nfmin_db": refer_to_290k(at_core["nfmin_db"], temp), "rn_ohm": at_core["rn"],
        "zopt_re": z_opt.real, "zopt_im": z_opt.imag,
        "zin_re": z_in.real, "zin_im": z_in.imag,
        "zin_conj_im": -z_in.imag, "lg_nh": lg * 1e9,
        "nf_db": refer_to_290k(at_pin["nf_db"], temp), "s11_db": at_pin["s11_db"], "s21_db": at_pin["s21_db"],
    }


def candidates(rows):
    found = [r for r in rows if r["s11_db"] <= S11_PICK_DB and r["lg_nh"] <= LG_MAX * 1e9
             and abs(r["id_ma"] * 1e-3 / DRAIN_CURRENT - 1) < CURRENT_TOLERANCE
             and r["fingers"] >= MIN_FINGERS]
    if not found:
        raise RuntimeError("no swept point meets the S11 and Lg bounds")
    return found


def lowest_nf(rows):
    return min(candidates(rows), key=lambda r: r["nf_db"])


def pick(rows):
    lowest = lowest_nf(rows)["nf_db"]
    equal = [r for r in candidates(rows) if r["nf_db"] <= lowest + NF_TIE_DB]
    return min(equal, key=lambda r: (r["width_um"], r["nf_db"]))


def same_size(row, chosen):
    return all(row[key] == chosen[key] for key in ("fingers", "finger_width_um", "cext_pf"))


def fixed_width_table(rows, cext_pf, instances):
    """NFmin against the finger count at each total width that several points share"""
    by_width = {}
    for r in rows:
        if r["cext_pf"] == cext_pf and r["instances"] == instances:
            by_width.setdefault(r["width_um"], []).append(r)
    return {w: sorted(group, key=lambda r: r["fingers"])
            for w, group in sorted(by_width.items()) if len(group) >= 2}


def digest_of_templates():
    text = HEADER + CORE + AT_CORE + AT_PIN
    return hashlib.sha256(text.encode()).hexdigest()


def impedance(real, imag):
    return f"{real:.1f}{imag:+.1f}j"


def write_results(rows, chosen, slow_hot, out_dir):
    columns = ["corner"] + list(rows[0].keys())
    csv_path = out_dir / "frsnim.csv"
    with csv_path.open("w", newline="") as handle:
        handle.write("# Generated by hasp_lna/frsnim.py (make frsnim); do not edit\n")
        handle.write(f"# kit {KIT}, corners "
                     + "; ".join(f"{name}: {c['mos']}, {c['res']}, {c['cap']}, {c['temp']} C, {c['vdd']} V"
                                 for name, c in CORNERS.items()) + "\n")
        handle.write("# every typ point of the sweep, then the chosen point again at slow_hot with its typ Lg\n")
        handle.write(f"# deck templates sha256 {digest_of_templates()}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for corner, group in (("typ", rows), ("slow_hot", [slow_hot])):
            for r in group:
                writer.writerow({"corner": corner,
                                 **{k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()}})

    best = lowest_nf(rows)
    split = sorted((r for r in rows if same_size(r, chosen)), key=lambda r: r["instances"])
    whole = next(r for r in split if r["instances"] == 1)
    lines = [
        "# FRSNIM sweep of M1",
        "",
        "Generated by hasp_lna/frsnim.py (`make frsnim`) from ngspice .sp runs of M1 and its cascode "
        f"(sg13_lv_nmos, L 0.13 um, rfmode=1) at {DRAIN_CURRENT * 1e3:g} mA on the kit in {KIT}. "
        "The sweep runs at typ (tt, 1.2 V, 27 C), and the chosen point is run again at slow_hot "
        "(mos_ss, res_wcs, cap_wcs, 1.08 V, 125 C) with the same Lg and the bias loop still holding "
        f"{DRAIN_CURRENT * 1e3:g} mA. Cin ({CIN_UNITS} units of {CIN_SIDE} square cap_cmim), the 100 fF pad "
        f"and the 1 nH bond wire are in place. M1's source returns through Ls of {LS * 1e9:g} nH (Q {LS_Q:g}) "
        f"to a source pad of its own ({PAD_C * 1e15:g} fF to the die ground) and {SOURCE_BONDS} bond wires of "
        f"{BOND_L * 1e9:g} nH and {BOND_R:g} ohm, coupled with k = {SOURCE_BOND_K:g}, to the board ground. "
        "The die ground returns through the paddle, four 1 nH, 0.2 ohm down-bonds in parallel. "
        "In the deck M1 is written as parallel instances of equal finger count, each on its own line, "
        "and M2 as one instance of the same total. Each point is run twice: with the port at the core input for NFmin, Zopt and Zin, "
        "and with the port at the pin, through the bond wire, the pad and the Lg (Q 8) that puts the source "
        f"reactance {SETTLE_SHARE:g} of the way from conj(Zin) to Zopt, for the NF and S11 that a 50 ohm "
        "source sees. NF and NFmin are referred to a 290 K source. These are schematic figures of the "
        "sweep deck, not of the whole circuit.",
        "",
        f"The chosen point has the lowest NF at the pin with S11 at or below {S11_PICK_DB:g} dB at "
        f"2.4 GHz, Lg at most {LG_MAX * 1e9:g} nH and at least {MIN_FINGERS} fingers, so that the "
        "mirror device Mb, one finger of the same width, sets a ratio of 1:32 or more. Points within "
        f"{NF_TIE_DB:g} dB of that NF are taken as equal, and the one with the least total width is "
        f"chosen, because the NF surface is flat in the finger width once M1 is split. M1 is split into "
        f"at most {MAX_INSTANCES} instances. The lowest NF of all, {best['nf_db']:.2f} dB, is at "
        f"{best['instances']} x {best['fingers_per_instance']} fingers of {best['finger_width_um']:g} um "
        f"with {best['cext_pf']:g} pF of Cext.",
        "",
        "| corner | instances x fingers | finger width (um) | Cext (pF) | NFmin (dB) | Zopt (ohm) | conj(Zin) (ohm) | Lg (nH) | NF at pin (dB) | S11 at pin (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, r in (("typ", chosen), ("slow_hot", slow_hot)):
        lines.append(
            f"| {corner} | {r['instances']} x {r['fingers_per_instance']} | {r['finger_width_um']:g} | "
            f"{r['cext_pf']:g} | {r['nfmin_db']:.2f} | {impedance(r['zopt_re'], r['zopt_im'])} | "
            f"{impedance(r['zin_re'], r['zin_conj_im'])} | {r['lg_nh']:.2f} | {r['nf_db']:.2f} | "
            f"{r['s11_db']:.1f} |")
    lines += [
        "",
        "## NFmin against the fingers per instance",
        "",
        f"At the chosen {chosen['fingers']} fingers of {chosen['finger_width_um']:g} um and "
        f"{chosen['cext_pf']:g} pF of Cext, at typ, each row with the Lg that its own Zin and Zopt give.",
        "",
        "| instances x fingers | NFmin (dB) | Rn (ohm) | Zopt (ohm) | conj(Zin) (ohm) | Lg (nH) | NF at pin (dB) | S11 at pin (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in split:
        lines.append(
            f"| {r['instances']} x {r['fingers_per_instance']} | {r['nfmin_db']:.2f} | {r['rn_ohm']:.1f} | "
            f"{impedance(r['zopt_re'], r['zopt_im'])} | {impedance(r['zin_re'], r['zin_conj_im'])} | "
            f"{r['lg_nh']:.2f} | {r['nf_db']:.2f} | {r['s11_db']:.1f} |")
    lines += [
        "",
        "NFmin falls as M1 is split, because the kit's RF card of sg13_lv_nmos (rfmode=1) adds a fixed "
        "gate resistance to every instance whatever its finger count: parameter rgo of sg13_lv_nmos in "
        "sg13g2_moslv_parm.lib, 40 ohm, against 3 ohm a square of gate sheet resistance (rshg) that the "
        "fingers share. N instances in parallel put rgo / N in series with the gate, where one instance "
        f"puts all of it. At this size NFmin goes from {whole['nfmin_db']:.2f} dB as one instance to "
        f"{chosen['nfmin_db']:.2f} dB as {chosen['instances']} instances.",
        "",
        "## NFmin against the finger count at a fixed total width",
        "",
        f"Without Cext, so the device alone moves NFmin, and with M1 as {chosen['instances']} instances "
        "where the finger count allows.",
        "",
        "| total width (um) | fingers x width (um): NFmin (dB) |",
        "|---|---|",
    ]
    for width, group in fixed_width_table(rows, 0.0, chosen["instances"]).items():
        cells = ", ".join(f"{r['fingers']} x {r['finger_width_um']:g}: {r['nfmin_db']:.3f}" for r in group)
        lines.append(f"| {width:g} | {cells} |")
    lines.append("")
    lines.append(f"All {len(rows)} points of the sweep and the chosen point at slow_hot are in frsnim.csv "
                 "beside this file.")
    (out_dir / "frsnim.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "build/frsnim"))
    parser.add_argument("--out-dir", default=str(ROOT / "results"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    folder = Path(args.run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Sweep every size at typ
    points = [(n, per, w, c) for n in FINGERS for per in instance_counts(n) for w in FINGER_WIDTHS
              for c in CEXT_PF if n * w <= MAX_WIDTH_UM]
    print(f"frsnim: {len(points)} points, {args.jobs} at a time, in {folder}")
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for index, row in enumerate(pool.map(lambda p: run_point(*p, folder), points), 1):
            rows.append(row)
            if index % 100 == 0 or index == len(points):
                print(f"frsnim: {index}/{len(points)} done")

    # Pick, then run the chosen point again at slow_hot with its Lg
    chosen = pick(rows)
    print(f"frsnim: chosen {chosen['instances']} x {chosen['fingers_per_instance']} fingers of "
          f"{chosen['finger_width_um']:g}u, cext={chosen['cext_pf']:g}p lg={chosen['lg_nh']:.2f}n "
          f"nfmin={chosen['nfmin_db']:.2f} dB nf={chosen['nf_db']:.2f} dB s11={chosen['s11_db']:.1f} dB at typ")
    slow_hot = run_point(chosen["fingers"], chosen["fingers_per_instance"], chosen["finger_width_um"],
                         chosen["cext_pf"], folder, corner="slow_hot", lg=chosen["lg_nh"] * 1e-9)
    print(f"frsnim: chosen point at slow_hot nfmin={slow_hot['nfmin_db']:.2f} dB nf={slow_hot['nf_db']:.2f} dB "
          f"s11={slow_hot['s11_db']:.1f} dB")

    write_results(rows, chosen, slow_hot, Path(args.out_dir))
    print(f"frsnim: wrote {Path(args.out_dir) / 'frsnim.csv'} and frsnim.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
