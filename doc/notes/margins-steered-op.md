# Margins bench: no operating point with the sinks steered to C_ref

**Symptom.** Once the sinks copied 0.82 of the mirror inputs
(vref-drop.md), `signoff sim benches/crossings.toml margins --corner ff_hot_low --at temp=0`
gave no value. The bench's first operating point (sinks on their own
capacitors) converged after gmin stepping, but its second one, taken after
`alter` moved ref and meas, failed through gmin stepping, source stepping
and the transient fallback ("timestep too small"). The same deck with the
sinks at l=80u converged, and so did every sign-off corner with the new
sinks. Sinks at l=97u, 98u and 100u all failed. More gmin or source steps,
a larger gmin and rshunt did not help.

**Cause.** Not found in the circuit: the steered state is an ordinary
state of the mirror, which the block runs and the whole-circuit readings
reach in every conversion. The front end has two stable states (running and
off), so a fresh operating point has to find the running one again, and
at this crossing the solver no longer did.

**Fix.** The bench reaches the steered state by a transient from its first
operating point: ref and meas switch at 1 us of a 60 us transient and the
devices are read at its end. On the old sinks, where both ways converge,
the transient's figures match the second operating point within 0.02 mV
(at 20 us they were still up to 3 mV apart, as the cascode gate lines
settle). The rows at ss_cold give the same margins as before to 0.01 mV,
and ff_hot_low now gives 98.1 mV at 0 C.
