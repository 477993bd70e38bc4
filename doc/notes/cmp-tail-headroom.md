# Comparator: tail out of saturation at VDDA - 0.75 V

**Symptom.** With the comparator inputs held at VDDA - 0.75 V, the margins
bench (`signoff sim signoff/tsense.toml margins --corner ss_cold`) gives
a tail V_DS - V_DSsat of -72 mV at 0 C and -42 mV at 70 C, so stack_margin
is missed. Every other device in the comparators keeps at least 0.36 V. The
comparator still works there: cmp_ramp at ss_cold, 0 C, with a 0.75 V drop
gives 395 ns at 12.5 mV/us.

**Cause.** At ss, 0 C and 1.35 V the inputs sit at 0.6 V. An sg13_hv_nmos
needs at least 0.535 V of V_GS to carry 50 nA, whatever its size (80 um by
4 um with V_SB = 0.1 V, in a scratch operating-point deck at ss_cold, 0 C),
and the tail needs about 93 mV of V_DS even in weak inversion. Together that
is 0.63 V, which is more than the input leaves. The tail saturates down to
about VDDA - 0.64 V at 0 C and VDDA - 0.69 V at 70 C. Below that it loses
current gradually (112 nA of 200 nA at VDDA - 0.75 V, 0 C).

**Attempts.** Figures are the tail's V_DS - V_DSsat at ss_cold, 0 C, inputs
at VDDA - 0.75 V, from a scratch operating-point deck of tsense_core (the
last row from the margins bench).

| attempt | change | tail margin | delay at the same point |
|---|---|---|---|
| 1 | first committed sizes: pair 10u/1u, tail 2u/4u at 100 nA | -79 mV | no edge (wells on VDDA) |
| 2 | pair 40u/0.5u, tail and bias 16u/2u | -43 mV | not run |
| 3 | pair 40u/1u, 80u/1u, 80u/2u and 160u/2u, tail 16u/2u | -37, -25, -16 and -1.5 mV | 1.1 us with 40u/1u, worse for the larger pairs |
| design | pair 10u/1u, tail two fingers of 16u/2u at 200 nA, short loads | -72 mV (-42 mV at 70 C) | 395 ns |

A wider pair buys V_GS slowly (27 mV for eight times the W/L) and slows
the comparator through its drain capacitance. Less tail current would buy
about 23 mV for each halving and costs delay as the square root.

**Status.** Open. The margin cannot be met with an NMOS pair and a tail
current source at 0.6 V of input. It can be met by keeping the largest V_REF
drop at 1.35 V to about 0.62 V (the worst case today is 0.683 V, at ss, 0 C,
bcs R and C, 3 MHz), for example with a smaller I_ref to C_ref ratio, or by
an input stage that does not stack a tail under the pair.

The drop was brought inside the window instead: the sinks copy 0.82 of the
mirror inputs, and the largest drop measured is now 0.509 V (vref-drop.md).
