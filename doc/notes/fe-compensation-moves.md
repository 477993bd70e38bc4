# Front end: compensation tried elsewhere in the loop

Two changes to the base-node loop's compensation were tried with the loop bench
and the start-up bench and then dropped.

**Smaller Miller capacitor.** Cm at 1.8 pF (35 um square) and 0.94 pF (25 um)
with the 3 mm zero resistor gave phase margins of 56 to 61 deg and 30 to 34 deg
at tt and ff_hot, and the start-up transient collapsed at tt, 0 C and ff, 0 C
(I_pt ended at 9 to 19 nA). The capacitor sets the dominant pole at the base
node's high impedance, so it cannot shrink much, and a smaller one speeds up
the collapse described in fe-startup-collapse.md.

**Miller capacitor across the base driver.** Moving Cm from Q1's collector to
the driver's gate (base node to gdrv) made the loop gain's phase pass -270 deg
before unity gain, and the start-up transient settled at twice the right
current. The capacitor must stay across Q1, the stage that inverts from the
base node to the sense node.
