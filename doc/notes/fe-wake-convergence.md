# Front end: wake-up from power-down

In power-down the front end holds both gate lines (pg, gdrv) and kc at VDDA,
and the base, col1 and start at VSS, with MU1's gate on pd. When pd falls,
pdb rises and lifts start through Cst, whose top plate sits on pdb rather than
on VDDA. start then turns on MSk, which pulls kc from VDDA to VSS, so Ck and
Ck2 pull both gate lines down by a bounded step, and MS1 and MS3 finish the
kick through Rkick until Qs sees the base and MS2 drops start. The base and
col1 clamps take pd through Rpdd and Cpdd, so they switch about 150 ns after
the gate lines, on pd's rise and on its fall. In power-down col1 rests on
MNDclamp, a diode below MNDcol1, a few tens of mV above VSS.

The wake-up bench (benches/wake.sp) raises pd at 5 us and drops it at 60 us,
and times I_pt back to within 1% of its final value from pd's fall. It runs
from benches/crossings.toml, outside CI.

## Results

`signoff sim benches/crossings.toml wake --corner C --at temp=T`:

| corner | temp | wake-up | I_pt peak / final |
|---|---|---|---|
| tt | 0 C | 27.2 us | 2.63 |
| tt | 70 C | 27.9 us | 1.04 |
| ss_cold | 0 C | 37.9 us | 2.89 |
| ss_cold | 70 C | 26.8 us | 1.39 |
| ff_hot | 0 C | stops at 60.03 us (in Qs) | |
| ff_hot | 70 C | 26.4 us | 1.00 |

The budget is 40 us and a peak of 5 times final.

## What failed

The first power-down group held kc at VSS, left Cst on VDDA and switched
every clamp directly from pd. The wake-up bench stopped with "timestep too
small" in Q1a at four of its six points, ss_cold at 0 C took 59.5 us, and the
peak reached 26.8 times final. The standby bench stopped the same way at
ff_hot_low (0 and 70 C) and ff_wcs (0 C).

The start-up was slow because nothing lifted start on pd's fall. start rose
through MU1 and MU2 alone, a few nA into Cst and the kick gates, so the kick
began about 10 us after pd fell. With kc already at VSS, Ck and Ck2 were
charged to the full rail and MS1 and MS3 had to discharge them too. The gate
lines went on falling past their operating level until Qs fired, and when MS2
then dropped start, gdrv dipped, col1 fell to a few mV and I_pt peaked.

The solver stops come from the kit's npn13G2, and "Q1a" only names the first
of the four Q1 units. Two cases showed up:

- In power-down, col1 and the base were both clamped to VSS, so Q1 sat at
  exactly zero bias. Any step the solver rejects near pd's fall then stalls
  in Q1. Leaving col1 to leakage (a trial only, because col1 then floats)
  removed the stops at pd's fall at ss_cold, 0 C and ff_hot, 70 C.
- On pd's rise the running Q1 stalls when the step that crosses the kit
  buffer's edge is rejected, before pd reaches the front end. Isolating the
  clamp gates behind an RC removed this at tt and ff_hot. A 5 ns step limit
  in the deck removes it too, but it would only hide the problem in the
  wake-up bench.

## What fixed it

| change | effect |
|---|---|
| Cst from VDDA to pdb | start jumps to about half the rail on pd's fall, so the kick begins at once. With pd low, pdb follows VDDA, so the supply-ramp start-up is unchanged |
| MNDkc (kc to VSS) replaced by MPDkc (kc to VDDA) | Ck and Ck2 hold no charge in power-down, and MSk pulling kc down gives a kick of fixed size. The peak fell from 6.2 to 1.05 times final at tt, 70 C |
| Rpdd (1 MOhm) and Cpdd (0.15 pF) on the gates of MNDbase and MNDcol1 | the clamps on the base and col1 switch about 150 ns after the gate lines, and the front end no longer loads pd's fast edge directly |
| MNDclamp, a diode under MNDcol1 | col1 rests a few tens of mV above VSS in power-down, so Q1 never sits at zero bias |

Without Rpdd and Cpdd, ss_cold still stopped at pd's fall at both
temperatures. Without MNDclamp, ss_cold at 0 C and ff_hot at 70 C still
stopped.

## Standby

`signoff sim benches/crossings.toml standby --corner C --at temp=T`, mean
VDDA current with pd high:

| corner | 0 C | 70 C |
|---|---|---|
| tt | 4.93 nA | 6.20 nA |
| ss_cold | 5.17 nA | 6.47 nA |
| ff_hot | 4.69 nA | 6.03 nA |
| ss_cold_typ | 5.00 nA | 6.26 nA |
| ff_hot_low | stops at 5.05 us (in Q1a) | 5.95 nA |
| ss_bcs | 4.82 nA | 6.04 nA |
| ff_wcs | 5.03 nA | 6.44 nA |

## Open

Two points still stop. The wake-up bench at ff_hot, 0 C stops at pd's fall,
now in Qs, whose base is clamped to VSS with the base node. The standby bench
at ff_hot_low, 0 C stops on pd's rise at the step across the kit buffer's
edge, before pd reaches the front end, and raising col1 by 80 mV (MN3 at
1u/8u) did not move it. The wake_up and standby_crossings rows stay in
signoff/pending until both run through.

Note that Cst now relies on pdb following VDDA during a supply ramp, which
holds while VDDD is up and pd is low. The startup bench ties pdb to VDDA.
