# Front end: wake-up from power-down does not converge yet

The front end now has its power-down devices (the gate lines to VDDA, the base,
col1, start and kc to VSS, MU1's gate on pd), driven through their own
level shifter. The standby current meets its row at every corner (README,
standby_current). The wake-up bench (benches/wake.sp) raises pd at 5 us and
drops it at 60 us, and times I_pt back to within 1% of its final value from
pd's fall. It runs in benches/crossings.toml, not in CI.

## Runs

`signoff sim benches/crossings.toml wake --corner tt,ss_cold,ff_hot --at temp=0,70`
on the schematic front end:

| corner | 0 C | 70 C |
|---|---|---|
| tt | stops at 5.03 us | 43.7 us, peak 6.2 times final |
| ss_cold | 59.5 us, peak 26.8 times final | stops at 60.06 us |
| ff_hot | stops at 60.05 us | stops at 5.03 us |

A first version started in power-down from the operating point. That point
did not converge at five of the six corners, and at tt, 0 C it gave 45.0 us
with a peak of 67 times final.

The standby bench stops the same way as pd rises at three of its eight
crossing points (ff_hot_low at 0 and 70 C, ff_wcs at 0 C, doc/crossings.md),
though it converges at the three corners of the CI row.

## Cause

Every stop is "timestep too small" in Q1a's npn13G2 instance, at one of pd's
edges (5 us or 60 us). Q1's base and collector are switched to VSS or released
within 100 ns while the pair carries only tens of nA, the same regime where
the kit's npn13G2 self-heating network stalls at very low current.

Where the run completes, the kick is too strong. After pd falls, start rises
through MU1 and MU2 with both gate lines at VDDA and kc already at VSS, so
MS1 and MS3 pull pg and gdrv from the rail instead of from a supply ramp, and
I_pt overshoots far past the 5 times final of the start-up budget.

## Next

Release the base and col1 a little after the gate lines (pd through an RC in
the level shifter's output, or a longer L on MNDbase and MNDcol1) to soften
the edge for the solver and for the loop. Take kc off VSS during power-down,
so that Ck and Ck2 do not add their ramp-time pull to the kick. The wake_up
row stays in signoff/pending until then.
