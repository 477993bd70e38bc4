# Front end: start-up collapses after the kick (tt, 0 C)

These runs used a prototype deck: a SPICE copy of the front end with NMOS
diodes standing in for the mirror and comparator inputs, outside the project.
The schematic was drawn from it afterwards.

**Symptom.** With the kick device MS1 at w=0.3u l=10u and a 3 mm zero resistor,
the start-up transient at tt, 0 C never settled. I_pt jumped to about 300 nA,
then decayed towards zero over 20 us, and the start node rose again and kicked
the loop once more, about every 22 us (a relaxation oscillation). The other
corners at 0 and 70 C happened to land in the right state.

**Cause.** The strong kick drove the base node to about 0.95 V, so Q1 saturated
and pulled its collector to ground. As the base node then discharged through
R_CT, the Miller capacitor (base node to Q1's collector) pulled the collector
down with it. Its displacement current (about 40 nA) was as large as the
branch currents, so MN3 stayed off, the base driver stayed off, and the loop
slid towards the zero-current state before the start-up leg could react.

**Fix.** A gentler kick (MS1 at l=40u) keeps the base node from overshooting
at tt, and a 2 mm zero resistor (Rz with Cm) keeps the phase margin at 64 to
73 deg (loop bench, every corner, 0 and 70 C). The start-up bench now settles
at every corner, 0 and 70 C, but at ff the first kick still overshoots (see
fe-startup-slow.md).
