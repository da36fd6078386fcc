Design failures
===============

Each entry gives what failed, its cause and the fix.

FRSNIM bias loop settled on a false operating point
---------------------------------------------------

The first sweep biased M1 through a linear loop of gain 20 000 V/A that held the drain at 6 mA.
At several sizes the operating point landed at a gate voltage of hundreds of volts below ground
and a drain current far from 6 mA, so NFmin and Zopt of those points were meaningless.
The cause was the unbounded loop, which gave Newton's method a second solution.
The loop output is now bounded by a tanh between 0.15 and 1.25 V, and a point whose current
is more than 3% from 6 mA is left out of the pick.

First-cut drain tank gave 9.7 dB of gain
----------------------------------------

With Ld of 3 nH and tap capacitors of 2 pF and 2.4 pF the core gave 9.7 dB of S21 at 2.4 GHz
(schematic, a package deck at typical with an ideal 187.5 uA bias in place of bias_cgm), against a budget of 13 dB.
The drain resistance was too low, because the large tap capacitors needed a small Ld to resonate.
Ld of 6 nH with tap capacitors of 0.73 pF and 0.94 pF raised S21 to 13.6 dB with S11 of -15.5 dB at
2.4 GHz in the same deck, and Ls was trimmed to 0.5 nH with the package in place. Lg was later trimmed to 4.75 nH in the sp bench
for the best worst-corner S11.

mu fell to 0.95 near 4 GHz through the shared paddle
----------------------------------------------------

With the package in place, mu dipped to 0.948 at 4.2 GHz (schematic, the same package deck at
typical) and to 0.97 in the sp bench at typical. Eight down-bonds instead of four lifted it above 1, so the cause was the
output current returning through the paddle inductance that also sits in M1's source loop.
The package stays as planned. The bottom tap capacitor now returns to vss through a 10 ohm rppd,
which damps that loop. mu is now 1.04 at every corner in the sp bench (schematic), for 0.4 dB of gain.

The noise source sat at 317 K
-----------------------------

The first thru case of the noise tests read 0.39 dB instead of 0 dB. ngspice 45 takes a resistor's
thermal noise at its ``temp`` parameter plus 300.15 K, so ``temp=16.85`` put the 50 ohm source at
317 K at every circuit temperature. The noise bench and the test cases now give ``temp=-10.15``,
which is 290 K, and the thru case read at -40, 27 and 125 C guards it. The FRSNIM sweep also refers
ngspice's NF and NFmin, which are taken at the circuit temperature, to a 290 K source.

bias_ok rose before the legs carried current
--------------------------------------------

bias_ok first sensed the NMOS gate of the beta multiplier, which the start-up kick drives directly.
In the startup bench (schematic) on the 10 ns ramp at ss, 1.08 V and -40 C with bcs resistors it
rose about 50 ns early and fell
back once. The comparator now has its own PMOS mirror leg and NMOS diode, so it sees only current
that the legs deliver.

Start-up node coupled above vdd
-------------------------------

The long pull-down of the start-up node had its gate on en, and the en edge coupled through that
gate into the node (startup bench, schematic), lifting it 0.3 to 0.46 V above vdd and delaying the restart after an en-low
pulse by about 40 ns. The long device's gate now sits on vdd and a small short-channel device on en
switches it, so the node peaks 20 to 30 mV above vdd.

Detector tail starved at ss and 1.08 V
--------------------------------------

The detector's enable switch first sat in series at the idet mirror node, where it had only about
0.53 V of gate drive at ss and 1.08 V, so the idet leg starved (detector block bench, schematic).
The enable now opens three equal foot switches under the diode and the two tails, which keeps the
three legs at one source voltage.

Test-mode transient stalled on timestep too small
-------------------------------------------------

With the test switch on, the test-mode transient stopped with 'timestep too small' at random
instants of the tone: one mismatch sample in ten at first, then one curve run in eleven, and the
crossing run at ss, 1.08 V, -40 C with bcs passives. Tighter reltol, a larger itl4, rshunt and a
lead capacitance on the pins each cleared one case and failed another. The stalls needed the
non-quasi-static states of M1 or M2 (``rfmode=1``) and the test switch on, and they went away with
trapezoidal integration, so gear integration across the vertices of the PWL tone was the cause,
each vertex restarting it on stiff states. The tone is now a sine source, which the step control
resolves without vertices, and 33 test-mode runs (the curve, the sign-off corners, supplies and
mismatch samples, and the crossings) ran without a stall. The function bench uses a sine as well.
A 0.1 pF lead and board capacitance on every pin, added while looking for the cause, stays in the
package model, because a real pin has it.

Gear damping read the tone's gain low
-------------------------------------

With the tone as a sine, the function bench read 13.42 dB at reltol 1e-4 against 13.57 dB from a
run held to 5 ps steps (schematic, typical), because gear integration damps a 2.4 GHz signal on the
steps that the step control picks at that tolerance. The function and testmode decks set reltol to
1e-5, which read 13.565 dB in 9 173 points.

An aborted transient read as a result
-------------------------------------

When the test-mode transient stopped early, its measures returned 0 and -inf with no ngspice error,
and the readout would have taken them. The deck now writes its readings only when the transient
reached its end, and the readout refuses a readings file without its end line.

Cin and Cdec too large for one MIM device
-----------------------------------------

Cin (81 x 81 um) and Cdec (115 x 115 um) could not be drawn, because rule MIM.g of the kit's deck
allows at most 5625 um2 in one MIM device. Cin is now two units of 57.28 um square and Cdec four units
of 57.5 um square, as repeated instances. The FRSNIM point (``make frsnim``) did not move, and S11 and
NF at the four corners moved by less than 0.01 dB in the sp and noise benches (schematic).

Via stacks under minimum metal area
-----------------------------------

The first lna_core layout failed M2.d, M3.d and M4.d, because via stacks sized to a resistor's contact
head left 0.138 um2 of metal on the middle layers, under the 0.144 um2 minimum. The stack pads are now
0.46 x 0.40 um. A vss stack placed over the edge ring also doubled the ring's own Via1 row (V1.b, 182
errors), so that stack now starts at Metal2.

TopMetal1 beside the MIM plates
-------------------------------

In lna_core the vdd pad of Rcasc sat at the height of the gap between two Cdec units, too close to a
MIM plate and too narrow on TopMetal1 (MIM.e, TM1.a), and the out feed stopped 0.8 um short of the top
of Ctap2's plate and left a notch (TM1.b). Rcasc was moved so that each of its pads lands on one plate,
and the feed now runs to the plate's edge.

Wide-space measurement found no wide line
-----------------------------------------

The layout scripts' own wide-metal space measurement first reported no neighbour at all, because
KLayout's separation check is shielded by default and every edge of a wide part lies on an edge of the
layer. The measurement now runs unshielded. The kit's via_stack PCell also raised a TypeError when its
row and column counts were given as strings, so the scripts draw their own via arrays.

Merged via at the detector's det_p strap
----------------------------------------

In rf_detector the det_p line's via landed on the lower quad row's own det_p track via and merged with
it into one non-square via (V2.a). The line now skips that via where it runs into the row's track. A
reused loop variable in the same script cut the shared substrate tie short. The script's own printout
of the farthest N+ point from a tie (11.6 um at M11 instead of about 6 um) showed it, and it is fixed.

Detector bench read tone-off before vb settled
----------------------------------------------

The first rf_detector bench read the tone-off value at 1 us, while vb was still charging C2 and C1
through about 30 kohm (a time constant near 0.2 us). The drift of -0.2 to -0.6 mV added about 3% to the
difference. The tone now starts at 3 us, and the tone-off reading is 0.0 mV at every corner.

Extracted RF devices read 1 dB less noise
-----------------------------------------

On signoff's extraction of lna_core, NF at typ read 1.57 dB against 2.70 dB on the schematic, below
the device's own NFmin. The extraction writes M1 and M2 as 32 one-finger RF devices each, and the kit's
RF card gives 32 one-finger devices in parallel 2.7 ohm of series gate resistance at 2.4 GHz where one
32-finger device has 41.5 ohm, and 257 fF of gate capacitance where it has 193 fF (a two-device deck at
typ). Splitting M1 alone in the schematic noise deck took NF from 2.70 to 1.69 dB, so the drop comes
from the netlist form and not from the drawing. ``hasp_lna.fingers`` now merges the fingers of each RF
device in Magic's netlist back into one multi-finger device, which the cell's ``extracted`` key hands to
signoff, and the finding stands in ``signoff/pending`` as a tool row.

Input match moved by the extracted gate
---------------------------------------

The extracted lna_core carries about 98 fF more on the M1 gate, 80 fF of it the bottom plates of Cin
to the substrate. With Cext at 0.5 pF and Lg at 4.75 nH, S11 at slow_cold rose from -12.1 dB on the
schematic to -10.2 dB on the merged extraction (sp bench). A sweep of Cext from 0.35 to 0.5 pF against
Lg from 4.6 to 5.75 nH at the four corners, on both signoff's and the merged netlist, gave the best
worst-corner S11 at Cext 0.4 pF and Lg 5.25 nH: -11.4 dB on both. Cext is now 16.33 um square.

Test mode slowed fourfold on the extracted cells
------------------------------------------------

A test-mode run took about 2 minutes of CPU on signoff's extraction against 18 s on the schematic,
because each of the 64 one-finger RF devices carries its own non-quasi-static states. With the RF
fingers merged a run takes about 40 s. The remaining time comes from the detector's quad, which is
extracted finger by finger with its dummies.

Clock edges rang in the pin's bond wire
---------------------------------------

The first function bench with lna_ctrl in front timed out after 5 minutes at typ. Its 32 MHz clock
had 100 ps edges through 1 kohm, and each edge rang the clock pin's bond wire against the pad and
lead capacitance near 20 GHz, with 0.2 ohm of loss, so ngspice took about 700 steps an edge. Edges of
1 ns still took 120. The clock is now a clipped sine from 0 V to vdd, as a crystal oscillator gives,
and the kit buffer behind the pad squares it. The typ run takes about 2 minutes with 42 000 points.

Icarus ran once in an ngspice session
-------------------------------------

The test-mode deck with lna_ctrl ran its .sp first and its transient second. The .sp analysis started
the Icarus simulation of lna_ctrl, and the transient then found it spent ("This VVP simulation has
already run and can not be reused") and ran with no digital ports, so ready never rose. Placing the
.sp after the transient only moved the fault, and signoff voids a run with the port-count warning. The
testmode bench is now a command (``hasp_lna.testmode``) that runs the normal-mode .sp and the test-mode
transient in two ngspice sessions on the same cells.

Test-mode transient at reltol 1e-5 with the clock running
--------------------------------------------------------

With the clock running from power-up, a test-mode transient at reltol 1e-5 took 53 700 points at typ.
At 1e-4 it took 16 900 points, and the detector difference moved from 8.592 to 8.512 mV and the tone's
output power by 0.05 dB (trap at 1e-4 read 8.588 mV in 30 700 points). The conversion curve is taken
with the same bench, so the offset cancels to first order. The test-mode transient now runs at the
configuration's 1e-4 with gear, and the function bench keeps 1e-5 for its gain.

Model bench refused every changed circuit
-----------------------------------------

The model bench checked the conversion curve's digest and stopped when it did not match, so a planted
circuit fault failed the model rows on the digest and not on a figure. The bench now leaves out only
the detector's error in that case, and says so. The planted mirror-length fault then ran into the
bench's gm sweep, which stopped at 10 uA and 0.7 mA of bias, and into a 1 dB compression point that a
starved core never reaches. The sweep now runs from 1 uA to 3 mA, and a compression point that the
circuit does not reach is left out with its reason, while IIP3 and S21 are still judged.

Mismatch record written with an empty table
-------------------------------------------

The 100-sample record in ``results/mismatch.md`` held signoff's report but no statistics lines. In
``hasp_lna.mismatch`` the loop that collects each bench's netlist digests reused the name of the list
of row statistics and emptied it before the report was written. The two now have separate names, the
report refuses a table with missing statistics, and a test runs the whole readout on four known samples
and checks every line of the table.

Continuous integration stopped at pip on a distribution's python3
-----------------------------------------------------------------

With only the system's directories on PATH, ``python3`` is the distribution's own, and ``.ci/run``
stopped at ``pip install`` with 'externally-managed-environment' (PEP 668). The Makefile now makes a
virtual environment under ``build/venv`` from ``requirements.txt`` and puts it first on PATH, so the
benches' ``python3`` is the same interpreter, and ``.ci/run`` installs ``python3-venv`` with apt.

M1's gate resistance came from the kit's per-instance rgo
---------------------------------------------------------

The RF card of sg13_lv_nmos adds a fixed gate resistance, ``rgo`` (40 ohm in
``sg13g2_moslv_parm.lib``), to every instance whatever its finger count, so M1 as one 32-finger
instance read 41.5 ohm at its gate, and NF on the extracted core was 2.54 dB at typ and 3.29 dB at
slow_hot. The FRSNIM sweep now takes the fingers per instance as a third axis. M1 is drawn as eight
instances of four fingers, which read 6.2 ohm, and M2 as four of eight, because a trial on the
extracted core gave 0.03 to 0.05 dB less NF and about 0.8 dB better S11 than M2 as one instance.

Reverse isolation set by the shared paddle
------------------------------------------

S12 was -22 dB at 2.4 GHz at every corner. M1's source coil returned to the die's ground, so the
paddle's down-bonds sat in the source loop and also carried the tap's, the decoupler's and the rest of
the die's return, and the output current fed back into the degeneration. The source coil now returns
through a pad and two bond wires of its own beside rf_in, and S12 on the re-centred extracted core is
-36.8 to -38.5 dB at the four corners (sp bench).

Paddle bonds beside the input cost gain and match
-------------------------------------------------

With the package's neighbouring bonds coupled (k = 0.5), a pad order with paddle down-bonds on both
sides of rf_in and the source pad gave S12 of -44 dB, but S21 was 1.5 dB lower and S22 -13 dB against
-24 dB in the chosen order (sp bench at typ, before the match was re-centred), because the output's
return then couples into the input loop. In the chosen order quiet
control pins flank the input group and the paddle's bonds flank vdd and rf_out.

Model S21 read 0.74 dB low with the package coupled
---------------------------------------------------

The first model of the coupled package held only the coupling of the two source bonds and took the
paddle as four wires in parallel. Its S21 was 0.74 dB below the transistors' at typ, because the
coupling of the paddle's bonds to the vdd and rf_out bonds moves S21 by about 0.8 dB. The model now
holds each bond as a branch of its own with the neighbours' couplings read from the package, and
agrees within 0.12 dB at the four corners.

Source-coil fault within the specification's S11 after re-centring
-------------------------------------------------------------------

The planted decimal slip of the source coil (0.15 nH typed as 1.5 nH) took the worst S11 only to
-8.29 dB, inside the specification's -8 dB, because the two coupled source bonds now give most of the
degeneration. The fault is aimed at the re-centred match's own row (s11_quiet, at most -12 dB), which
it fails at three of the four corners.

Transistor IIP3 not read at typ after re-centring
-------------------------------------------------

On the re-centred core ``make iip3`` found no two-tone level at typ or fast_cold whose IM3 slope to
its neighbours was 3 within 0.3. Below -39 dBm a tone the products sink into the transient's floor near
-100 dBm, and from -39 to -28 dBm the slope rises from 3.32 to 3.97 at typ and from 3.42 to 4.90 at
fast_cold, so a fifth-order term is already visible while the gain has dropped by less than 0.1 dB. Starting the tones 100 ns before the window instead of 20 ns
gave the same products within 0.2 dB, so the slope is the circuit's and not the bias settling. The
intercepts of those levels, -1.7 to -4.4 dBm at typ, are kept in ``results/iip3.csv``, the record states the
corner as not read, and the model's IIP3 row is judged as before.

Model bench refused the mirror-length fault after re-centring
-------------------------------------------------------------

With the planted mirror-length slip, the model bench stopped at typ and fast_cold because core.sp held
M1's gate-source voltage 2.3 mV away from the whole circuit's. The gm sweep that sets core.sp's bias
returned the source coil straight to ground, while the whole circuit returns it through the source
pad's two bond wires, and at the fault's drain current their 0.1 ohm moved the source by that much.
The gm sweep now returns the source through the bonds' resistance read from the package, and refuses a
whole-circuit bias outside its range. It runs to 6 mA of reference current.

Whole-circuit transients stalled with the first steering cascode
-----------------------------------------------------------------

The first cut of the gain step drew M2b and M2c as rfnmos instances on the kit's RF card, with
the gate of the device that a mode switches off pulled to vss. Its .sp figures were in range (a step
of 12.2 dB at the four corners), but the function and testmode benches stopped near 0.1 us into the
supply ramp with 'timestep too small', naming a bridge output that was not the cause. The RF card's
non-quasi-static charge model of a device held off with its gate below its source makes the whole
circuit stiff: two of the released M2's instances held off that way stalled the function bench the
same way, and ran in normal time on the plain card, with their gate on their own source, or turned
on. M2b and M2c are now plain sg13_lv_nmos devices (no RF card), whose gates the kit cells switch
between vdd and vss through an rppd and a cmim of their own. M2a, always on, keeps the RF card.

lna_core redrawn with the steering cascode
------------------------------------------

The first drawing with M2a, M2b, M2c and their gate networks failed DRC once: Rhi's TopMetal1
landing reached 1.3 um past the resistor and stood 1.60 um from the casc_lo tab, against the 1.64 um
of rule TM1.b. It was narrowed to 1.2 um. The script's own clearance check also stopped a build,
because Rsteer's TopMetal2 landing on vdd came 0.02 um too close to the ibias line; the landing was
narrowed to 2.16 um. The kit's nmos PCell leaves its gates unjoined and its source and drain strips too
narrow for Via1, so the script draws a poly bar with contacts across each plain device and widens the
strips under Metal2.

The analog top's new port
-------------------------

Once hasp_lna gained gs_en, hasp_lna_top still placed it with eleven nodes against twelve ports, and
the whole-circuit netlist could not be read. lna_ctrl now drives gs_en through the output bridge into
the analog top.

Two-tone deck stopped at its start with the steering cascode
------------------------------------------------------------

With the steering cascode in place, ``benches/iip3_tones.sp`` stopped 3 ps into every run with
'timestep too small' on the rf_in pad, at reltol 1e-6, abstol 1e-14 and vntol 1e-9, which had run on
the released core. The same deck ran with vntol 1e-7 and with reltol 1e-5, and stopped again with
vntol 1e-8 or abstol 1e-12. The deck now holds vntol at 1e-7, 0.1 uV, about 30 times below the
weakest third-order product it reads.

Low-gain model with the normal mode's gate and knee
---------------------------------------------------

The first low-gain model reused the normal mode's gate elements and its drain knee. Both were wrong.
The feedback through mid scales with the drain's swing, which falls four times in low gain, so the
gate's feedback element fell from 58 fF to 0.5 fF and the gate admittance moved from 9.34 mS to
8.69 mS (imaginary part, typ, schematic). The gate and source fixtures of lna_core now run again in
low gain and give elements of their own. The normal mode's knee rule (the drain voltage at which the
current falls by 5%) read 1.04 V in low gain, because M2a's output conductance moves its share of the
split with M2c by 5% within 0.13 V, and gave a P1dB of -16.8 dBm. The knee is no longer read that way
in low gain. The P1dB search also failed at fast_cold and slow_cold, where the fitted gm3 is positive
and the cubic grows without limit at +20 dBm; it now steps up in 1 dB from the weakest level to the
first 1 dB drop and bisects there.

One-tone runs stopped at the tone's start in low gain
-----------------------------------------------------

In low gain the one-tone runs of ``make iip3`` from -8 dBm at fast_cold and slow_cold stopped with
'timestep too small' on the rf_in pad at 2.979 us, just before the sine sources switched on at full
amplitude at 2.98 us, so the compression point there was given as beyond the sweep. A vntol of 1e-6
let the -8 dBm run finish and stopped the -7 dBm run at the same time. The tones are now raised over
5 ns from 2.975 us, still 20 ns at full amplitude before the window, and the -7 dBm run at fast_cold
finished at vntol 1e-7. The low-gain one-tone sweep now reaches -5 dBm.

Datasheet refused the model's runs
----------------------------------

``make datasheet`` stopped at the model's plots with 'the run at typ printed no figures', though
every corner had finished: with the low-gain figures the model's line grew long enough that
``signoff sim`` ended it with 'and 2 more', which the check of a finished run did not accept. It now
accepts that ending (``tests/test_datasheet.py``).

Low-gain input P1dB below -10 dBm at slow_hot
---------------------------------------------

The row p1db_low asks the model for a low-gain input P1dB of at least -10 dBm at every corner. It
was met at typ, fast_cold and slow_cold and missed at slow_hot after three recorded attempts, each a
different large-signal description in the model:

1. M1's current clipped at its bias with the drain left out: -10.72, -10.51, -10.89 and -13.59 dBm
   at typ, slow_hot, fast_cold and slow_cold (schematic core). Too low: a one-tone transient of the
   whole circuit at typ read about -7.4 dBm, on the deck that switched its tone on at full amplitude.
2. M1's current and M2a's share over one period of the gate's swing on a DC sweep of the low-gain
   transfer, with the drain clipped at M2a's knee: -6.94, -9.24, -6.78 and -5.03 dBm, 1.7 to 3.8 dB
   above the transistors at typ and slow_cold, because a DC transfer leaves out the gate's and mid's
   charge at 2.4 GHz.
3. lna_core's own one-tone fixtures in low gain, the core's compression and its change of admittance
   at g against the gate-source amplitude, solved with the model's input network: -9.02, -10.46,
   -8.39 and -8.35 dBm at typ, slow_hot, fast_cold and slow_cold (extracted core, model bench).

The third description agrees with the transistors where both were run: one-tone transients of the
whole circuit (``make iip3``, extracted core) read -8.62 dBm at typ and -10.44 dBm at slow_hot, so
the miss at slow_hot is the circuit's and not the model's. At slow_hot the low gain is 2.35 dB and
is already 0.24 dB down at -16 dBm. The model's fixtures drive lna_core alone at g, so the
compression that it finds is the core's under the gate-source swing that the input match raises.
Meeting -10 dBm at slow_hot would take a change to the input stage or the core's bias that the
receive rows also see (for example M1 at a larger overdrive, or less voltage gain at the gate in low
gain); none was tried. The row stands as a stretch row with its best figure, -10.46 dBm at
slow_hot, and is listed in ``signoff/pending``.

test_switch on-resistance above the schematic's
-----------------------------------------------

The first drawing of test_switch ran interleaved Metal2 fingers over M1's strips with a row of Via1
on each strip. It passed DRC and LVS, but its extraction with wiring resistance read 72.7 ohm at
2.4 GHz at typ against the schematic's 65.1 ohm, because each Via1 cut and each contact adds its own
resistance in series with the channel. The strips now run on Metal1 straight into a spine on each
side, which drops to its port through wide Via1 to Via3 fields, and the gate is contacted on poly
above the active. The extraction reads 70.9 ohm.

test_switch via fields off the grid
-----------------------------------

Widening the spine on a put the via fields off the 5 nm grid, and some Via2 cuts fell outside the
Metal3 of a's landing (M3.c1). The via centres are snapped to the grid and a's landing is 2.95 um
wide.

Equal rppd units of bias_cgm with their heads in series
-------------------------------------------------------

Drawing Rdegen and Rcompare from one unit first took four units in parallel and seven in series,
because Rdegen is exactly four 0.5 um strips. Rcompare came out 3.6% high, because every series unit
adds the resistance of its two heads. Three units in parallel and nine in series, with a unit of
0.5 um by 11.08 um, keep both values within 0.1% at typ and 0.5% at every corner (an operating point
of the kit's rppd).

bias_cgm DRC on the first drawings
----------------------------------

The first drawings of bias_cgm failed DRC in five places. The mirror's gate bar on Metal1 stopped at
the last finger, short of the last unit's diode-connected drain strip (M1.b), and now runs from the
first unit's source strip to the last unit's drain strip. The kit inverter's pin centres sit on a
2.5 nm grid, so the vias onto them are snapped to 5 nm. Pads of 0.29 um square broke the minimum
areas (M1.d, M2.d, M3.d) and are larger. Some Metal3 columns sat over dummy columns that the unit
tracks do not reach, so their Via2 had no landing, and the columns were moved with the supply tracks
run over the dummies. Paired vias at 0.6 um wide Metal3 and Metal4 crossings broke V3.c1, and the
crossings are 0.8 um wide with the pair set along the column.
