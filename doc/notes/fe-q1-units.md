# Front end: four Q1 units move x

With Q1 as four separate units, each unit carries a quarter of I_pt, so V_BE1
and the base node drop by kT/q ln 4 (about 37 mV at 37 C). I_ct = V_base/R_CT
fell by about 6% at tt, 37 C (operating point, schematic). R_CT was shortened
from 21 mm to 19.6 mm (9.8 MOhm), which brings x back to 1.008 at tt, 37 C.

The drop is PTAT, so the slope of x changes as well. At tt, x is 1.286 at 0 C
and 0.809 at 70 C, against 1.266 and 0.821 before, so D moves by about -2
cycles at 0 C and +2 cycles at 70 C once trimmed at 37 C. The master curve in
benches/mastercurve.inc was fitted to the first circuit and must be fitted
again (`make mastercurve`) before the accuracy and mismatch rows are read.
