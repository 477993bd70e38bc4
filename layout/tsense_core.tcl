# tsense_core: integrator array and both comparators, drawn with the kit's generators

# comparator devices: name, kind, total w and l (um), fingers, drain, gate,
# source, well. The generator centres every device on a 5 nm grid, so a
# width that is an odd multiple of 5 nm is drawn 5 nm wider. The Mhold
# devices pull tail and amp to VDDA in power-down. They stand outside the
# spans of x and y, whose wiring sets most of the delay.
set devices {
    Mrref   pmos 1    1    1 vref   rstb   VDDA VDDA
    Mrin    pmos 1    1    1 vin    rstb   VDDA VDDA
    Mswp    pmos 12   0.45 2 inp    swap   vin  vin
    Mswn    pmos 4    0.45 1 inn    swap   vref vin
    Mswxp   pmos 4    0.45 1 inp    swapb  vref vin
    Mswxn   pmos 12   0.45 2 inn    swapb  vin  vin
    Mdummy1 pmos 12   0.45 2 vref   VDDA   vref vref
    Mdummy2 pmos 12   0.45 2 vref   VDDA   vref vref
    Mdummy3 pmos 4    0.45 1 vref   vref   vref vref
    Mdummy4 pmos 4    0.45 1 vref   vref   vref vref
    Mloadx  pmos 0.5  0.5  1 x      x      VDDA VDDA
    Mcrossx pmos 0.38  0.5 1 x      y      VDDA VDDA
    Mcrossy pmos 0.38  0.5 1 y      x      VDDA VDDA
    Mloady  pmos 0.5  0.5  1 y      y      VDDA VDDA
    Minp    nmos 10   1    1 x      inp    tail VSS
    Minn    nmos 10   1    1 y      inn    tail VSS
    Mbleedx nmos 2.4  2    1 x      ibias  VSS  VSS
    Mbleedy nmos 2.4  2    1 y      ibias  VSS  VSS
    Mbias   nmos 16   2    1 ibias  ibias  VSS  VSS
    Mtail   nmos 32   2    1 tail   ibias  VSS  VSS
    Moutx   pmos 0.75 0.5  1 amp    x      VDDA VDDA
    Mouty   pmos 0.75 0.5  1 mirror y      VDDA VDDA
    Mmirror nmos 0.5  2    1 mirror mirror VSS  VSS
    Mampn   nmos 0.5  2    1 amp    mirror VSS  VSS
    Minvp   pmos 1    0.45 1 out    amp    VDDD VDDD
    Minvn   nmos 0.5  0.45 1 out    amp    VSS  VSS
    Mholdtail pmos 0.38 0.5 1 tail  pdb    VDDA VDDA
    Mholdamp pmos 0.38 0.5 1 amp    pdb    VDDA VDDA
}

# placement along the row; a name that appears twice is drawn as two halves.
# The dummy wells on vref repeat the outline of the switch wells on vin. The
# loads stay whole, because the generator's 0.25 um halves at l = 0.5 um
# break the Metal1 spacing between their contacts and gates.
set order {
    Mrref Mrin
    Mdummy1 Mdummy3 Mdummy4 Mdummy2
    Mbias Mtail Mtail Mbias Mholdtail
    Mswp Mswn Mswxp Mswxn
    Minp Minn Minn Minp
    Mloadx Mcrossy Mcrossx Mloady
    Mbleedx Mbleedy
    Mouty Mmirror Mampn Moutx Mholdamp
    Minvn Minvp
}

# channel tracks, nearest the devices first, with "-" for an empty slot.
# The second stage's nodes come first and stand apart because their wiring
# sets most of the delay, quiet nets sit between nodes that swing against
# each other, and vref and vin face the array.
set tracks {amp - mirror - x tail y inp VDDD inn VSS out swap swapb pdb ibias rstb vref VDDA vin}
set shared {VDDA VSS VDDD rstb swap swapb pdb}
set outward {ibias out}

set pitch 32.0
set row_pitch 34.0
set unit_side 25.8
set device_gap 2.5
set close_gap 1.0
set track_pitch 1.2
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

# pitch of the diffusion strips, from the port labels of the generated cell
proc strip_step {def} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) \S+ (-?\d+) \S+ \S+ (\S+)$} $line -> x1 x2 name]} {
            set at($name) [expr {($x1 + $x2) / 2.0 * $scale}]
        }
    }
    if {[info exists at(S)]} { return [expr {$at(S) - $at(D)}] }
    return [expr {$at(S1) - $at(D0)}]
}

proc place_gencell {kind params x y} {
    box values 0 0 0 0
    set instance [magic::gencell_create $kind sg13g2 $params]
    set def [regsub {_\d+$} $instance {}]
    select cell $instance
    set bounds [box values]
    move to $x $y
    return [list [expr {[lindex $bounds 2]-[lindex $bounds 0]}] \
                 [expr {[lindex $bounds 3]-[lindex $bounds 1]}] [strip_step $def]]
}

# comparator half in its own frame: devices in a row above y = 0, legs
# down into horizontal metal3 tracks below
load tsense_cmp_half
set legs {}
array set spec {}
array set parts {}
foreach {name kind w l fingers drain gate source well} $devices {
    set spec($name) [list $kind $w $l $fingers $drain $gate $source $well]
    set parts($name) 0
}
foreach name $order { incr parts($name) }

# neighbours of one kind on one well net can sit closer
set x 0.0
set previous {}
foreach name $order {
    lassign $spec($name) kind w l fingers drain gate source well
    if {$previous ne ""} {
        set x [expr {$x + ($previous eq "$kind $well" ? $close_gap : $device_gap)}]
    }
    set previous "$kind $well"
    set w [expr {double($w) / $parts($name) / $fingers}]
    set size [place_gencell sg13_hv_$kind [list w $w l $l nf $fingers guard 1] $x 0]
    lassign $size width height step
    set cx [expr {$x + $width/2}]
    set cy [expr {$height/2}]
    set a [expr {$l/2.0}]
    set outer_strip [expr {$fingers*$step/2}]

    # the n-well reaches 0.69 um past the tap ring, the p-tap's implant 0.38 um
    set ring [expr {$width/2 - ($kind eq "pmos" ? 0.69 : 0.38)}]
    set hs [expr {max($w/2 - 0.03, 0.145)}]
    set strip_low [expr {$cy - $hs}]
    set pad_low [expr {$cy - $w/2 - 0.365}]
    set ring_low [expr {$cy - $w/2 - 0.67}]

    # outer strips jog outward, clear of the gate contacts
    set outer_nets [expr {$fingers == 1 ? [list $drain $source] : [list $source $source]}]
    foreach side {-1 1} net $outer_nets {
        set inner [expr {$cx + $side*($outer_strip - 0.1)}]
        set outer [expr {$cx + $side*($outer_strip + 0.3)}]
        set leg [expr {$cx + $side*($outer_strip + 0.2)}]
        rect metal2 $inner $strip_low $outer [expr {$strip_low + 0.2}]
        lappend legs [list $net $leg [expr {$strip_low + 0.2}]]
    }

    # a middle drain is boxed in by the gate contacts, so it leaves on metal3
    if {$fingers == 2} {
        set leg [expr {$cx - $ring - 0.45}]
        via23 $cx $cy
        rect metal3 $cx [expr {$cy-0.15}] $leg [expr {$cy+0.15}]
        via23 $leg $cy
        lappend legs [list $drain $leg $cy]
    }

    for {set f 0} {$f < $fingers} {incr f} {
        set gx [expr {$cx + ($f - ($fingers-1)/2.0)*$step}]
        lappend legs [list $gate $gx [expr {$pad_low + 0.05}]]

        # the upper gate contact needs metal2 area
        if {$a < 0.3} {
            set pad_high [expr {$cy + $w/2 + 0.075}]
            rect metal2 [expr {$gx-0.115}] $pad_high [expr {$gx+0.115}] [expr {$pad_high+0.7}]
        }
    }

    # narrow devices need more metal1 on their diffusion contacts
    if {$w < 0.45} {
        foreach side {-1 1} {
            rect metal1 [expr {$cx + $side*($outer_strip - 0.02)}] [expr {$cy - 0.25}] \
                [expr {$cx + $side*($outer_strip + 0.25)}] [expr {$cy + 0.25}]
        }
    }

    # well or substrate tie from the ring's lower right corner
    set edge [expr {$cx + $ring}]
    rect metal1 [expr {$edge-0.16}] $ring_low [expr {$edge+0.72}] [expr {$ring_low+0.4}]
    rect via1 [expr {$edge+0.37}] [expr {$ring_low+0.1}] [expr {$edge+0.57}] [expr {$ring_low+0.3}]
    lappend legs [list $well [expr {$edge+0.47}] [expr {$ring_low+0.35}]]

    set x [expr {$x + $width}]
}
set row_length $x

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

# the array sits level with the middle of the row
set array_width [expr {6*$pitch}]
set array_height [expr {6*$row_pitch}]
set array_low [expr {($row_length - $array_height)/2}]
foreach net {vref vin} {
    set low($net) [expr {min($low($net), $array_low)}]
    set high($net) [expr {max($high($net), $array_low + $array_height)}]
}
set k 0
foreach net $shared {
    set bus_x($net) [expr {min(0.0, $array_low) - 3.0 - 2.0*$k}]
    set low($net) [expr {$bus_x($net) - 0.6}]
    incr k
}
foreach net $outward {
    set high($net) [expr {$row_length + 2.0}]
}
foreach net [lsearch -all -inline -not $tracks -] {
    set ty $track_y($net)
    rect metal3 [expr {$low($net)-0.2}] [expr {$ty-0.15}] [expr {$high($net)+0.2}] [expr {$ty+0.15}]
}
save tsense_cmp_half

# capacitor unit, instanced 36 times
load tsense_unit
box values 0 0 0 0
magic::gencell_create cap_cmim sg13g2 [list w $unit_side l $unit_side]
save tsense_unit

# top cell: array in the middle, comparator halves mirrored on either side
load tsense_core
set vref_reach [expr {-$track_y(vref)}]
set vin_reach [expr {-$track_y(vin)}]
set ax0 [expr {$vin_reach + 6.0}]
set ay0 0.0
set y0 [expr {$ay0 - $array_low}]
set xl 0.0
set xr [expr {2*$ax0 + $array_width}]

box values 0 0 0 0
getcell tsense_cmp_half 270 child 0 0 parent $xl $y0
box values 0 0 0 0
getcell tsense_cmp_half 90v child 0 0 parent $xr $y0

proc unit_centre {i j} {
    global ax0 ay0 pitch row_pitch
    return [list [expr {$ax0 + $pitch*($i + 0.5)}] [expr {$ay0 + $row_pitch*($j + 0.5)}]]
}

# units: active 4 x 4 in the middle, dummies around
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        lassign [unit_centre $i $j] ux uy
        getcell tsense_unit child ll parent [expr {$ux - 13.5}] [expr {$uy - 13.5}]
    }
}

# bottom plates are one metal5 plane on VDDA
rect metal5 $ax0 $ay0 [expr {$ax0+$array_width}] [expr {$ay0+$array_height}]

# dummy top plates joined in a ring and tied to the plane at the corners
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
    square via5 [expr {$ux + ($i == 0 ? 1 : -1) * $pitch/2}] $uy 0.31
}

# TopMetal1 shields on VDDA between the columns keep the side walls of
# neighbouring top plates from coupling vref, vpt and vct
for {set i 1} {$i < 6} {incr i} {
    set sx [expr {$ax0 + $pitch*$i}]
    lassign [unit_centre 0 0] ux bottom
    lassign [unit_centre 0 5] ux top
    rect metal6 [expr {$sx-1}] $bottom [expr {$sx+1}] $top
    for {set j 0} {$j < 6} {incr j} {
        lassign [unit_centre 0 $j] ux uy
        square via5 $sx $uy 0.31
    }
}

# Each active row reaches its nets on metal4 lines that run under the row
# below it, where the VDDA plane shields them from every top plate. VDDA
# lines between them keep vref, vpt and vct from coupling to each other,
# and vref has two lines to each ramp's one.
set line_nets {VDDA vref VDDA vpt VDDA vct VDDA vref VDDA}
set line_left [expr {$xl + $vref_reach - 0.8}]
set line_right [expr {$xr - $vref_reach + 0.8}]
set labelled {}
for {set r 0} {$r < 4} {incr r} {
    set j [expr {4 - $r}]
    lassign [unit_centre 0 $j] ux uy
    set k 0
    foreach net $line_nets {
        set ly [expr {$uy - 22.0 - 2.0*$k}]
        rect metal4 $line_left [expr {$ly-0.5}] $line_right [expr {$ly+0.5}]
        if {$net eq "VDDA"} {
            foreach lx [list [expr {$ax0 + 2}] [expr {$ax0 + $array_width - 2}]] {
                square via4 $lx $ly 0.2
            }
        } else {
            if {$net ne "vct"} {
                set tx [expr {$xl + ($net eq "vref" ? $vref_reach : $vin_reach)}]
                square metal3 $tx $ly 0.15
                square via3 $tx $ly 0.1
            }
            if {$net ne "vpt"} {
                set tx [expr {$xr - ($net eq "vref" ? $vref_reach : $vin_reach)}]
                square metal3 $tx $ly 0.15
                square via3 $tx $ly 0.1
            }
            if {$r == 0 && [lsearch $labelled $net] < 0} {
                set label_y($net) $ly
                lappend labelled $net
            }
        }
        incr k
    }

    # each unit: a TopMetal1 tab into the gap below, an island cut out of the
    # plane, and a metal3 drop onto the lines of its net. The island sits
    # 3 um below the plate so that its hole clears the unit's bottom plate.
    for {set i 1} {$i <= 4} {incr i} {
        set net $plan_net([lindex $plan $r [expr {$i-1}]])
        lassign [unit_centre $i $j] ux uy
        set iy [expr {$uy - 15.7}]
        rect metal6 [expr {$ux-1}] [expr {$uy-12.5}] [expr {$ux+1}] [expr {$iy-1}]
        box values [expr {$ux-2.2}] [expr {$iy-2.2}] [expr {$ux+2.2}] [expr {$iy+2.2}]
        erase metal5
        square metal5 $ux $iy 1.0
        square via5 $ux $iy 0.31
        square via4 $ux $iy 0.2
        square metal4 $ux $iy 0.3
        square via3 $ux $iy 0.2
        set bottom $iy
        set k 0
        foreach line $line_nets {
            if {$line eq $net} {
                set ly [expr {$uy - 22.0 - 2.0*$k}]
                square via3 $ux $ly 0.2
                set bottom $ly
            }
            incr k
        }
        rect metal3 [expr {$ux-0.3}] [expr {$bottom-0.3}] [expr {$ux+0.3}] [expr {$iy+0.3}]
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
foreach net {vpt vct vref} {
    set ly $label_y($net)
    port_label $net metal4 [expr {$centre-0.5}] [expr {$ly-0.5}] [expr {$centre+0.5}] [expr {$ly+0.5}]
}
foreach net {rstb swap swapb pdb} {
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
