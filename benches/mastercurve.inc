* Placeholder from the plan's reading equation D = 64 (1/x - x) at 0.80 cycles/C near 35 C, not a simulation; make mastercurve replaces it
* D rises with temperature (-28 cycles at 0 C, +28 at 70 C), so the slope is positive
.param mc_a0=35 mc_a1=1.25 mc_a2=0
