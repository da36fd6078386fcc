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
more on the M1 gate, most of it the bottom plates of Cin, so on the extracted core the match was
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


Each bench's `minutes` in `signoff/hasp-lna.toml` leaves a margin of five or more over its slowest
run. What is not met yet, and every row, cell and fault not built yet, is listed in `signoff/pending`,
which CI prints. In this state the model, the control logic and its flow, and their two faults are
not built.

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
