# tsense_core: DRC and LVS failures met while drawing

Each failure below was shown by `signoff run` on the core configuration with
`--only drc,lvs`, on a copy whose schematic leaves out the comparator's
estimated wire loads (see the last section).

## Metal1 area on narrow devices (M1.d)

The diffusion contacts of the 0.375 um halves of the cross-coupled loads and
of the 0.3 um bleed devices had 0.063 to 0.072 um2 of Metal1 against
0.09 um2. The script adds Metal1 beside each contact on the side away from
the gate on every device narrower than 0.45 um.

## Halves off the grid (LVS width)

Splitting the 0.75 um cross-coupled loads into halves gave 0.375 um fingers,
which the generator draws as 0.38 um, so LVS saw W = 0.76 um. The cross pair
is now drawn whole, between the split diode loads.

## Metal5 notch at the plate islands (M5.b)

The hole cut in the VDDA plane around each island stopped 0.2 um above the
island, which left a sliver of plane 0.2 um from it. The hole now runs up to
the unit's own bottom plate.

## Shared buses inside the array (M4.b)

Once the comparator row became shorter than the array, the Metal4 buses of
the shared nets, placed from the row's start, moved up under the array lines.
They are now placed below whichever starts lower, the row or the array.

## Metal3 notch on the vin track (M3.b)

A device leg and an array line met the vin track 0.2 um apart, and their
0.3 um pads on the 0.25 um track left a notch. The tracks are now as wide as
the pads.

## Cells from an earlier run

A second run of the script read back the .mag files of the first, placed the
capacitor on a copy of itself and wrote a broken GDS. The script now removes
the .mag files in build/layout before it draws.

## Estimated wire loads in the schematic

LVS refuses the core schematic while tsense_cmp.sch holds its cparasitic
loads (XCwinp, XCwinn, XCwx, XCwy, XCwamp in each comparator): they are
ideal elements that cannot be drawn. The core's own estimates (XCwref,
XCwpt, XCwct) are removed from tsense_core.sch. The comparator's estimates
go at integration, and until then LVS on signoff/tsense_core.toml fails.
