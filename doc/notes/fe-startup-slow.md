# Front end: start-up takes 55 to 60 us at ff_hot

**Symptom.** The start-up bench (10 us supply ramp, I_pt within 1% of its
final value) gives 45 to 50 us at tt and ss_cold but 60.5 us at ff_hot, 0 C
and 55.6 us at ff_hot, 70 C, against 50 us.

**Cause.** At ff the first kick still overshoots. The base node reaches
0.94 V, Q1 saturates and the loop slides back towards zero current (as in
fe-startup-collapse.md) until the start-up leg fires a second time at about
31 us. The second kick lands in the right state, and the last 1% then follows
the zero of Rz and Cm (about 4 us), which leaves a slow tail.

**Attempts.** Each was run with the start-up bench's own deck at tt, ss_cold
and ff_hot, 0 and 70 C.

| attempt | change | worst settle |
|---|---|---|
| 1 | kick device MS1 at l=20u, 40u and 80u with Rz 1 to 3 mm | 50 to 84 us, or a collapse at l=10u |
| 2 | Rz 2 mm and MS1 l=40u (the design as it stands) | 60.5 us at ff_hot, 0 C |
| 3 | 2 to 4 MOhm of rppd under MN3 to limit the drive current | 51 to 87 us: the loop's unity-gain frequency fell to 9 to 14 kHz |

**Status.** Open, and listed as pending with its best figure. The next thing
to try is a clamp on the base driver's current during start-up, so that the
first kick cannot saturate Q1.
