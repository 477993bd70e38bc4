# Mismatch bench: samples that gave no value

**Symptom.** The first 30-sample run at ss_cold gave no value for 20 to 24 of
the samples at each temperature.

**Causes and fixes.**

- The comparators' random offset is large (sigma 4.4 to 5.7 mV, up to 15 mV
  in one sample), and the first trip-point sweep spanned only 20 mV, so some
  trips fell outside it. The sweep now spans 120 mV at 50 uV steps.
- In some samples the sweeps stopped on a DC convergence failure at the
  comparator's high-gain point. The comparator deck raises the DC iteration
  limits (itl1, itl2).
- The check on the log took gmin stepping's own "failed" warnings for failed
  measures. It now counts only error lines and failed measures.
- In one sample a second operating point, taken with the mirror switched to
  the reference state at 37 C, landed the self-biased front end in its
  zero-current state (I_ref of 0.5 pA). The bench now takes I_ref as
  I_pt + I_ct from the measure state, and runs the comparators in a deck of
  their own with a 100 nA bench bias, so their sweeps no longer re-solve the
  bipolar front end.

With these changes all 60 runs gave a value (sigma 0.47 C at 0 C, 0.21 C at
70 C). The zero-current state that a DC solve can find is a reminder that the
front end relies on its start-up leg, which a DC operating point does not
exercise.

## The comparators' dynamic delays were not sampled

**Symptom.** The DC bench above took each comparator as a trip point with
an ideal 100 nA bias and an ideal V_REF. cmp_ramp with 30 mismatch samples
(ss_cold, 0 C, schematic) showed that the PTAT less CTAT delay left after the
swap has a sigma of 86 ns, about 0.34 cycles, which that bench never saw.

**Fix.** The bench now converts the analog chain of each sample in one
ngspice run: front end, mirror and core, with the comparators biased by the
front end and the steering and reset driven at VDDA levels from the bench
(tools/mismatch.py). Each temperature gets one conversion in each swap
state, and D is the comparator edge-time difference. A first try lost every
measure after the first transient, because `save` listed no rail for the
later `let` lines and each new transient opens a new plot, so the currents
are now copied right after their measures. On the circuit before the matching
resize, 30 samples at ss_cold, 0 C gave sigma 0.43 C with this bench
(0.47 C with the DC bench).

## The bench on the model

The mismatch bench now reads each sample through the sensor model. The chain
run of the sample (tools/model_blocks.py) gives the sink currents, the
effective capacitances, the ramp starts and each comparator's delay in both
swap states, and the model's fast reading gives D from its comparator edges.
At ss_cold with 30 samples (`signoff sim signoff/tsense.toml mismatch
--corner ss_cold --samples 30`, schematic front end, extracted core, chain
steps of at most 20 ns) the sigma was 0.328 C at 0 C and 0.257 C at 70 C,
beside 0.326 C from the chain bench before it. The chain's largest step went
from 20 ns to 50 ns, which runs about 2.2 times faster and moves the edge-time
D of a conversion by at most 0.02 cycles (tt, 0 to 20 C).

## Choosing the planted fault for the model

The fault that must move a model figure is a slip in a block whose runs feed
the model. Q1 drawn as one npn13G2 with four emitters in place of four units
gave a sigma of 0.415 C at ss_cold, 0 C (30 samples), below the row's
0.5 C, so it would not be caught at that seed. The kit's Is draw doubles
for Q1, but Q1 is one of several contributors. The PTAT pair MP1 and MP2
drawn at a hundredth of their area (w=0.8u l=4u, the same W/L) moved the
trimmed error to a mean of -9.0 C with a sigma of 2.1 C, but one sample of
30 lost an edge, and the sign-off's fault check takes a run that gives no
value as a crash, not a catch (clean-clone CI run). At a twenty-fifth of
their area (w=1.6u l=8u) all 60 runs gave a value and the sigma was 0.855 C
at 0 C and 0.485 C at 70 C (ss_cold, 30 samples, chain steps of at most
100 ns), so the row misses at 0 C. That slip is the planted fault
(tests/faults/fe_ptat_pair_small.patch). Both its V_T mismatch and its
shorter channel, whose output resistance no longer keeps 1/(gm ro) small,
move x.

## Run time

A planted fault gets the cores divided by the number of faults, two of the
eight here, so the mismatch row under its fault took 13 minutes when each
sample was one ngspice run of four conversions. Each conversion of a sample
then ran in an ngspice run of its own, with the same netlist and seed, so
every run drew the same sample and the four ran side by side (5 minutes).
Now each temperature's two conversions run back to back in one transient,
as the controller runs them, after one operating point that starts from the
corner's nodeset include; the two temperatures run side by side
(doc/notes/ci-time.md). The chain's largest step is 100 ns and its measure
phase 200 cycles.
