# Front end: four Q1 units move x

With Q1 as four separate units, each unit carries a quarter of I_pt, so V_BE1
and the base node drop by kT/q ln 4 (about 37 mV at 37 C). I_ct = V_base/R_CT
fell by about 6% at tt, 37 C (operating point, schematic). R_CT was shortened
from 21 mm to 19.6 mm (9.8 MOhm), which brings x back to 1.008 at tt, 37 C.

The drop is PTAT, so the slope of x changes as well. At tt, x is 1.286 at 0 C
and 0.809 at 70 C, against 1.266 and 0.821 before, so D moves by about -2
cycles at 0 C and +2 cycles at 70 C once trimmed at 37 C. The master curve in
benches/mastercurve.inc was fitted again from typical-corner readings of the
whole circuit (the fit of `make mastercurve`, run two readings at a time).

| T (C) | D before (cycles) | D now (cycles) |
|---|---|---|
| 0 | -30.65 | -32.69 |
| 35 | -2.45 | -2.74 |
| 70 | 25.51 | 27.45 |
