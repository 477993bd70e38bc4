# tsense_cmp: slow at low input common mode, slow corner, cold

## Symptom

The first comparator sizing had 1 um wide PMOS swap switches. On a scratch
ramp deck (the comparator alone, V_REF from a source through 1 kohm, ramps
from PWL sources, output loaded by sg13g2_buf_1) at ss, 0 C and 1.35 V, with
V_REF at VDDA - 0.55 V, the delay at 11.1 mV/us was 0.87 us against the
0.6 us limit. At VDDA - 0.4 V the same circuit switched in 0.47 us.
Doubling the input pair to 20 um made it worse (1.66 us).

## Cause

The swap switches sit in n-wells tied to VDDA, so with the inputs at 0.8 V
their source-to-bulk reverse bias is 0.55 V. The body effect lifts their
threshold to about the 0.8 V of gate drive they have. In the same model
deck one 1 um switch measured 5.7 Mohm at 0.8 V, against 84 kohm with its
well at the source. With that resistance the switch can't hold the pair's
gate, and the drain swing of the input device couples back through its
C_gd and cancels much of the overdrive. A wider pair adds C_gd, which is
why it made things worse.

A well tied to the source is not an option here. In the crossed state one
side of every off switch sits at the other input's voltage, up to 0.65 V
above the well, which would forward-bias the junction.

## Fix

The switches are now 12 um wide at minimum length, and a small bleed current
on each load node limits their swing. On the xschem netlist, in the same
scratch deck at ss, 0 C, 1.35 V and V_REF = VDDA - 0.55 V, the delay is
0.53 us (swap low) and 0.47 us (swap high) at 11.1 mV/us.

The range ends abruptly just below that point, because the switch
resistance grows exponentially with the lost gate drive. In that deck the
delay is 0.71 us at VDDA - 0.58 V and 1.06 us at VDDA - 0.60 V (swap low).
The crossing of ss and cold with bcs R and C at 3 MHz (V_REF about 0.66 V
below VDDA) is therefore still out of reach of this sizing and needs wider
switches or a lower input common mode.

Wider switches leak more when off. With vpt and vct at VDDA, as they are
during the reference phase, an operating point of tsense_core at ff, 70 C,
1.65 V puts 160 pA into vref through the four off switches. In cmp_ramp at
ff_hot the held V_REF is 0.86 mV smaller at 70 C than at 0 C, and the
capacitor's temperature coefficient accounts for only about 0.1 mV of that.
