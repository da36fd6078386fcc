hasp-lna datasheet
==================

hasp-lna is a 2.4 GHz low-noise amplifier for the receive path of an ISM-band radio on IHP SG13G2.
It is an inductively degenerated cascode on sg13_lv_nmos with an added gate-source capacitor, biased
by a constant-gm generator, and it drives 50 ohm through a capacitive tap. It runs from 1.08 to
1.32 V and from -40 to 125 C. A gain-test mode closes a MOS
switch from the output to an on-chip square-law detector, so that a production tester can read the
gain of each part with a CW tone and a DC voltmeter. A low-gain receive mode lowers the gain by about
12 dB with the input still matched, for the radio's gain control.

You place ``hasp_lna_top``, which holds the analog top ``hasp_lna`` and its control logic
``lna_ctrl``. The gate, source and drain coils (6.5 nH, 0.15 nH and 6 nH, with Q of 8, 5 and 6) are
off the drawn core and are part of the IP's netlist. The figures below assume a package with 1 nH
bond wires on every pad, adjacent wires coupled with k = 0.5, an exposed paddle with four down-bonds
and a source pad with two bond wires of its own beside rf_in (``spice/package_top.spice``, which
gives the pad order).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Kind
     - Function
   * - rf_in
     - RF input
     - 50 ohm, DC-blocked on chip. Any source impedance at DC is allowed.
   * - rf_out
     - RF output
     - 50 ohm, 0 V DC through 2 kohm on chip. Load it with 50 ohm.
   * - det_p, det_n
     - DC output
     - Detector reading in gain-test mode. Read det_p - det_n with a high-impedance voltmeter.
   * - clk
     - digital input
     - 32 MHz clock from the radio.
   * - rst_n
     - digital input
     - Active-low reset, asserted at once and released on the clock. Hold it low until vdd is
       within 1.08 to 1.32 V.
   * - mode1, mode0
     - digital input
     - Operating mode, asynchronous to clk (table below).
   * - ready
     - digital output
     - 1 once the bias has been good for 64 clock cycles with the amplifier powered.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V, and ground (the exposed paddle).
   * - vss_src
     - ground
     - Return of M1's source coil. Bond it to the board's ground with two wires side by side, next
       to rf_in and apart from the paddle's down-bonds.

The analog top ``hasp_lna`` alone has en, det_en, tsw_en and gs_en as inputs in place of the logic, and
bias_ok as an output. ``xschem/hasp_lna.sym`` places it in an xschem testbench.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 26 10 10 30 14

   * - mode
     - name
     - en
     - det_en
     - tsw_en
     - gs_en
   * - 00
     - off
     - 0
     - 0
     - 0
     - 0
   * - 01
     - receive
     - 1
     - 0
     - 0
     - 0
   * - 10
     - gain test
     - 1
     - 1
     - 1, eight cycles after det_en rises
     - 0
   * - 11
     - receive, low gain
     - 1
     - 0
     - 0
     - 1

en powers the bias generator and the core, det_en powers the detector, and tsw_en closes the test
switch. mode and the bias generator's bias_ok each pass through a two-stage synchroniser, and a new
mode is taken only when two successive synchronised samples agree. The outputs follow a mode change
on the fifth rising clock edge, 125 to 156 ns at 32 MHz. If both mode bits change with up to one
clock period between them, the word in between is never taken, so a change between two powered modes
never passes through off and en stays high. To request off, hold 00 for at least two clock periods.

In the gain test, det_en rises first and tsw_en follows eight cycles later. When you leave the gain
test, tsw_en falls first and det_en one cycle later. If the new mode is off, en falls together with
det_en, so the bias stays up until the switch is open.

gs_en selects the low gain inside the analog top. A change between 01 and 11 moves one bit, and en
and ready stay high through it, so you can step the gain while the radio receives. gs_en follows on
the same clock edge as any other mode change. Going from 10 to 11 with the switch closed, gs_en rises
one cycle after tsw_en falls, so the test switch is never closed in low gain.

Power-up
--------

1. Ramp vdd from 0 V with rst_n low. Release rst_n once vdd is within its range.
2. Set mode 01 (receive) or 10 (gain test). en rises on the seventh clock edge after the release.
3. The bias generator raises bias_ok once its reference exceeds about half its nominal current.
   ready rises 64 cycles (2 us) after the synchronised bias_ok and falls at once when bias_ok falls
   or the amplifier is switched off. The results table gives both times in the function bench.
4. Apply signal once ready is high. The count covers the charging of the M1 gate through its bias
   resistor. The function bench refuses its gain unless the core current is within 1% of its
   settled value when ready rises, and the results table gives the difference.

Results
-------

The table is written by ``make datasheet`` from its own ``signoff sim`` run of every bench at the
corners of its rows, with the four analog cells extracted from their layouts (capacitance only).
The figures of the model bench come from the model, with its parameters from block simulations of
the same cells. ``make results`` writes the same figures, with the schematic beside them, into the
README, together with the mismatch, logic and flow rows of the whole ``signoff run``.

.. results: written by tools/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 34 18 10 10 18 10

   * - Figure
     - Limit
     - typ
     - Worst
     - Worst at
     - Bench
   * - S21 at 2.4 GHz (dB)
     - at least 9
     - 15.74
     - 13.75
     - slow_cold
     - sp
   * - S11, worst from 2.4 to 2.4835 GHz (dB)
     - at most -8 (-10 stretch)
     - -16.04
     - -14.23
     - slow_cold
     - sp
   * - least mu, 10 MHz to 20 GHz
     - above 1
     - 1.05
     - 1.04
     - slow_hot
     - sp
   * - NF at 2.4 GHz (dB)
     - at most 4.5 (3 stretch at typ)
     - 1.75
     - 2.34
     - slow_hot
     - noise
   * - reference current after start-up (uA)
     - at least 10
     - 49.33
     - 30.05
     - slow_cold
     - startup
   * - supply power, receive mode (mW)
     - at most 12 at typ
     - 7.07
     - typ alone
     - no other corner
     - power
   * - gain of a -30 dBm tone from power-up with lna_ctrl (dB)
     - at least 9
     - 15.70
     - 13.71
     - slow_cold
     - function
   * - bias_ok rises, rst_n released at 1.1 us (us)
     - none
     - 1.40
     - 1.45
     - slow_hot
     - function
   * - ready rises (us)
     - none
     - 3.47
     - 3.50
     - slow_hot
     - function
   * - core current when ready rises, less its settled value (%)
     - within 1, or the gain is refused
     - -0.002
     - -0.002
     - fast_cold
     - function
   * - detector S21 less .sp S21 at 27 C (dB)
     - within 1.5
     - -0.37
     - -0.38
     - fast_cold, temp 27, vdd 1.08
     - testmode
   * - IIP3, model (dBm)
     - at least -12
     - -2.09
     - -4.12
     - slow_hot
     - model
   * - model S21 less transistor S21 (dB)
     - within 0.5
     - -0.06
     - -0.13
     - slow_cold
     - model
   * - gain step, receive less low gain at 2.4 GHz (dB)
     - 10 to 14 (own)
     - 12.13
     - 12.13
     - slow_cold
     - sp_low
   * - S21 in low gain at 2.4 GHz (dB)
     - none
     - 3.61
     - 1.62
     - slow_cold
     - sp_low
   * - S11 in low gain, worst in band (dB)
     - at most -8 (own)
     - -13.50
     - -12.04
     - fast_cold
     - sp_low
   * - least mu in low gain, 10 MHz to 20 GHz
     - above 1 (own)
     - 1.05
     - 1.04
     - slow_hot
     - sp_low
   * - NF in low gain at 2.4 GHz (dB)
     - at most 10 (own)
     - 4.82
     - 6.30
     - slow_hot
     - noise_low
   * - input P1dB in receive, model (dBm)
     - none
     - -16.69
     - -17.25
     - fast_cold
     - model
   * - input P1dB in low gain, model (dBm)
     - at least -10 (own stretch)
     - -9.02
     - -10.47
     - slow_hot
     - model
   * - model S21 less transistor S21 in low gain (dB)
     - within 0.5 (own)
     - -0.20
     - -0.23
     - fast_cold
     - model
   * - step of a -30 dBm tone through lna_ctrl less the .sp step (dB)
     - within 1 (own)
     - -0.06
     - -0.27
     - slow_cold
     - step
   * - mode pin edge to the step settled within 0.1 dB (ns)
     - none
     - 228.33
     - 237.92
     - slow_cold
     - step
   * - ready held through 01 to 11 (1 when held)
     - 1 (own)
     - 1.00
     - 1.00
     - fast_cold
     - step

Written by ``tools/datasheet.py`` (``make datasheet``) from ``signoff sim signoff/hasp-lna.toml sp noise sp_low noise_low startup power function step testmode model --samples 0 -j 4 --out build/datasheet/results``, on the extracted lna_core, bias_cgm, rf_detector and test_switch with the kit's standard cells from the kit's netlists. The typ column gives the worst over the supplies that a row sweeps at typ. The Worst column is the worst of the corners at which the row's bench runs (typ, slow_hot, fast_cold and slow_cold, or typ alone), not the worst over the whole supply and temperature range.

.. end of results

The mismatch rows run ten fixed-seed samples at typ, and a 100-sample run (``make mismatch``) is kept
in ``results/mismatch.md``. The control logic is judged by its self-checking testbench, its reset
test and the stock OpenROAD flow at the kit's slow and fast corners with a 5% derate (``make flow``).
The transistors' IIP3 and input 1 dB compression point stand beside the model's in
``results/iip3.md`` (``make iip3``).

.. figure:: plot_sparams.png

   S21, S11, S22 and S12 at the four corners (extracted, ``make datasheet``). The match is
   re-centred for the four corners, so S11 is deepest near 2.5 GHz, just above the band. S12 is
   -37.5 to -39.3 dB at 2.4 GHz, because M1's source returns through its own pad and bond wires.

.. figure:: plot_nf.png

   Noise figure from 2 to 2.9 GHz at the four corners (extracted, ``make datasheet``).

.. figure:: plot_mu.png

   Stability factor mu from 10 MHz to 20 GHz (extracted). Below 100 MHz mu is 1/abs(S22), which the
   2 kohm rppd at rf_out sets.

Linearity
---------

Large signals are limited by the drain's swing into the cascode's knee, so IIP3 and compression
depend on the output stage as well as on M1. ``make iip3`` runs two tones 20 MHz apart in the band
from -45 to -28 dBm a tone, keeps the levels whose third-order products rise with a slope of 3
within 0.3, and runs one tone for the compression point, at typ and at fast_cold. In low gain it
sweeps 12 dB higher, at typ, fast_cold, slow_cold, where the reference current is least, and
slow_hot, where the model's low-gain compression point is least. It keeps its figures, with the
model's beside them, in ``results/iip3.md``.

IIP3 and the input 1 dB compression point fall as the part heats, so at 125 C they lie below the
table's worst. The model reads -6.21 and -18.46 dBm at tt, 1.08 V and 125 C (``results/model.csv``),
and no run covers fast transistors at 125 C, where they are lower still.

.. figure:: plot_model.png

   S21, NF and IIP3 of the model against supply and temperature at tt (``make model``). The model
   takes its parameters from block simulations of the extracted cells at each point.

Gain step
---------

Mode 11 lowers the gain by about 12 dB with the input still matched, so the LNA takes a stronger
signal at the same output swing. In receive the drain's swing limits large signals first. In low
gain three quarters of M1's signal current bypass the tank, the output's limit moves out of the way,
and M1's own current sets compression. The supply current and the input match stay as they are in
receive, because the same width of cascode is switched on at M1's drain in both gains.

A radio uses the step as the first step of its gain control. Switch to 11 when the signal at rf_in
approaches the receive mode's input compression point, and back to 01 when it has fallen well below
the low gain's, with a few dB of hysteresis so that a signal near the threshold does not toggle the
mode. Because ready stays high and en never falls, the change can be made during reception. The
step settles within the time given in the results table (step bench, from the mode pins' edge),
most of which is the synchroniser's four to five clock cycles. The low gain's noise figure is higher,
as the results table shows, but at the signal levels where you select it the receiver's noise is no
longer set by the LNA.

In low gain the whole circuit's input 1 dB compression point is -8.62 dBm at typ, -10.44 dBm at
slow_hot, -8.31 dBm at fast_cold and -8.93 dBm at slow_cold, and its IIP3 is 1.28, -0.57, 1.18 and
0.29 dBm (one-tone and two-tone transients, ``make iip3``, extracted core, ``results/iip3.md``). The
model's low-gain P1dB row asks for at least -10 dBm and is a stretch row, because slow_hot misses it
by about 0.5 dB.

.. figure:: plot_gain_step.png

   S21 in receive (solid) and in low gain (dashed), and S11 in low gain, at the four corners on the
   extracted core (``make datasheet``).

Gain test
---------

In production you read the gain of each part as follows.

1. Power the part up as above, set mode 10 and wait for ready.
2. Read det_p - det_n with no tone at rf_in.
3. Apply a -30 dBm CW tone at 2.4 GHz from a 50 ohm source, with rf_out loaded by 50 ohm, and read
   det_p - det_n again. The testmode bench and the conversion curve read it 40 to 50 ns after the
   tone starts, with 3 pF of voltmeter capacitance on each output. A reading up to 2 us later
   differs from it by 0.5% at most (see below).
4. Map the difference (tone on less tone off) to the output power through the conversion curve in
   ``results/curve.csv`` and subtract the tone's available power.

Use the one curve for every part, with no trim. At 27 C the inferred gain lies within 1.5 dB of the
normal-mode S21 across process and supply (testmode bench, in the results table).

You can take the tone-on reading at any time from 50 ns to 2 us after the tone starts.
``make settling`` holds the 45 mV tone of the rf_detector_tone bench for 2 us on the extracted
rf_detector at the four corners and reads det_p - det_n over the 10 ns that end 50 ns, 100 ns,
200 ns, 500 ns, 1 us and 2 us after the tone starts. The difference reads 4.16 to 6.85 mV at 50 ns
and moves from there by 0.50% at most (slow_hot at 100 ns). Between 500 ns and 2 us it moves by
less than 0.03% at every corner. Because the detector is square-law, 0.5% is about 0.02 dB of
inferred gain. The run drives the detector alone from 50 ohm, not through lna_core and the test
switch, and no bench holds a reading later than 2 us. Its figures are in ``results/settling.md``.

The detector's conversion follows the thermal voltage, so the curve taken at 27 C reads the gain
low when the part is hot and high when it is cold. The model's error against temperature is in the
plot below and in ``results/model.csv`` (``make model``). Test the gain at 27 C. At 125 C the
model's error is outside 1.5 dB, and no row of the specification holds it.

.. figure:: plot_detector_curve.png

   Conversion curve at typ, 27 C, taken by ``make curve`` through the testmode bench on the extracted
   cells.

.. figure:: plot_model_detector.png

   The model's detector error against supply and temperature, with the curve from typ at 27 C.

Layout
------

Every analog cell is drawn with the kit's PCells, and each passes DRC, LVS and extraction in its own
sign-off (``signoff/CELL.toml``), with one row on the cell alone. The die level ``hasp_lna_die`` is
the block that you place: the four cells, the kit's buffers and the gate-drive inverter, with the
coil ends, the supply, the grounds, the outputs and the control inputs as pins on metal. It holds no
coils. It passes DRC and LVS against ``spice/hasp_lna_die.spice`` in its own sign-off, whose row is
S21 at 2.4 GHz of its extracted netlist inside the coils and the package.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row on the drawn cell
   * - lna_core
     - S21 of the core with its coils, at least 9 dB
   * - bias_cgm
     - reference current after start-up, at least 10 uA
   * - test_switch
     - on-resistance at 2.4 GHz, at most 150 ohm
   * - rf_detector
     - detector difference for a -30 dBm tone, at least 1 mV
   * - hasp_lna_die
     - S21 at 2.4 GHz with coils and package, at least 12.5 dB

The README gives the area of each cell and of the die level, as its own sign-off
(``signoff run signoff/CELL.toml``) reports it, with the CPU time of each run (``make results``).
The die level is drawn to at most 0.1 mm2 without its coils. Pads and their ESD protection are not
part of the die level in this release.

.. figure:: layout_hasp_lna_die.png

   hasp_lna_die. lna_core fills the lower part, the detector and the test switch sit above the
   core's output, and the bias with the control buffers is at the top right.

.. figure:: layout_lna_core.png

   lna_core.

.. figure:: layout_bias_cgm.png

   bias_cgm. The PMOS mirror legs are at the left, Mn_degen and Mn_diode at the right, and the rppd
   units, the start-up devices and the kit inverters along the bottom.

.. figure:: layout_test_switch.png

   test_switch.

.. figure:: layout_rf_detector.png

   rf_detector.

Views
-----

``make views`` writes a Touchstone file for each corner, ``build/views/hasp_lna_CORNER.s2p``, from
the sp bench on the extracted cells. The xschem symbols of the four leaf cells and of ``hasp_lna``
are in ``xschem/``. A testbench that places ``hasp_lna.sym`` must also include ``spice/coil.spice``,
the four leaf netlists and the kit's ``sg13g2_stdcell.spice``.

Open items and limits of this data
----------------------------------

- The rows are simulated on lna_core's extraction with the fingers of each RF device merged back
  into the instances that the schematic draws, because the kit's RF model gives every line its own
  gate resistance and reads 32 one-finger lines with less gate resistance and more gate capacitance
  than the eight instances of M1 (the README compares the netlists). This stands open in
  ``signoff/pending`` as a tool row.
- The detector's error is outside 1.5 dB at 125 C in the model. The gain test is specified at 27 C.
- The transistor IIP3 and compression were run in receive at typ and fast_cold, and in low gain at
  typ, fast_cold, slow_cold and slow_hot. The other corners have the model's figures.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
  figure is from .noise in receive mode with the clock not modelled.
- lna_ctrl is simulated as RTL, and its routed layout is not part of the die level.
