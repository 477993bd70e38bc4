# Crossings of the specification's ranges

The sign-off corners pair slow transistors with slow passives and fast with
fast. The crossings below pair them the other way, or take the fast corner at
the low rail, and each block's shortest bench is run once at each of them.
They are defined in benches/crossings.toml and run by `make crossings`, which
CI does not run. Every bench reaches 0 and 70 C, and the comparator bench
holds V_REF 0.25 V and 0.75 V below VDDA as well as at its nominal 0.4 V, so
the 3 and 5 MHz clocks are covered through the V_REF they give.

| crossing | process | VDDA | temperature of the corner | R, C, HBT |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.35 V | 0 C | typical |
| ff_hot_low | ff | 1.35 V | 70 C | bcs |
| ss_bcs | ss | 1.35 V | 0 C | bcs |
| ff_wcs | ff | 1.65 V | 70 C | wcs |

## Results

Each line is one `signoff sim benches/crossings.toml BENCH --corner CROSSING`
run (`make crossings`), with the core extracted from its layout and the
front end, mirror and level shifter schematic, on the front end with the
pair at twice its current (doc/notes/fe-startup-tail.md) and the sinks
copying 0.82 (doc/notes/vref-drop.md). Where a row has two figures they are
at 0 and 70 C.

| block | bench | crossing | figure | limit | met |
|---|---|---|---|---|---|
| front end | startup | ss_cold_typ | 35.6 / 33.8 us | 50 us | yes |
| front end | startup | ff_hot_low | 31.7 / 23.1 us | 50 us | yes |
| front end | startup | ss_bcs | 35.3 / 26.9 us | 50 us | yes |
| front end | startup | ff_wcs | 29.1 / 36.4 us | 50 us | yes |
| front end | startup, I_pt peak | every crossing | at most 3.19 times final (ff_wcs, 0 C) | about 5 times | yes |
| front end | startup, col1's minimum | every crossing | at least 99.5 mV (ff_wcs, 0 C) | out of saturation | yes |
| front end | startup residual | every crossing | at most 0.0011 nA | 0.1 nA | yes |
| front end | loop | ss_cold_typ | 81.4 / 80.4 deg | 45 deg | yes |
| front end | loop | ff_hot_low | 78.5 / 76.8 deg | 45 deg | yes |
| front end | loop | ss_bcs | 79.1 / 76.9 deg | 45 deg | yes |
| front end | loop | ff_wcs | 82.1 / 83.3 deg | 45 deg | yes |
| mirror | mirror_dc | every crossing | smallest margin 91.3 mV, x error at most 0.0033% | margin above 0 | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ss_cold_typ | delay up to 433 ns, difference -8.7 to +9.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ff_hot_low | 536 ns, -10.1 to -4.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ss_bcs | 433 ns, -9.0 to +9.4 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ff_wcs | 524 ns, -10.2 to -6.2 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ss_cold_typ | 524 ns, -10.0 to +14.0 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ff_hot_low | 564 ns, -12.4 to -4.3 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ss_bcs | 513 ns, -10.4 to +13.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ff_wcs | 543 ns, -11.7 to -5.7 ns | 600 ns, 80 ns | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ss_cold_typ | 65.3 / 50.8 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ff_hot_low | 98.1 / 126.2 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ss_bcs | 62.6 / 20.4 mV | 0 mV | yes, 20.4 mV on MPO1_cas |
| all stacks | margins, comparators at VDDA - 0.55 V | ff_wcs | 89.5 / 119.8 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.54 V | ss_cold_typ | 73.0 / 50.8 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.54 V | ff_hot_low | 98.1 / 126.2 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.54 V | ss_bcs | 70.3 / 20.4 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.54 V | ff_wcs | 89.5 / 119.8 mV | 0 mV | yes |
| level shifter | lvlup (no row) | every crossing | delay at most 9.9 ns, static current at most 0.03 nA, full swing | none | runs |

The margins bench at ff_hot_low, 0 C first gave no value: its second
operating point, with the sinks steered to C_ref, found no solution once the
sinks were no longer exact copies of the inputs. The bench now reaches that
state by a transient from its first operating point (benches/margins.sp), and
the figures above come from that version at every crossing.

## V_REF's drop

The vref bench (benches/vref.sp) discharges C_ref for 128 cycles from the
front end through the mirror and reads the held V_REF. The largest drop that
the clock and passive ranges allow is at slow transistors with fast passives
and a 3 MHz clock: `signoff sim benches/crossings.toml vref --corner ss_bcs --at temp=0 --at fclk=3e6`
gives 0.508 V at 0 C and 0.509 V at 70 C (ff_hot_low, 0 C: 0.508 V). The
nominal drop is 0.313 V (tt, 37 C, 4 MHz). The row stack_margin_range holds
the comparator inputs at VDDA - 0.54 V, that largest drop plus 30 mV.

## Whole circuit at the crossings

The whole-circuit rows that run at every corner were run at each crossing
too (`signoff sim benches/crossings.toml accuracy --corner CROSSING`, and
`supply` at 0 and 70 C), with the extracted core and the master curve of the
typical corner, on the same netlists as the block benches above. Every
reading converted 4 of 4. The reading error is the largest over the nine
temperatures after the 37 C trim, and the supply shift the largest over
1.35 to 1.65 V at 0 and 70 C.

| crossing | reading error | limit | supply shift | limit | met |
|---|---|---|---|---|---|
| ss_cold_typ | 0.085 C | 2.0 C | 0.324 C | 0.5 C | yes |
| ff_hot_low | 0.366 C | 2.0 C | 0.323 C | 0.5 C | yes |
| ss_bcs | 0.444 C | 2.0 C | 0.311 C | 0.5 C | yes |
| ff_wcs | 0.694 C | 2.0 C | 0.338 C | 0.5 C | yes |

The first front end gave 0.138, 0.373, 0.418 and 0.655 C of reading error
and 0.382, 0.371, 0.364 and 0.421 C of supply shift at the same crossings
(commit e9f2d10).

The clock row, which the specification sets at tt, 70 C, was run at each
crossing at 0 and 70 C as well (`signoff sim benches/crossings.toml clock --corner CROSSING --at temp=0,70`,
on the netlists and whole-circuit benches of commit e08354c): the largest reading change over 3, 4 and
5 MHz, every reading 4 of 4 valid.

| crossing | clock shift, 0 C | 70 C | limit | met |
|---|---|---|---|---|
| ss_cold_typ | 0.088 C | 0.092 C | 0.5 C | yes |
| ff_hot_low | 0.046 C | 0.048 C | 0.5 C | yes |
| ss_bcs | 0.078 C | 0.081 C | 0.5 C | yes |
| ff_wcs | 0.047 C | 0.049 C | 0.5 C | yes |

## Mismatch on transistors

The mismatch row reads each sample through the sensor model fed by the
sample's block runs. `make mismatch-crossing` reads the same samples on the
whole circuit instead, each trimmed at 37 C and 4 MHz with its own sample,
and runs the model on the very same draw beside it (tools/mismatch_crossing.py,
the mismatch_reading bench of benches/crossings.toml). The block runs keep
the whole circuit's instance order, so ngspice draws the same values for
every device (doc/notes/mismatch-draw-order.md), and the samples at ss_cold
are the mismatch row's own 30. The runs below were made on the netlists and
tools of commit d08cdb1. Every conversion of every reading was valid.
`python3 tools/mismatch_table.py build/mismatch_crossing/ss_cold` prints each
sample's error, the model's error and the swap split.

| point | samples | transistors, sigma | mean | worst | model, sigma | model less transistors |
|---|---|---|---|---|---|---|
| ss_cold, 0 C, 1.35 V, 4 MHz | 30 | 0.385 C | +0.389 C | +1.143 C | 0.386 C | -0.015 to +0.037 C |
| ss_bcs, 0 C, 1.35 V, 3 MHz | 10 | 0.467 C | -0.509 C | -1.435 C | 0.470 C | -0.010 to +0.014 C |

The model reproduces each transistor sample within 0.04 C, and its sigma at
the row's point equals the row's figure on the same draws (0.386 C), so the
model-based row is not more optimistic than the transistors. The spread of
the swap split (PTAT less CTAT edge time, halved) is 5.7 cycles at ss_cold,
from the comparators' offsets, and the swap mean removes it. The ss_bcs
sigma rests on 10 samples (about 24% standard error) and has no row of its
own. A likely part of its larger spread is the clock: the trim runs at
4 MHz and the reading at 3 MHz, so a constant delay mismatch left after the
swap, which the trim removes at one clock, comes back at the other.

The supply shift of the row's first five samples (`signoff sim
signoff/tsense.toml supply --corner ss_cold --samples 5 --at temp=0,70`,
the same draws) is below, against 0.336 C and 0.318 C without mismatch.

| sample | 1 | 2 | 3 | 4 | 5 | limit |
|---|---|---|---|---|---|---|
| supply shift at 0 C | 0.199 C | 0.181 C | 0.477 C | 0.332 C | 0.403 C | 0.5 C |
| supply shift at 70 C | 0.168 C | 0.211 C | 0.383 C | 0.313 C | 0.352 C | 0.5 C |

All five stay within the row's 0.5 C, but the spread (sigma 0.13 C at 0 C
about the mismatch-free 0.34 C) means that a larger run at ss_cold, 0 C
would likely find parts above it. The supply shift is the sensor's thinnest margin
under mismatch.

## What sets the spread

`make mismatch-pooled` runs the mismatch row over five further seed sets of
30 samples at ss_cold (seed sets 1 to 5). The pooled sigma is 0.338 C at
0 C and 0.246 C at 70 C, with sets from 0.285 to 0.420 C at 0 C. The target
then repeats the five sets at 0 C with one device group at a time carrying
mismatch (mm_ok=0 on every other device, tools/mismatch_groups.py). A device
with mm_ok=0 also skips its random numbers, so the groups draw other values
than the full samples, and the split is statistical rather than sample by
sample.

| group | devices | pooled sigma at 0 C | share of the variance |
|---|---|---|---|
| front-end pair (Q1, Q2, MP1, MP2) | 38 | 0.214 C | 47.5% |
| comparator loads and output mirrors | 16 | 0.155 C | 24.9% |
| NMOS mirror and sinks | 36 | 0.123 C | 15.6% |
| front-end PMOS output bank | 10 | 0.091 C | 8.6% |
| rest of the front end (sense stage, driver, start-up) | 21 | 0.052 C | 2.8% |
| switches, tails, inverters, level shifters, buffers | 58 | 0.019 C | 0.4% |
| integrator capacitors | 36 | 0.008 C | 0.1% |
| PTAT comparator input pair | 4 | 0.007 C | 0.0% |
| CTAT comparator input pair | 4 | 0.007 C | 0.0% |
| R_PT, R_B, R_CT | 3 | 0.003 C | 0.0% |

The groups add up to 0.311 C root-sum-square against the full 0.338 C. The
pair sets about half of the variance, through x. The comparator input
pairs' offsets are removed by the swap, while the loads' mismatch changes
each channel's delay with its slope and survives both the swap and the trim
(doc/notes/cmp-delay-mismatch.md). The pooled sigma is within the plan's
0.35 C, so no group was resized.

## Standby current and wake-up at the crossings

The standby bench (benches/standby.sp, the analog blocks with pd raised at
5 us) and the wake-up bench (benches/wake.sp, the front end with the mirror
and core, pd high from 5 to 60 us) were run once at the crossings on the
tree of commit f14afda with the wake_up row added (the front end after its third wake-up change,
schematic front end, mirror and level shifters, extracted core):
`signoff sim benches/crossings.toml standby wake --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --at temp=0,70`

| crossing | standby, 0 C | standby, 70 C | wake-up, 0 C | wake-up, 70 C |
|---|---|---|---|---|
| ss_cold_typ | 4.56 nA | 5.65 nA | 34.5 us | 28.3 us |
| ff_hot_low | 4.30 nA | 5.49 nA | 28.1 us | 21.6 us |
| ss_bcs | 4.38 nA | 5.43 nA | 33.4 us | 28.7 us |
| ff_wcs | 4.69 nA | 5.97 nA | 27.2 us | 33.7 us |

Every point is within the rows' 10 nA and 50 us, and within the plan's
40 us for the wake-up. The I_pt peak after pd falls is at most 2.9 times
its final value (ss_cold_typ, 0 C). Before that change the standby bench
stopped in the solver as pd rose at three of these points
(doc/notes/fe-wake-convergence.md).

The self-test reading passes at the four crossings at their own temperature
with both known answers at 67 cycles, on the tree of commit 3a04545
(`signoff sim benches/crossings.toml selftest --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs`).
The reading started as pd falls was not run at the crossings.

## What the misses mean

No block misses a row at the crossings. The thinnest figures are the
output cascode MPO1_cas at ss_bcs, 70 C (20.4 mV of margin, where the
fast resistors raise the output currents) and col1's minimum at ff_wcs,
0 C, where the kick lets go just before the ramp ends.
