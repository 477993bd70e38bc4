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
run on the committed circuit, with the core extracted from its layout (the
front end, mirror and level shifter are schematic). Where a row has two
figures they are at 0 and 70 C.

| block | bench | crossing | figure | limit | met |
|---|---|---|---|---|---|
| front end | startup | ss_cold_typ | 49.3 / 54.3 us | 50 us | no, at 70 C |
| front end | startup | ff_hot_low | 46.2 / 44.3 us | 50 us | yes |
| front end | startup | ss_bcs | 49.7 / 42.4 us | 50 us | yes |
| front end | startup | ff_wcs | 53.2 / 57.4 us | 50 us | no |
| front end | startup residual | every crossing | at most 0.0008 nA | 0.1 nA | yes |
| front end | loop | ss_cold_typ | 81.2 / 77.8 deg | 45 deg | yes |
| front end | loop | ff_hot_low | 76.3 / 74.0 deg | 45 deg | yes |
| front end | loop | ss_bcs | 77.1 / 74.5 deg | 45 deg | yes |
| front end | loop | ff_wcs | 84.5 / 80.4 deg | 45 deg | yes |
| mirror | mirror_dc | every crossing | smallest margin 91 mV, x error at most 0.0013% | margin above 0 | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ss_cold_typ | delay up to 433 ns, difference -8.7 to +9.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ff_hot_low | 536 ns, -10.1 to -4.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ss_bcs | 433 ns, -9.0 to +9.4 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.4 V down | ff_wcs | 524 ns, -10.2 to -6.2 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ss_cold_typ | 524 ns, -10.0 to +14.0 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ff_hot_low | 564 ns, -12.4 to -4.3 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ss_bcs | 513 ns, -10.4 to +13.6 ns | 600 ns, 80 ns | yes |
| comparators | cmp_ramp, V_REF 0.25 and 0.75 V down | ff_wcs | 543 ns, -11.7 to -5.7 ns | 600 ns, 80 ns | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ss_cold_typ | 65.1 / 59.8 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ff_hot_low | 96.0 / 130.9 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ss_bcs | 62.4 / 29.6 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.55 V | ff_wcs | 87.5 / 119.8 mV | 0 mV | yes |
| all stacks | margins, comparators at VDDA - 0.75 V | ss_cold_typ | -73.9 / -45.0 mV | 0 mV | no, comparator tail |
| all stacks | margins, comparators at VDDA - 0.75 V | ff_hot_low | -17.9 / 20.0 mV | 0 mV | no, at 0 C |
| all stacks | margins, comparators at VDDA - 0.75 V | ss_bcs | -75.4 / -47.9 mV | 0 mV | no, comparator tail |
| all stacks | margins, comparators at VDDA - 0.75 V | ff_wcs | 87.5 / 119.8 mV | 0 mV | yes |
| level shifter | lvlup (no row) | every crossing | delay at most 9.9 ns, static current at most 0.03 nA, full swing | none | runs |

## Whole circuit at the crossings

The whole-circuit rows that run at every corner were run at each crossing
too (`signoff sim benches/crossings.toml accuracy --corner CROSSING`, and the
same for supply), with the extracted core and the master curve of the
typical corner, on commit e9f2d10 (readings at reltol 1e-3 with the clock pin
unloaded, doc/notes/ci-time.md). A first run before those two changes gave
the same verdicts, with figures within 0.008 C of these. Every reading converted 4 of 4. The reading error is the
largest over the nine temperatures after the 37 C trim, and the supply shift
the largest over 1.35 to 1.65 V at 0 and 70 C.

| crossing | reading error | limit | supply shift | limit | met |
|---|---|---|---|---|---|
| ss_cold_typ | 0.138 C | 2.0 C | 0.382 C | 0.5 C | yes |
| ff_hot_low | 0.373 C | 2.0 C | 0.371 C | 0.5 C | yes |
| ss_bcs | 0.418 C | 2.0 C | 0.364 C | 0.5 C | yes |
| ff_wcs | 0.655 C | 2.0 C | 0.421 C | 0.5 C | yes |

The clock and mismatch rows, which the specification sets at tt and ss_cold,
were not run at the crossings.

## What the misses mean

The start-up misses at ss_cold_typ (70 C) and ff_wcs are the same slow tail
as the startup row's miss at ss_cold, 70 C: the pair mirror's gate line
settles slowly after the kick (doc/notes/fe-startup-redesign.md). Both stay
open under the startup row in signoff/pending.

The comparator tail leaves saturation once its inputs go below about
VDDA - 0.64 V at 0 C (doc/notes/cmp-tail-headroom.md). The comparator still
switches there within its delay rows, as the cmp_ramp lines at 0.75 V show,
but the stack margin is missed. The row stack_margin_range keeps this case at
the ss_cold corner and stands in signoff/pending.
