Design review
=============

The plan was reviewed against the specification before design work began, and again from a
second reading of the plan. Rows F9 to F12 were measured on the first release's Touchstone views,
netlists and CI script, and rows G1 and G3 come from a reading of the plan for the quieter core.
Rows G2 and G5 come from the same reading of the plan for the switched gain step, and row G4 from
the same reading of the plan for drawing every analog block.
Each row gives a failing case, its severity, the fix that the design carries, and the test or run
that shows it fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1. No DC block at the input: a 50 ohm source holds the M1 gate near 0 V through Lg, so the
       core is off in every bench.
     - serious
     - Cin, a 9.8 pF cap_cmim in series inside lna_core, with Rb and Cext on the gate side. The
       FRSNIM sweep carries it.
     - The sp bench prints the operating point with both ports at 0 V DC: ``gate_v``, ``mid_v``,
       ``drain_v`` and ``supply_ma`` of a biased core.
   * - R2. The drain tank's current closes through the supply bond and the paddle, which sit in
       the input loop.
     - serious
     - A 20 pF cap_cmim with a 10 ohm rppd from vdd to vss inside lna_core. The shared paddle still
       closed an output loop that took mu below 1 near 4 GHz, so the tap's bottom capacitor returns
       through a 10 ohm rppd (see the design failures).
     - S11 and mu from the sp bench, which instantiates the whole package.
   * - R3. The noise bench counts the load's noise.
     - serious
     - The load is noiseless (``noisy=0``) and the source sits at 290 K.
     - ``tests/test_noise.py`` reads a thru (0 dB) and a matched 3 dB attenuator at 290 K
       (3.01 dB) through the same readout as the noise bench.
   * - R4. The default device card has no gate or substrate resistance, so the finger sweep is flat.
     - serious
     - M1, M2 and Mb use the RF card (``rfmode=1``) in the sweep, the schematic and the extracted
       netlist. signoff's extraction keeps the flag but writes each device finger by finger, which the
       RF card reads with far less gate resistance, so the fingers are merged back into the instances
       that the schematic gives (``hasp_lna.fingers``) and the finding stands in ``signoff/pending``
       as a tool row.
     - ``results/frsnim.md``, whose table shows NFmin moving with the finger count at fixed total
       widths, and the README's comparison of M1 and M2 in the schematic and in the extraction.
   * - R5. Mode bits synchronised apart can decode as off between two powered modes.
     - serious
     - lna_ctrl synchronises each mode bit in two flip-flops and takes a mode only when two
       successive synchronised samples agree, so a word that stands for less than two cycles is
       never taken.
     - The logic bench (``tb/lna_ctrl_tb.sv``, row logic_bench), which changes the two bits one
       clock apart in both orders between every pair of modes and fails if en falls between two
       powered modes, and the planted fault ``lna_ctrl_single_sample_mode``, which it catches.
   * - R6. One .sp analysis cannot cover both the decade sweep and the band.
     - serious
     - Two .sp analyses, each written with its own ``wrs2p``. The readouts refuse a file whose grid
       does not cover their range.
     - ``tests/test_sparams.py`` and ``tests/test_stability.py``: a band-only file given to mu and
       a decade-only file given to S11 both fail.
   * - R7. ready is a blind count, and the bias may still be settling.
     - serious
     - bias_cgm drives ``bias_ok`` from a current comparator. PMOS mirror legs at L of 2 um.
       lna_ctrl raises ``ready`` 64 cycles after the synchronised ``bias_ok`` and drops it with
       ``bias_ok``.
     - The startup bench reads the reference current 1 us after vdd reaches 95% and at the end of
       each run. The function bench runs lna_ctrl by d_cosim, applies its tone after ``ready``
       and refuses its gain when ``ready`` rose after the tone started.
   * - R8. The 2.4 GHz transients do not fit CI's time.
     - serious
     - Coarse steps while the circuit settles, and a sine tone over the last 30 to 50 ns only,
       which the step control resolves. A PWL tone, as planned, stalled gear integration at its
       vertices with the test switch on (see the design failures).
     - Each transient prints its point count (``points``), and the CI log holds the time of the
       whole ``signoff run``.
   * - R9. The conversion curve's digest cannot match when the project is built in another folder.
     - serious
     - The digest drops comment lines and makes include paths relative to the project's root.
     - ``tests/test_digest.py`` builds a netlist in two folders and finds one digest, and finds
       another after a device size changes.
   * - Crossings outside the four corners: ff at 1.08 V and 125 C may let a start-up or power-down
       device with its gate at 0 V leak, and ss at 1.08 V and -40 C with bcs resistors draws more
       bias current with less headroom than slow_cold.
     - serious
     - The plan's corners stay as they are. The shortest bench of each block (sp and noise for the
       core, startup for the bias, testmode for the test path, function for the whole circuit) was run
       once at ff, 1.08 V, 125 C with bcs and with wcs passives, and at ss, 1.08 V, -40 C with bcs
       passives. Every row held there was met, so no block needed mending.
     - ``make crossings`` (``tools/crossings.py``, which derives its configuration from the sign-off one), whose figures are kept in
       ``doc/crossings.md``. The detector row is held at 27 C alone, so its error at 125 C and -40 C
       is printed there and judges nothing.
   * - F1. bias_ok rises about 0.6 us before the core draws its current, because the M1 gate
       charges through Rb and Cin after the reference is up (typ: bias_ok at 1.19 us with the
       core at 0.25 mA, 5.6 mA near 1.8 us).
     - serious
     - ready counts 64 cycles (2 us) from the synchronised bias_ok, which covers the gate's
       charge at every corner.
     - The function bench, with lna_ctrl by d_cosim in front, prints the core current when ready
       rises against its value from 4.8 to 5 us (``core_settling_pct``) at every corner and
       refuses its gain beyond 1%. The README's results table gives the figure at each corner.
   * - F2. The least mu over 10 MHz to 20 GHz (1.04) sits at 10 MHz, where mu is 1/abs(S22) set
       by the 2 kohm rppd at out, so it hides the RF margin.
     - moderate
     - The row stays on the whole range. The sp readout also prints the least mu above 1 GHz and
       its frequency (``mu_rf_min``, ``mu_rf_ghz``), and the README shows both.
     - ``tests/test_stability.py``, a unilateral two-port whose least mu at 10 MHz and whose
       deeper RF dip are found apart, with the dips in both orders, and the sp bench at every
       corner.
   * - F3. The drain's swing limits large signals: the drain sits near 1.12 V at typ, M2 leaves
       saturation below about 0.65 V and the tap divides by about 2.5, so the output tops out
       near -5 dBm. A model of M1's gm3 alone reads IIP3 too high.
     - serious
     - The model includes the output stage: its cubic, taken from a short two-tone transient of
       the core with its coils and load, and its swing to the cascode's knee for compression.
     - ``make iip3``, which keeps the transistors' IIP3 and compression beside the model's in
       ``results/iip3.md``, and the model bench (row iip3) at every corner.
       The planted fault ``bias_mirror_length_slip`` takes the model's IIP3 below the limit.
   * - F4. The detector's error reaches -1.74 dB at ff, 1.08 V and 125 C (crossing run,
       schematic). The row holds at 27 C alone.
     - moderate
     - The datasheet states the test mode at 27 C and gives the model's error against
       temperature, which is outside 1.5 dB at 125 C and 1.08 V.
     - The datasheet's plot of the model's detector error (``make model``, ``make datasheet``)
       and ``doc/crossings.md``, which prints the transistors' error at the crossings.
   * - F5. Extraction moves the input match and the RF devices' gate network (about 80 fF more
       at the M1 gate).
     - serious
     - The input match is re-centred on the extracted core: Cext goes from 0.5 to 0.4 pF and Lg
       from 4.75 to 5.25 nH, the best worst-corner S11 of a sweep of both. NF and S11 of the
       schematic and of the extracted core stand side by side in the README.
     - The sp and noise benches on the extracted netlists at the four corners (``signoff run``),
       and the README's results table.
   * - F6. Cin (81 x 81 um) and Cdec (115 x 115 um) exceed the kit's largest MIM device
       (5625 um2, MIM.g).
     - serious
     - Cin is two units of 57.28 um square and Cdec four units of 57.5 um square, as repeated
       instances. The FRSNIM point (``make frsnim``) and S11 and NF at the four corners were
       run again and did not move by more than 0.01 dB.
     - DRC of lna_core in ``signoff run signoff/lna_core.toml``.
   * - F7. On the extracted netlist no device probe reaches M1.
     - serious
     - Every inner net that a bench or the model probes (gate, mid, casc, tap, dec) is labelled on
       metal in the top cell of lna_core, so it keeps its name in the extracted netlist. The model
       takes terminal quantities of the cells.
     - The sp bench, which reads ``v(xdut.xdie.xblock.xcore.gate)`` and ``v(xdut.xdie.xblock.xcore.mid)`` on the
       extracted netlist, and the model bench (rows iip3 and model_s21 at every corner), which fits
       gm, gm2 and gm3 to the core current against ``v(xcore.gate)`` and reads the core's two-port
       from ``benches/model/core.sp``.
   * - F8. The conversion curve goes stale when the netlists change under it.
     - serious
     - The curve is taken through ``signoff sim`` on the cells that the rows simulate, and its
       digest is taken over the ``cells.spice`` that signoff writes into each run folder, with the
       SPICE levels above. The testmode readout compares that digest in its own run folder.
     - ``tests/test_digest.py``, in which an extracted capacitor changed in a run's cells changes
       the digest, and the testmode bench at every corner and sample.
   * - F9. Reverse isolation was set by the shared paddle: S12 was -22 dB at 2.4 GHz at every corner
       and the least mu above 1 GHz 1.06, because the paddle's down-bonds lay in M1's source loop
       and also carried the tap's and the decoupler's return.
     - serious
     - M1's source coil returns through a pad (``vss_src``) and two bond wires of its own, placed
       beside rf_in with quiet pins on either side, and the package couples neighbouring bonds
       (k = 0.5). The 10 ohm in the tap's return stays, because without it the least mu fell to
       1.01 at 20 GHz. The match was re-centred with the new ground (``make recentre``).
     - Row s12 (at most -30 dB at every corner) of the sp bench on the extracted core, which reads
       -36.8 to -38.5 dB, and the least mu above 1 GHz of 1.10 to 1.12 in the README's results.
   * - F10. M1's gate resistance is a per-instance constant of the RF card (``rgo``, 40 ohm), so M1
       as one 32-finger instance read 41.5 ohm at its gate and NF 2.54 dB at typ.
     - serious
     - The FRSNIM sweep takes the fingers per instance as its third axis. M1 is eight instances of
       four fingers and M2 four of eight, drawn as that many rfnmos cells, and M1 reads 6.2 ohm.
     - ``results/frsnim.md`` (NFmin against fingers per instance) and rows nf_quiet and
       nf_quiet_typ of the noise bench on the extracted core.
   * - F11. The mismatch record's statistics table was empty, because ``hasp_lna.mismatch`` reused
       the name of the list of statistics for the set of digests.
     - serious
     - Separate names, and the report refuses a table with missing statistics.
     - ``tests/test_mismatch.py``, which runs the readout on four known samples and checks every
       line of the written table, and ``results/mismatch.md`` from ``make mismatch``.
   * - F12. ``.ci/run`` stopped at ``pip install`` with 'externally-managed-environment' where
       ``python3`` is the distribution's own.
     - serious
     - The Makefile installs the Python packages into ``build/venv`` and puts it first on PATH.
       ``.ci/run`` installs ``python3-venv`` with apt.
     - ``.ci/run`` on a fresh clone with an empty HOME, with the usual PATH and with only the
       system's directories on it.
   * - G1. A merge of Magic's one-finger devices by nets alone writes M1's eight instances back as
       one 32-finger device with one ``rgo``.
     - serious
     - ``hasp_lna.fingers`` reads the schematic's netlist and writes each group as the schematic's
       instance count and fingers per instance, and fails when the count does not divide or a group
       has no schematic device.
     - ``tests/test_fingers.py``: 32 one-finger lines become four of eight, a count that does not
       divide fails, and two groups on different nets stay apart. ``make extracted`` prints the
       instances that it writes.
   * - G3. The model kept M1's source on the shared paddle.
     - serious
     - The model's source coil returns through its own bonds, read from ``spice/package.spice``
       with their coupling, and each bond is a branch of its own. In low gain the model sends M2c's
       share of M1's current into the steer node, which Rsteer feeds from vdd and Csteer holds to
       vss, and takes the low-gain compression point from lna_core's own one-tone fixtures.
     - Rows iip3 and model_s21 of the model bench at every corner, and ``tests/test_model.py``,
       which checks two coupled source bonds against (1 + k) / 2 of one wire and refuses a package
       that it cannot read. In low gain, the row model_s21_low at every corner, and the row p1db_low,
       a stretch row because it stays below -10 dBm at slow_hot (``doc/failures.rst``), beside the
       transistors' one-tone sweeps of ``make iip3``.
   * - G2. In low gain M2c holds mid at about 1/gm, so M2a's channel noise and the noise of its
       gate resistance reach the tank while the signal into it falls by four. A low-gain NF of 6 dB
       cannot be met at slow_hot.
     - serious
     - The low-gain NF target is at most 10 dB at every corner, set from a schematic trial at
       slow_hot before the sizes were fixed. M2a is drawn as four rfnmos instances of two fingers, so
       its gate sees a quarter of one instance's ``rgo``, and M2c as six instances beside it.
     - ``make trial`` (``results/low_gain_trial.md``), and the row nf_low of the noise_low bench at
       every corner on the extracted core.
   * - G5. With M2c's drain on the vdd node that feeds Ld, the steered current closes through the
       decoupler and the paddle, and the supply ripple reaches the tank through Ld, so the step
       shrinks towards 10 dB.
     - serious
     - M2c's drain has a node of its own (steer), fed from vdd through Rsteer (a 20 ohm rppd, which
       drops what Ld's loss drops) and decoupled by Csteer (5 pF cap_cmim) beside M2c. The M2a to M2b ratio of
       1 to 3 was checked against the low-gain .sp of the extracted core.
     - The rows gain_step, s11_low and mu_low of the sp_low bench at every corner, which also
       prints steer_v, and the planted swap of the two gate drives, which the gain_step row fails.
   * - G4. A top drawn from the four cells cannot be LVS clean against ``hasp_lna``, which holds
       the lumped coils and the kit's buffers, and the kit's PCell library has no standard cells.
     - serious
     - ``hasp_lna`` is split into the die level ``hasp_lna_die`` (the four cells, the kit's buffers
       and inverter, with the coil ends, grounds, supply, outputs and control inputs as ports) and the
       level above, which adds the coils. ``layout/hasp_lna_die.py`` places the four drawn cells and
       copies the kit's buffers and inverter from the kit's standard-cell GDS. The straps' extracted
       capacitance goes back into the die level as wire loads (``make loads``).
     - ``signoff run signoff/hasp_lna_die.toml``: DRC, LVS against the die level less its wire loads,
       and the row die_s21 on the extracted die level with its RF fingers merged, inside the coils
       and the package, at every corner.
