# Front end: compensation tried elsewhere in the loop

Two changes to the base-node loop's compensation were tried and dropped. Both
were run in the prototype deck (a SPICE copy of the front end with NMOS diode
loads, outside the project), with its loop and start-up transients at tt and
ff_hot.

**Smaller Miller capacitor.** Cm at 1.8 pF (35 um square) and 0.94 pF (25 um)
with the 3 mm zero resistor gave phase margins of 56 to 61 deg and 30 to 34 deg
at tt, 37 C and ff_hot, 70 C, and the start-up transient collapsed at tt, 0 C
and at ss, 0 C for the larger value (I_pt ended at 9 to 19 nA). The capacitor
sets the dominant pole at the base node's high impedance, so it cannot shrink
much, and a smaller one speeds up the collapse described in
fe-startup-collapse.md.

**Miller capacitor across the base driver.** Moving Cm from Q1's collector to
the driver's gate (base node to gdrv) left the loop gain's phase at +82 to +91 deg
where its magnitude crossed unity (tt, 37 C), so no usable margin, and the start-up transient at tt, 0 C settled at two to
three times the right current. The capacitor must stay across Q1, the stage
that inverts from the base node to the sense node.
