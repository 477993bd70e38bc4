# tsense_core: integrator array and both comparators, drawn with the kit's generators

# comparator devices: name, kind, total w and l (um), drain, gate, source, well
set devices {
    Mrref   pmos 1    1    vref   rstb  VDDA VDDA
    Mrin    pmos 1    1    vin    rstb  VDDA VDDA
    Mswp    pmos 12   0.45 inp    swap  vin  VDDA
    Mswn    pmos 12   0.45 inn    swap  vref VDDA
    Mswxp   pmos 12   0.45 inp    swapb vref VDDA
    Mswxn   pmos 12   0.45 inn    swapb vin  VDDA
    Mloadx  pmos 1    1    x      x     VDDA VDDA
    Mcrossx pmos 0.75 1    x      y     VDDA VDDA
    Mcrossy pmos 0.75 1    y      x     VDDA VDDA
    Mloady  pmos 1    1    y      y     VDDA VDDA
    Minp    nmos 10   1    x      inp   tail VSS
    Minn    nmos 10   1    y      inn   tail VSS
    Mbleedx nmos 0.3  4    x      ibias VSS  VSS
    Mbleedy nmos 0.3  4    y      ibias VSS  VSS
    Mbias   nmos 2    4    ibias  ibias VSS  VSS
    Mtail   nmos 2    4    tail   ibias VSS  VSS
    Moutx   pmos 1.5  1    amp    x     VDDA VDDA
    Mouty   pmos 1.5  1    mirror y     VDDA VDDA
    Mmirror nmos 0.5  2    mirror mirror VSS VSS
    Mampn   nmos 0.5  2    amp    mirror VSS VSS
    Minvp   pmos 1    0.45 out    amp   VDDD VDDD
    Minvn   nmos 0.5  0.45 out    amp   VSS  VSS
}

# placement along the row; a name that appears twice is drawn as two halves
set order {
    Mrref Mrin
    Mswp Mswn Mswxn Mswxp
    Mloadx Mcrossx Mloady Mloady Mcrossy Mloadx
    Minp Minn Minn Minp
    Mbleedx Mbias Mtail Mbleedy
    Moutx Mouty Mmirror Mampn
    Minvp Minvn
}

# channel tracks, nearest the devices first; the last two face the array
set tracks {VDDA VSS VDDD rstb swap swapb ibias out amp mirror tail x y inp inn vref vin}
set shared {VDDA VSS VDDD rstb swap swapb}
set outward {ibias out}

set pitch 28.0
set unit_side 25.8
set device_gap 2.5
set track_pitch 0.9
set track_top -2.0
set plan {
    {R P C R}
    {C R R P}
    {P R R C}
    {R C P R}
}
array set plan_net {R vref P vpt C vct}

set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

# cells left from an earlier run would be read back in place of new ones
file delete {*}[glob -nocomplain *.mag]
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# via from metal2 up to metal3 at x y
proc via23 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.15
    square via2 $x $y 0.1
}

# stack from metal3 up to TopMetal2
proc stack37 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.1
    square metal4 $x $y 0.25
    square via4 $x $y 0.1
    square metal5 $x $y 0.45
    square via5 $x $y 0.31
    square metal6 $x $y 1.0
    square via6 $x $y 0.95
    square metal7 $x $y 1.2
}

proc place_gencell {kind params x y} {
    box values 0 0 0 0
    set instance [magic::gencell_create $kind sg13g2 $params]
    select cell $instance
    set bounds [box values]
    move to $x $y
    return [list [expr {[lindex $bounds 2]-[lindex $bounds 0]}] \
                 [expr {[lindex $bounds 3]-[lindex $bounds 1]}]]
}

# comparator half in its own frame: devices in a row above y = 0, legs
# down into horizontal metal3 tracks below
load tsense_cmp_half
set legs {}
array set spec {}
array set parts {}
foreach {name kind w l drain gate source well} $devices {
    set spec($name) [list $kind $w $l $drain $gate $source $well]
    set parts($name) 0
}
foreach name $order { incr parts($name) }

set x 0.0
foreach name $order {
    lassign $spec($name) kind w l drain gate source well
    set w [expr {double($w) / $parts($name)}]
    set size [place_gencell sg13_hv_$kind [list w $w l $l nf 1 guard 1] $x 0]
    lassign $size width height
    set cx [expr {$x + $width/2}]
    set cy [expr {$height/2}]
    set a [expr {$l/2.0}]
    set hs [expr {max($w/2 - 0.03, 0.145)}]
    set strip_low [expr {$cy - $hs}]
    set pad_low [expr {$cy - $w/2 - 0.365}]
    set ring_low [expr {$cy - $w/2 - 0.67}]

    # drain and source strips jog outward, clear of the gate contacts
    foreach side {-1 1} net [list $drain $source] {
        set inner [expr {$cx + $side*($a + 0.09)}]
        set outer [expr {$cx + $side*($a + 0.49)}]
        set leg [expr {$cx + $side*($a + 0.39)}]
        rect metal2 $inner $strip_low $outer [expr {$strip_low + 0.2}]
        lappend legs [list $net $leg [expr {$strip_low + 0.2}]]
    }
    lappend legs [list $gate $cx [expr {$pad_low + 0.05}]]

    # narrow devices need more metal1 on their diffusion contacts
    if {$w < 0.45} {
        foreach side {-1 1} {
            rect metal1 [expr {$cx + $side*($a + 0.12)}] [expr {$cy - 0.25}] \
                [expr {$cx + $side*($a + 0.44)}] [expr {$cy + 0.25}]
        }
    }

    # the upper gate contact needs metal2 area
    if {$a < 0.3} {
        set pad_high [expr {$cy + $w/2 + 0.075}]
        rect metal2 [expr {$cx-0.115}] $pad_high [expr {$cx+0.115}] [expr {$pad_high+0.7}]
    }

    # well or substrate tie from the ring's lower right corner
    rect metal1 [expr {$cx+$a+0.62}] $ring_low [expr {$cx+$a+1.5}] [expr {$ring_low+0.4}]
    rect via1 [expr {$cx+$a+1.15}] [expr {$ring_low+0.1}] [expr {$cx+$a+1.35}] [expr {$ring_low+0.3}]
    lappend legs [list $well [expr {$cx+$a+1.25}] [expr {$ring_low+0.35}]]

    set x [expr {$x + $width + $device_gap}]
}
set row_length [expr {$x - $device_gap}]

# track spans: legs, the array's rows, and the ends that leave the cell
array set track_y {}
array set low {}
array set high {}
set k 0
foreach net $tracks {
    set track_y($net) [expr {$track_top - $k*$track_pitch}]
    set low($net) 1e9
    set high($net) -1e9
    incr k
}
foreach leg $legs {
    lassign $leg net lx ly
    set ty $track_y($net)
    rect metal2 [expr {$lx-0.1}] [expr {$ty-0.15}] [expr {$lx+0.1}] $ly
    via23 $lx $ty
    set low($net) [expr {min($low($net), $lx)}]
    set high($net) [expr {max($high($net), $lx)}]
}

# the array's rows span this much of the row, centred on it
set array_span [expr {6*$pitch}]
set array_low [expr {($row_length - $array_span)/2}]
foreach net {vref vin} {
    set low($net) [expr {min($low($net), $array_low)}]
    set high($net) [expr {max($high($net), $array_low + $array_span)}]
}
set k 0
foreach net $shared {
    set bus_x($net) [expr {-3.0 - 2.0*$k}]
    set low($net) [expr {$bus_x($net) - 0.6}]
    incr k
}
foreach net $outward {
    set high($net) [expr {$row_length + 2.0}]
}
foreach net $tracks {
    set ty $track_y($net)
    rect metal3 [expr {$low($net)-0.2}] [expr {$ty-0.2}] [expr {$high($net)+0.2}] [expr {$ty+0.2}]
}
save tsense_cmp_half

# capacitor unit, instanced 36 times
load tsense_unit
box values 0 0 0 0
set unit [magic::gencell_create cap_cmim sg13g2 [list w $unit_side l $unit_side]]
select cell $unit
set unit_cell [lindex [cellname list children tsense_unit] 0]
save tsense_unit

# top cell: array in the middle, comparator halves mirrored on either side
load tsense_core
set cell_depth [expr {-($track_top - ([llength $tracks]-1)*$track_pitch) + 0.5}]
set vref_reach [expr {-$track_y(vref)}]
set vin_reach [expr {-$track_y(vin)}]
set ax0 [expr {$vin_reach + 4.0 + 2.0}]
set ay0 0.0
set y0 [expr {$ay0 - $array_low}]
set xl 0.0
set xr [expr {2*$ax0 + $array_span}]

box values 0 0 0 0
getcell tsense_cmp_half 270 child 0 0 parent $xl $y0
box values 0 0 0 0
getcell tsense_cmp_half 90v child 0 0 parent $xr $y0

# units: active 4 x 4 in the middle, dummies around
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set ux [expr {$ax0 + $pitch*$i + ($pitch - 27.0)/2}]
        set uy [expr {$ay0 + $pitch*$j + ($pitch - 27.0)/2}]
        box values $ux $uy $ux $uy
        getcell tsense_unit child ll parent $ux $uy
    }
}

# bottom plates are one metal5 plane on VDDA
rect metal5 $ax0 $ay0 [expr {$ax0+$array_span}] [expr {$ay0+$array_span}]

# dummy top plates joined in a ring and tied to the plane at the corners
set plate [expr {$unit_side/2 - 0.2}]
proc unit_centre {i j} {
    global ax0 ay0 pitch
    return [list [expr {$ax0 + $pitch*$i + $pitch/2}] [expr {$ay0 + $pitch*$j + $pitch/2}]]
}
for {set k 0} {$k < 5} {incr k} {
    foreach {i1 j1 i2 j2} [list $k 0 [expr {$k+1}] 0  $k 5 [expr {$k+1}] 5 \
                               0 $k 0 [expr {$k+1}]  5 $k 5 [expr {$k+1}]] {
        lassign [unit_centre $i1 $j1] x1 y1
        lassign [unit_centre $i2 $j2] x2 y2
        rect metal6 [expr {$x1-4}] [expr {$y1-4}] [expr {$x2+4}] [expr {$y2+4}]
    }
}
foreach {i j} {0 0 5 0 0 5 5 5} {
    lassign [unit_centre $i $j] ux uy
    set gx [expr {$ux + ($i == 0 ? 1 : -1) * $pitch/2}]
    square via5 $gx $uy 0.31
}

# TopMetal2 tracks over each active row, vref twice; every track spans
# the same length so that the wire loads keep C_ref = 2 C_pt
set track_left [expr {$vref_reach - 1.2}]
set track_right [expr {$xr - $vref_reach + 1.2}]
set row_nets {{vref vpt vct vref} {vref vct vpt vref}}
for {set r 0} {$r < 4} {incr r} {
    set j [expr {4 - $r}]
    set nets [lindex $row_nets [expr {$r % 2}]]
    foreach offset {-9 -3 3 9} net $nets {
        lassign [unit_centre 0 $j] ux uy
        set ty [expr {$uy + $offset}]
        rect metal7 $track_left [expr {$ty-1.2}] $track_right [expr {$ty+1.2}]
        for {set i 1} {$i <= 4} {incr i} {
            set unit_net $plan_net([lindex $plan $r [expr {$i-1}]])
            if {$unit_net eq $net} {
                lassign [unit_centre $i $j] ux uy
                square via6 $ux $ty 0.95
            }
        }
        if {$net eq "vref" || $net eq "vpt"} {
            set reach [expr {$net eq "vref" ? $vref_reach : $vin_reach}]
            stack37 [expr {$xl + $reach}] $ty
        }
        if {$net eq "vref" || $net eq "vct"} {
            set reach [expr {$net eq "vref" ? $vref_reach : $vin_reach}]
            stack37 [expr {$xr - $reach}] $ty
        }
    }
}

# shared nets cross under the array on metal4
foreach net $shared {
    set by [expr {$y0 + $bus_x($net)}]
    set reach [expr {-$track_y($net)}]
    set left [expr {$xl + $reach}]
    set right [expr {$xr - $reach}]
    rect metal4 [expr {$left-0.4}] [expr {$by-0.4}] [expr {$right+0.4}] [expr {$by+0.4}]
    foreach bx [list $left $right] {
        square metal3 $bx $by 0.3
        square via3 $bx $by 0.2
    }
}
set centre [expr {$xr/2}]
rect metal5 [expr {$centre-2}] [expr {$y0 + $bus_x(VDDA) - 0.4}] [expr {$centre+2}] [expr {$ay0+1}]
square via4 $centre [expr {$y0 + $bus_x(VDDA)}] 0.2

# ports in the schematic's order
set index 1
proc port_label {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}
foreach net {VDDA VDDD VSS} {
    set by [expr {$y0 + $bus_x($net)}]
    port_label $net metal4 [expr {$centre-0.4}] [expr {$by-0.4}] [expr {$centre+0.4}] [expr {$by+0.4}]
}
lassign [unit_centre 2 4] ux uy
foreach net {vpt vct vref} offset {-3 3 -9} {
    set ty [expr {$uy + $offset}]
    port_label $net metal7 [expr {$ux-1}] [expr {$ty-1}] [expr {$ux+1}] [expr {$ty+1}]
}
foreach net {rstb swap swapb} {
    set by [expr {$y0 + $bus_x($net)}]
    port_label $net metal4 [expr {$centre-0.4}] [expr {$by-0.4}] [expr {$centre+0.4}] [expr {$by+0.4}]
}
set top_end [expr {$y0 + $row_length + 2.0}]
foreach {net side name} {ibias -1 ibias1 ibias 1 ibias2 out -1 out_pt out 1 out_ct} {
    set reach [expr {-$track_y($net)}]
    set tx [expr {$side < 0 ? $xl + $reach : $xr - $reach}]
    port_label $name metal3 [expr {$tx-0.2}] [expr {$top_end-0.4}] [expr {$tx+0.2}] [expr {$top_end+0.2}]
}
save tsense_core

select top cell
puts "tsense_core bounds [box values]"
gds write tsense_core.gds
quit -noprompt
