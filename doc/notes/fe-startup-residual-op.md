# Start-up bench: the residual read from a fresh operating point

**Symptom.** At the crossing ss_bcs, 0 C the start-up bench settled in 49.6 us
with I_pt at 52 nA, but the operating point that followed gave I_pt = 1.5 nA,
and the residual was read from that state (schematic,
`signoff sim benches/crossings.toml startup --corner ss_bcs`).

**Cause.** The operating point after the transient failed gmin and source
stepping and fell back to a transient operating point, which ended short of
the running state. The residual then came from a circuit that was not running,
and nothing in the deck noticed.

**Fix.** The bench now reads the kick devices' current at the end of its own
transient, 150 us after the ramp, where the run has settled. Where the old
operating point converged, both readings agree (0.00075 nA at ff_hot, 70 C).
