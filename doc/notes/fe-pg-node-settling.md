# Front end: slow tail after the pair mirror went to four times the area

**Symptom.** With MP1, MP2, MPO1, MC1a and MC2a all at w=8u l=40u, the start-up
bench at tt, 0 C (schematic) reached the operating point at about 30 us but
took 73 us to settle within 1%, and 62 to 84 us at the other corners. The
deviation decayed with a time constant of about 8 us.

**Cause.** The PTAT current level settles through pg. Once the base loop holds
Q1's current equal to MP1's, a change on pg decays with
tau = C_pg / (gm_MP2 (1 - 1/(1 + ln 8))), and gm_MP2 is fixed by I_pt. Five
gates of 320 um2 put about 8 pF on pg, four times the first circuit's
capacitance, so the tail became four times longer.

**Fix.** MC1a and MC2a, the pg halves of the comparator bias outputs, stay at
w=4u l=20u. Their mismatch only moves the comparator bias, not x, so the
larger area bought nothing there. With them at the old size the same run
settled in 48.5 us at tt, 0 C.
