# Comparator: RC lag when V_REF sits far below VDDA

**Symptom.** With the V_REF drop swept in cmp_ramp
(`signoff sim signoff/tsense.toml cmp_ramp --corner ss_cold --at vref_drop=0.75`),
the comparator as first committed gave no edge at all within 85 us at 0 C
and a delay of 4.7 us at 70 C, against 600 ns. At a 0.4 V drop the same
schematic switched in 383 to 448 ns at tt.

**Cause.** The swap switches sat in an n-well on VDDA. With the inputs at
VDDA - 0.75 V their V_SB was 0.75 V, which lifts abs(V_T) above the gate drive
that the 0.6 V input leaves them. The switch that passes the ramp was then in
deep subthreshold, and its resistance with the pair's gate capacitance made
a lag of many microseconds. The note cmp-slow-at-low-common-mode.md has the
earlier history of this.

**Fix.** The four switches of each comparator now share one n-well tied to
that comparator's own ramp input (vin), so V_SB is zero at the crossing and
at most about 0.15 V forward after it. That well adds its capacitance to
substrate on the ramp, so every comparator also carries a dummy well of the
same outline tied to vref. vref then has two wells for each well on a ramp,
and C_ref = 2 C_pt holds. Neither the models nor the extraction carry a
well's capacitance to substrate, so cmp_ramp adds 40 fF for each well as a
bench estimate.

With the well moved, the same run gave 668 ns at 0 C. Two more things were
needed on the way.

The vref-side switches now sit in a well that moves with the ramp, so their
junctions couple vref to the ramp. With all four switches at 12 um the held
V_REF fell by 3.1 to 3.5 mV during the measure phase at tt with a 0.4 V drop,
against 0.8 mV before. The switches that pass vref are now 4 um, and the ramp
switches are two fingers of 6 um with the shared drain on the pair side. The
droop at tt with a 0.4 V drop came down to 1.7 to 1.9 mV.

The remaining delay was in the first stage and the output mirror, which
slew their nodes with tens of nA. The loads and output mirror are now at
L = 0.5 um with the same ratios, and the tail is two fingers of the bias
device (200 nA). A wider pair was tried first and made things worse (40 um by
1 um gave 1.1 us at 0 C), because its drain capacitance loads the same nodes.

| run (cmp_ramp, schematic) | before | after |
|---|---|---|
| ss_cold, 0 C, drop 0.75 V, worst delay_125 | no edge | 416 ns |
| ss_cold, 70 C, drop 0.75 V, worst delay_125 | 4.7 us | 292 ns |
| tt, 0 and 70 C, drop 0.4 V, delay_125 | 384 to 448 ns | 206 to 258 ns |
| tt, 0 and 70 C, drop 0.4 V, delay_diff | -21.3 to +4.7 ns | -15.6 to -8.5 ns |
| tt, 0 and 70 C, drop 0.4 V, vref_droop_mv | 0.77 to 0.82 mV | 1.66 to 1.92 mV |

The 200 nA tail costs supply current. At tt each comparator now draws
0.23 uA from VDDA while its output mirror is idle and 0.53 uA while the
mirror carries the current of side y, so about 0.38 uA on average over the
two swap states.
