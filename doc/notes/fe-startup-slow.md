# Front end: start-up takes 55 to 60 us at ff_hot

**Symptom.** The start-up bench (10 us supply ramp, I_pt within 1% of its
final value) gives 45 to 50 us at tt and ss_cold but 60.5 us at ff_hot, 0 C
and 55.6 us at ff_hot, 70 C, against 50 us.

**Cause.** At ff the first kick still overshoots. The base node reaches
0.94 V, Q1 saturates and the loop slides back towards zero current (as in
fe-startup-collapse.md) until the start-up leg fires a second time at about
31 us. The second kick lands in the right state, and the last 1% then follows
the zero of Rz and Cm (about 4 us), which leaves a slow tail.

**Attempts.** Attempt 2 is the design as it stands and was run with the
start-up bench (`signoff sim signoff/tsense.toml startup`) at tt, ss_cold and
ff_hot, 0 and 70 C. Attempts 1 and 3 were run in the prototype deck (a SPICE
copy of the front end with NMOS diode loads, outside the project) at the same
corners and temperatures.

| attempt | change | worst settle |
|---|---|---|
| 1 | kick device MS1 at l=20u, 40u and 80u with Rz 0.5 to 3 mm | 45 to 144 us over the set, or a collapse at l=10u |
| 2 | Rz 2 mm and MS1 l=40u | 60.5 us at ff_hot, 0 C |
| 3 | 2 to 4 MOhm of rppd under MN3 to limit the drive current | worst 80 and 87 us: the loop's unity-gain frequency fell to 9 to 14 kHz |

**Status.** Open, and listed as pending with its best figure. The next thing
to try is a clamp on the base driver's current during start-up, so that the
first kick cannot saturate Q1.
