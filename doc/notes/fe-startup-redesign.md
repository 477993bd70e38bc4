# Front end: start-up redesign after the matching resize

## The design

The start-up leg kicks both sides of the loop at once and lets go only once the
bipolar pair conducts. The supply ramp lifts start through Cst, and MU1 and MU2
hold it high afterwards. MS1 pulls pg (the pair mirror) and MS3 pulls gdrv (the
base driver), so the base node and Q1's collector rise together and Cm never
charges to V_GS(MN3) and back. The two kick devices share one 1.05 MOhm rppd
(Rkick) in their sources, which bounds their sum at every corner. MS1 is twice
MS3 because pg carries about four times the gate area of gdrv.

The release does not look at the PMOS copies, because the kick itself makes
them conduct (see fe-startup-release-on-copies.md). Qs, a 37th npn13G2 unit
with its base on the base node, conducts only once the base is within about
60 mV of V_BE. Its current is copied by MPq and MP4 into MN4, and MS2 (16
times MN4) then holds start at VSS. Once running, both kick devices sit at
V_GS = 0 and leak well below 0.1 nA.

The kick is bounded and both sides are driven, but the settling tail is still
set by pg. With the pair mirror and MPO1 at four times the area, pg carries
about 5.5 pF, and the current level settles with a time constant of 4 to 8 us
(fe-pg-node-settling.md). Whatever error pg has when start falls decays at
that rate, so the worst corner is the one where pg is pulled furthest past its
operating point before the base arrives (ss_cold, 70 C).

## Runs

Every figure is the start-up bench on the schematic,
`signoff sim signoff/tsense.toml startup --corner tt,ss_cold,ff_hot --at temp=0,70`,
settling time in us against 50 us. The first circuit gave 45.6 to 49.7 us at
tt and ss_cold and 60.5 us at ff_hot, 0 C, with the first circuit's sizes.

### Redesign 1: both sides kicked, released by Qs

| variant | tt 0 | tt 70 | ss_cold 0 | ss_cold 70 | ff_hot 0 | ff_hot 70 |
|---|---|---|---|---|---|---|
| MS1 1u/10u, MS3 0.5u/10u, Rkick 2.1 MOhm, every pg device at 4x | 73.5 | 66.8 | 84.3 | 71.8 | 66.3 | 62.5 |
| MS1 2u/10u, MS3 1u/10u, Rkick 1.05 MOhm, MC1a and MC2a at the first size | 48.5 | 51.8 | 47.7 | 63.0 | 43.4 | 36.1 |
| as above, MS1 1.5u, MS3 1u | 41.0 | 53.5 | 47.5 | 65.6 | 37.5 | 34.3 |
| as above, MS1 2u, MS3 1.5u | 40.9 | 55.5 | 46.1 | 67.1 | 38.5 | 42.7 |
| as above, MS1 1u, MS3 1u | 47.3 | 59.5 | 61.3 | 70.6 | 34.1 | 49.4 |
| committed: MS1 2u/10u, MS3 1u/10u, R_CT 9.8 MOhm, detector PMOS 2u/4u | 40.0 | 49.7 | 49.2 | 63.0 | 32.9 | 35.8 |

### Redesign 2: release also waits for col1

MS4, gated by col1, was put in series with MS2, so that start falls only once
the base is up and MN3 has taken over gdrv.

| variant | tt 0 | tt 70 | ss_cold 0 | ss_cold 70 | ff_hot 0 | ff_hot 70 |
|---|---|---|---|---|---|---|
| MS1 2u/10u, MS3 1u/10u | 39.8 | 46.1 | 48.8 | 100.1 | 33.0 | 33.9 |
| MS1 1u/10u, MS3 1u/10u | 43.2 | 39.6 | 67.7 | 55.3 | 30.8 | 29.7 |
| MS1 0.7u/10u, MS3 1u/10u | 41.4 | 38.4 | 64.7 | 53.3 | 29.9 | 29.0 |

This version can latch. In a waveform copy of the start-up deck at ss_cold,
0 C the base overshot to 0.78 V, Q1 saturated and held col1 at 7 mV, so MS4
never conducted and the kick stayed on with I_pt at 233 nA. It was dropped for
that reason, and redesign 1 is the committed circuit.

## Status

Both redesigns miss. The best figure is redesign 1 as committed, 62.96 us at
ss_cold, 70 C (start-up bench, schematic), with the other corners at 32.9 to
49.7 us. The residual of both kick devices is at most 0.00075 nA (ff_hot,
70 C) and the phase margin is 74.0 to 84.9 deg (loop bench, every corner, 0
and 70 C). A faster tail needs less capacitance or more transconductance on pg,
which the matching area does not allow at 53 nA.

The redesign that meets the row, with the pair at twice its current and a
kick coupled to the supply ramp, is in fe-startup-tail.md.
