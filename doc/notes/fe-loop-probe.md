# Front end: loop bench gave a flat -6 dB loop gain

**Symptom.** The first loop deck (the prototype copy of the front end) printed
a loop gain of exactly -6 dB at every frequency.

**Cause.** The deck used the general two-injection formula with the two runs'
quantities in the wrong places. At our probe the driver is a PMOS drain, whose
output impedance is far above the base node's, so almost all of the injected
current returns through the probe and the mis-assigned formula reduces to
-1/2.

**Fix.** The loop bench now treats the loop as unilateral at the probe and
takes T = (B - C)/(1 + C - B), with B the base node's voltage under voltage
injection and C the probe's current under current injection. With only
current injection this is T = -C/(1 + C). At 10 Hz the prototype deck gave T
of about 4300 at tt, 37 C. Note that the formula ignores reverse
transmission through the probe, which is small here because the driver is a
current source.
