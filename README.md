# hasp-lna

hasp-lna is a 2.4 GHz low-noise amplifier IP for the receive path of an ISM-band radio on IHP SG13G2.
It is an inductively degenerated cascode on sg13_lv_nmos with an added gate-source capacitor, biased by
a constant-gm generator, and it drives 50 ohm through a capacitive tap. It runs from 1.08 to 1.32 V and
from -40 to 125 C. A production test mode closes a MOS switch from the output to an on-chip square-law
detector, so a tester can read the gain of each part with a CW tone and a DC voltmeter. The control
logic lna_ctrl (SystemVerilog) sets the modes, sequences the test switch and raises ready once the
bias has settled. A low-gain receive mode (mode 11) steers three quarters of M1's signal current
past the drain tank, for about 12 dB less gain with the same input match and supply current, so the
radio's gain control can take a strong interferer. The four analog cells (lna_core, bias_cgm,
test_switch and rf_detector) are drawn, DRC and LVS clean, and every row of the specification is
simulated on their extracted netlists. They are assembled with the kit's buffers into the die level
`hasp_lna_die`, the block without its coils that a chip team places, which is DRC and LVS clean on its
own. The datasheet, written as a user guide, is `doc/datasheet.rst`.

The input device is sized by finger-regulated simultaneous noise and input matching (FRSNIM): the
finger count, the width per finger, the number of parallel instances that the fingers are split into
and the added capacitor are swept together, and the source impedance is placed between the noise
optimum and the conjugate input impedance. `make frsnim` runs the sweep, and `results/frsnim.md` keeps
its result. The kit's RF card adds a fixed gate resistance (rgo, 40 ohm) to every instance of
sg13_lv_nmos whatever its finger count, so M1 is drawn as eight instances of four fingers (M1a to
M1h), and the always-on part of the cascode, M2a, as four instances of two fingers. The sweep (schematic), with M1's source on a pad and two
bond wires of its own, chose 32 fingers of 5 um as eight instances and an added 0.5 pF, with an Lg of
5.15 nH. The drawn core carries about 0.1 pF more on the M1 gate than the schematic, most of it the
bottom plates of Cin, and the package's coupled bonds add to the source return, so the match was
re-centred on the extracted core with the whole package at the four corners (`make recentre`,
`results/recentre.md`). It chose an Lg of 6.5 nH, an Ls of 0.15 nH and Cext as a 15 um square
(about 0.35 pF), the lowest NF at typ among the points that keep 1 dB in hand on S11 and S21.

## Block diagram

```
 rf_in pin --Lbond 1n-- pad --Lg 6.5n (Q 8)--+            +--Ld 6n (Q 6)-- vdd
                                             g            d
                                  +-------- lna_core ---------+
                  bias_cgm --ibias--> Cin, M1, M2a/b/c, Cext, |-- out -- pad --Lbond 1n-- rf_out pin
                    |  |  |           tap, mirror, Rb,        |             (50 ohm load)
                    |  |  |           decoupler, steer node   |
                    |  |  |              ^ gain_hi, gain_lo   |
                    |  |  |         s                         |
                    |  |  |         +--Ls 0.15n (Q 5)-------------+-- vss_src pad --2 Lbond 1n (k 0.5)-- vss pin
                    |  |  +--idet--> rf_detector <-- test_switch <-- out
                    |  |               det_p, det_n (DC)
                    |  +-- bias_ok ----------------------+
  en, det_en, tsw_en, gs_en through kit buffers          |
        ^                                                 v
  lna_ctrl (hasp_lna_top) <-- clk 32 MHz, rst_n, mode[1:0]   --> ready
```

The four cells, the kit's buffers and the gate-drive inverter form the die level `hasp_lna_die`
(`spice/hasp_lna_die.spice`), which `hasp_lna` places between its coils. The coils and bond wires
are lumped models outside the die level: a coil is a series L and R with
R = 2 pi f0 L / Q at 2.4 GHz. Every pad has a 1 nH bond wire and an estimated 100 fF of pad
capacitance. The ground is an exposed paddle with four 1 nH down-bonds shared by every block, except
M1's source coil, which returns through a pad (vss_src) and two bond wires of its own beside rf_in.
Neighbouring bond wires on one side of the die are coupled with k = 0.5, and the pad order is
written in `spice/package.spice`.

The cascode is split three ways on M1's drain (mid). M2a, a quarter of the width, is always on into
the drain tank. M2b, three quarters, is on in receive and also feeds the tank. M2c, as wide as M2b,
is on in low gain and takes its share into a supply node of its own (steer), fed from vdd through a
20 ohm rppd and decoupled by a 5 pF cap_cmim beside it, so the steered current does not return into
the tank through the supply bond and Ld. The width switched on at mid is the same in both gains, so
M1's load, the input match and the supply current do not move. gs_en passes a kit buffer, and a kit
inverter and buffer drive M2b's and M2c's gates between vss and vdd, each through a 5 kohm rppd with
a 2 pF cap_cmim to vss. M2b and M2c are plain sg13_lv_nmos devices, because an RF-card device held
off with its gate below its source makes the whole-circuit transient stall (`doc/failures.rst`).
The step, the low-gain match, stability and noise, and the step of a tone through lna_ctrl are rows
of the project's own in `signoff/hasp-lna.toml`. A radio uses the step as the first gain step of its
automatic gain control (the datasheet's section on the gain step).

## Results

<!-- results: written by tools/results.py -->

Each cell gives the schematic figure, then the figure with the four analog cells extracted. A limit marked own is a row of the project's own in `signoff/hasp-lna.toml`, a target of the quieter core or of the gain step beyond the specification, judged on the extracted cells like the locked rows.

| figure | unit | limit | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | dB | at least 9 (12.5 own) | 15.28 / 15.74 | 14.25 / 14.50 | 15.79 / 16.45 | 13.51 / 13.75 |
| S11, worst from 2.4 to 2.4835 GHz | dB | at most -8 (-10 stretch, -12 own) | -17.29 / -16.04 | -20.61 / -15.85 | -14.93 / -14.75 | -20.68 / -14.23 |
| S12 at 2.4 GHz | dB | at most -30 (own) | -38.09 / -37.69 | -37.95 / -37.80 | -38.11 / -37.55 | -40.24 / -39.33 |
| least mu, 10 MHz to 20 GHz |  | above 1 | 1.05 / 1.05 | 1.04 / 1.04 | 1.05 / 1.05 | 1.04 / 1.04 |
| least mu, 1 to 20 GHz |  | no row, the RF margin | 1.11 / 1.11 | 1.12 / 1.12 | 1.10 / 1.11 | 1.12 / 1.12 |
| NF at 2.4 GHz | dB | at most 4.5 (3 stretch at typ, 2.7 own, 2.0 own at typ) | 1.75 / 1.75 | 2.30 / 2.34 | 1.40 / 1.37 | 1.54 / 1.57 |
| reference current after start-up, least | uA | at least 10 | 49.33 / 49.33 | 59.30 / 59.31 | 45.36 / 45.37 | 30.04 / 30.05 |
| supply power, normal mode | mW | at most 12 at typ | 7.07 / 7.07 | not held here | not held here | not held here |
| whole-circuit gain of a -30 dBm tone | dB | at least 9 | 15.25 / 15.70 | 14.20 / 14.45 | 15.77 / 16.42 | 13.48 / 13.71 |
| core current when ready rises, less its settled value | % | no row, within 1 or the gain is refused | -0.002 / -0.002 | -0.001 / -0.001 | -0.002 / -0.002 | -0.000 / 0.000 |
| detector S21 less .sp S21, worst of 1.08, 1.2, 1.32 V at 27 C | dB | within 1.5 | extracted only / -0.37 | extracted only / -0.34 | extracted only / -0.38 | not held here |
| IIP3 from the model | dBm | at least -12 | -1.46 / -2.09 | -3.72 / -4.12 | -1.91 / -2.74 | 1.61 / 1.14 |
| model S21 less transistor S21 at 2.4 GHz | dB | within 0.5 | -0.03 / -0.06 | -0.04 / -0.06 | -0.01 / -0.05 | -0.11 / -0.13 |
| gain step, S21 in receive less S21 in low gain | dB | 10 to 14 (own) | 12.13 / 12.13 | 12.00 / 12.09 | 12.23 / 12.11 | 11.95 / 12.13 |
| S21 in low gain at 2.4 GHz | dB | no row | 3.15 / 3.61 | 2.25 / 2.41 | 3.56 / 4.34 | 1.56 / 1.62 |
| S11 in low gain, worst from 2.4 to 2.4835 GHz | dB | at most -8 (own) | -13.27 / -13.50 | -15.71 / -14.23 | -11.45 / -12.04 | -17.35 / -13.66 |
| least mu in low gain, 10 MHz to 20 GHz |  | above 1 (own) | 1.05 / 1.05 | 1.04 / 1.04 | 1.05 / 1.05 | 1.04 / 1.04 |
| NF in low gain at 2.4 GHz | dB | at most 10 (own) | 5.04 / 4.82 | 6.44 / 6.30 | 4.06 / 3.81 | 4.80 / 4.73 |
| input P1dB in low gain from the model | dBm | at least -10 (own stretch) | -7.53 / -9.02 | -9.63 / -10.47 | -6.26 / -8.37 | -6.84 / -8.34 |
| model S21 less transistor S21 in low gain | dB | within 0.5 (own) | -0.13 / -0.20 | -0.09 / -0.15 | -0.18 / -0.23 | -0.13 / -0.19 |
| whole-circuit step of a -30 dBm tone through lna_ctrl less the .sp step | dB | within 1 (own) | -0.06 / -0.06 | -0.19 / -0.20 | -0.02 / -0.01 | -0.25 / -0.27 |
| time from the mode pin's edge to the step settled within 0.1 dB | ns | no row | 227.50 / 228.33 | 234.58 / 235.42 | 213.33 / 214.58 | 237.08 / 237.92 |
| ready held up through the change from 01 to 11 (1 when held) |  | 1 (own) | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |

The figures come from `signoff sim signoff/hasp-lna.toml sp noise sp_low noise_low startup power function step testmode model --samples 0`, once with `--schematic` and once on the extracted cells (capacitance only), written by `make results` (`tools/results.py`). Each bench runs at the corners of its rows, so supply power stands at typ alone and the detector at 27 C. The detector's conversion curve is taken on the extracted cells, so its readout refuses the schematic and the detector row has no schematic figure. The runs took 1505 s of CPU on the schematic and 4796 s on the extracted cells. The longest run of each bench on the extracted cells took 1 s (sp), 1 s (noise), 2 s (sp_low), 1 s (noise_low), 2 s (startup), 6 s (power), 299 s (function), 584 s (step), 143 s (testmode), 156 s (model) of wall time, with eight runs at once.

| at typ | schematic | signoff's extraction, finger by finger | extraction with the fingers merged |
|---|---|---|---|
| NF at 2.4 GHz (dB) | 1.75 | 1.70 | 1.75 |
| S11, worst in band (dB) | -17.29 | -16.45 | -16.04 |
| S21 at 2.4 GHz (dB) | 15.28 | 15.33 | 15.74 |

| device | schematic | signoff's extraction, finger by finger | extraction with the fingers merged |
|---|---|---|---|
| M1 | 8 lines, ng=4, w=20u, rfmode=1 | 32 lines, ng not given, w=5u, rfmode=1 | 8 lines, ng=4, w=2e-05, rfmode=1 |
| M2a | 4 lines, ng=2, w=10u, rfmode=1 | 8 lines, ng not given, w=5u, rfmode=1 | 4 lines, ng=2, w=1e-05, rfmode=1 |
| M1 series gate resistance at 2.4 GHz | 6.2 ohm | 2.7 ohm | 6.2 ohm |
| M1 gate capacitance at 2.4 GHz | 197 fF | 257 fF | 197 fF |

The first table comes from the same runs as the results above, and from `signoff sim signoff/hasp-lna.toml sp noise --corner typ --samples 0 -D merged=` for signoff's own extraction. The device lines are read from `build/xschem/lna_core.spice`, `build/magic/lna_core.spice`, `build/extracted_rf/lna_core.spice`, and the gate figures from a deck (`build/results/gate/gate.sp`) that biases M1 in each of these forms at the core's gate voltage, with drain and source AC grounded.

| drawn cell | area (um2) | own sign-off | CPU time (s) |
|---|---|---|---|
| lna_core | 37747 | SIGNOFF PASS (`signoff run signoff/lna_core.toml`) | 21 |
| bias_cgm | 4547 | SIGNOFF PASS (`signoff run signoff/bias_cgm.toml`) | 28 |
| test_switch | 65 | SIGNOFF PASS (`signoff run signoff/test_switch.toml`) | 12 |
| rf_detector | 5263 | SIGNOFF PASS (`signoff run signoff/rf_detector.toml`) | 26 |
| hasp_lna_die | 67794 | SIGNOFF PASS (`signoff run signoff/hasp_lna_die.toml`) | 18 |

| row of the whole run | unit | limit | figure |
|---|---|---|---|
| mismatch samples, least S21 | dB | at least 9 | 15.54 |
| mismatch samples, farthest detector error | dB | within 1.5 | -0.39 |
| failed checks of the logic bench |  | 0 | 0.00 |
| unknown outputs after reset |  | 0 | 0.00 |
| worst setup slack, slow and fast, 5% derate | ns | at least 0 | 9.64 |
| worst hold slack, slow and fast, 5% derate | ns | at least 0 | 0.10 |
| violations left by the router |  | 0 | 0.00 |

These figures come from the whole run below: the mismatch rows from ten fixed-seed samples at typ on the extracted cells, the logic rows from the RTL in Icarus, and the flow rows from the routed lna_ctrl.

The whole `signoff run signoff/hasp-lna.toml`, with its mismatch samples and faults, took 6222 s of CPU and ended in `SIGNOFF PASS hasp-lna: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.

<!-- end of results -->

At 10 MHz mu is 1/abs(S22), which the 2 kohm rppd at out sets, so the least mu of the whole range
sits there. The least mu above 1 GHz is the amplifier's RF margin and is shown on its own line. The
100-sample mismatch run at typ (`make mismatch`, outside CI) is kept in `results/mismatch.md`, and the
crossings of the supply, temperature and passive ranges outside the four corners (`make crossings`,
outside CI) in `doc/crossings.md`.

## The drawn cells and the die level

| lna_core | bias_cgm | test_switch | rf_detector |
|---|---|---|---|
| ![lna_core](doc/layout_lna_core.png) | ![bias_cgm](doc/layout_bias_cgm.png) | ![test_switch](doc/layout_test_switch.png) | ![rf_detector](doc/layout_rf_detector.png) |

![hasp_lna_die](doc/layout_hasp_lna_die.png)

Each leaf cell is drawn by its script in `layout/`, which places the kit's PCells one at a time and
draws its own straps, and `make layout` writes `build/gds/CELL.gds`. Each script prints, from the
shapes it drew, the farthest N+ point from a substrate tie (LU.b, 20 um), and in the cells with PMOS
the farthest P+ point from an n-well tie (LU.a), and the least space beside each wide line with the
rule it was drawn to. Each cell has its own configuration of kind analog (`signoff/CELL.toml`) where
DRC, LVS and extraction are judged, with one row on the cell alone. Every net that a bench probes
(gate, mid, casc, casc_hi, casc_lo, steer, tap and dec in lna_core) is labelled on metal in the top
cell.

bias_cgm draws its PMOS mirror legs as 33 unit fingers of 10 um by 2 um in three common-centroid rows
with end dummies, Mn_degen and Mn_diode as 20 units of 10 um by 4 um in four common-centroid rows,
and Rdegen and Rcompare from one rppd unit of 0.5 um by 11.08 um (three in parallel and nine in
series) in one row with a dummy at each end and one at the centre. Its two kit inverters are copied
from the kit's standard-cell GDS. test_switch turns M1 across the cell, so the RF path from a to b
is a few microns of Metal1 spines and via fields, and its own row is the on-resistance at 2.4 GHz,
at most 150 ohm.

`layout/hasp_lna_die.py` places the four drawn cells and the kit's buffers and inverter from the
kit's standard-cell GDS, finds every port from the cells' own labels, and draws its straps and pins
without a router. The coil ends g, s and d, rf_out and the path through test_switch to the detector
are kept short, and the script checks that its metal joins exactly
the nets that `spice/hasp_lna_die.spice` joins before it writes the layout. The die level's LVS
compares the drawing with `spice/hasp_lna_die.spice` less its wire loads (make writes that copy into
`build/lvs/`), and its row is S21 at 2.4 GHz of the extracted die level, fingers merged, inside the
coils and the package. `make loads` (`tools/strap_loads.py`) takes each net's capacitance in the die
level's extraction less that of the drawn cells' own extractions and writes it as a wire load into
`spice/hasp_lna_die_loads.spice`, which the die level includes, so the rows of
`signoff/hasp-lna.toml`, which simulate the extracted leaf cells under the hand-written die level,
see the straps too. The die level's sign-off checks that the committed loads equal the ones that
`make` builds from the drawing into `build/loads/`, so a redrawn cell or strap cannot leave stale
loads behind.

signoff's extraction writes the RF devices finger by finger, M1 as 32 one-finger devices and M2a as
8. The kit's RF card gives every instance its own fixed gate resistance, so 32 one-finger devices in parallel read
less gate resistance and more gate capacitance than the instances drawn (second table above). The
instances of one device share every net, so Magic's netlist alone cannot tell how the fingers were
grouped. `make extracted` therefore merges each group of fingers into the instances that the
schematic (`build/xschem/lna_core.spice`) has on the same gate, channel and bulk nets and length,
eight of four fingers for M1 and four of two for M2a (`hasp_lna/fingers.py`). M2b and M2c are
plain devices, which the extraction writes as they are drawn. It stops with an error
when a group's finger count does not divide into the schematic's instances or when a group has no
schematic device. The cell's `extracted` key hands that netlist to signoff, which checks it against
the schematic and against Magic's capacitance. The finding stands open in `signoff/pending` as a tool
row.

The detector's conversion curve (`make curve`) is taken through `signoff sim` on the same extracted
cells, and its digest covers the cells file that signoff writes into each run folder, so a change in a
layout makes the test-mode bench refuse a stale curve.

Each bench's `minutes` in `signoff/hasp-lna.toml` is more than five times its longest run on the
extracted cells, which the results above list. What is not met yet, and every row, cell and fault not
built yet, is listed in `signoff/pending`, which CI prints. It holds the tool row on signoff's
finger-by-finger extraction of the RF devices, described above, the low-gain input P1dB, which misses
-10 dBm at slow_hot (-10.46 dBm from the model, -10.44 dBm from the transistors) and stands as a
stretch row after three recorded attempts (`doc/failures.rst`).

## The model, the logic and the whole circuit

`hasp_lna/model.py` computes S21, NF, IIP3, the 1 dB compression point and the detector's error from
the small-signal circuit's equations. The model bench (`hasp_lna/model_bench.py`) takes its
parameters at each corner from block simulations of the cells as they are simulated
(`benches/model/`): gm, gm2 and gm3 from the core current against the labelled gate net's voltage,
the core's two-port at 2.4 GHz, the output stage's third-order term from a short two-tone transient
of the core, and the detector pair's curvature from a DC sweep. It compares its S21 with an .sp run
of the whole circuit in the same bench. In low gain the model sends M2a's share of M1's current into
the tank and M2c's into the steer node, and takes the low-gain compression point from one-tone
transients of lna_core alone in low gain. `make iip3` checks IIP3 and compression in both gains against two-tone and
one-tone transients of the whole circuit (`results/iip3.md`), and `make model` sweeps the model over
supply and temperature (`results/model.csv`).

In low gain the model passes M2a's share of M1's current into the tank and draws M2c's share from
steer, which Rsteer feeds from vdd and Csteer holds to vss. Its low-gain elements come from the same
fixtures of lna_core run again with the gate drives in low gain (`benches/model/core_low.sp`), where
steer is held or driven through its label, and the bench compares the low-gain S21 with an .sp run
of the whole circuit with gs_en high (`benches/model/whole_low.sp`).

The low-gain compression point comes from lna_core's own large-signal behaviour. In
`benches/model/tone_low.sp` the core in low gain, with its source coil and bonds and its drain coil,
tap and output bond, is driven at g by tones of rising amplitude. Each gives the core's compression
(drain over gate-source fundamental) and its admittance at g against the gate-source amplitude. The
model finds the gate-source amplitude at which its own input network, loaded at g by the change in
admittance at that amplitude, gives back that amplitude, and multiplies the gain by the core's
compression there. The change at g matters: the gate's swing rises by 0.7 dB at the low-gain P1dB at
typ, and the core alone would put the P1dB 1.8 dB lower. Two simpler estimates are printed beside it.
`p1db_low_swept_dbm` takes M1's current and M2a's share over one period of the gate's swing on a DC
sweep of the gate net (`benches/model/gate_low.sp`) and clips the drain at M2a's knee, read under
the straight line of the low-gain output characteristic because M2c holds mid. `p1db_low_clip_dbm`
clips M1's current at its bias. Against one-tone transients of the whole circuit (`make iip3`,
extracted core) at typ, slow_hot, fast_cold and slow_cold, the fixtures' figure reads within 0.6 dB
(0.4 dB low at typ, 0.6 dB high at slow_cold), the swept transfer 1.2 to 3.9 dB high and the clip 0.3
to 4.9 dB low. `iip3_low_dbm` is M1's gm3 alone referred through the low-gain gate voltage gain. It
leaves out the rest of the core's third-order terms, and where M1's gm3 nearly cancels it reads far
above the transistors' two-tone figure (14.4 against 1.3 dBm at typ), so `results/iip3.md` gives the
low gain's IIP3 from the transistors.

`rtl/lna_ctrl.sv` has a self-checking testbench around a reference model and a reset test in Icarus
(`tb/`, the logic bench), and `flow/run.sh` runs the kit's stock OpenROAD flow on it at 32 MHz with
the slow and fast corners and a 5% derate (the flow bench, `make flow`). `spice/hasp_lna_top.spice`
puts lna_ctrl in front of hasp_lna through d_cosim in Icarus, with the kit's buffers as transistors,
and the function and testmode benches run the whole circuit that way from power-up. Icarus runs once
in an ngspice session, so the testmode bench is a command (`hasp_lna/testmode.py`) that runs its
normal-mode .sp and its test-mode transient in two sessions. The step bench (`hasp_lna/step.py`) is
built the same way: its .sp gives S21 in both gains, and its transient powers up into receive, applies
a -30 dBm tone once ready is up, changes the mode pins to 11 and reads the tone's gain before the
change and at the end, how long after the pin's edge the gain stays within 0.1 dB of its final value,
and whether ready stayed up.

## Using it

Two commands do all the work on a machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists and draws the cells, runs every bench on the schematic and on the extracted cells at the four corners, runs every `signoff run`, and writes the results table above |
| `make check` | runs the tests (pytest) and `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

Further targets:

| target | what it does |
|---|---|
| `make layout` | draws the four leaf cells and then the die level into `build/gds/` |
| `make extracted` | extracts lna_core and the die level through signoff and merges their RF fingers into `build/extracted_rf/` |
| `make loads` | extracts the die level and each drawn cell and writes the straps' wire loads into `build/loads/` and `spice/hasp_lna_die_loads.spice` |
| `make layout-png` | redraws every layout and writes its picture in `doc/` |
| `make frsnim` | the FRSNIM sweep of M1, kept in `results/frsnim.csv` and `results/frsnim.md` |
| `make curve` | the detector's conversion curve at the typical corner, kept in `results/curve.csv`; retake it after any change to a cell or to `spice/`, because the testmode bench refuses a curve whose netlist digest differs |
| `make results` | the results table above, with every `signoff run` timed |
| `make mismatch` | 100 mismatch samples at typ of the sp, noise, startup and testmode benches, kept in `results/mismatch.md` |
| `make crossings` | the shortest benches at crossings of the supply, temperature, process and passive ranges outside the sign-off corners, kept in `doc/crossings.md` |
| `make cosim` | compiles lna_ctrl with iverilog for d_cosim into `build/cosim/` |
| `make model` | the model over 1.08, 1.2, 1.32 V and -40, 27, 125 C at tt, kept in `results/model.csv` |
| `make iip3` | two-tone IIP3 and one-tone compression of the whole circuit beside the model's, in receive at typ and fast_cold and in low gain at typ, fast_cold, slow_cold and slow_hot, kept in `results/iip3.md` and `results/iip3.csv` |
| `make trial` | the schematic's low-gain NF and match at slow_hot, the trial that set the steering cascode's sizes, kept in `results/low_gain_trial.md` |
| `make flow` | the OpenROAD flow on lna_ctrl, in `build/flow/` |
| `make recentre` | Lg, Ls and Cext swept on the extracted core at the four corners, kept in `results/recentre.md` and `results/recentre.csv` |
| `make settling` | the detector's reading held for 2 us after the tone starts at the four corners, kept in `results/settling.md` and `results/settling.csv` |
| `make datasheet` | every bench at its rows' corners and a noise sweep from 2.0 to 2.9 GHz on the extracted cells, the datasheet's results table in `doc/datasheet.rst` and its plots `doc/plot_*.png` |
| `make views` | the xschem symbols in `xschem/*.sym`, checked by netlisting a testbench that places them, and each corner's Touchstone file in receive (`build/views/hasp_lna_CORNER.s2p`) and in low gain (`build/views/hasp_lna_low_CORNER.s2p`) |

You need ngspice 45 with its d_cosim library for Icarus, Icarus Verilog, yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, xschem, KLayout's Python module (in `$PYTHON_EXE`), Magic and
Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's
sign-off tool, which judges every row of the specification over the corners and mismatch. Its last
line is the verdict, and only SIGNOFF PASS is signed off. A failing check whose row stands in
`signoff/pending` makes the run end in SIGNOFF OPEN. Python 3 needs numpy, scipy, scikit-rf, matplotlib and pytest
(`requirements.txt`). `.ci/run` installs the packages and runs `make check`.

## Ports

`hasp_lna_top` has these ports. The datasheet gives the modes and their sequences.

| port | kind | function |
|---|---|---|
| rf_in | RF input | 50 ohm, DC-blocked on chip |
| rf_out | RF output | 50 ohm, 0 V DC |
| det_p, det_n | DC output | detector reading, det_p - det_n |
| clk | digital input | 32 MHz clock |
| rst_n | digital input | active-low reset, released on the clock; hold low until vdd is in range |
| mode1, mode0 | digital input | 00 off, 01 receive, 10 gain test, 11 receive in low gain |
| ready | digital output | 1 once the bias has been good for 64 cycles |
| vdd, vss | supply | 1.2 V nominal, ground |
| vss_src | ground | return of M1's source coil, a pad with two bond wires of its own |

The analog top `hasp_lna` alone takes en, det_en, tsw_en and gs_en (1 selects low gain) in place of
lna_ctrl and gives bias_ok.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: lna_core, bias_cgm, test_switch, rf_detector, and the symbols of these and of `hasp_lna` (written by `make views`) |
| `spice/` | the die level `hasp_lna_die` with its strap loads, the analog top `hasp_lna` (the die level and its coils), `hasp_lna_top` with lna_ctrl by d_cosim, their packages and the coil and bond-wire models |
| `rtl/` | lna_ctrl |
| `tb/` | lna_ctrl's self-checking testbench, reference model and reset test, and `run_logic.py` |
| `flow/` | the OpenROAD flow script of lna_ctrl with its configuration and constraints |
| `benches/` | ngspice testbenches, one for each group of rows, the model's block decks in `benches/model/`, the test-mode decks in `benches/testmode/`, and the decks of `make iip3` and `make datasheet` |
| `tools/` | the results table, the crossing runs, the IIP3 runs, the datasheet's plots and the views |
| `layout/` | layout scripts of the four leaf cells and of the die level |
| `hasp_lna/` | readouts (S-parameters, stability, noise, detector), the netlist digest, the FRSNIM sweep, the conversion curve, the mismatch statistics, the RF finger merge, the model with its bench and sweep, and the testmode bench |
| `signoff/` | the sign-off configurations (the whole circuit, each drawn cell and the die level), the locked limits and the pending list |
| `results/` | the kept FRSNIM sweep, conversion curve, mismatch run, model sweep, IIP3 runs and low-gain trial, with their generators named inside |
| `doc/` | the datasheet and its plots, design review table, design failures, crossing runs and the layout pictures |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
