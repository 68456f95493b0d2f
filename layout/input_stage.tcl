# Input stage: MN1, MN2, MN3 and the replica XRN1 share one NMOS row at L = 1, interdigitated about the replica between dummies.
# M1's fingers lie between dummies in its own well, and M2 and M3 each take two fingers between dummies in theirs.
# The d1 and d3 clamps have wells of their own on d1 and d3, right of branch 3.

drc off
snap internal
tech unlock *
cellname rename (UNNAMED) input_stage
load input_stage

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a generated device with its origin at x, y (corner is the lower left of its FIXED_BBOX, in um)
proc device {kind name corner x y params} {
    set left [expr {$x + [lindex $corner 0]}]
    set bottom [expr {$y + [lindex $corner 1]}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    eval magic::gencell sky130::$kind $name $params
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 up to metal3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# a tap rail 0.5 um high with y at its centre, strapped in metal1
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# NMOS row
# Every finger's diffusion top is at 6.595 um, so the gate contacts line up for one vbn strap.
set row_y 4.5
set diffusion_top [expr {$row_y + 2.095}]
set pitch 2.0
set order {D A B A A B A A B A C R A B A A B A A B A D}
set names {A MN1 B MN2 C MN3 R RN1}
set widths {A 4.5 B 4.5 C 5 R 4}

# bus heights over the diffusion: sum, d1, d2, d3
set bus_sum [expr {$row_y - 1.8}]
set bus_y(A) [expr {$row_y - 1.0}]
set bus_y(B) [expr {$row_y - 0.2}]
set bus_y(C) [expr {$row_y + 0.6}]

set count(A) 0
set count(B) 0
set count(C) 0
set count(R) 0
set count(D) 0
set index 0
foreach kind $order {
    set x [expr {1.5 + $pitch * $index}]
    incr count($kind)
    if {$kind eq "D"} {
        device sky130_fd_pr__nfet_01v8 XDN$count(D) {-0.79 -2.535} $x $row_y \
            {w 4.5 l 1 nf 1 guard 0 topc 0 botc 1}
        # dummy gate, source and drain down to the vss rail
        rect metal1 [expr {$x - 0.76}] 0.45 [expr {$x + 0.76}] [expr {$row_y - 1.9}]
    } else {
        set w [dict get $widths $kind]
        set origin [expr {$diffusion_top - ($w / 2.0 - 0.155)}]
        device sky130_fd_pr__nfet_01v8 X[dict get $names $kind]_$count($kind) \
            [list -0.79 [expr {-($w / 2.0 + 0.285)}]] $x $origin \
            [list w $w l 1 nf 1 guard 0 topc 1 botc 0]
        via1 [expr {$x - 0.645}] $bus_sum
        if {$kind eq "R"} {
            # replica drain up to its own gate strap
            rect metal1 [expr {$x + 0.53}] [expr {$diffusion_top - 0.2}] [expr {$x + 0.76}] [expr {$row_y + 2.485}]
        } else {
            via1 [expr {$x + 0.645}] $bus_y($kind)
        }
    }
    incr index
}
set first_x 3.5
set last_x [expr {1.5 + $pitch * 20}]

# vbn strap over the gate contacts
rect metal1 [expr {$first_x - 0.48}] [expr {$row_y + 2.255}] [expr {$last_x + 0.48}] [expr {$row_y + 2.485}]

# source and drain buses
foreach y [list $bus_sum $bus_y(A) $bus_y(B) $bus_y(C)] {
    rect metal2 [expr {$first_x - 0.9}] [expr {$y - 0.19}] [expr {$last_x + 0.9}] [expr {$y + 0.19}]
}

# substrate tie and vss rail
tap psubdiff psubdiffcont 0.2 [expr {$last_x + 2.8}] 0.45

# PMOS wells, one for each branch, on their own sources
# Rows are placed so that the three gate straps share one height (15.025 to 15.255 um).
set gate_y 15.025

proc pmos_row {branch fingers first_x pitch w l finger_depth half_width top_height active_corner \
        dummy_depth dummy_corner well_left well_right well_bottom rail_y bus_y \
        {model sky130_fd_pr__pfet_01v8} {strap_to_in 1}} {
    set row_y [expr {$::gate_y - $top_height}]
    set count [llength $fingers]
    set strip_in [expr {$half_width - 0.44}]
    set strip_out [expr {$half_width - 0.21}]
    set index 0
    set active 0
    foreach kind $fingers {
        set x [expr {$first_x + $pitch * $index}]
        if {$kind eq "D"} {
            device $model XDP${branch}_$index [list [expr {-$half_width}] $dummy_corner] $x $row_y \
                [list w $w l $l nf 1 guard 0 topc 0 botc 1]
            rect metal1 [expr {$x - $strip_out}] [expr {$rail_y - 0.2}] [expr {$x + $strip_out}] \
                [expr {$row_y - $dummy_depth + 0.3}]
        } else {
            incr active
            device $model XM${branch}_$active [list [expr {-$half_width}] $active_corner] $x $row_y \
                [list w $w l $l nf 1 guard 0 topc 1 botc 0]
            # source strip down to the well's own tap rail
            rect metal1 [expr {$x - $strip_out}] [expr {$rail_y - 0.2}] [expr {$x - $strip_in}] \
                [expr {$row_y - $finger_depth + 0.1}]
            via1 [expr {$x + ($strip_in + $strip_out) / 2.0}] $bus_y
        }
        incr index
    }
    set first_active [expr {$first_x + $pitch}]
    set last_active [expr {$first_x + $pitch * ($count - 2)}]
    rect metal1 [expr {$first_active - 0.15}] $::gate_y [expr {$last_active + 0.15}] [expr {$::gate_y + 0.23}]
    rect metal2 [expr {$first_active + $strip_in - 0.05}] [expr {$bus_y - 0.19}] \
        [expr {$last_active + $strip_out + 0.05}] [expr {$bus_y + 0.19}]
    rect nwell $well_left $well_bottom $well_right 15.7
    tap nsubdiff nsubdiffcont [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $rail_y
    if {$strap_to_in} {
        # gate strap up to the in line
        set middle [expr {($first_active + $last_active) / 2.0}]
        rect metal1 [expr {$middle - 0.115}] $::gate_y [expr {$middle + 0.115}] 16.23
    }
}

# M1 has eight 6 um fingers at L = 0.35, M2 and M3 two 2 um fingers at L = 1
pmos_row 1 {D A A A A A A A A D} 2.0 1.5 6 0.35 3.18 0.645 3.025 -3.49 2.82 -3.32 0.6 16.9 7.5 8.05 12.0
pmos_row 2 {D A A D} 20.0 2.0 2 1 1.18 0.97 1.025 -1.49 0.82 -1.32 18.5 27.5 11.2 11.75 13.8
pmos_row 3 {D A A D} 30.6 2.0 2 1 1.18 0.97 1.025 -1.49 0.82 -1.32 29.1 38.1 11.2 11.75 13.8

# d1 clamp: two 4 um low-Vt fingers in a well on d1, gate on sum, drain to vss
pmos_row C1 {D A A D} 41.0 1.5 4 0.35 2.18 0.645 2.025 -2.49 1.82 -2.32 39.5 47.0 9.2 9.75 13.0 \
    sky130_fd_pr__pfet_01v8_lvt 0
# gate strap out to a via stack clear of the first finger's source contact
rect metal1 41.81 $gate_y 42.5 [expr {$gate_y + 0.23}]
stack 42.0 15.2
rect metal3 41.8 $bus_sum 42.2 15.2
via2 42.0 $bus_sum
stack 40.9 9.75
rect metal3 40.7 $bus_y(A) 41.1 9.75
via2 40.9 $bus_y(A)
via2 44.0 13.0
rect metal3 43.8 0.45 44.2 13.0
stack 44.0 0.45

# d3 clamp: one 2 um low-Vt finger between dummies in a well on d3
pmos_row C3 {D A D} 49.9 1.5 2 0.35 1.18 0.645 1.025 -1.49 0.82 -1.32 48.4 54.4 11.2 11.75 13.8 \
    sky130_fd_pr__pfet_01v8_lvt
# sum and d3 buses and the vss rail carried on to the right
rect metal2 42.4 [expr {$bus_sum - 0.19}] 51.64 [expr {$bus_sum + 0.19}]
rect metal2 42.4 [expr {$bus_y(C) - 0.19}] 49.44 [expr {$bus_y(C) + 0.19}]
rect metal1 44.3 0.2 53.0 0.7
# gate up its strap, then down to sum
stack 51.4 16.0
rect metal3 51.2 $bus_sum 51.6 16.0
via2 51.4 $bus_sum
via2 49.2 $bus_y(C)
rect metal3 49.0 $bus_y(C) 49.4 11.75
stack 49.2 11.75
# drain bus out past the gate's line, then down to vss
rect metal2 51.8 13.61 52.84 13.99
via2 52.6 13.8
rect metal3 52.4 0.45 52.8 13.8
stack 52.6 0.45

# in line across the three straps, kept narrow for its capacitance on the sensor
set in_left [expr {(3.5 + 14.0) / 2.0 - 0.115}]
set in_right [expr {(32.6 + 34.6) / 2.0 + 0.115}]
rect metal1 $in_left 16.0 $in_right 16.23

# drains down to the load buses
foreach {x top bottom} [list 8.5 12.0 $bus_y(A) 23.5 13.8 $bus_y(B) 34.0 13.8 $bus_y(C)] {
    via2 $x $top
    via2 $x $bottom
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
}

# poly resistors, turned to lie along x
# a generated resistor turned and moved to centre x, y (box values are in 5 nm units)
proc resistor {kind name l x y} {
    box 0 0 0 0
    eval magic::gencell sky130::$kind $name [list l $l guard 0]
    select cell $name
    rotate 90
    select cell $name
    set bounds [box values]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    set dx [expr {(round($x * 200) - $centre_x) / 200.0}]
    set dy [expr {(round($y * 200) - $centre_y) / 200.0}]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

set r2_y 18.3
set upper_y 20.5
resistor sky130_fd_pr__res_high_po_0p35 XR2 48 27.0 $r2_y
resistor sky130_fd_pr__res_high_po_1p41 XR1 3 8.0 $upper_y
resistor sky130_fd_pr__res_high_po_0p35 XR3 16 41.0 $upper_y

# terminal centres, 1 um beyond the end of the body, which is drawn 0.16 um shorter than l
set r2_end [expr {(48 - 0.16) / 2.0 + 1.0}]
set r1_end [expr {(3 - 0.16) / 2.0 + 1.0}]
set r3_end [expr {(16 - 0.16) / 2.0 + 1.0}]

# s1, s2, s3 down to their wells' tap rails
set s1_x [expr {8.0 - $r1_end}]
stack $s1_x $upper_y
stack $s1_x 8.05
rect metal3 [expr {$s1_x - 0.2}] 8.05 [expr {$s1_x + 0.2}] $upper_y

set s2_x [expr {27.0 - $r2_end}]
via1 $s2_x $r2_y
rect metal2 $s2_x [expr {$r2_y - 0.19}] 20.8 [expr {$r2_y + 0.19}]
via2 20.8 $r2_y
stack 20.8 11.75
rect metal3 20.6 11.75 21.0 $r2_y

set s3_x [expr {41.0 - $r3_end}]
stack $s3_x $upper_y
stack $s3_x 11.75
rect metal3 [expr {$s3_x - 0.2}] 11.75 [expr {$s3_x + 0.2}] $upper_y

# vdd rail over the resistors' far ends
set vdd_y 22.3
set r1_top [expr {8.0 + $r1_end}]
set r2_top [expr {27.0 + $r2_end}]
set r3_top [expr {41.0 + $r3_end}]
rect metal1 [expr {$r1_top - 0.5}] $vdd_y [expr {$r2_top + 0.5}] [expr {$vdd_y + 0.5}]
rect metal1 [expr {$r1_top - 0.2}] $upper_y [expr {$r1_top + 0.2}] $vdd_y
rect metal1 [expr {$r3_top - 0.2}] $upper_y [expr {$r3_top + 0.2}] $vdd_y
rect metal1 [expr {$r2_top - 0.2}] $r2_y [expr {$r2_top + 0.2}] $vdd_y

# second substrate tie above the resistors, strapped down the left edge to the vss rail
tap psubdiff psubdiffcont 0.2 [expr {$r2_top + 1.2}] 23.6
stack 0.45 0.45
stack 0.45 23.6
rect metal3 0.25 0.45 0.65 23.6

# ports, in the schematic's order
pin in 1 metal1 [expr {$in_left + 1}] 16.0 [expr {$in_left + 1.5}] 16.23
pin sum 2 metal2 [expr {$first_x - 0.9}] [expr {$bus_sum - 0.19}] [expr {$first_x - 0.4}] [expr {$bus_sum + 0.19}]
pin vbn 3 metal1 [expr {$first_x - 0.48}] [expr {$row_y + 2.255}] [expr {$first_x}] [expr {$row_y + 2.485}]
pin vdd 4 metal1 [expr {$r2_top - 0.5}] $vdd_y $r2_top [expr {$vdd_y + 0.5}]
pin vss 5 metal1 0.2 0.2 1.0 0.7

select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"

save input_stage
gds write input_stage.gds
quit -noprompt
