Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from
the kit's model cards, and a second reading of the plan and the specification
added two cases. Each finding below carries its failing case, how serious it
was, what we changed, and the run that covers it now. Figures come from the
netlists that signoff simulates (the core extracted from its layout, the
rest schematic) and name the bench and corner that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, 0 C, 1% mirror mismatch: a separate I_ref chain scales D, and
       D is near zero at 37 C, so the trim removes none of it (0.41 C per 1%).
     - breaks mismatch_spread
     - I_ref is I_pt + I_ct, drawn by both sinks during the reference phase
       (tsense_mirror steers both sinks onto C_ref). The NMOS half is in
       strong inversion.
     - mismatch bench at ss_cold, 0 and 70 C, 30 samples, in the
       clean-clone CI run on 633115c: sigma 0.386 C against 0.5 C (model fed
       by block runs, extracted core), 0.385 C on the whole circuit with the
       same draws; pooled over five seed sets 0.338 C at 0 C on the model
       bench (finding 14). The front_x bench prints x at
       0, 37 and 70 C: with 30 samples at ss_cold its sigma is 1.9%, 1.85%
       and 1.75% of x (schematic), mostly a gain that the trim removes.
   * - 2
     - tt, 70 C: the delay budget assumed 25 mV/us, but the ramps run at 11.1
       and 13.9 mV/us, and the delay difference moves the reading with the
       clock. The swap does not cancel it.
     - breaks clock_shift
     - Comparator specified and sized at the real slopes.
     - cmp_ramp bench, rows cmp_delay (at most 600 ns) and
       cmp_delay_difference (within 80 ns), extracted core, clean-clone CI
       run: at most 524.5 ns and -9.9 ns at all corners, 0 and 70 C. The
       clock bench runs the whole circuit at 3, 4 and 5 MHz: 0.057 C at tt,
       70 C and 0.056 C at 0 C (same run). The deck now starts from reset
       (finding 19).
   * - 3
     - ss_cold, 37 C: x moves onto the trim point and both synchronisers
       catch the edges on one clock edge, so a rule that the count's sign
       must match the edge order fails the conversion.
     - breaks function
     - A tie counts 0. A conversion is valid when each comparator fires once
       in its window and the controller ends it without a time-out, and a
       count within one cycle of the edge-time difference.
     - tests/test_tsense_meas.py (tie counted 0 and valid, in both edge
       orders), and the logic bench (benches/logic_tb.sv, the controller RTL
       inside the real-number model, Icarus). It forces edges 0, 0.3, 0.7
       and 1.3 cycles apart in both orders, inside a cycle and across clock
       edges, and works out each count from the edge and clock times:
       failures = 0 (row logic_bench).
   * - 4
     - Any corner, 0 or 70 C: 0.3% on x is 0.48 C, and the supply budget
       left no room for the I_ref gain.
     - wrong budget
     - x may move at most 0.2% over 1.35 to 1.65 V. The I_ref gain term is
       gone with fix 1.
     - supply bench (whole circuit at 1.35, 1.5 and 1.65 V) at every corner,
       0 and 70 C: at most 0.336 C (clean-clone CI run, extracted core), and
       at most 0.338 C at the four crossings (doc/crossings.md).
       The FE and mirror DC runs at both rails
       are not run on their own.
   * - 5
     - ss, 1.35 V, 0 C: a series steering switch under a cascoded sink, or
       stacked diodes, or a follower onto R_CT, leave devices out of
       saturation.
     - blocks function at ss_cold
     - Steering by the cascodes themselves, low-voltage cascodes with their
       own bias, and a base node driven by a PMOS from an NMOS
       common-source stage.
     - margins bench, row stack_margin: the smallest V_DS - V_DSsat is
       67.7 mV at 0 C and 76.9 mV at 70 C with the comparator inputs at
       VDDA - 0.55 V, ss_cold. Row stack_margin_range, with the inputs at
       the largest V_REF drop measured plus 30 mV (VDDA - 0.54 V), gives
       75.4 mV (finding 28).
   * - 6
     - ff, 1.65 V, 70 C: 10 nA of start-up leg once running unbalances the
       1:8 pair by 8.8% (14 C).
     - breaks reading_error
     - The start-up leg is held fully off once the loop runs.
     - startup bench, row startup_residual: at most 0.0010 nA at every
       corner, 0 and 70 C, and 0.0011 nA at the crossings.
   * - 7
     - V_REF is largest with bcs R and C (0.66 V below VDDA at 3 MHz), where
       the comparator's input pair runs out of headroom at ss, 0 C.
     - wrong budget at a crossing
     - Comparator range budgeted to VDDA - 0.75 V at ss, 0 C (finding 12).
     - cmp_ramp rows cmp_delay_range and cmp_delay_difference_range with
       V_REF 0.25 and 0.75 V below VDDA, every corner, 0 and 70 C, and the
       crossing ss_bcs (doc/crossings.md).
   * - 8
     - typical, 37 C: the sinks draw continuously, so their current counts
       in full.
     - wrong budget
     - Rail budget of 1.35 uA with two sinks.
     - current bench, row rail_current: 1.713 uA at tt, 37 C
       (clean-clone CI run, extracted core), with the pair at twice its
       current (finding 26).
   * - 9
     - CI: nine whole-circuit transients in series at an unmeasured length
       each.
     - wrong budget, CI past 30 min
     - Time the whole-circuit deck, run at most 3 ngspice at once in the
       command benches, and aim circuit faults at short benches.
     - One whole-circuit reading with the extracted core takes 92 to 103 s
       of ngspice on one thread at tt, ss_cold and ff_hot, at most four at
       once, and 82 to 192 s with all eight cores busy in the CI run on
       93c64c5
       (doc/notes/ci-time.md). The CI wall time is in the README (finding 16).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The accuracy and clock rows name the extracted core, but they sit in
       the models configuration where tsense_core is a schematic leaf. 40 fF
       from V_REF to each ramp node would cost 0.45 C at 70 C, and the trim
       cannot remove it.
     - wrong result at sign-off
     - Once the core is drawn, the accuracy and clock benches replace the
       schematic tsense_core with a netlist freshly extracted from the
       checked layout and fail when it is missing or older than the layout.
     - signoff/tsense.toml gives tsense_core its layout, so every bench
       that uses the core, the accuracy and clock benches among them,
       simulates the netlist that signoff extracts from
       build/layout/tsense_core.gds in the same run (README, Sign-off).
   * - 11
     - The mismatch row takes sigma over samples. If mismatch.error_c were
       the largest absolute error, as in the accuracy bench, the
       distribution would be folded and sigma would read 0.60 of the true
       value.
     - hides a failing mismatch_spread
     - mismatch.error_c is the signed T_read - T at the row's one
       temperature, trimmed at 37 C with the same sample.
     - tools/mismatch.py, tests/test_mismatch.py (errors of both signs, and
       the same D against another trim point).

Review of the first whole circuit
---------------------------------

A reading of the landed netlists with short block decks of its own found
findings 12 to 20. The figures below come from the core extracted from its
layout unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - ss, 0 C, 1.35 V, bcs R and C, 3 MHz: V_REF is 0.683 V below VDDA,
       the swap switches' wells on VDDA lift their V_T to the gate drive and
       the comparator lags by 16.7 us; with mismatch one conversion timed
       out.
     - breaks function and reading_error at a crossing
     - Each comparator's swap switches sit in an n-well on its own ramp
       input, and a dummy well of the same outline, with dummy gates on
       VDDA, is tied to vref, so that C_ref = 2 C_pt holds for wells and
       gates too. Tail at 200 nA, short loads.
     - cmp_ramp rows cmp_delay_range and cmp_delay_difference_range at
       VDDA - 0.25 V and VDDA - 0.75 V, every corner, 0 and 70 C: at most
       544 ns and -11.3 to +14.0 ns; met at the four crossings
       (doc/crossings.md). The tail leaves saturation below about
       VDDA - 0.64 V at 0 C, so the V_REF drop was brought down to 0.313 V
       nominal and at most 0.509 V (finding 28).
   * - 13
     - ff_hot, 0 C: the start-up kick (6 I_pt, spread 5 times over corners)
       overshoots, Cm's displacement current starves MN3 and the loop slides
       to zero until a second kick; 60.5 us.
     - breaks startup at ff_hot
     - Both pg and gdrv are kicked through one degenerated 1.05 MOhm leg,
       and the release waits for a bipolar detector unit on the base node.
       Cm and Rz are kept.
     - startup row: 24.4 to 38.3 us at every corner, 0 and 70 C, and at
       most 36.4 us at the crossings, after the redesign of finding 21
       (doc/notes/fe-startup-tail.md); the two earlier redesigns are in
       doc/notes/fe-startup-redesign.md. Loop 76.8 to 83.5 deg.
   * - 14
     - ss_cold, 0 C: the mismatch row passed only by its seed, about 0.55 C
       pooled over five seed sets; Q1 alone was 51% of the variance because
       the kit draws 10% of Is mismatch for every npn13G2 instance.
     - breaks mismatch_spread in the product
     - Q1 is 4 separate units and Q2 32. MP1, MP2 and MPO1 are at
       w=8u l=40u, the mirror inputs and sinks at w=2u l=80u, and the output
       bank is cascoded. R_CT is 9.8 MOhm to keep x = 1 near 37 C, and the
       master curve was refitted.
     - mismatch row (30 fixed-seed samples) and ``make mismatch-pooled``,
       on the model fed by block runs of two conversions from the corner's
       nodeset, in the whole circuit's instance order (commit 633115c):
       pooled sigma 0.338 C at 0 C and 0.246 C at 70 C over five seed sets
       of 30 at ss_cold, each set at most 0.420 C, within the plan's
       0.35 C. On the first front end (commit e9f2d10) the pool gave
       0.370 C and 0.256 C. The CI row gives 0.386 C at 0 C at its own
       seed.
   * - 15
     - The mismatch bench took the comparators as DC trip points with an
       ideal bias, so the dynamic delay mismatch between the two channels,
       which the swap does not cancel, was never sampled.
     - hides a failing mismatch_spread
     - The mismatch bench converts the analog chain of each sample (front
       end, mirror and core, the comparators biased by the front end) in
       both swap states at the row's temperature and at 37 C, and takes D
       from the comparator edges.
     - mismatch bench (tools/mismatch.py), which now reads each sample
       through the sensor model fed by that chain run. Alone, cmp_ramp with 30 samples
       at ss_cold, 0 C gives a PTAT less CTAT delay after the swap of sigma
       86 ns at a 0.4 V drop (schematic, doc/notes/cmp-delay-mismatch.md).
   * - 16
     - CI: about 54 whole-circuit readings of 1450 cycles at a fixed 3
       ngspice a bench took 26.7 min before the core was extracted.
     - CI past 30 min with the extracted core
     - Each reading stops three cycles after done (ngspice stop when), and
       every command bench takes its ngspice runs from one pool of core
       slots, one per core.
     - CI wall time in the README: 1314 s on 8 cores on a clean clone,
       within the 30-minute aim. Readings solve with KLU at reltol 1e-3 with
       the clock pin unloaded, and each block run of the model and mismatch
       benches converts in both swap states after one operating point that
       starts from the corner's nodeset (doc/notes/ci-time.md).
   * - 17
     - ss_cold with bcs R and C, 4 MHz: the held V_REF drifts 1.6 mV during
       the measure phase, in no budget.
     - smaller
     - Measured in the core's own bench.
     - cmp_ramp prints vref_droop_mv: 2.6 to 3.1 mV at tt on the extracted
       core (1.7 to 1.9 mV on the schematic), about 0.3 cycles, inside the
       whole-circuit readings.
   * - 18
     - tsense_fe held the loop probe (Vloop, Iloop), ideal elements in a
       product cell.
     - smaller
     - The probe lives in build/xschem/tsense_fe_loop.spice, which make
       writes from the front end's netlist for the loop bench only.
     - loop bench; the planted fault (zero resistor drawn 0.2 mm) is still
       caught, 22 to 38 deg in a scratch copy.
   * - 19
     - cmp_ramp converged only through ngspice's transient fallback.
     - smaller
     - The reset is asserted from time zero, so every node starts at VDDA.
     - cmp_ramp at tt on the first comparator: 383.2 to 448.2 ns with the
       old start, 383.7 to 448.3 ns with the new one (schematic).
   * - 20
     - The top cell tsense has no count or data pins.
     - smaller, ecosystem
     - valid, count_0 to count_9 and data_0 to data_15 are pins of tsense,
       driven from the controller through dac_bridges
       (doc/notes/reading-pins.md), with a pin table in the README.
     - every whole-circuit reading takes its counts, data and valid from
       the pins and checks them against the comparator edges (current bench
       at tt: counts -32, -1 and 27 or 28 at 0, 37 and 70 C, data the sum of
       the counts, valid 1).

Review of the next phase
------------------------

The plan for the next phase (start-up with margin, the comparator window,
self-test, power-down and the range below 0 C) was read against the built
netlists with short block decks, before any of it was built. The rows below
are the findings that the start-up, the comparator window and the mismatch
runs on transistors take up, and what power-down and the self-test have
taken up so far (findings 23, 25 and 27). Finding 22 concerns the range below
0 C, which is not built yet. The
figures below come from the front end and mirror as schematics with the
core extracted from its layout, in the clean-clone CI run on 633115c unless
they name another bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Start-up, tt, 0 C: I_pt peaks at 3.8 uA (80 times final) and col1
       falls to 12 mV, so Q1 saturates and pg overshoots; doubling the
       pair's current at the same W/L raises gm only 1.5 times, and MC1a
       and MC2a at four times their area add about 1.4 pF to pg.
     - breaks startup with the planned fix
     - The pair and its mirror run at twice the current with twice the W/L
       on the same gate area (w=11.3u l=28.3u at about 106 nA), so gm
       doubles with the same C_pg. The kick starts during the supply ramp:
       Ck and Ck2 couple pg and gdrv to a node held at VSS until the
       release, so both lines end the ramp near their operating point.
       MC1a and MC2a stay small. The mirror's vcas capacitor goes to VDDA,
       so its bias no longer starts late (doc/notes/fe-startup-tail.md).
     - startup bench, which prints the I_pt peak and col1's minimum: at
       most 38.3 us (ss_cold, 70 C) at every corner, 0 and 70 C, and
       36.4 us at the four crossings (ff_wcs, 70 C); I_pt peaks at 3.2
       times final at most and col1 stays at 99.5 mV or more (ff_wcs,
       0 C), against 81 times and 12 mV before. Loop 76.8 to 83.5 deg,
       leg residual at most 0.0011 nA.
   * - 26
     - Rail current: halving the resistors doubles every front-end branch
       but the start-up pull-up, which adds 254 nA rather than the 150 nA
       planned (1.82 uA against a 1.8 uA budget).
     - wrong budget
     - The detector copies Qs at half (MP4), so MN4 and the cascode bias
       stay near 13 nA. Budget 1.85 uA at tt, 37 C.
     - current bench, row rail_current: 1.713 uA at tt, 37 C, and 1.687
       and 1.729 uA at 0 and 70 C (rail_current_range); the sinks draw
       about 19 nA less since finding 28.
   * - 28
     - V_REF at -30 C: I_ref is flat, so a nominal drop of 0.35 V gives
       0.60 V at ss, bcs, 3 MHz against a window of 0.59 V; at 0 C the
       first circuit's 0.4 V nominal drop reached 0.626 V at the ss_bcs
       crossing and the comparator tail left saturation.
     - no margin at -30 C
     - The sinks copy 0.82 of the mirror inputs (w=2u l=97.5u against
       l=80u), so the nominal drop is 0.313 V at tt, 37 C, 4 MHz. N0 = 128
       and the 2:1:1 ratio are kept (doc/notes/vref-drop.md).
     - vref bench: 0.313 V nominal and at most 0.509 V at the ss_bcs
       crossing, 3 MHz, 1.35 V. Row stack_margin_range holds the
       comparator inputs at that drop plus 30 mV (VDDA - 0.54 V): 75.4 mV
       at ss_cold, 0 C. Not yet run at -30 C.
   * - 24
     - Channel exchange: the sum of a straight and an exchanged conversion
       cancels only constant channel terms, which the 37 C trim already
       removes; the slope-dependent delay mismatch survives both.
     - the planned mismatch gain does not exist
     - No exchange. The pooled samples' trimmed error is split by device
       group, and the largest group would be resized if the pool missed
       0.35 C.
     - ``make mismatch-pooled`` with the split (tools/mismatch_groups.py,
       outside CI): pooled 0.338 C at 0 C over 150 samples at ss_cold; the
       front-end pair carries 47.5% of the variance, the comparator loads
       24.9% and the NMOS mirror 15.6%, the input pairs almost none
       (doc/crossings.md). Within 0.35 C, so nothing was resized.
   * - 29
     - Mismatch at the row's own point on transistors gave sigma 0.427 C
       against the model's 0.326 C, but the two runs drew different
       mismatch, so they could not be compared sample by sample.
     - the signed-off mismatch margin may be a third smaller than it reads
     - The block runs instantiate every kit device in the whole circuit's
       order, with the real control buffers and level shifters, so a seed
       draws the same values in both (doc/notes/mismatch-draw-order.md).
     - ``make mismatch-crossing`` (outside CI): the row's 30 samples on the
       whole circuit, ss_cold, 0 C, 4 MHz, sigma 0.385 C against the row's
       model figure of 0.386 C on the same draws, each sample within
       0.04 C; 10 samples at ss_bcs, 3 MHz, sigma 0.467 C; supply shift of
       five samples at most 0.477 C (doc/crossings.md). A test compares the
       block runs' instance order with spice/tsense.spice.
   * - 25
     - Power-down: holding start low draws 17.2 to 24.8 nA through MU1 and
       MU2; a start just after pd falls runs its reference phase on an
       unsettled front end; a reading that pd interrupts never raises done.
     - breaks the standby row and gives a wrong valid reading
     - MU1's gate on pd and start held low by a small NMOS, the gate lines
       and kc at VDDA, the base and col1 at VSS through a short delay, and
       Cst on pdb so that pd's fall kicks the start-up. The comparators' amp
       and tail nodes are held at VDDA. The controller keeps busy high for
       256 cycles after pd falls and starts a waiting reading only then; an
       interrupted reading ends with done, valid low and err.
     - standby_current row at every corner, 0 and 70 C, and function_wake
       rows (a whole-circuit reading started as pd falls, every corner,
       37 C), README. Logic bench cases for pd in each phase, start during
       the wake-up and in the cycle pd falls. The wake-up time itself is in
       signoff/pending (doc/notes/fe-wake-convergence.md).
   * - 23
     - Self-test known answer at 5 MHz: one conversion in one swap state
       carries the comparator offset (2.8 cycles sigma), so a window that
       passes good parts passes a capacitor one unit out.
     - self-test fails good parts or tests nothing
     - Each known answer taken in both swap states and their sum checked,
       against a window of 122 to 146 on the sum: the self-test bench's 134
       at every corner, 6 sigma of the mismatch bench's swap-mean spread of
       one seed set (0.95 cycles at ss_cold) beyond either clock end. Pooled
       over three seed sets the spread is 1.01 cycles, which the window does
       not hold yet (signoff/pending).
     - selftest and selftest_known_answer rows at every corner (whole
       circuit), and a planted fault (the CTAT sink's reference gate on the
       PTAT control) that only the self-test catches. In the logic bench a
       sound model passes and C_pt one unit out fails at a sum of 166.
   * - 27
     - CI: rows at -30 and -15 C and the self-test add about 30 whole-circuit
       readings, about 1800 s on 8 cores.
     - CI past 30 min
     - -15 C through the model; the power-down row is a block bench. A
       reading that two benches make with the same deck (the supply sweep
       at the corner's own rail, the clock sweep at 4 MHz and the model's
       transistor readings, all equal to accuracy runs) is simulated once
       and shared.
     - CI wall time in the README.
   * - 30, 32
     - The controller misses pd pulses between clock edges, and without
       VDDD pd's shifter sits low.
     - a wrong valid reading, or microamps in sleep
     - Not fixed; the datasheet states both.
     - The pulse in the controller RTL, outside CI.
