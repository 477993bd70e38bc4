# Mirror: V_REF drop brought inside the comparator window

**Symptom.** stack_margin_range held the comparator inputs at VDDA - 0.75 V
and was missed at ss_cold: -72.6 mV at 0 C, from the comparator tail
(cmp-tail-headroom.md). The tail saturates only down to about VDDA - 0.64 V
at ss, 0 C, 1.35 V, so the row needs a V_REF drop that stays above that
level at the worst clock and passives.

**Cause.** The sinks were exact copies of the mirror inputs, so
I_ref = I_pt + I_ct, and 128 cycles on C_ref gave a drop of 0.384 V at tt,
37 C, 4 MHz in the vref bench. The drop scales with 1/fclk and with
I_ref/C_ref, and is almost flat over temperature, so it reached 0.626 V at
the ss_bcs crossing (bcs R and C, 1.35 V, 0 C, 3 MHz). That leaves about
14 mV to the tail's limit, and nothing for the comparator's own spread.

**Fix.** Mpt_sink and Mct_sink are now w=2u l=97.5u against the inputs'
w=2u l=80u. They share the input's gate, so they keep its V_GS and
overdrive (the four bottoms keep at least 232.6 mV in mirror_dc at ss_cold)
and copy 0.821 of its current. Both sinks stay equal, so x = I_ct/I_pt is
unchanged (mirror_dc x error at most 0.0033% at ss_cold). N0 = 128, the
8:4:4 capacitors and the 2:1:1 reset switches are unchanged. The sinks grow
from 160 to 195 um2.

**Runs.** vref bench (benches/vref.sp): schematic front end and mirror, the
core extracted from its layout as signoff builds it, the estimated loads
of spice/tsense_analog.spice, controls through 1 kohm with 2 ns edges,
reset for 16 cycles, then 128 reference cycles, then V_REF held for 4
cycles before it is read. The first two lines are on the first front end,
the others on the redesigned one (fe-startup-tail.md), whose I_ct moved by
a few percent.

| run | drop | I_ref |
|---|---|---|
| `signoff sim signoff/tsense.toml vref --corner tt`, 1:1 sinks | 0.384 V | 106.9 nA |
| `signoff sim benches/crossings.toml vref --corner ss_bcs --at temp=0 --at fclk=3e6`, 1:1 sinks | 0.626 V | 118.6 nA |
| `signoff sim signoff/tsense.toml vref --corner tt` | 0.313 V | 87.3 nA |
| `... vref --corner tt --at temp=0,70` | 0.313 / 0.314 V | 87.1 / 87.4 nA |
| `signoff sim benches/crossings.toml vref --corner ss_bcs --at temp=0 --at fclk=3e6` | 0.508 V | 96.4 nA |
| `... --corner ss_bcs --at temp=70 --at fclk=3e6` | 0.509 V | 96.6 nA |
| `... --corner ff_hot_low --at temp=0 --at fclk=3e6` | 0.508 V | 96.4 nA |
| `signoff sim signoff/tsense.toml vref --corner ss_cold --at temp=0 --at fclk=3e6` | 0.350 V | 79.6 nA |
| `... --corner ss_cold --at temp=70 --at fclk=5e6` | 0.210 V | 80.0 nA |

The drop spans 0.210 to 0.509 V, 0.67 to 1.63 times the nominal. The bench
reads fclk as a parameter, so `--at fclk=...` sets the clock; one `--at`
takes one name, and commas in it sweep that name.

stack_margin_range now holds the inputs at VDDA - 0.54 V: the largest drop
measured, 0.509 V at ss_bcs, 3 MHz, plus 30 mV, rounded up to 5 mV. With
it, `signoff sim signoff/tsense.toml margins --corner ss_cold --at temp=0,70 --at cmp_drop=0.54`
gives 75.4 mV at 0 C (the comparator tail) and 76.9 mV at 70 C. The row
stack_margin keeps the comparators at VDDA - 0.55 V, which is now past the
largest measured drop, and gives 67.7 mV at 0 C.

**What else moves.** The ramps run 18% slower, about 9.8 mV/us at tt,
37 C, below the 11.1 to 13.9 mV/us of the cmp_ramp rows, which keep their
slopes. The sinks draw about 19 nA less from VDDA at tt. mirror_dc's
err_*_pct figures, which compare each sink with its input, now read -17.9%
by design. D depends only on x and the capacitor ratio, so the master curve
moved only with the front end.
