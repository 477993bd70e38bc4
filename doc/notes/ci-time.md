# CI wall time

The aim is 30 minutes for `.ci/run` on 8 cores. The clean-clone runs so far:

| run | change | wall time |
|---|---|---|
| first whole circuit, schematic core | none | 26.7 min |
| extracted core, readings stop at done, one pool of core slots | readings end three cycles after done | 2509 s, with another 8 ngspice on the machine for 34 min |
| model, logic and flow benches added, readings on KLU | KLU in benches/whole.inc | rows 1513 s and faults 943 s; the run failed on the model fault, so no total was printed |
| block runs split into one conversion an ngspice run, chain steps of 100 ns | see below | 2173 s, and 2028 s on the final tree with the same figures |
| readings at reltol 1e-3 | below | 2104 s: rows 1698 s, faults 358 s |
| clock pin unloaded, block runs of two conversions from the corner's nodeset, whole-circuit project rows first | below | 1139 s: rows 902 s, faults 205 s |
| the same circuit and benches, docs and the pending list updated (commit 93c64c5) | none | 1202 s: rows 930 s, faults 238 s, the same figures |
| the same, with comments, docs and pending reasons updated (commit 0ab3a4d) | none | 1258 s: rows 1012 s, faults 207 s, the same figures |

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
circuit's decks now set reltol 1e-3 in benches/whole.inc; the other benches
keep the 1e-4 of the sign-off configuration. At the other two corners:

| corner | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| ss_cold, 0 C | 73,469 points, 226 s, D -34.3802 | 47,122 points, 136 s, D -34.3799 |
| ff_hot, 70 C | 73,039 points, 232 s, D 29.2124 | 49,238 points, 144 s, D 29.2113 |

D moved by at most 0.0011 cycles, about 0.001 C.

## The run with reltol 1e-3, and where its time went

The clean-clone run with reltol 1e-3 took 2104 s: rows 1698 s, faults 358 s.
The readings took 140 to 260 s each under the full load against 92 to 144 s
with at most four at once, so the machine's eight cores give about 1.5 times
less each when all are busy. Read from the run folders' file times:

- 0 to 800 s: the three accuracy jobs (27 readings) and the 60 mismatch
  jobs, each of four block runs; 8 ngspice at all times.
- 800 to 1500 s: clock at 70 C, supply (18 readings), start-up, current,
  loop, model, logic, reset, flow and, one at a time, cmp_ramp.
- 1500 to 1698 s: the clock sweep at 0 C and the rail current at 0 and 70 C,
  the project's last two rows, three readings alone on the machine.
- Faults: the mismatch row under its planted fault, 60 jobs two at a time,
  each four block runs of 8 to 10 s; the other two faults ended in 40 s.

The rows are bound by the cores' work (roughly 13,000 core-seconds: 10,800 in the
readings' recorded times, the rest estimated from the block runs and decks), so the
run needs less work, not better packing; only the last 200 s waited on the
order of the rows.

## Changes after that run

| change | effect | figures |
|---|---|---|
| the whole circuit's clock pin left without its 10 fF load (benches/whole.inc) | 31,026 points and 92 s at tt, 37 C, against 44,527 and 121 s; 103 and 101 s at ss_cold 0 C and ff_hot 70 C | D -0.95804, -34.3752 and 29.2139, within 0.005 cycles of reltol 1e-4 |
| each temperature's two block conversions in one transient after one operating point (tools/model_blocks.py) | the operating point took 4.5 s of a 6.9 s block run; the pair now takes 10.1 s instead of 13.8 s | mismatch sigma 0.3259 C at 0 C and 0.2592 C at 70 C, every sample within 0.0067 C of the earlier run; model_agreement 0.0165 C |
| each block run's operating point started from the corner's operating point at 37 C without mismatch (benches/chain_nodeset_CORNER.inc, make chain-nodeset) | 20 to 150 Newton iterations where gmin stepping took 4,000 to 6,000; the mismatch bench at ss_cold, 30 samples, alone on the machine: 790 core-seconds against 1,257 without it | mismatch sigma 0.3258 C at 0 C and 0.2594 C at 70 C, every sample within 0.0098 C of the CI run before these changes; model_agreement 0.0167 C; the planted PTAT-pair fault still gives 0.8546 C |
| the project's rows with whole-circuit readings first among its own (signoff/tsense.toml) | their readings no longer run alone at the end | none |

The second conversion of a block run starts from the first one's end, as in
the controller, not from an operating point: its edges came 1.5 to 1.8 ns
later and its I_ref 5e-5 higher than in a run of its own (ss_cold, 70 C,
mismatch sample 20).

Tried and not kept:

- chgtol 1e-13 or 1e-12 on the readings: 35,000 or 30,000 points at tt,
  37 C, but D moved by up to 0.017 and 0.042 cycles against reltol 1e-4,
  because the comparators' small nodes lose their error control.
- Clock edges from a 1 ps step through 50 ohm and 10 fF, or through 1 kohm
  and 1 pF: 60 to 90% more points in the first 130 us.
- Block runs at itl1 = itl2 = 100: half the time, but 17 of the 60 mismatch
  runs failed their operating point. optran instead of gmin stepping gave no
  operating point at all (node voltages of nan).
- Running a second transient after the first in one process does not reuse
  its operating point: the second took as many iterations.
- One nodeset from tt for every corner: at ss_cold, 0 and 37 C, Newton's
  method still failed from it and gmin stepping took 2,000 to 5,000
  iterations, so each corner has its own include. Writing the voltages near
  VDDA relative to VDDA did not help either.

## The run with these changes

The clean-clone run on commit 177ef0c took 1139 s: rows 902 s and faults
205 s, within the 30-minute aim, with tsense SIGNOFF OPEN on the same two
misses and tsense_core SIGNOFF PASS. Its figures moved from the run before
the changes by at most 0.009 C (fine-mode noise, a stretch row, 0.240 to
0.249 C); the reading error at tt went from 0.168 to 0.171 C, the clock
shift from 0.043 to 0.046 C and the supply shift from 0.405 to 0.406 C. The
README table holds the figures.

## Readings shared between benches

Several benches ask for the very same whole-circuit reading: the supply
sweep at the corner's own rail, the clock sweep at 4 MHz and the model
bench's three transistor readings at tt are each equal to a reading of the
accuracy bench at the same corner and temperature. Eleven of the readings a
sign-off run made were such repeats, about 1,700 core-seconds.

tools/whole.py now keys each prepared run by everything it reads: the deck
without its title and its own folder, the content of the files it includes
(without comments, and without a header's .temp, which the deck sets again
after it), the project copies and the controller it links. The first bench
to reach a key simulates it and stores the outputs under build/readings; a
bench that asks while it runs waits on the key's lock and then takes the
stored outputs, with a note of where they came from (shared_from.txt). A
failed run is not stored, so every bench that needs it runs it again and
fails on its own. The supply sweep leaves the corner's own rail to the
header, so that its deck equals the accuracy bench's.

The self-test reading, the reading started as pd falls and the self-test
fault add whole-circuit runs of their own. The clean-clone run on commit
27e5352 took 2149 s: rows 1414 s, about as long as before with the new rows
in them, and faults 685 s against 526 s. The faults share the cores four
ways, and the self-test fault's three readings run the known-answer
conversions to their 512-cycle time-out, so they take about twice a good
self-test. The 30-minute aim is missed by about six minutes; a second run on
commit 11977fd took 2136 s.
