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

## Generated devices at l = 0.5 um

With the comparator's 0.5 um loads split into 0.25 um halves, the generator's
own diffusion contacts came 0.17 um from its gate contacts (M1.b, 64 places).
The loads are now drawn whole. The generator also placed the diffusion
strips of these devices 0.03 um further out than at other lengths, which
brought the script's jogs within 0.2 um of the gate contacts (M2.b). The
script now reads the strip pitch from the port labels of every generated
device instead of computing it from l.

## Widths off the 10 nm grid (LVS width)

The generator centres each device, so a width that is an odd multiple of
5 nm is drawn 5 nm wider. The cross-coupled loads at w = 0.375 um come out
at 0.38 um and LVS fails by 1.3%. tsense_cmp.sch must give them a width on
the 10 nm grid (0.37 or 0.38 um); the configuration copy with 0.38 um
matches.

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
