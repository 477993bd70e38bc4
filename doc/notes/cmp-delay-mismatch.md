# Comparator delay under mismatch

The mismatch bench treats the comparators as DC trip points, so we ran the
core's own ramp bench with mismatch to see the dynamic part. The run is
`signoff sim signoff/tsense.toml cmp_ramp --corner ss_cold --samples 30
--at vref_drop=0.4,0.75 --at temp=0` on the schematic (30 fixed-seed
samples, 0 C, bias currents ideal). Delays are delay_125 at 12.5 mV/us on
both ramps. "pt - ct" is the PTAT channel's delay less the CTAT channel's,
and the swap mean is the average of that difference over the two swap
states, which is what the reading sees.

| figure | drop 0.4 V, sigma | drop 0.4 V, range | drop 0.75 V, sigma | drop 0.75 V, range |
|---|---|---|---|---|
| delay_125, every channel and state | 563 ns | -1303 to 1729 ns | 685 ns | -1436 to 2289 ns |
| pt - ct, swap low | 938 ns | -2679 to 1426 ns | 1098 ns | -3318 to 1791 ns |
| pt - ct, swap high | 953 ns | -1482 to 2737 ns | 1179 ns | -1857 to 3331 ns |
| pt - ct, swap mean | 86 ns | -221 to 180 ns | 228 ns | -481 to 441 ns |
| swap low less swap high, PTAT channel | 1058 ns | -2384 to 2512 ns | 1232 ns | -2925 to 2926 ns |
| swap low less swap high, CTAT channel | 1202 ns | -2047 to 3032 ns | 1471 ns | -2369 to 3724 ns |

A single delay is dominated by the comparator's offset. Several mV of
offset (about 7 mV sigma) moves the edge by offset/slope, so some samples
fire up to 1.4 us before the crossing. That part flips sign with the swap
and drops out of the swap mean. What is left in the swap mean is the
mismatch of the dynamic delay, which the swap does not cancel. Most of it
comes from the six PMOS devices of the load and output mirror, which are
small and in weak inversion. In 10 samples of the same run at a 0.4 V drop,
the swap-mean sigma is 58 ns, and 22 ns with mm_ok=0 on those six devices.
Loads at half the W/L and the same area (0.35u/0.7u) gave 104 ns in those
10 samples and a slower comparator (545 ns at ss_cold, 0 C, 0.75 V drop),
so they were not kept. Larger loads trade delay for matching, and the
delay at the slow corner leaves little room for that.

At 4 MHz the swap-mean sigma of 86 ns is 0.34 cycles, about 0.4 C, and
at 3 MHz the 228 ns at the largest drop is 0.68 cycles. The first
committed comparator gave 109 ns in 10 samples of the same run at a 0.4 V
drop, so this is not new, but it belongs in the reading spread once the
mismatch bench runs the comparators as transients.
