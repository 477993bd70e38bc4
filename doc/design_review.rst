Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from
the kit's model cards, and a second reading of the plan and the specification
added two cases. Each finding below carries its failing case, how serious it
was, what we changed, and the run that covers it now. Figures come from the
schematic netlists (no layout is drawn yet) and name the bench and corner that
made them.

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
     - mismatch bench at ss_cold, 0 and 70 C: sigma 0.47 C and 0.21 C over
       30 samples, against 0.5 C. The
       block bench printing sigma of x alone is not built yet (pending).
   * - 2
     - tt, 70 C: the delay budget assumed 25 mV/us, but the ramps run at 11.1
       and 13.9 mV/us, and the delay difference moves the reading with the
       clock. The swap does not cancel it.
     - breaks clock_shift
     - Comparator specified and sized at the real slopes.
     - cmp_ramp bench, rows cmp_delay (at most 600 ns) and
       cmp_delay_difference (within 80 ns): 383 to 458 ns and -22.8 to
       +5.1 ns at all corners, 0 and 70 C (schematic core). The clock bench runs the whole circuit
       at 3, 4 and 5 MHz: 0.10 C at tt, 70 C and 0.08 C at 0 C. The
       cmp_ramp deck's operating point converges only through ngspice's
       transient fallback, which signoff notes; its delays were not checked
       against a deck with a clean operating point.
   * - 3
     - ss_cold, 37 C: x moves onto the trim point and both synchronisers
       catch the edges on one clock edge, so a rule that the count's sign
       must match the edge order fails the conversion.
     - breaks function
     - A tie counts 0. A conversion is valid when each comparator fires once
       in its window and the controller ends it without a time-out, and a
       count within one cycle of the edge-time difference.
     - tests/test_tsense_meas.py (tie counted 0 and valid, in both edge
       orders). The logic bench with edges 0, 0.3, 0.7 and 1.3 cycles apart
       is not built yet (pending).
   * - 4
     - Any corner, 0 or 70 C: 0.3% on x is 0.48 C, and the supply budget
       left no room for the I_ref gain.
     - wrong budget
     - x may move at most 0.2% over 1.35 to 1.65 V. The I_ref gain term is
       gone with fix 1.
     - supply bench (whole circuit at 1.35, 1.5 and 1.65 V) at every corner,
       0 and 70 C: 0.25 to 0.29 C. The FE and mirror DC runs at both rails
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
       65 mV at 0 C and 108 mV at 70 C (comparator tail, inputs at
       VDDA - 0.55 V), ss_cold.
   * - 6
     - ff, 1.65 V, 70 C: 10 nA of start-up leg once running unbalances the
       1:8 pair by 8.8% (14 C).
     - breaks reading_error
     - The start-up leg is held fully off once the loop runs.
     - startup bench, row startup_residual: at most 1.3e-5 nA at every
       corner, 0 and 70 C.
   * - 7
     - V_REF is largest with bcs R and C (0.66 V below VDDA at 3 MHz), where
       the comparator's input pair runs out of headroom at ss, 0 C.
     - wrong budget at a crossing
     - Comparator range budgeted to VDDA - 0.55 V at ss, 0 C.
     - Comparator alone at ss, 0 C, 1.35 V, in a scratch ramp deck that is
       not a project bench: works to VDDA - 0.55 V
       (delay at most 0.53 us) and stops switching at VDDA - 0.66 V. The
       crossing ss, cold, bcs, 3 MHz is not run in the core bench yet
       (pending).
   * - 8
     - typical, 37 C: the sinks draw continuously, so their current counts
       in full.
     - wrong budget
     - Rail budget of 1.35 uA with two sinks.
     - current bench, row rail_current: 1.23 uA at tt, 37 C.
   * - 9
     - CI: nine whole-circuit transients in series at an unmeasured length
       each.
     - wrong budget, CI past 30 min
     - Time the whole-circuit deck, run at most 3 ngspice at once in the
       command benches, and aim circuit faults at short benches.
     - One whole-circuit reading takes 240 to 350 s of ngspice on one thread
       (accuracy bench, 3 at once). A whole ``signoff run`` took 30 min on
       8 cores in the working tree. The CI wall time is in the README.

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
     - Not built yet: the drawn core is on the pending list with this rule,
       and reading_error and clock_shift stay pending until then.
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
