# Comparator: amp left to leakage in power-down

**Symptom.** With pd high, the standby bench (extracted core, nodes read at
64 us) showed each comparator's amp at 0.24 V at tt, 37 C and 0.08 V at
ff_hot, 70 C, tail at 0.96 V and 1.17 V, and x and y 0.31 V and 0.18 V
below VDDA. Only amp has no device that sets its voltage.

**Cause.** In power-down icmp1 and icmp2 carry only the front end's leakage,
so ibias sits at 0.13 to 0.24 V on Mbias and every device gated by it runs
at the leakage level. amp lies between Moutx and Mampn, which are then both
off, so its voltage is the balance of two leakage currents and can settle
anywhere between the rails, with the output inverter on VDDD half on. tail
follows the pair as a source follower at the leakage current.

**Fix.** Two PMOS holds in each comparator, gated by pdb (the front end's
pd_b, low in power-down), pull amp and tail to VDDA. With tail at VDDA the
pair has no V_GS, and the output inverter sees a firm high input, so out is
low. In normal operation pdb is at VDDA and the holds are off.

We first held x and y as well. That put three more devices inside the
spans of the x and y tracks, added 2.7 fF of wiring to each of x and y and
slowed the comparator by about 10% (cmp_delay_range 597 ns at ff_hot, 0 C,
0.75 V drop, against 544 ns before). The holds on x and y were dropped, and
the tail hold stands after the tail and bias devices, outside those spans.
The hold on amp cannot avoid its node, and the smallest device that the
drawn row takes (w=0.38u l=0.5u, as Mcrossx; 0.3u fails M1.b) adds about
1.2 fF of wiring to amp.

With the two holds, every cmp_ramp delay is 1.9% to 4.3% longer than
before (cmp_delay_range 556 ns at ff_hot, 0 C, 0.75 V drop). The standby
bench gives:

| corner | standby_na | held_drop_mv | load_drop_mv | mirror_max_v |
|---|---|---|---|---|
| tt, 37 C | 5.06 | 0.01 | 257 | 0.32 |
| ss_cold, 0 C | 4.73 | 0.011 | 403 | 0.43 |
| ff_hot, 70 C | 5.51 | 0.01 | 118 | 0.22 |

x, y and mirror are not held. Each sits on a diode-connected device
(Mloadx, Mloady, Mmirror) that carries a leakage current, so it has a
defined voltage but not a rail. ibias is the front end's node and behaves
the same way. Pulling mirror or ibias to VSS needs an NMOS gated by a
signal that is high in power-down (pd_a), which the comparator's ports do
not carry.
