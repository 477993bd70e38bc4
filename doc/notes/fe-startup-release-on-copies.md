# Front end: start-up released on the PMOS copies collapses (tt, 0 C)

**Symptom.** In the first cut of the new start-up, start was pulled low by two
NMOS in series, one gated by a copy of pg and one by a copy of gdrv. The
start-up bench at tt, 0 C (schematic) never settled inside 150 us. Start fell
at 24 us with the base node at only 0.3 V, I_pt then decayed to about 9 nA and
the start-up leg fired again at 50 us, a slow relaxation.

**Cause.** MS1 and MS3 kick pg and gdrv themselves, so both copies conduct as
soon as the kick has pulled their gates down, long before the bipolar pair
carries current. The release condition was met by the kick and not by the
loop.

**Fix.** The release now senses the base node. Qs, one more npn13G2 unit with
its base on the base node, conducts only once the base is within about 60 mV of
V_BE. Its current is copied (MPq, MP4) into the diode MN4, and MS2 then holds
start at VSS. With the detector's PMOS at w=1u l=4u the release follows the
base within about 1 us.
