load ring4
snap internal
drc off

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# Place a kit device with its bounding box centred on cx, cy (um).
proc place {device name cx cy args} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move e [expr {int(round($cx * 200 - ($x1 + $x2) / 2.0))}]
  move n [expr {int(round($cy * 200 - ($y1 + $y2) / 2.0))}]
  select clear
}

# RING DEVICES
# Two rows of two-finger units that share their outer source strips, so each row is one
# diffusion. Stage k is unit k in ABCD DCBA (row a) and DCBA ABCD (row b); the end units
# are dummies with every terminal on src.
set pitch 1.88
set row_a 20.97
set row_b 0.0
set order_a {0 1 2 3 4 4 3 2 1 0}
set order_b {0 4 3 2 1 1 2 3 4 0}
set unit {w 17.5 l 0.65 nf 2 guard 0}
for {set i 0} {$i < 10} {incr i} {
  set x [expr {$i * $pitch}]
  place nfet_03v3_nvt ua$i $x $row_a {*}$unit topc 0 botc 1
  place nfet_03v3_nvt ub$i $x $row_b {*}$unit topc 1 botc 0
}

# REPLICA DIODES
# xmr1 and xmr2 share their vmid strip; six 16.67 um fingers make 100 um each
set row_c -18.395
set replica {w 16.67 l 0.65 nf 6 guard 0 topc 0 botc 1}
place nfet_03v3_nvt xmr1 5.64 $row_c {*}$replica
place nfet_03v3_nvt xmr2 11.28 $row_c {*}$replica

# STRIP METAL
# every diffusion strip gets 0.32 um of metal1 so that via1 cuts fit anywhere along it
for {set k 0} {$k <= 20} {incr k} {
  set x [expr {-0.94 + 0.94 * $k}]
  rect m1 [expr {$x - 0.16}] [expr {$row_a - 8.595}] [expr {$x + 0.16}] [expr {$row_a + 8.905}]
  rect m1 [expr {$x - 0.16}] [expr {$row_b - 8.905}] [expr {$x + 0.16}] [expr {$row_b + 8.595}]
}
for {set k 4} {$k <= 16} {incr k} {
  set x [expr {-0.94 + 0.94 * $k}]
  rect m1 [expr {$x - 0.16}] [expr {$row_c - 8.18}] [expr {$x + 0.16}] [expr {$row_c + 8.49}]
}

# ROW LINES
# Metal2 over each row, mirrored between rows so that every stage has one unit near the
# gate channel and one far from it. The macro joins d1 with d3 and d2 with d4, which swing
# against each other, so the two pairs keep apart with src between them, here and in the
# drain and gate columns.
set lines_a {d1 13.525 16.125 d3 16.525 19.125 src 19.525 22.725 d2 23.125 25.725 d4 26.125 28.725}
set lines_b {d4 4.845 7.445 d2 1.845 4.445 src -1.755 1.445 d3 -4.755 -2.155 d1 -7.755 -5.155}
set drain_x {d1 20.0 d3 21.6 d2 25.6 d4 27.2}
set src_x -4.4

proc row_line {net y1 y2} {
  global drain_x src_x
  if {$net eq "src"} {
    rect m2 $src_x $y1 18.06 $y2
    rect via2 [expr {$src_x + 0.2}] [expr {$y1 + 0.1}] [expr {$src_x + 0.8}] [expr {$y2 - 0.1}]
  } else {
    set x [dict get $drain_x $net]
    rect m2 1.6 $y1 [expr {$x + 1.0}] $y2
    rect via2 [expr {$x + 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.8}] [expr {$y2 - 0.1}]
  }
}

proc strip_via {x y1 y2} {
  rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
}

foreach {lines order} [list $lines_a $order_a $lines_b $order_b] {
  foreach {net y1 y2} $lines {
    row_line $net $y1 $y2
    for {set k 0} {$k <= 20} {incr k} {
      set x [expr {-0.94 + 0.94 * $k}]
      set stage [lindex $order [expr {$k / 2}]]
      if {$k % 2 == 0 || $stage == 0} {
        set strip src
      } else {
        set strip d$stage
      }
      if {$strip eq $net} { strip_via $x $y1 $y2 }
    }
  }
}

# GATE CHANNEL
# One metal1 bar joins the two gate contacts of a unit, and risers of one length cross all
# four gate lines. Row a rises from its left finger, row b from its right finger.
set gate_y {2 {9.2 9.6} 4 {9.8 10.2} 1 {10.8 11.2} 3 {11.4 11.8}}
set gate_x {1 29.0 3 31.0 2 35.6 4 37.6}

proc cut {type x y size} {
  set half [expr {$size / 2.0}]
  rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 up to a metal4 gate column
proc gate_stack {stage y} {
  global gate_x
  set x [expr {[dict get $gate_x $stage] + 0.8}]
  cut m3 $x $y 0.8
  cut via2 $x $y 0.3
  cut via3 $x $y 0.4
}

dict for {stage span} $gate_y {
  lassign $span y1 y2
  rect m2 1.2 $y1 [expr {[dict get $gate_x $stage] + 1.2}] $y2
  gate_stack $stage [expr {($y1 + $y2) / 2.0}]
}

for {set i 0} {$i < 10} {incr i} {
  set x [expr {$i * $pitch}]
  rect m1 [expr {$x - 0.775}] 11.985 [expr {$x + 0.775}] 12.215
  rect m1 [expr {$x - 0.775}] 8.755 [expr {$x + 0.775}] 8.985
  set a [lindex $order_a $i]
  set b [lindex $order_b $i]
  if {$a == 0} {
    # dummy gates tied to their outer source strip
    if {$i == 0} {
      set x1 [expr {$x - 1.1}]
      set x2 [expr {$x - 0.64}]
    } else {
      set x1 [expr {$x + 0.64}]
      set x2 [expr {$x + 1.1}]
    }
    rect m1 $x1 11.985 $x2 12.4
    rect m1 $x1 8.58 $x2 8.985
    continue
  }
  set rise_a [expr {$x - 0.47}]
  set rise_b [expr {$x + 0.47}]
  rect m1 [expr {$rise_a - 0.16}] 9.125 [expr {$rise_a + 0.16}] 12.1
  rect m1 [expr {$rise_b - 0.16}] 8.9 [expr {$rise_b + 0.16}] 11.845
  lassign [dict get $gate_y $a] y1 y2
  cut via1 $rise_a [expr {($y1 + $y2) / 2.0}] 0.26
  lassign [dict get $gate_y $b] y1 y2
  cut via1 $rise_b [expr {($y1 + $y2) / 2.0}] 0.26
}

# REPLICA WIRING
# gates joined under each replica; the diode strips reach the bar between the gate contacts
rect m1 2.985 -26.965 8.295 -26.735
rect m1 8.625 -26.965 14.265 -26.735
foreach x {3.76 5.64 7.52 10.34 12.22 14.10} {
  rect m1 [expr {$x - 0.165}] -26.8 [expr {$x + 0.165}] -26.5
}
rect m2 2.6 -20.5 14.3 -17.5
foreach x {2.82 4.70 6.58 8.46 10.34 12.22 14.10} { strip_via $x -20.5 -17.5 }
rect m2 $src_x -15.5 13.4 -12.5
rect via2 [expr {$src_x + 0.2}] -15.4 [expr {$src_x + 0.8}] -12.6
foreach x {9.40 11.28 13.16} { strip_via $x -15.5 -12.5 }
rect m3 $src_x -15.6 [expr {$src_x + 1.0}] 22.8

# vb down to the resistor array, across the guard ring
set vb_x 5.5
rect m1 [expr {$vb_x - 0.2}] -28.8 [expr {$vb_x + 0.2}] -26.9

# GUARD RING
# p+ tap around all natives, local interconnect only, so that metal1 crosses it freely
proc ring {layer x1 y1 x2 y2 width} {
  rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
  rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
  rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
  rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
ring mvpsd -2.2 -28.1 19.12 31.1 0.5
ring li -2.125 -28.025 19.045 31.025 0.35
ring mvpsc -2.035 -27.935 18.955 30.935 0.17
rect m1 -2.2 -25.0 -1.7 -20.0
rect mcon -2.08 -24.8 -1.82 -20.2

# GATE AND FEED RESISTORS
# 15 kOhm units in one row between dummies, grouped by phase, with vb along the top
set res_y -31.8
for {set j 0} {$j < 10} {incr j} {
  place res_xhigh_po_0p35 r$j [expr {1.0 + $j}] $res_y l 2 guard 0
}
rect m1 1.875 -28.8 9.125 -28.45
foreach x {1.0 10.0} {
  # dummy ends shorted and tied to the guard ring
  rect m1 [expr {$x - 0.125}] -34.85 [expr {$x + 0.125}] -28.75
  rect m1 [expr {$x - 0.2}] -28.9 [expr {$x + 0.2}] -27.6
  rect mcon [expr {$x - 0.13}] -27.98 [expr {$x + 0.13}] -27.72
}
set res_nets {1 d1 2 d3 3 g2 4 g4 5 d2 6 d4 7 g1 8 g3}
dict for {j net} $res_nets {
  set x [expr {1.0 + $j}]
  set y [expr {-35.6 - 0.7 * ($j - 1)}]
  rect m1 [expr {$x - 0.16}] -40.8 [expr {$x + 0.16}] -34.0
  cut via1 $x $y 0.26
  set stage [string index $net 1]
  if {[string index $net 0] eq "d"} {
    set column [dict get $drain_x $net]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$column + 1.0}] [expr {$y + 0.2}]
    cut via2 [expr {$column + 0.5}] $y 0.3
  } else {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {[dict get $gate_x $stage] + 1.2}] [expr {$y + 0.2}]
    gate_stack $stage $y
  }
}

# DRAIN AND GATE COLUMNS
dict for {net x} $drain_x { rect m3 $x -45.2 [expr {$x + 1.0}] 48.5 }
dict for {stage x} $gate_x { rect m4 $x -41.0 [expr {$x + 1.6}] 47.5 }

# COUPLING CAPACITORS
# 4.7 pF a stage as four 24 um plates in a 4 by 4 common-centroid square. Each row holds
# two stages of one phase (2 and 4 against d1 and d3, or 1 and 3 against d4 and d2), so the
# two metal2 drain lines under a row and the two metal5 gate lines over it see no plate
# that swings the other way.
set stages {{2 4 4 2} {1 3 3 1} {3 1 1 3} {4 2 2 4}}
set drain_base {-45.0 -18.0 20.0 45.0}
set last_x [expr {53.2 + 3 * 27.2}]
for {set r 0} {$r < 4} {incr r} {
  set cy [expr {-34.3 + 25.6 * $r}]
  set base [lindex $drain_base $r]
  set gates [lsort -unique [lindex $stages $r]]
  set drains {}
  foreach stage $gates { lappend drains [expr {$stage == 1 ? 4 : $stage - 1}] }
  set drains [lsort $drains]
  for {set j 0} {$j < 2} {incr j} {
    set column [dict get $drain_x d[lindex $drains $j]]
    set y [expr {$base + 0.9 * $j}]
    rect m2 $column $y [expr {$last_x + 12.25}] [expr {$y + 0.6}]
    cut via2 [expr {$column + 0.5}] [expr {$y + 0.3}] 0.3
    set column [dict get $gate_x [lindex $gates $j]]
    set y [expr {$cy - 3.2 + 4.8 * $j}]
    rect m5 $column $y [expr {$last_x + 0.1}] [expr {$y + 1.6}]
    cut via4 [expr {$column + 0.8}] [expr {$y + 0.8}] 1.18
  }
  for {set c 0} {$c < 4} {incr c} {
    set cx [expr {53.2 + 27.2 * $c}]
    set stage [lindex $stages $r $c]
    set previous [expr {$stage == 1 ? 4 : $stage - 1}]
    place cap_mim_m3_1 xc${stage}_$r$c $cx $cy w 24 l 24
    set y [expr {$base + 0.9 * [lsearch $drains $previous] + 0.3}]
    rect via2 [expr {$cx + 11.5}] [expr {$y - 0.15}] [expr {$cx + 12.2}] [expr {$y + 0.15}]
    set y [expr {$cy - 2.4 + 4.8 * [lsearch $gates $stage]}]
    cut via4 [expr {$cx - 0.73}] $y 1.18
  }
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  port make
}
foreach net {d1 d2 d3 d4} {
  set x [dict get $drain_x $net]
  port_label $net m3 $x -45.2 [expr {$x + 1.0}] -44.2
}
port_label src m3 $src_x -5.0 [expr {$src_x + 1.0}] -4.0
port_label vss m1 -2.2 -23.0 -1.7 -22.0

# PROBED NETS
proc net_label {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
}
net_label vb m1 [expr {$vb_x - 0.2}] -28.4 [expr {$vb_x + 0.2}] -28.0
dict for {stage x} $gate_x { net_label g$stage m4 $x 40.0 [expr {$x + 1.6}] 41.0 }

save ring4
gds write ring4
quit -noprompt
