# tsense_core: ramps and V_REF coupled through the array wiring

## Symptom

The first drawn core routed vref, vpt and vct on TopMetal2 tracks laid over
each row of units, four a row (vref twice), every track spanning the whole
array, with via stacks down to the comparators. DRC and LVS were clean, but
the Magic extraction (`signoff extract`, capacitance only) gave 92.5 fF from
vref to each ramp and 52 fF from vpt to vct. vref carried 342 fF of wiring
against 214 fF on each ramp, a ratio of 1.6 where the array needs 2.

Coupling of that size is not harmless. While C_ref discharges by 0.4 V in
the reference phase, the floating ramp nodes follow it through 92.5 fF by
about 9 mV, which shortens the effective V_REF step by 2.3% and scales D by
the same amount.

## Cause

Every TopMetal2 track crossed the top plates of the other two nets' units,
and tracks of different nets ran side by side over 200 um at 3.6 um spacing.
Adjacent top plates of different nets also face each other across the
2.6 um gaps of the first 28 um pitch.

## Fix

The top plates now reach their nets through a TopMetal1 tab into the gap
below the row, an island cut out of the Metal5 plane, and a Metal3 drop onto
Metal4 lines that run under the next row down. The VDDA plane of the bottom
plates lies between those lines and every top plate, and VDDA lines sit
between the signal lines (VDDA vref VDDA vpt VDDA vct VDDA vref VDDA).
Every line has the same length, so vref has exactly twice the line length of
each ramp. The column pitch went to 32 um with a TopMetal1 shield on VDDA in
every column gap, and the row pitch to 34 um for the tabs.

On the extraction of the present layout (`signoff extract`, dev copy of the
core configuration, capacitance only):

| pair | first layout | now |
|---|---|---|
| vref to vpt | 92.5 fF | 9.0 fF |
| vref to vct | 92.5 fF | 9.0 fF |
| vpt to vct | 52 fF | 1.6 fF |
| vref wiring over vpt wiring | 1.60 | 1.94 |

What is left of the vref to ramp coupling comes mostly from top plates that
face each other across the 8.6 um row gaps and from the swap switches.
