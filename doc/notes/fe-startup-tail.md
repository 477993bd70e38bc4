# Front end: the start-up tail and a kick that lands

The startup row asks for I_pt within 1% of its final value 50 us after a
10 us supply ramp starts. The first circuit took 62.95 us at ss_cold, 70 C,
and 54.3 and 57.4 us at the crossings ss_cold_typ and ff_wcs. This note
first takes that circuit apart, then gives the redesign and its figures.

## What the first circuit did

The start-up bench was copied into a scratch deck that also wrote the
waveforms of pg, gdrv, the base node, col1 and start, with the committed
schematic front end and mirror and the extracted core. The kick lets go
when MS1 and MS3 fall below 5% of the final I_pt for good. pg's error is
its distance from its final value at that moment. C_pg is the sum of the
gate capacitance (cgg) of MP1, MP2, MPO1, MC1a and MC2a at the operating
point, gm that of MP2, and tau = C_pg / (gm (1 - 1/(1 + ln 8))), the rate
at which a change on pg decays once the base loop holds Q1 to MP1
(fe-pg-node-settling.md). The estimate takes the last time I_pt is more
than 10% off and adds 2.3 tau.

| corner | I_pt peak | col1 min | kick lets go | pg error | C_pg | gm (MP2) | tau | last 10% | estimate | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 3804 nA (81x) | 12 mV | 19.0 us | -182 mV | 3.20 pF | 0.60 uS | 7.9 us | 34.3 us | 52.4 us | 40.1 us |
| tt, 70 C | 594 nA (10x) | 184 mV | 18.3 us | -157 mV | 3.21 pF | 0.59 uS | 8.0 us | 34.0 us | 52.5 us | 49.7 us |
| ss_cold, 0 C | 1264 nA (30x) | 158 mV | 24.2 us | -149 mV | 3.08 pF | 0.55 uS | 8.2 us | 41.8 us | 60.7 us | 49.2 us |
| ss_cold, 70 C | 225 nA (4.2x) | 378 mV | 22.8 us | -133 mV | 3.09 pF | 0.54 uS | 8.4 us | 40.5 us | 59.9 us | 63.1 us |
| ff_hot, 0 C | 6611 nA (127x) | 7 mV | 15.8 us | -204 mV | 3.32 pF | 0.66 uS | 7.5 us | 29.1 us | 46.4 us | 32.9 us |
| ff_hot, 70 C | 1364 nA (21x) | 52 mV | 15.5 us | -173 mV | 3.34 pF | 0.65 uS | 7.7 us | 30.1 us | 47.7 us | 35.8 us |
| ss_cold_typ, 70 C | 230 nA (3.9x) | 411 mV | 22.4 us | -132 mV | 3.12 pF | 0.58 uS | 8.0 us | 39.1 us | 57.5 us | 54.7 us |
| ff_wcs, 0 C | 6609 nA (155x) | 8 mV | 16.4 us | -203 mV | 3.25 pF | 0.58 uS | 8.3 us | 33.1 us | 52.3 us | 53.2 us |
| ff_wcs, 70 C | 2062 nA (38x) | 22 mV | 16.0 us | -173 mV | 3.26 pF | 0.57 uS | 8.5 us | 32.9 us | 52.6 us | 57.4 us |

col1's minimum is taken from the moment col1 first reaches 80% of its
final value, so it shows the dip after the kick and not the ramp itself.

Three things add up to the tail.

- The kick lets go late, 15.5 to 24.2 us after the ramp starts. During the
  ramp pg and gdrv ride up with VDDA, because the gate capacitance of the
  PMOS on them sits mostly against their n-wells. After the ramp the kick
  (150 to 400 nA through Rkick) has to pull pg about 0.5 V down across
  3.1 to 3.3 pF, which takes 5 to 12 us.
- When the detector fires, the kick is still on in full, 2 to 4 times the
  pair's current. pg sits 130 to 200 mV past its operating point. Once the
  output cascodes get their bias, I_pt overshoots up to 155 times its
  final value, the base overshoots and Q1 saturates (col1 at 7 to 12 mV at
  0 C at tt, ff_hot and ff_wcs).
- The way back runs at the pair mirror's rate, tau = 7.5 to 8.5 us.

The estimate is within about 30% of the bench. Where I_pt is still several
times too high it falls faster than tau says, because gm rises with the
current (tt and ff_hot, 0 C). At ss_cold, 70 C and at the crossings at
70 C the output undershoots after the overshoot and comes back more slowly,
so the bench is longer.

## The redesign

Three changes were made, in this order. The figures for each step are in
the attempts below.

1. The pair and its mirror run at twice the current with twice the W/L on
   the same gate area: MP1 and MP2 at w=11.3u l=28.3u (320 um2, as before)
   at about 106 nA, R_PT and R_B at 525 kOhm. gm doubles with the same
   C_pg, V_SG and V_T mismatch, so tau halves to 3.7 to 4.3 us. MPB doubles
   its W/L on the same area, and MPO1, MPO2 and the comparator bias copies
   keep their sizes, so they now copy 1:2 and the outputs stay near 53 nA.
   MP4 copies the detector at half, so MN4 and the cascode bias stay near
   13 nA. MC1a and MC2a stay at w=4u l=20u rather than four times the
   area, because their mismatch moves only the comparator bias, not x, and
   four times their gates would add about 1.4 pF to pg. R_CT is 5.1 MOhm, half the first value plus 4%, because V_BE
   rises by kT/q ln 2 at twice the current. x is then 0.997 at tt, 37 C
   (front_x).
2. The kick now starts during the ramp. Ck (on pg) and Ck2 (on gdrv), 1 pF
   each, go to a node kc that MSk holds at VSS while start is high. The
   ramp then pulls both gate lines along with VDDA by a fixed fraction, so
   they end the ramp near their operating V_SG instead of near VDDA, and
   the kick lands 9.5 to 19.4 us after the ramp starts. Once start falls,
   kc floats and the two capacitors load neither line. MS1 and MS3 still
   kick through Rkick, so a slow ramp starts as before; MS1 went from 2u to
   3u to balance the capacitors. The two capacitors are equal, because pg
   and gdrv must arrive together: with Ck2 smaller than Ck, col1 dipped to
   10 to 30 mV at ff_hot and ff_wcs, 0 C.
3. The mirror's cascode bias started late. Its 1 pF capacitor went to VSS,
   and its 22 nA took until about 50 us at ss_cold, 0 C to charge it. Until
   then the mirror's input nodes rose towards VDDA and pushed the front
   end's output cascodes out of saturation, which cost I_pt about 3% near
   45 us. The capacitor now goes to VDDA, so the ramp lifts vcas and its
   diode pulls it down to its level within a few microseconds. The dip when
   a line is switched onto vcas is unchanged (mirror_steer, at most 18.2 mV
   at ff_hot, 0 C).

The same scratch deck on the committed circuit:

| corner | I_pt peak | col1 min | kick lets go | pg error | C_pg | gm (MP2) | tau | last 10% | estimate | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 95 nA (2.0x) | 485 mV | 13.9 us | -48 mV | 3.19 pF | 1.20 uS | 3.9 us | 22.3 us | 31.3 us | 29.4 us |
| tt, 70 C | 85 nA (1.4x) | 373 mV | 11.9 us | -10 mV | 3.20 pF | 1.18 uS | 4.0 us | 15.9 us | 25.2 us | 34.4 us |
| ss_cold, 0 C | 88 nA (2.1x) | 514 mV | 18.8 us | -56 mV | 3.08 pF | 1.11 uS | 4.1 us | 28.3 us | 37.8 us | 35.8 us |
| ss_cold, 70 C | 73 nA (1.4x) | 446 mV | 15.7 us | -19 mV | 3.09 pF | 1.09 uS | 4.2 us | 20.9 us | 30.6 us | 38.3 us |
| ff_hot, 0 C | 107 nA (2.0x) | 364 mV | 11.2 us | -38 mV | 3.32 pF | 1.31 uS | 3.7 us | 18.0 us | 26.6 us | 24.5 us |
| ff_hot, 70 C | 130 nA (2.0x) | 262 mV | 10.2 us | -30 mV | 3.33 pF | 1.29 uS | 3.8 us | 14.9 us | 23.8 us | 30.9 us |
| ss_cold_typ, 0 C | 99 nA (2.1x) | 519 mV | 19.1 us | -59 mV | 3.11 pF | 1.18 uS | 3.9 us | 28.2 us | 37.2 us | 35.6 us |
| ss_cold_typ, 70 C | 85 nA (1.4x) | 450 mV | 16.5 us | -24 mV | 3.12 pF | 1.16 uS | 4.0 us | 22.0 us | 31.2 us | 33.8 us |
| ff_hot_low, 0 C | 114 nA (2.2x) | 404 mV | 15.2 us | -42 mV | 3.32 pF | 1.31 uS | 3.8 us | 23.5 us | 32.1 us | 31.7 us |
| ff_hot_low, 70 C | 97 nA (1.5x) | 384 mV | 13.3 us | -8 mV | 3.33 pF | 1.29 uS | 3.8 us | 18.2 us | 27.0 us | 23.1 us |
| ss_bcs, 0 C | 112 nA (2.2x) | 523 mV | 19.4 us | -62 mV | 3.14 pF | 1.26 uS | 3.7 us | 27.9 us | 36.4 us | 35.3 us |
| ss_bcs, 70 C | 100 nA (1.5x) | 455 mV | 17.2 us | -31 mV | 3.15 pF | 1.24 uS | 3.8 us | 23.0 us | 31.7 us | 26.9 us |
| ff_wcs, 0 C | 136 nA (3.2x) | 100 mV | 10.2 us | -51 mV | 3.25 pF | 1.15 uS | 4.2 us | 16.7 us | 26.3 us | 29.2 us |
| ff_wcs, 70 C | 124 nA (2.3x) | 150 mV | 9.5 us | -116 mV | 3.26 pF | 1.13 uS | 4.3 us | 23.7 us | 33.5 us | 36.5 us |

I_pt peaks at 3.2 times its final value at most. col1 stays at about
100 mV or more (99.5 mV in the bench at ff_wcs, 0 C). The lowest point is at ff_wcs, 0 C, where the kick lets go just
before the ramp ends and Ck's displacement current stops at once. With
col1 at 100 mV and the base near 0.6 V, Q1's base-collector junction is
about 0.1 V short of where its base-emitter junction carries the pair's
current, against 12 mV of col1 in the first circuit. At 70 C the bench is
longer than the estimate, as before, because the output undershoots by 5 to
8% after the kick and comes back at the pair mirror's rate.

The startup bench itself (`signoff sim signoff/tsense.toml startup --corner tt,ss_cold,ff_hot --at temp=0,70`
and `signoff sim benches/crossings.toml startup --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --at temp=0,70`,
schematic front end and mirror, extracted core) gives the same settle
times, peaks and col1 minima, 38.3 us at most over the corners and 36.4 us
over the crossings. The leg's residual is at most 0.0011 nA (ff_wcs,
70 C). The loop bench gives 76.8 to 83.5 deg with the loop's unity gain at
63 to 139 kHz (27 to 58 kHz before).

The scratch deck also ran supply ramps of 1 us, 100 us and 1 ms at tt,
ss_cold, ff_hot and ff_wcs, 0 and 70 C. The front end started every time:
within 32 us of a 1 us ramp, within 10 us of the end of a 100 us ramp, and
with a 1 ms ramp it followed the supply and was within 1% before the ramp
ended.

## Attempts

Worst settle time over tt, ss_cold and ff_hot at 0 and 70 C, with the
largest I_pt peak and the lowest col1, in the scratch deck. The first seven
rows keep the mirror's vcas capacitor on VSS, which adds up to 8 us at
ss_cold, 0 C.

| attempt | worst settle | peak | col1 |
|---|---|---|---|
| pair at twice the current (step 1 alone) | 50.0 us | 7.0x | 22 mV |
| and MS1 at 1.5u (1.25u: 55.1 us) | 52.2 us | 2.3x | 203 mV |
| and MS1 at 1u: the first release at ss_cold, 0 C fell back to zero and the leg fired again | 73.3 us | 2.0x | not recorded |
| and MS3 at 2u | 75.4 us | 1.9x | 192 mV |
| and Rkick at 2.1 MOhm with MS1 at 4u and MS3 at 2u | 59.1 us | 2.6x | 162 mV |
| and a copy of the detector current taking the kick's current away (4 to 16 times) | 50.9 to 52.9 us | 4.5x | 24 mV |
| and Cm at 1.8 pF | 49.8 us | 16x | 14 mV |
| and Ck 1 pF, Ck2 0.5 pF, MS1 1.5u, Cm 2.4 pF (phase margin 67 deg) | 38.5 us | 2.4x | 79 mV |
| committed: Ck and Ck2 1 pF, MS1 3u, Cm 3.75 pF, vcas capacitor to VDDA | 38.3 us | 2.0x | 262 mV |

A sweep of Ck from 0.7 to 1.35 pF, Ck2 from 0.3 to 1.2 pF and MS1 from
1.5u to 3u showed the balance: with Ck2 well below Ck, the base lags, col1
rises first, MN3 drives the base past its level and Q1 saturates at ff
(peaks of 6 to 70 times). With the two equal and Cm at its first value,
every corner and crossing kept col1 at about 100 mV or more.
