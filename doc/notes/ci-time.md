# CI wall time

The aim is 30 minutes for `.ci/run` on 8 cores. The clean-clone runs so far:

| run | change | wall time |
|---|---|---|
| first whole circuit, schematic core | none | 26.7 min |
| extracted core, readings stop at done, one pool of core slots | readings end three cycles after done | 2509 s, with another 8 ngspice on the machine for 34 min |
| model, logic and flow benches added, readings on KLU | KLU in benches/whole.inc | rows 1513 s and faults 943 s; the run failed on the model fault, so no total was printed |
| block runs split into one conversion an ngspice run, chain steps of 100 ns | see below | 2173 s, and 2028 s on the final tree with the same figures |

A whole-circuit reading is about 60,000 time points for 385 us. After every
clock edge the solver restarts at a small step and doubles it about a dozen
times, and the XSPICE bridge adds an event just after the threshold, so each
edge costs two dozen points. Longer clock edges (10 ns) saved 6% of the
points, a smooth clock from a B source doubled them, and a larger trtol
changed nothing. KLU gave the same readings about 10% faster and is kept.

The fault check gives each fault the cores divided by the number of faults,
two here. The mismatch row under its fault took 13 minutes while a sample
was one ngspice run of four conversions. Each conversion now runs on its
own, so the fault took 5 minutes. That costs the rows' phase some time,
because each run parses the kit again.

About 60 readings of 180 to 300 s each on 8 cores come to about 25 minutes
of rows alone, so the aim needs cheaper readings rather than more packing.
