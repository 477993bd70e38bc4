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

## Where a reading's time points go

One fast-mode reading at tt, 37 C (the current bench's deck) wrote 60,000
points, 53 a clock cycle; 49,000 of them lie in the first 5% of
a half period after an edge. The pulse source's corners are breakpoints:
after each one ngspice cuts the step to a tenth of the last and doubles it
back over about a dozen points. Matrix load took 145 s of the 177 s, so
the cost is the number of solves, not their size.

The deck was run with each of these, at most four ngspice at once on the
otherwise idle 8 cores (ngspice's rusage gives the time points, which count
more than it writes):

| change | time points | wall time | D (cycles) |
|---|---|---|---|
| none (tt, 37 C) | 69,171 | 177 s | -0.95761 |
| clock edges 10 ns instead of 2 ns | 62,919 | 165 s | -0.95722 |
| reltol 1e-3 instead of 1e-4 | 44,527 | 121 s | -0.95798 |
| clock from a digital d_osc, no analog clock edge | 9,339 | 38 s | -0.95567 |
| clock from d_osc through a dac_bridge with 2 ns edges | 87,505 | 240 s | -0.95758 |

The digital clock is five times cheaper, but the benches feed the clock
through a source impedance with real edges, so it is not used. The whole
circuit's decks now set reltol 1e-3 in benches/whole.inc; the block benches
keep 1e-4, which their start-up transients need. At the other two corners:

| corner | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| ss_cold, 0 C | 73,469 points, 226 s, D -34.3802 | 47,122 points, 136 s, D -34.3799 |
| ff_hot, 70 C | 73,039 points, 232 s, D 29.2124 | 49,238 points, 144 s, D 29.2113 |

D moved by at most 0.0011 cycles, about 0.001 C.
