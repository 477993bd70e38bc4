# Controller flow: clock root over the fanout limit after the core shrank

**Symptom.** With the core at 55% utilization (it was 40%) and
CTS_BUF_DISTANCE at 100 um, `flow/run.sh` still printed positive setup and
hold slack and no routing violation, but the final report `6_finish.rpt`
listed `clkbuf_0_clk/X` driving 16 pins against Liberty's fanout limit of 8
("max fanout violation count 1"). None of the three flow rows looks at it.

**Cause.** TritonCTS builds an H-tree over the 93 registers in wire units of
18.9 um. In the smaller core every branch was shorter than the 100 um buffer
distance, so the tree got no buffer between the root and the 16 leaf buffers
of the 8-register clusters. At 40% utilization the branches were long enough
and the root stayed within the limit.

**Fix.** CTS_BUF_DISTANCE is now 50 um. The tree has 21 buffers with a level
between root and leaves, and the final report counts no slew, fanout or
capacitance violation (setup 67.77 ns at slow, hold 0.116 ns at fast, no
routing violation). `flow/figures.py` now also prints those counts as
`electrical_violations`, so the next such case shows in the bench output.
