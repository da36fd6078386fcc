# hasp-lna

hasp-lna is a 2.4 GHz low-noise amplifier IP for the receive path of an ISM-band radio on IHP SG13G2.
It is an inductively degenerated cascode on sg13_lv_nmos with an added gate-source capacitor, biased by
a constant-gm generator, and it drives 50 ohm through a capacitive tap. It runs from 1.08 to 1.32 V and
from -40 to 125 C. A production test mode closes a MOS switch from the output to an on-chip square-law
detector, so a tester can read the gain of each part with a CW tone and a DC voltmeter.

The input device is sized by finger-regulated simultaneous noise and input matching (FRSNIM): the
finger count, the width per finger and the added capacitor are swept together, and the source
impedance is placed between the noise optimum and the conjugate input impedance. `make frsnim` runs the
sweep, and `results/frsnim.md` keeps its result. The sweep (schematic) chose 32 fingers of 5 um and an
added 0.5 pF, with an Lg of 5.9 nH into a resistive 50 ohm load. With the drain tank and the whole
package in place, Lg was trimmed to 4.75 nH, which gave the best worst-corner S11 of the values tried
from 4.5 to 5.5 nH in the sp bench at the four corners, and lowers the coil's loss.

## Block diagram

```
 rf_in pin --Lbond 1n-- pad --Lg 4.75n (Q 8)-+            +--Ld 6n (Q 6)-- vdd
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

## Results at typical

<!-- results: written by tools/results.py -->

| figure | value | unit | limit | bench |
|---|---|---|---|---|
| S21 at 2.4 GHz | 13.6038 | dB | at least 9 | sp |
| S11, worst from 2.4 to 2.4835 GHz | -14.0671 | dB | at most -8 (-10 stretch) | sp |
| least mu, 10 MHz to 20 GHz | 1.0471 |  | above 1 | sp |
| NF at 2.4 GHz | 2.7253 | dB | at most 4.5 (3 stretch) | noise |
| reference current after start-up, least | 49.344 | uA | at least 10 | startup |
| supply power, normal mode | 6.75751 | mW | at most 12 | power |
| whole-circuit gain of a -30 dBm tone | 13.5653 | dB | at least 9 | function |
| S21 inferred from the detector less S21 from .sp | -0.0705 | dB | within 1.5 | testmode |

Schematic figures at the typical corner (tt, 1.2 V, 27 C), each from `signoff sim signoff/hasp-lna.toml BENCH --corner typ --samples 0`, written by `make results`.

| bench | CPU time at typ (s) | time points of one run |
|---|---|---|
| sp | 1.9 | no transient |
| noise | 1.7 | no transient |
| startup | 2.3, three transients in one deck | 245 |
| power | 3.0 | 1525 |
| function | 11.0 | 9173 |
| testmode | 53.7, three runs at 1.08, 1.2 and 1.32 V | 15509 |

CPU time is that of the signoff sim process and its ngspice and readout children, one mismatch-free run.

<!-- end of results -->

Each bench's `minutes` in `signoff/hasp-lna.toml` is set from these times with a margin of ten or more,
because the slow corners take longer. What is not met yet, and every row, cell and fault not built yet,
is listed in `signoff/pending`. In this state the model, the control logic and its flow, the layouts of
lna_core and rf_detector and the planted faults are not built.

## Using it

Two commands do all the work on a machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the leaf cells, runs every bench at the typical corner and writes the results table above |
| `make check` | runs the tests (pytest) and `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

Further targets:

| target | what it does |
|---|---|
| `make frsnim` | the FRSNIM sweep of M1, kept in `results/frsnim.csv` and `results/frsnim.md` |
| `make curve` | the detector's conversion curve at the typical corner, kept in `results/curve.csv`; retake it after any change to a cell or to `spice/`, because the testmode bench refuses a curve whose netlist digest differs |
| `make results` | the typical results table alone |
| `make crossings` | the shortest benches at crossings of the supply, temperature, process and passive ranges outside the sign-off corners, kept in `doc/crossings.md` |

You need ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's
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
| `hasp_lna/` | readouts (S-parameters, stability, noise, detector), the netlist digest and the FRSNIM sweep |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `results/` | the kept FRSNIM sweep and conversion curve, with their generators named inside |
| `doc/` | design review table and design failures |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` |
