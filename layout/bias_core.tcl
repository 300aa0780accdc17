# bias_core: npn pair, rppd halves and chopping switches of ptat_bias

units microns
random seed 1
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bias_core

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Buses below the arrays
set vss_bus {-4.1 -3.5}
set bus(yb) {-5.0 -4.5}
set bus(ya) {-5.8 -5.3}
set bus(xb) {-6.6 -6.1}
set bus(xa) {-7.4 -6.9}
set bus_left 40.9
set bus_right 70.0

proc bus_via {net x} {
    global bus
    lassign $bus($net) low high
    rect via1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# npn13G2 array: ABBA over BAAB inside a ring of dummies
set pitch_x 6.7
set pitch_y 7.11
set columns 6
set rows 4
set pattern {{} {d A B B A d} {d B A A B d} {}}

for {set row 0} {$row < $rows} {incr row} {
    set oy [expr {3.33 + $row * $pitch_y}]
    set roles [lindex $pattern $row]
    for {set column 0} {$column < $columns} {incr column} {
        set ox [expr {3.35 + $column * $pitch_x}]
        box [format %.3fum [expr {$ox - 3.28}]] [format %.3fum [expr {$oy - 3.26}]] \
            [format %.3fum [expr {$ox - 3.28}]] [format %.3fum [expr {$oy - 3.26}]]
        getcell npn13G2

        # base and collector joined on a bar left of the emitter
        rect metal1 [expr {$ox - 1.6}] [expr {$oy - 1.26}] [expr {$ox - 0.8}] [expr {$oy + 1.25}]
        rect metal2 [expr {$ox - 0.5}] [expr {$oy - 2.3}] [expr {$ox + 0.5}] [expr {$oy - 0.7}]
        set role [lindex $roles $column]
        if {$role eq "A"} {
            rect metal1 [expr {$ox - 1.6}] [expr {$oy + 1.2}] [expr {$ox - 0.8}] [expr {$oy + 2.1}]
            rect via1 [expr {$ox - 1.45}] [expr {$oy + 1.6}] [expr {$ox - 0.95}] [expr {$oy + 2.1}]
        } elseif {$role eq "B"} {
            rect metal1 [expr {$ox - 1.6}] [expr {$oy + 1.2}] [expr {$ox - 0.8}] [expr {$oy + 3.1}]
            rect via1 [expr {$ox - 1.45}] [expr {$oy + 2.6}] [expr {$ox - 0.95}] [expr {$oy + 3.1}]
        } else {
            rect metal1 [expr {$ox - 1.6}] [expr {$oy - 2.9}] [expr {$ox - 0.8}] [expr {$oy - 1.2}]
            rect via1 [expr {$ox - 1.45}] [expr {$oy - 2.85}] [expr {$ox - 0.95}] [expr {$oy - 2.35}]
        }
    }

    # emitter and dummy track of the row, pair tracks to the risers
    rect metal2 -1.0 [expr {$oy - 2.9}] [expr {$columns * $pitch_x}] [expr {$oy - 2.3}]
    if {$roles ne {}} {
        set start [expr {3.35 + $pitch_x - 1.6}]
        rect metal2 $start [expr {$oy + 1.6}] 41.6 [expr {$oy + 2.1}]
        rect via2 41.05 [expr {$oy + 1.6}] 41.55 [expr {$oy + 2.1}]
        rect metal2 $start [expr {$oy + 2.6}] 42.8 [expr {$oy + 3.1}]
        rect via2 42.25 [expr {$oy + 2.6}] 42.75 [expr {$oy + 3.1}]
    }
}

# ya and yb risers down to the buses
set top_pair [expr {3.33 + 2 * $pitch_y}]
rect metal3 41.0 [lindex $bus(ya) 0] 41.6 [expr {$top_pair + 2.1}]
rect via2 41.05 [lindex $bus(ya) 0] 41.55 [lindex $bus(ya) 1]
rect metal3 42.2 [lindex $bus(yb) 0] 42.8 [expr {$top_pair + 3.1}]
rect via2 42.25 [lindex $bus(yb) 0] 42.75 [lindex $bus(yb) 1]

# substrate ties left of the array
rect psd -3.2 0 -2.2 28.4
rect psc -3.0 0.2 -2.4 28.2
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y + 5.5}]
    rect metal1 -3.0 $y -0.4 [expr {$y + 0.5}]
    rect via1 -0.95 $y -0.45 [expr {$y + 0.5}]
}
rect metal2 -1.0 [lindex $vss_bus 0] -0.4 29.6

# rppd: 22 strips, a dummy at each end and ABBA between them
set strips 22
set segment 23.25
set rx 55.54
set ry 14.2
box [format %.3fum [expr {$rx - 10.54}]] [format %.3fum [expr {$ry - 12.055}]] \
    [format %.3fum [expr {$rx - 10.54}]] [format %.3fum [expr {$ry - 12.055}]]
magic::gencell sg13g2::rppd rstrips w 0.5 l $segment nx $strips guard 0 bar 0 snake 0 vias 0

proc strip_x {k} {
    global rx
    return [expr {$rx + ($k - 10.5) * 0.98}]
}

set head_top [expr {$ry + $segment / 2}]
set head_bottom [expr {$ry - $segment / 2}]

# head M1 spans 0.095 to 0.385 past the body
proc head_join {a b side} {
    global head_top head_bottom
    if {$side eq "top"} {
        rect metal1 [expr {[strip_x $a] - 0.23}] [expr {$head_top + 0.095}] [expr {[strip_x $b] + 0.23}] [expr {$head_top + 0.385}]
    } else {
        rect metal1 [expr {[strip_x $a] - 0.23}] [expr {$head_bottom - 0.385}] [expr {[strip_x $b] + 0.23}] [expr {$head_bottom - 0.095}]
    }
}

proc over_join {a b} {
    global head_top
    foreach k [list $a $b] {
        rect metal1 [expr {[strip_x $k] - 0.23}] [expr {$head_top + 0.095}] [expr {[strip_x $k] + 0.23}] [expr {$head_top + 1.7}]
    }
    rect metal1 [expr {[strip_x $a] - 0.23}] [expr {$head_top + 1.3}] [expr {[strip_x $b] + 0.23}] [expr {$head_top + 1.7}]
}

proc via_join {a b} {
    global head_bottom
    set low [expr {$head_bottom - 0.385}]
    set high [expr {$head_bottom - 0.095}]
    foreach k [list $a $b] {
        rect via1 [expr {[strip_x $k] - 0.23}] $low [expr {[strip_x $k] + 0.23}] $high
    }
    rect metal2 [expr {[strip_x $a] - 0.23}] $low [expr {[strip_x $b] + 0.23}] $high
}

proc down_to {k net} {
    global bus head_bottom
    set x [strip_x $k]
    rect metal1 [expr {$x - 0.23}] [lindex $bus($net) 0] [expr {$x + 0.23}] [expr {$head_bottom - 0.095}]
    bus_via $net $x
}

# R1 (xa to ya) on the A strips, R2 (xb to yb) on the B strips
foreach {a b} {1 4 5 8 9 12 13 16 17 20} {over_join $a $b}
foreach {a b} {4 5 8 9 12 13 16 17} {head_join $a $b bottom}
foreach {a b} {2 3 6 7 10 11 14 15 18 19} {head_join $a $b top}
foreach {a b} {3 6 7 10 11 14 15 18} {via_join $a $b}
down_to 1 xa
down_to 20 ya
down_to 2 xb
down_to 19 yb

# dummy strips on VSSA at both ends
foreach k {0 21} {
    set x [strip_x $k]
    rect metal1 [expr {$x - 0.23}] [lindex $vss_bus 0] [expr {$x + 0.23}] [expr {$head_bottom - 0.095}]
    rect via1 [expr {$x - 0.25}] [lindex $vss_bus 0] [expr {$x + 0.25}] [lindex $vss_bus 1]
    rect metal1 [expr {$x - 0.23}] [expr {$head_top + 0.095}] [expr {$x + 0.23}] 29.6
    rect via1 [expr {$x - 0.25}] 29.0 [expr {$x + 0.25}] 29.6
}
rect metal2 -1.0 29.0 [expr {[strip_x 21] + 0.3}] 29.6
rect metal2 -1.0 [lindex $vss_bus 0] [expr {[strip_x 21] + 0.3}] [lindex $vss_bus 1]

# Switches in mirrored pairs: outer nets, gates, and the shared inner net
set sy -9.5
set chp_bus [list [expr {$sy - 2.0}] [expr {$sy - 1.5}]]
set chp_b_bus [list [expr {$sy - 2.8}] [expr {$sy - 2.3}]]
set pairs {
    {M5 xa chp   M6 xb chp_b   c1}
    {M8 xa chp_b M7 xb chp     c10}
    {M9 xa chp   M11 ya chp_b  g1}
    {M12 xb chp_b M10 yb chp   g2}
}

proc place_switch {name x outer_net gate_net side} {
    global sy bus chp_bus chp_b_bus
    box [format %.3fum [expr {$x - 0.59}]] [format %.3fum [expr {$sy - 0.775}]] \
        [format %.3fum [expr {$x - 0.59}]] [format %.3fum [expr {$sy - 0.775}]]
    magic::gencell sg13g2::sg13_hv_nmos $name w 1 l 0.5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1

    set outer [expr {$side eq "left" ? $x - 0.44 : $x + 0.44}]
    rect metal1 [expr {$outer - 0.13}] [expr {$sy + 0.4}] [expr {$outer + 0.13}] [lindex $bus($outer_net) 0]
    rect metal1 [expr {$outer - 0.25}] [lindex $bus($outer_net) 0] [expr {$outer + 0.25}] [lindex $bus($outer_net) 1]
    bus_via $outer_net $outer

    set gate_bus [expr {$gate_net eq "chp" ? $chp_bus : $chp_b_bus}]
    rect metal1 [expr {$x - 0.23}] [lindex $gate_bus 0] [expr {$x + 0.23}] [expr {$sy - 0.6}]
    rect via1 [expr {$x - 0.25}] [lindex $gate_bus 0] [expr {$x + 0.25}] [lindex $gate_bus 1]
}

set index 0
foreach pair $pairs {
    lassign $pair left left_net left_gate right right_net right_gate inner
    set xl [expr {48.0 + 6.0 * $index}]
    set xr [expr {$xl + 2.6}]
    place_switch $left $xl $left_net $left_gate left
    place_switch $right $xr $right_net $right_gate right
    rect metal1 [expr {$xl + 0.31}] [expr {$sy - 0.335}] [expr {$xr - 0.31}] [expr {$sy + 0.1}]
    set inner_pin($inner) [list [expr {$xl + 0.6}] [expr {$sy - 0.335}] [expr {$xr - 0.6}] [expr {$sy + 0.1}]]
    incr index
}

foreach net {xa xb ya yb} {
    rect metal2 $bus_left [lindex $bus($net) 0] $bus_right [lindex $bus($net) 1]
}
rect metal2 45.5 [lindex $chp_bus 0] $bus_right [lindex $chp_bus 1]
rect metal2 45.5 [lindex $chp_b_bus 0] $bus_right [lindex $chp_b_bus 1]

# substrate ties under the switches, joined to the VSSA bus
rect psd 45.5 [expr {$sy - 4.4}] $bus_right [expr {$sy - 3.6}]
rect psc 45.7 [expr {$sy - 4.2}] [expr {$bus_right - 0.2}] [expr {$sy - 3.8}]
rect metal1 44.0 [expr {$sy - 4.2}] 45.8 [expr {$sy - 3.8}]
rect metal1 44.0 [expr {$sy - 4.2}] 44.5 [lindex $vss_bus 1]
rect via1 44.0 [lindex $vss_bus 0] 44.5 [lindex $vss_bus 1]

# ports in the schematic's order
pin VSSA metal2 0 [lindex $vss_bus 0] 2 [lindex $vss_bus 1]
pin chp metal2 66 [lindex $chp_bus 0] 68 [lindex $chp_bus 1]
pin chp_b metal2 66 [lindex $chp_b_bus 0] 68 [lindex $chp_b_bus 1]
foreach net {c1 c10 g1 g2} {
    pin $net metal1 {*}$inner_pin($net)
}
foreach net {xa xb ya yb} {
    pin $net metal2 68 [lindex $bus($net) 0] 70 [lindex $bus($net) 1]
}

select top cell
gds write $::env(LAYOUT_OUT)
quit -noprompt
