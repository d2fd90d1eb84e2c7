load dickson6
snap internal

# FLOORPLAN
# Phase A capacitors (stages 1, 3, 5) form the upper row and phase B (stages 2, 4, 6) the lower
# row, shifted by half a stage, so both phase plates have the same size. The transfer devices sit
# in the middle row, each between the two pump nodes it joins.
set half 6.4                        ;# cap half to stage centre, 1.34 um between the plates
set stage 24.14                     ;# stage pitch, so neighbouring bottom-plate vias coincide
set rowy 12.7                       ;# cap row centre above and below the device row
set tracky {0.9 -0.9}               ;# metal2 tracks for odd and even nodes
set pitch 1.19                      ;# diffusion strip pitch at L = 0.9 um
set right [expr {3.5 * $stage}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set ox [expr {-[lindex $fixed 0]}]
    set oy [expr {-[lindex $fixed 1]}]
    box values $ox $oy $ox $oy
    move to ${x}um ${y}um
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name center $layer
    port make
}

# strip positions of a device, and the track of a node
proc strips {x fingers} {
    global pitch
    set list {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend list [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    return $list
}
proc track {node} {
    global tracky
    return [lindex $tracky [expr {($node + 1) % 2}]]
}

# a contact with both metals 0.06 um beyond it
proc via {type x y w h} {
    set layers [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}
proc track_run {y x1 x2} { rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.3}] [expr {$x2 + 0.16}] [expr {$y + 0.3}] }

# PUMP CAPACITORS
for {set k 1} {$k <= 6} {incr k} {
    set x [expr {$k * $stage / 2.0}]
    set y [expr {$k % 2 ? $rowy : -$rowy}]
    place xc${k}a [expr {$x - $half}] $y sky130::sky130_fd_pr__cap_mim_m3_1 xc${k}a w 10 l 10
    sideways
    place xc${k}b [expr {$x + $half}] $y sky130::sky130_fd_pr__cap_mim_m3_1 xc${k}b w 10 l 10
    select clear

    # top plates joined, and the node brought down to the device row
    rect m4 [expr {$x - 0.9}] [expr {$y - 4.805}] [expr {$x + 0.9}] [expr {$y + 4.805}]
    set ty [track $k]
    set vy [expr {$ty + ($k % 2 ? 0.9 : -0.9)}]
    via via2 $x $ty 0.5 0.5
    via via3 $x $vy 0.5 0.5
    rect m3 [expr {$x - 0.31}] [expr {min($ty, $vy)}] [expr {$x + 0.31}] [expr {max($ty, $vy)}]
    rect m4 [expr {$x - 0.5}] [expr {min($y, $vy) - 0.3}] [expr {$x + 0.5}] [expr {max($y, $vy) + 0.3}]
}

# phase plates: one metal3 plate a row
foreach {x1 y} [list [expr {$stage / 2.0}] $rowy $stage -$rowy] {
    rect m3 [expr {$x1 - 12.33}] [expr {$y - 5.2}] [expr {$x1 + 2 * $stage + 12.33}] [expr {$y + 5.2}]
}

# TRANSFER DEVICES
# Each device has its own guard ring, tied on its top and bottom sides to the two vss buses. The
# buses run along both phase plates, so they load phia and phib alike.
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {(2 * $k + 1) * $stage / 4.0}]
    # width, fingers and metal1 cover of the middle (source) and outer (drain) strips; metal1 runs
    # half the strip, to keep neighbouring nodes apart, except where the gate strap meets it
    switch -- $k {
        0 { lassign {12 4 50 50} w fingers source_cover drain_cover }
        6 { lassign {12 4 100 50} w fingers source_cover drain_cover }
        default { lassign {5 2 50 100} w fingers source_cover drain_cover }
    }
    place xm$k $x 0 sky130::sky130_fd_pr__nfet_03v3_nvt xm$k w $w l 0.9 nf $fingers \
        viagb 100 viagt 100 viasrc $source_cover viadrn $drain_cover
    select clear
    set xs [strips $x $fingers]
    set top [expr {$w / 2.0}]

    # gate strap over the top poly contacts
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$top + 0.16}] [expr {[lindex $xs end] + 0.115}] [expr {$top + 0.39}]

    # outer strips and middle strips
    set outer {}
    set middle {}
    foreach s $xs {
        if {[llength $outer] == [llength $middle]} { lappend outer $s } else { lappend middle $s }
    }

    # diode connection: the gate takes the outer strips on the inner stages and the middle strips
    # on xm6, which leaves two strips on n6 and three on vaux
    if {$k == 0} {
        set gated {}
    } elseif {$k == 6} {
        set gated $middle
    } else {
        set gated $outer
    }
    foreach s $gated {
        rect m1 [expr {$s - 0.115}] [expr {$top - 0.1}] [expr {$s + 0.115}] [expr {$top + 0.2}]
    }

    # drain side on node k, source side on node k + 1
    if {$k == 6} {
        set nodes [list 6 $middle 7 $outer]
    } else {
        set nodes [list $k $outer [expr {$k + 1}] $middle]
    }
    foreach {node list} $nodes {
        foreach s $list { via via1 $s [track $node] 0.32 0.5 }
    }

    # vss stubs from the guard ring to the buses
    if {$w < 12} {
        rect m1 [expr {$x - 1.0}] -7.08 [expr {$x + 1.0}] [expr {-$top - 0.85}]
        rect m1 [expr {$x - 1.0}] [expr {$top + 0.85}] [expr {$x + 1.0}] 7.08
    }
}

# NODE TRACKS
set xdev {}
for {set k 0} {$k <= 6} {incr k} { lappend xdev [expr {(2 * $k + 1) * $stage / 4.0}] }
track_run [track 1] [expr {[lindex $xdev 0] - $pitch}] [expr {[lindex $xdev 1] + $pitch}]
for {set k 2} {$k <= 5} {incr k} {
    track_run [track $k] [lindex $xdev [expr {$k - 1}]] [expr {[lindex $xdev $k] + $pitch}]
}
track_run [track 6] [lindex $xdev 5] [expr {[lindex $xdev 6] + $pitch}]

# PORTS
set x0 [lindex $xdev 0]
set x6 [lindex $xdev 6]
set left -0.26
set edge [expr {$right + 0.26}]
set vin_y [track 0]
set vaux_y [track 7]
track_run $vin_y $left [expr {$x0 + 2 * $pitch}]
track_run $vaux_y [expr {$x6 - 2 * $pitch}] $edge
rect m1 $left 6.16 $x0 6.39
rect m1 $left -7.08 $edge -6.85
rect m1 $left 6.85 $edge 7.08

port_label vin m2 $left [expr {$vin_y - 0.3}] [expr {$left + 0.6}] [expr {$vin_y + 0.3}]
port_label vg m1 $left 6.16 [expr {$left + 0.6}] 6.39
port_label phia m3 $left [expr {$rowy - 1}] [expr {$left + 2}] [expr {$rowy + 1}]
port_label phib m3 [expr {$edge - 2}] [expr {-$rowy - 1}] $edge [expr {-$rowy + 1}]
port_label vaux m2 [expr {$edge - 0.6}] [expr {$vaux_y - 0.3}] $edge [expr {$vaux_y + 0.3}]
port_label vss m1 $left -7.08 [expr {$left + 0.6}] -6.85

save dickson6
gds write dickson6
quit -noprompt
