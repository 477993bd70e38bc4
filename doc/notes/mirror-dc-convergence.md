# Mirror: operating point fails with the four-times mirror at default iteration limits

**Symptom.** After the mirror's inputs and sinks went to w=2u l=80u, the
margins bench at ss_cold, 0 C (schematic) stopped with "Transient op failed,
timestep too small", and the mismatch bench at ss_cold, 0 C failed in 8 of 30
samples in its blocks deck, in the same way.

**Cause.** The operating point of the front end and mirror together needs more
Newton iterations than ngspice's defaults allow. With the mirror at the first
circuit's sizes every sample converges, and no single device change cured it
(a scratch copy of the mismatch blocks deck, 30 samples, kept 2 to 6 failures
for each one tried).

**Fix.** The margins, loop and start-up benches set
`.option itl1=1000 itl2=1000`, which the mismatch bench's comparator deck
already sets. With it the scratch copy of the blocks deck converged in all 30
samples. The blocks deck of the mismatch bench needs the same line.

With that line added in a scratch copy of the mismatch bench, five seed sets of
30 samples at ss_cold, 0 C gave sigmas of 0.27, 0.37, 0.30, 0.39 and 0.30 C,
0.330 C pooled over the 150 samples (schematic, the refitted master curve).
The first circuit gave about 0.55 C pooled.
