# Front end: wake-up from power-down

In power-down the front end holds both gate lines (pg, gdrv) and kc at VDDA,
and col1 and start at VSS. The base has no switch of its own: with MPB off,
RCT returns it to VSS. When pd falls, pdb rises and lifts start through Cst,
whose top plate sits on pdb rather than on VDDA. start then turns on MSk,
which pulls kc from VDDA to VSS, so Ck and Ck2 pull both gate lines down by
a bounded step, and MS1 and MS3 finish the kick through Rkick until Qs sees
the base and MS2 drops start. The col1 clamp and MU1's gate take pd through
Rpdd, with Cpdd and MU1's own gate as the capacitor, so they switch about
150 ns after the gate lines, on pd's rise and on its fall. In power-down
col1 rests on MNDclamp, a diode below MNDcol1.

The wake-up bench (benches/wake.sp) raises pd at 5 us and drops it at 60 us,
and times I_pt back to within 1% of its final value from pd's fall. It is
the wake_up row's bench, and the README holds its CI figures. The runs below
were made while the bench was still outside CI, on the front end of this
note with the mirror and comparators of that time.

## Results

`signoff sim benches/crossings.toml wake --corner C --at temp=T`:

| corner | temp | wake-up | I_pt peak / final |
|---|---|---|---|
| tt | 0 C | 27.3 us | 2.64 |
| tt | 70 C | 28.6 us | 1.00 |
| ss_cold | 0 C | 38.0 us | 2.83 |
| ss_cold | 70 C | 25.9 us | 1.39 |
| ff_hot | 0 C | 19.9 us | 2.36 |
| ff_hot | 70 C | 26.8 us | 1.00 |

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
| Rpdd (1 MOhm) and Cpdd (0.15 pF) on the gates of MNDbase and MNDcol1 | the clamps on the base and col1 switch about 150 ns after the gate lines, and the front end no longer loads pd's fast edge directly (MNDbase was later removed, see below) |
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
| ff_hot_low | 4.63 nA | 5.95 nA |
| ss_bcs | 4.82 nA | 6.04 nA |
| ff_wcs | 5.03 nA | 6.44 nA |

## The last two stops

The group above still stopped at two points: the wake-up bench at ff_hot,
0 C at 60.03 us in Qs, and the standby bench at ff_hot_low, 0 C at 5.047 us
in Q1a. Both stops are the same kind. ngspice had already accepted the last
point before the kit buffer switches, and every later step, down to 1e-19 s,
failed the npn13G2 current test with all node voltages converged. The
device it names is only the first of the BJTs in the list to fail: with Q1a
taken out of a copy of the deck the stop moved to Q1b. Self-heating was not
the cause at the standby point (selft=0 on every BJT still stopped). KLU,
itl4=100 and abstol 1e-11 did not help either, while reltol 1e-3 ran
through. Moving pd's ramp by 0.3 us moved the stop by exactly 0.3 us,
and a 500 ns ramp ran through, so the trigger is the buffer's edge.

Tying the front end's pd and pdb to their rails in a copy of the deck, or
removing the pd level shifter, removed the standby stop, so the edge reaches
the front end only through the level shifter. Taking the clamps and Rpdd
away did not help. What mattered were the two gates still on pd itself:
tied to VSS, either MU1's gate or MNDstart's gate removed the stop, and MU1's
gate tied to VSS also removed the wake-up stop at ff_hot, 0 C. MU1 is
0.3u/100u, a 30 um2 gate on pullup, a node that carries a few nA when
running and only leakage in power-down, and that reaches start through MU2.
We did not trace the failing iterations themselves. A shorter MU1
(0.3u/10u) on pd removed the standby stop but not the wake-up stop, so the
size of the gate is not the whole story. MU1's gate now sits on pdd. MU1 only needs to be off in power-down and to release
a few nA when running, so switching it 150 ns late costs nothing, and
MNDstart, a small gate, stays on pd so that start is released before pdb
lifts it. MU1's gate adds about 0.1 pF to pdd, so Cpdd went from 10u x 10u
to 5u x 5u, which keeps the half-swing delay of pdd at 145 ns on pd's fall
at ff_hot, 0 C (117 ns before) and 184 ns on its rise at ff_hot_low, 0 C
(184 ns before).

With MU1 on pdd both stops went away, but the wake-up bench at ss_cold,
70 C then stopped at 60.153 us in Q1a, while pdd was at 0.93 V. At that
moment MNDbase was still on, and the base swung from +80 uV to -0.47 mV as
col1 and the gate lines moved, so every npn13G2 on the base (Q1, the Q2 bank
and Qs) crossed exactly zero V_BE. The same run went through with
self-heating off, or with MNDbase removed. MNDbase was removed. With MPB off
in power-down, RCT (5.1 MOhm) holds the base within about 0.6 mV of VSS at
ss_cold, 70 C, so the base does not float and the standby current is
unchanged (the table above). The first stop at ff_hot, 0 C named Qs, which
sits on the same base node with its emitter on VSS. That stop had already
gone with MU1 on pdd.

Note that col1 did not always rest above VSS in power-down. Before this
change, at ff_hot, 0 C, the base's fall on pd's rise pulled col1 through Cm
to -22 mV, where MNDclamp is off, and col1 stayed there on leakage. It has
not been checked again without MNDbase.

| change | effect |
|---|---|
| MU1's gate from pd to pdd | pd's fast edge no longer reaches pullup and start through MU1's gate. Both stops are gone |
| Cpdd 10u x 10u to 5u x 5u | MU1's gate makes up the rest, so pdd keeps its delay |
| MNDbase removed | the base is not held at exactly zero bias while pdd crosses. The stop that MU1 on pdd uncovered at ss_cold, 70 C is gone |

Both benches now complete at every point listed above, and a copy of each
failing deck with pd's edges 0.3 us later also completes. After the change
the startup bench settles in at most 38.3 us (ss_cold, 70 C), the leg
residual is at most 0.0011 nA, the phase margin is at least 76.8 deg and
the stack margin at ss_cold is at least 67.7 mV (75.4 mV with cmp_drop
0.54).

Note that Cst relies on pdb following VDDA during a supply ramp, which
holds while VDDD is up and pd is low. The startup bench ties pdb to VDDA.
