# hasp-lna

hasp-lna is a 2.4 GHz low-noise amplifier IP for the receive path of an ISM-band radio on IHP SG13G2.
It is an inductively degenerated cascode on sg13_lv_nmos with an added gate-source capacitor, biased by
a constant-gm generator, and it drives 50 ohm through a capacitive tap. It runs from 1.08 to 1.32 V and
from -40 to 125 C. A production test mode closes a MOS switch from the output to an on-chip square-law
detector, so a tester can read the gain of each part with a CW tone and a DC voltmeter. The core
(lna_core) and the detector (rf_detector) are drawn, DRC and LVS clean, and every row of the
specification is simulated on their extracted netlists.

The input device is sized by finger-regulated simultaneous noise and input matching (FRSNIM): the
finger count, the width per finger and the added capacitor are swept together, and the source
impedance is placed between the noise optimum and the conjugate input impedance. `make frsnim` runs the
sweep, and `results/frsnim.md` keeps its result. The sweep (schematic) chose 32 fingers of 5 um and an
added 0.5 pF, with an Lg of 5.9 nH into a resistive 50 ohm load. The drawn core carries about 0.1 pF
more on the M1 gate (98 fF in the extracted layout from `make extracted`), most of it the bottom
plates of Cin, so on the extracted core the match was
re-centred to 0.4 pF and an Lg of 5.25 nH, the best worst-corner S11 of a sweep of both at the four
corners (see the design failures).

## Block diagram

```
 rf_in pin --Lbond 1n-- pad --Lg 5.25n (Q 8)-+            +--Ld 6n (Q 6)-- vdd
                                             g            d
                                  +-------- lna_core ---------+
                  bias_cgm --ibias--> Cin, M1, M2, Cext, tap, |-- out -- pad --Lbond 1n-- rf_out pin
                    |  |  |           mirror, Rb, decoupler   |             (50 ohm load)
                    |  |  |         s                         |
                    |  |  |         +--Ls 0.5n (Q 5)-- vss     |
                    |  |  +--idet--> rf_detector <-- test_switch <-- out
                    |  |               det_p, det_n (DC)
                    |  +-- bias_ok
  en, det_en, tsw_en through kit buffers (sg13g2_buf_1)
```

The coils and bond wires are lumped models outside the core: a coil is a series L and R with
R = 2 pi f0 L / Q at 2.4 GHz. Every pad has a 1 nH bond wire and an estimated 100 fF of pad
capacitance, and the ground is an exposed paddle with four 1 nH down-bonds shared by every block.

## Results

<!-- results: written by tools/results.py -->

Each cell gives the schematic figure, then the figure with lna_core and rf_detector extracted.

| figure | unit | limit | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | dB | at least 9 | 14.26 / 14.85 | 13.08 / 13.57 | 15.00 / 15.70 | 12.24 / 12.75 |
| S11, worst from 2.4 to 2.4835 GHz | dB | at most -8 (-10 stretch) | -14.58 / -12.39 | -14.81 / -12.25 | -13.63 / -11.58 | -14.06 / -11.38 |
| least mu, 10 MHz to 20 GHz |  | above 1 | 1.05 / 1.05 | 1.04 / 1.04 | 1.05 / 1.05 | 1.04 / 1.04 |
| least mu, 1 to 20 GHz |  | no row, the RF margin | 1.06 / 1.06 | 1.06 / 1.06 | 1.06 / 1.06 | 1.07 / 1.06 |
| NF at 2.4 GHz | dB | at most 4.5 (3 stretch at typ) | 2.63 / 2.54 | 3.33 / 3.29 | 2.18 / 2.05 | 2.25 / 2.21 |
| reference current after start-up, least | uA | at least 10 | 49.34 / 49.34 | 59.23 / 59.23 | 45.45 / 45.45 | 30.05 / 30.05 |
| supply power, normal mode | mW | at most 12 at typ | 6.76 / 6.76 | not held here | not held here | not held here |
| whole-circuit gain of a -30 dBm tone | dB | at least 9 | 14.22 / 14.82 | 13.03 / 13.52 | 14.97 / 15.67 | 12.20 / 12.71 |
| detector S21 less .sp S21, worst of 1.08, 1.2, 1.32 V at 27 C | dB | within 1.5 | extracted only / -0.13 | extracted only / 0.24 | extracted only / -0.33 | not held here |

The figures come from `signoff sim signoff/hasp-lna.toml sp noise startup power function testmode --samples 0`, once with `--schematic` and once on the extracted cells (capacitance only), written by `make results` (`tools/results.py`). Each bench runs at the corners of its rows, so supply power stands at typ alone and the detector at 27 C. The detector's conversion curve is taken on the extracted cells, so its readout refuses the schematic and the detector row has no schematic figure. The runs took 53 s of CPU on the schematic and 529 s on the extracted cells. The longest run of each bench on the extracted cells took 1 s (sp), 1 s (noise), 1 s (startup), 4 s (power), 31 s (function), 49 s (testmode) of wall time, with eight runs at once.

| at typ | schematic | signoff's extraction, finger by finger | extraction with the fingers merged |
|---|---|---|---|
| NF at 2.4 GHz (dB) | 2.63 | 1.57 | 2.54 |
| S11, worst in band (dB) | -14.58 | -13.55 | -12.39 |
| S21 at 2.4 GHz (dB) | 14.26 | 14.80 | 14.85 |

| device | schematic | signoff's extraction |
|---|---|---|
| M1 | one line, ng=32, w=160u, rfmode=1 | 32 lines, w=5u, ng not given, rfmode=1 |
| M2 | one line, ng=32, w=160u, rfmode=1 | 32 lines, w=5u, ng not given, rfmode=1 |
| M1 series gate resistance at 2.4 GHz | 41.5 ohm | 2.7 ohm |
| M1 gate capacitance at 2.4 GHz | 194 fF | 257 fF |

The first table comes from the same runs as the results above, and from `signoff sim signoff/hasp-lna.toml sp noise --corner typ --samples 0 -D merged=` for signoff's own extraction. The device lines are read from `build/magic/lna_core.spice`, and the gate figures from a deck (`build/results/gate/gate.sp`) that biases one 32-finger device and 32 one-finger devices at the core's gate voltage with drain and source AC grounded.

| drawn cell | area (um2) | own sign-off | CPU time (s) |
|---|---|---|---|
| lna_core | 29467 | SIGNOFF PASS (`signoff run signoff/lna_core.toml`) | 24 |
| rf_detector | 5263 | SIGNOFF PASS (`signoff run signoff/rf_detector.toml`) | 39 |

The whole `signoff run signoff/hasp-lna.toml`, with its mismatch samples and faults, took 939 s of CPU and ended in `SIGNOFF OPEN hasp-lna (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.

<!-- end of results -->

At 10 MHz mu is 1/abs(S22), which the 2 kohm rppd at out sets, so the least mu of the whole range
sits there. The least mu above 1 GHz is the amplifier's RF margin and is shown on its own line. The
100-sample mismatch run at typ (`make mismatch`, outside CI) is kept in `results/mismatch.md`, and the
crossings of the supply, temperature and passive ranges outside the four corners (`make crossings`,
outside CI) in `doc/crossings.md`.

## The drawn core

| lna_core | rf_detector |
|---|---|
| ![lna_core](doc/layout_lna_core.png) | ![rf_detector](doc/layout_rf_detector.png) |

`layout/lna_core.py` and `layout/rf_detector.py` place the kit's PCells one at a time and draw their
own straps, and `make layout` writes `build/gds/CELL.gds`. Each script prints, from the shapes it drew,
the farthest N+ point from a substrate tie (LU.b, 20 um) and the least space beside each wide line
with the rule it was drawn to. Each cell has its own configuration of kind analog
(`signoff/lna_core.toml`, `signoff/rf_detector.toml`) where DRC, LVS and extraction are judged, with
one row on the cell alone. Every net that a bench probes (gate, mid, casc, tap and dec in lna_core) is
labelled on metal in the top cell.

signoff's extraction writes M1 and M2 finger by finger, as 32 one-finger devices each. The kit's RF
card is written for one multi-finger device, and 32 one-finger devices in parallel read far less gate
resistance and more gate capacitance (second table above), so NF on that netlist reads about 1 dB
lower than on the same layout with one 32-finger device. The difference comes from the netlist form,
not from the drawing. `make extracted` therefore merges the fingers of each RF device in Magic's
netlist back into one device (`hasp_lna/fingers.py`), and the cell's `extracted` key hands that netlist
to signoff, which checks it against the schematic and against Magic's capacitance. The finding stands
open in `signoff/pending` as a tool row.

The detector's conversion curve (`make curve`) is taken through `signoff sim` on the same extracted
cells, and its digest covers the cells file that signoff writes into each run folder, so a change in a
layout makes the test-mode bench refuse a stale curve.

Each bench's `minutes` in `signoff/hasp-lna.toml` is more than five times its longest run on the
extracted cells, which the results above list. What is not met yet, and every row, cell and fault not
built yet, is listed in `signoff/pending`, which CI prints. In this state the model, the control logic
and its flow, and their two faults are not built.

## Using it

Two commands do all the work on a machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists and draws the cells, runs every bench on the schematic and on the extracted cells at the four corners, runs every `signoff run`, and writes the results table above |
| `make check` | runs the tests (pytest) and `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

Further targets:

| target | what it does |
|---|---|
| `make layout` | draws lna_core and rf_detector into `build/gds/` |
| `make extracted` | extracts lna_core through signoff and merges its RF fingers into `build/extracted_rf/` |
| `make layout-png` | redraws both cells and writes their pictures in `doc/` |
| `make frsnim` | the FRSNIM sweep of M1, kept in `results/frsnim.csv` and `results/frsnim.md` |
| `make curve` | the detector's conversion curve at the typical corner, kept in `results/curve.csv`; retake it after any change to a cell or to `spice/`, because the testmode bench refuses a curve whose netlist digest differs |
| `make results` | the results table above, with every `signoff run` timed |
| `make mismatch` | 100 mismatch samples at typ of the sp, noise, startup and testmode benches, kept in `results/mismatch.md` |
| `make crossings` | the shortest benches at crossings of the supply, temperature, process and passive ranges outside the sign-off corners, kept in `doc/crossings.md` |

You need ngspice 45, xschem, KLayout's Python module (in `$PYTHON_EXE`), Magic and Netgen, the IHP
SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's
sign-off tool, which judges every row of the specification over the corners and mismatch. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the
run ends in SIGNOFF OPEN. Python 3 needs numpy, scipy, scikit-rf, matplotlib and pytest
(`requirements.txt`). `.ci/run` installs the packages and runs `make check`.

## Ports

| port | kind | function |
|---|---|---|
| rf_in | RF input | 50 ohm, DC-blocked on chip |
| rf_out | RF output | 50 ohm, 0 V DC |
| det_p, det_n | DC output | detector reading, det_p - det_n |
| en | digital input | 1 powers the bias and the core |
| det_en | digital input | 1 powers the detector |
| tsw_en | digital input | 1 closes the test switch |
| bias_ok | digital output | 1 once the reference current is above about half its nominal value |
| vdd, vss | supply | 1.2 V nominal, ground |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: lna_core, bias_cgm, test_switch, rf_detector |
| `spice/` | the analog top `hasp_lna`, the package `hasp_lna_pkg` and the coil and bond-wire models |
| `benches/` | ngspice testbenches, one for each group of rows |
| `layout/` | layout scripts of lna_core and rf_detector |
| `hasp_lna/` | readouts (S-parameters, stability, noise, detector), the netlist digest, the FRSNIM sweep, the conversion curve, the mismatch statistics and the RF finger merge |
| `signoff/` | the sign-off configurations (the whole circuit, and each drawn cell), the locked limits and the pending list |
| `results/` | the kept FRSNIM sweep, conversion curve and mismatch run, with their generators named inside |
| `doc/` | design review table, design failures, crossing runs and the layout pictures |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
