load footer

# PLAN
# Two rows of three units with the src bus between them and the vss ring around them. Coordinates
# are in um from the lower-left corner of the first unit in the lower row.

proc rect {layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    paint $layer
}

set device_pitch 8.69             ;# 8.19 um units, keeping the 0.79 um contact pitch across them
set rows {0 13.6}
set bus_low 10.74                 ;# src bus between the rows
set bus_high 13.74
set ring_in {-1.1 -0.52 26.0 25.0}
set ring_out {-2.3 -1.72 27.2 26.2}

# DEVICES
set index 1
foreach y0 $rows {
    for {set col 0} {$col < 3} {incr col} {
        box {*}[format "%.3fum %.3fum %.3fum %.3fum" [expr {$col * $device_pitch}] $y0 \
            [expr {$col * $device_pitch}] $y0]
        magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm$index \
            w 10 l 0.5 nf 10 guard 0
        # the generator leaves its new cell as the edit cell
        load footer
        incr index
    }
}
select clear

# SOURCE AND DRAIN STRAPS
# Even contact columns (the outer ones included) are vss, odd ones src. Each column gets a
# wide m1 strip and an m2 strip over a full-length via1, run to the bus of its net.
foreach y0 $rows {
    set upper [expr {$y0 > 0}]
    for {set col 0} {$col < 3} {incr col} {
        for {set k 0} {$k <= 10} {incr k} {
            set x [expr {$col * $device_pitch + 0.145 + 0.79 * $k}]
            rect m1 [expr {$x - 0.2}] [expr {$y0 + 0.44}] [expr {$x + 0.2}] [expr {$y0 + 10.44}]
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.6}] [expr {$x + 0.13}] [expr {$y0 + 10.28}]
            set bottom [expr {$y0 + 0.44}]
            set top [expr {$y0 + 10.44}]
            if {$k % 2 == 0} {
                if {$upper} {set top [lindex $ring_in 3]} else {set bottom [lindex $ring_in 1]}
            } else {
                if {$upper} {set bottom $bus_high} else {set top $bus_low}
            }
            rect m2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
        }
    }
}

# GATE STRAPS
# m1 over the poly contacts at both ends of every finger, joined by a spine left of the array
foreach y0 $rows {
    rect m1 -0.8 [expr {$y0 - 0.22}] 25.3 [expr {$y0 + 0.28}]
    rect m1 -0.8 [expr {$y0 + 10.6}] 25.3 [expr {$y0 + 11.1}]
}
rect m1 -0.8 -0.22 -0.3 24.7
rect m2 -0.8 14.5 -0.3 23.5
rect via1 -0.68 14.62 -0.42 23.38

# GUARD RING AND SUBSTRATE TIES
# p+ tap with li, m1 and m2 on all four sides, and one tap strip under the src bus
lassign $ring_in xi1 yi1 xi2 yi2
lassign $ring_out xo1 yo1 xo2 yo2
set sides [list \
    [list $xo1 $yo1 $xi1 $yo2] [list $xi2 $yo1 $xo2 $yo2] \
    [list $xo1 $yo1 $xo2 $yi1] [list $xo1 $yi2 $xo2 $yo2]]
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set band 1.2
set xc1 [expr {$xo1 + $band / 2}]
set xc2 [expr {$xo2 - $band / 2}]
set yc1 [expr {$yo1 + $band / 2}]
set yc2 [expr {$yo2 - $band / 2}]
set ties [list \
    [list $xc1 $yc1 $xc1 $yc2] [list $xc2 $yc1 $xc2 $yc2] \
    [list $xc1 $yc1 $xc2 $yc1] [list $xc1 $yc2 $xc2 $yc2] \
    [list $xc1 12.24 $xc2 12.24]]
foreach tie $ties {
    lassign $tie x1 y1 x2 y2
    rect mvpsd [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect li [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect mvpsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
foreach tie [lrange $ties 0 3] {
    lassign $tie x1 y1 x2 y2
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# BUSES
rect m2 $xo1 24.34 $xo2 $yo2
rect m2 $xo1 $yo1 $xo2 0.14
rect m2 -0.8 $bus_low 25.7 $bus_high
rect m3 $xo1 $bus_low $xo2 $bus_high
rect via2 -0.6 [expr {$bus_low + 0.2}] 25.5 [expr {$bus_high - 0.2}]

# PORTS
rect m3 $xo1 $bus_low [expr {$xo1 + 1}] $bus_high
label src c m3
port make
rect m2 -0.8 18.5 -0.3 19.5
label vg c m2
port make
rect m2 $xo1 25.0 [expr {$xo1 + 1}] $yo2
label vss c m2
port make

save footer
gds write footer
quit -noprompt
