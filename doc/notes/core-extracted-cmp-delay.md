# tsense_core: comparator delay on the extracted core

## Symptom

The comparator delay at 12.5 mV/us (cmp_ramp, row cmp_delay_extracted in
signoff/tsense_core.toml, at most 600 ns) is met on the schematic and missed
on the extracted core. The schematic gives 420 to 471 ns at tt, 426 to
496 ns at ss_cold and 416 to 471 ns at ff_hot, each at 0 and 70 C
(`signoff sim signoff/tsense_core.toml cmp_ramp --corner C --schematic
--at temp=0,70`). The first extracted core gave 841 to 1097 ns over the same
corners and temperatures.

Extracted figures here come from `signoff run` or `signoff sim` on a copy of
signoff/tsense_core.toml whose LVS schematic leaves out the comparator's
estimated wire loads (LVS refuses them, see core-layout-drc-lvs.md). The
netlist simulated is Magic's extraction in both cases.

## Cause

The comparator runs on tens of nA, so every femtofarad on its inner nodes
counts. The schematic estimates 2 fF on x and y, 3 fF on amp and nothing on
mirror. The extraction finds 17 to 22 fF on x and y and 9 to 12 fF on amp
and mirror in the first layouts, much of it the kit generators' own metal
over the guard rings and gate contacts, the rest the channel tracks and legs.

Removing the extracted wiring capacitance from single nodes in a scratch copy
of the netlist (cmp_ramp, tt, 70 C) shows where the delay goes: 837 ns as
extracted, 384 ns without the wiring on amp and mirror, 718 ns without it on
x and y, 828 ns without it on inp and inn, 830 ns without it on tail, and
300 ns without any wiring on the comparators' inner nodes.

## Attempts

| attempt | change | run | delay |
|---|---|---|---|
| 1 | first layout, tracks in schematic order | core configuration copy, all corners, 0 and 70 C, extracted | 841 to 1097 ns |
| 2 | array lines under the VDDA plane, channel tracks reordered with quiet nets between swinging ones | cmp_ramp, tt, 0 and 70 C, extracted | 697 to 868 ns |
| 3 | devices of one kind and well at 1 um spacing, thinner tracks | core configuration copy, all corners, 0 and 70 C, extracted | 674 to 877 ns |
| 4 | amp and mirror on the tracks nearest the devices, each with an empty slot beside it, output devices regrouped | core configuration copy, all corners, 0 and 70 C, extracted | 538 to 688 ns |

After attempt 4, with amp and mirror at 5.5 and 6.5 fF, most of what was
left sat inside the generated devices, so the wiring was not changed again.

## Fix

The comparator's later sizing (shorter loads and output devices, a 200 nA
tail) was merged into the core and drawn with the same script. On the
extracted core the row is now met: 365 to 525 ns over tt, ss_cold and
ff_hot at 0 and 70 C, worst at ff_hot, 0 C (`signoff run` on the
configuration copy). The same deck on the schematic gives 206 to 258 ns at
tt, so the extraction still adds about 200 ns at this current, and the
margin to 600 ns is 75 ns.
