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
commit 13b3785, the same netlists): the largest reading change over 3, 4 and
5 MHz, every reading 4 of 4 valid.

| crossing | clock shift, 0 C | 70 C | limit | met |
|---|---|---|---|---|
| ss_cold_typ | 0.088 C | 0.092 C | 0.5 C | yes |
| ff_hot_low | 0.046 C | 0.048 C | 0.5 C | yes |
| ss_bcs | 0.078 C | 0.081 C | 0.5 C | yes |
| ff_wcs | 0.047 C | 0.049 C | 0.5 C | yes |

The mismatch row, which the specification sets at ss_cold, was not run at
the crossings, and the supply shift was not run under mismatch.

## What the misses mean

No block misses a row at the crossings. The thinnest figures are the
output cascode MPO1_cas at ss_bcs, 70 C (20.4 mV of margin, where the
fast resistors raise the output currents) and col1's minimum at ff_wcs,
0 C, where the kick lets go just before the ramp ends.
