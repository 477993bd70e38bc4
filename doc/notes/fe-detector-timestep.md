# Front end: start-up transient aborts in the detector at ff_wcs, 0 C

**Symptom.** The start-up bench at the crossing ff_wcs, 0 C (schematic,
`signoff sim benches/crossings.toml startup --corner ff_wcs`) stopped at
17 us with "Timestep too small", naming the VBIC instance of Qs. The three
sign-off corners ran through.

**Cause.** Qs sits at zero current until the base comes up, and its collector
node qsense carried only the gates of MPq and MP4 at w=1u l=4u (about 40 fF).
The HBT model with self-heating is stiff there when it turns on.

**Fix.** MPq and MP4 are now w=2u l=4u. The ratio and the release current are
unchanged, and the run goes through at every crossing and corner (53.2 us at
ff_wcs, 0 C). The settling times at the sign-off corners moved by 0.3 us at
most.
