# tsense_core layout

The drawn core holds the integrator array in the middle and the two
comparators on either side of it, the PTAT one on the left and the CTAT one
on the right as mirror images. One Magic script, layout/tsense_core.tcl,
draws it with the kit's own generators and writes
build/layout/tsense_core.gds (`make layout`). The plot in
doc/plots/tsense_core.png comes from layout/plot_layout.py
(`make layout-png`).

![tsense_core](../doc/plots/tsense_core.png)

## Array

The 16 active cap_cmim units (25.8 um square, about 1 pF each) form a 4 x 4
common-centroid array inside one ring of 20 dummy units. Seen from the top,
the rows are R P C R, C R R P, P R R C and R C P R (R for C_ref, P for C_pt,
C for C_ct), so each group's centroid lies at the centre of the array.
Every bottom plate is on VDDA and the plates share one Metal5 plane. The
dummies' top plates are joined in a TopMetal1 ring that is tied to the
plane.

Each top plate leaves through a TopMetal1 tab into the gap below its row,
drops through an island cut out of the plane, and lands on Metal4 lines that
run under the next row down, where the VDDA plane shields them from every top
plate. The lines of one row read VDDA vref VDDA vpt VDDA vct VDDA vref VDDA,
all of the same length, so vref has twice the wiring of each ramp and no two
signal lines are neighbours. TopMetal1 shields on VDDA stand between the
columns. The lines end on the comparators' vref and vin tracks, vref on both
sides and each ramp on its own side.

## Comparators

Each comparator, with its two reset switches (one for vref, one for its own
ramp), is one row of generated devices with guard rings. Every device
terminal drops on Metal2 into a channel of Metal3 tracks, one track a net,
between the row and the array. The input pair and the tail and bias pair
are split into halves in ABBA order, and the loads are mirrored about the
middle (loadx crossy crossx loady). The power-down holds follow the tail
and bias devices (on tail) and Moutx (on amp), outside the spans of the x
and y tracks. The swap switches' wells are
on the comparator's ramp input, and the dummy wells on vref repeat their
outline. The nets that both comparators share (VDDA, VSS, VDDD, rstb, swap,
swapb, pdb) cross under the array on Metal4. Device sizes are in the table at
the top of the script.

## Figures

| figure | value | run |
|---|---|---|
| area | 63738 um2 | `signoff run signoff/tsense_core.toml`, lvs |
| outline | 289.8 x 220.0 um | Magic, bounds of the top cell |
| wiring to ground, vref / vpt / vct | 549.8 / 282.6 / 284.8 fF | `signoff extract`, capacitance only |
| coupling vref to vpt, vref to vct, vpt to vct | 9.0, 9.0, 1.6 fF | `signoff extract` |
| drawn n-well on vpt, on vct | 119.2 um2, 92.2 um perimeter each | KLayout on the GDS |
| drawn n-well on vref | 238.3 um2, 184.4 um perimeter | KLayout on the GDS |

Extraction gives no n-well capacitance to substrate, so the benches add it
as an estimate on vpt, vct and vref. Each comparator's four switch wells on
vin are drawn as four separate wells (two of 8.72 x 4.22 um and two of
6.72 x 3.39 um), and its four dummy wells on vref have the same outlines.
