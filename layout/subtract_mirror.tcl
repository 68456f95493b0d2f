# XMR sits between XMO1, XMO2 and XMO3, XMO4 in one L = 2 um row (common centroid). The 63 trim units fill four rows
# below it, every cell point-symmetric about the array centre, and every row ends in dummies. The long resistors are
# 45 um series segments in one block with a dummy strip at each end.

drc off
snap internal
cellname rename (UNNAMED) subtract_mirror
load subtract_mirror

set pitch 0.5
set spine_pitch 0.8
set nfet sky130::sky130_fd_pr__nfet_01v8
set rpoly sky130::sky130_fd_pr__res_high_po_0p35

# geometry helpers, in um
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Device specs are lists: kind name x params nets.
#   mos:   params {w l nf}, nets {gate strip0 strip1 ...}, gate contact on top
#   dummy: params {w l nf}, gate and strips shorted to vss, gate contact below
#   res:   params {l}, nets {top bottom}, "" for an end joined inside its string
proc spec_nets {spec direction} {
    lassign $spec kind name x params nets
    switch $kind {
        dummy {
            return [expr {$direction eq "down" ? {vss} : {}}]
        }
        mos {
            return [expr {$direction eq "up" ? [lrange $nets 0 0] : [lrange $nets 1 end]}]
        }
        res {
            set net [expr {$direction eq "up" ? [lindex $nets 0] : [lindex $nets 1]}]
            return [expr {$net eq "" ? {} : [list $net]}]
        }
    }
}

proc row_nets {row direction} {
    set result {}
    foreach spec $row {
        foreach net [spec_nets $spec $direction] {
            if {[lsearch -exact $result $net] < 0} {lappend result $net}
        }
    }
    return $result
}

# place a generated device with its bounding box centred at x and its bottom at y
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    move to [um [expr {$x - $width / 2.0}]] [um $y]
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# A terminal is {x tip direction net half_width}. Its stub runs from the tip to the net's track.
proc place_row {row y} {
    global nfet rpoly
    set terminals {}
    set top $y
    foreach spec $row {
        lassign $spec kind name x params nets
        switch $kind {
            mos - dummy {
                lassign $params w l nf
                if {$kind eq "mos"} {
                    set contacts {topc 1 botc 0}
                } else {
                    set contacts {topc 0 botc 1}
                }
                lassign [place $nfet $name $x $y w $w l $l nf $nf guard 0 full_metal 1 {*}$contacts] x1 y1 x2 y2
                set step [expr {$l + 0.29}]
                set strips {}
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend strips [expr {$x1 + 0.145 + $k * $step}]
                }
                set half [expr {max($l / 2.0 - 0.02, 0.145)}]
                set gate_left [expr {$x1 + 0.29 + $l / 2.0 - $half}]
                set gate_right [expr {$x2 - 0.29 - $l / 2.0 + $half}]
                if {$kind eq "mos"} {
                    rect metal1 $gate_left [expr {$y2 - 0.28}] $gate_right [expr {$y2 - 0.05}]
                    lappend terminals [list $x [expr {$y2 - 0.05}] up [lindex $nets 0] 0.115]
                    foreach strip $strips net [lrange $nets 1 end] {
                        lappend terminals [list $strip [expr {$y1 + 0.13}] down $net 0.115]
                    }
                } else {
                    # one sheet of metal1 shorts gate, source and drain of a dummy
                    rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$y1 + 0.05}] \
                        [expr {[lindex $strips end] + 0.115}] [expr {$y2 - 0.13}]
                    lappend terminals [list $x [expr {$y1 + 0.05}] down vss 0.115]
                }
            }
            res {
                lassign [place $rpoly $name $x $y w 0.35 l [lindex $params 0] guard 0] x1 y1 x2 y2
                lassign $nets top_net bottom_net
                if {$top_net ne ""} {
                    lappend terminals [list $x [expr {$y2 - 0.03}] up $top_net 0.125]
                }
                if {$bottom_net ne ""} {
                    lappend terminals [list $x [expr {$y1 + 0.03}] down $bottom_net 0.125]
                }
            }
        }
        set top [expr {max($top, $y2)}]
    }
    return [list $top $terminals]
}

# Tracks below a row take its down terminals, those above the row under it its up terminals.
# A substrate tap strip runs between the two groups, where no stub crosses it.
proc make_channel {channel lower upper y} {
    global tracks pitch tap_strips
    set y [expr {$y + 0.55}]
    foreach net $lower {
        dict set tracks "$channel,lo,$net" $y
        set y [expr {$y + $pitch}]
    }
    set strip [expr {$y - $pitch + 0.45}]
    lappend tap_strips $strip
    set y [expr {$strip + 0.95}]
    foreach net $upper {
        dict set tracks "$channel,hi,$net" $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.55}]
}

proc connect {channel group terminals} {
    global tracks reach
    foreach terminal $terminals {
        lassign $terminal x tip direction net half
        if {($direction eq "up") != ($group eq "lo")} continue
        set key "$channel,$group,$net"
        set y [dict get $tracks $key]
        if {$direction eq "up"} {
            rect metal1 [expr {$x - $half}] $tip [expr {$x + $half}] [expr {$y + 0.16}]
        } else {
            rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] $tip
        }
        via1 $x $y
        if {[dict exists $reach $key]} {
            lassign [dict get $reach $key] low high
            dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set reach $key [list $x $x]
        }
    }
}

# trim array
# Digits are trim cells, d is a dummy. Rows 2 and 3 are rows 1 and 0 turned about the centre,
# so every cell from 1 upwards has its centroid at the array centre.
set pattern {
    {5 4 5 3 5 4 5 2 1 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 2 0 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 d 2 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 1 2 5 4 5 3 5 4 5}
}
set unit_pitch 5.0
set array_left 2.0
set array_centre [expr {$array_left + 8.5 * $unit_pitch}]
array set unit_count {0 0 1 0 2 0 3 0 4 0 5 0}
set trim_rows {}
set dummy_count 0
foreach pattern_row $pattern {
    set row {}
    set slots [concat d $pattern_row d]
    for {set slot 0} {$slot < 18} {incr slot} {
        set cell [lindex $slots $slot]
        set x [expr {$array_left + ($slot + 0.5) * $unit_pitch}]
        if {$cell eq "d"} {
            lappend row [list dummy XDT$dummy_count $x {1 4 1} {}]
            incr dummy_count
        } else {
            set name XMT${cell}_$unit_count($cell)
            incr unit_count($cell)
            lappend row [list mos $name $x {1 4 1} [list gate trim_source$cell trim_drain$cell]]
        }
    }
    lappend trim_rows $row
}

# resistor block
# Long resistors are equal series segments of about 45 um, joined alternately at top and bottom,
# so every string with an even count has both ends at the bottom.
set strings {
    {XRD0 1 45.14 vss vss}
    {XRF 22 45.14 gate_ref gate}
    {XRT0 16 44.97 trim_source0 vss}
    {XRT1 8 44.94 trim_source1 vss}
    {XRT2 4 44.88 trim_source2 vss}
    {XRT3 2 44.79 trim_source3 vss}
    {XRT4 1 44.6 trim_source4 vss}
    {XRR 1 34.9 ref_source vss}
    {XRT5 1 21.8 trim_source5 vss}
    {XRB 1 19.1 iref gate_ref}
    {XRO 1 8.27 out_source vss}
    {XRD1 1 45.14 vss vss}
}
set resistor_pitch 0.83
set resistor_row {}
set jumpers {}
set column 0
foreach string $strings {
    lassign $string name count length first_net last_net
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$array_left + 0.5 + $column * $resistor_pitch}]
        if {$count == 1} {
            set nets [list $first_net $last_net]
        } else {
            set bottom [expr {$k == 0 ? $first_net : ($k == $count - 1 ? $last_net : "")}]
            set nets [list "" $bottom]
            if {$k < $count - 1} {
                lappend jumpers [list ${name}_$k ${name}_[expr {$k + 1}] [expr {$k % 2 == 0 ? "top" : "bottom"}] $x]
            }
        }
        lappend resistor_row [list res ${name}_$k $x [list $length] $nets]
        incr column
    }
}

# gate filter capacitors beside the resistor block, with taps between them
set filter_left [expr {$array_left + 0.5 + $column * $resistor_pitch + 1.5}]
set filter_taps [list $filter_left]
set x [expr {$filter_left + 0.9}]
foreach name {XCF1 XCF2} {
    lappend resistor_row [list mos $name [expr {$x + 10.435}] {30 10 2} {gate vss vss vss}]
    set x [expr {$x + 20.87 + 0.9}]
    lappend filter_taps $x
    set x [expr {$x + 0.9}]
}

# mirror row, centred over the trim array
set mirror_row {}
set order {XMD0 XMO1 XMO2 XMR XMO3 XMO4 XMD1}
for {set slot 0} {$slot < 7} {incr slot} {
    set name [lindex $order $slot]
    set x [expr {$array_centre + ($slot - 3) * 3.0}]
    switch -glob $name {
        XMD* {lappend mirror_row [list dummy $name $x {9.9 2 1} {}]}
        XMO* {lappend mirror_row [list mos $name $x {9.9 2 1} {gate out_source drain}]}
        XMR {lappend mirror_row [list mos $name $x {10.5 2 1} {gate_ref ref_source ref_drain}]}
    }
}

# cascodes and bypass to the left of the mirror row, trim switches to its right
lappend mirror_row [list mos XMCR [expr {$array_left + 3.0}] {8 1 2} {iref ref_drain gate_ref ref_drain}]
lappend mirror_row [list mos XMCO [expr {$array_left + 11.0}] {14 1 8} \
    {iref drain sum drain sum drain sum drain sum drain}]
lappend mirror_row [list mos XCC [expr {$array_left + 23.0}] {10 10 1} {iref vss vss}]
foreach bit {0 1 2 3 4 5} width {0.42 0.42 0.42 0.84 1.68 3.36} {
    lappend mirror_row [list mos XST$bit [expr {$array_centre + 12.5 + $bit * 1.5}] \
        [list $width 0.15 1] [list trim$bit drain trim_drain$bit]]
}

# rows from the bottom up, each with its tracks below
set rows [concat [list $resistor_row] $trim_rows [list $mirror_row]]
set tracks [dict create]
set reach [dict create]
set tap_strips {}
set y 2.0
set previous_terminals {}
set previous_up {}
for {set index 0} {$index <= [llength $rows]} {incr index} {
    set down [expr {$index < [llength $rows] ? [row_nets [lindex $rows $index] down] : {}}]
    set y [make_channel $index $previous_up $down $y]
    connect $index lo $previous_terminals
    if {$index == [llength $rows]} break
    lassign [place_row [lindex $rows $index] $y] top terminals
    connect $index hi $terminals
    set previous_terminals $terminals
    set previous_up [row_nets [lindex $rows $index] up]
    set y $top
}
set block_top $y

# series jumpers of the resistor strings
foreach jumper $jumpers {
    lassign $jumper first second side x
    select cell $first
    lassign [box values] x1 y1 x2 y2
    select clear
    set y1 [expr {$y1 * 0.005}]
    set y2 [expr {$y2 * 0.005}]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.125}] [expr {$y2 - 0.5}] [expr {$x + $resistor_pitch + 0.125}] [expr {$y2 - 0.03}]
    } else {
        rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.03}] [expr {$x + $resistor_pitch + 0.125}] [expr {$y1 + 0.5}]
    }
}

# spines on metal3, one per net, at the right
set right 0.0
foreach key [dict keys $reach] {
    set right [expr {max($right, [lindex [dict get $reach $key] 1])}]
}
set ports {iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss}
set nets {}
foreach key [dict keys $tracks] {
    set net [lindex [split $key ,] 2]
    if {[lsearch -exact $nets $net] < 0 && [lsearch -exact $ports $net] < 0} {lappend nets $net}
}
set nets [concat [lsort $nets] $ports]
set spine_left [expr {max($right, $array_left + 18 * $unit_pitch) + 2.0}]
set spine_x [dict create]
set column 0
foreach net $nets {
    dict set spine_x $net [expr {$spine_left + $column * $spine_pitch}]
    incr column
}
set block_right [expr {$spine_left + ($column - 1) * $spine_pitch + 1.5}]

set spine_low [dict create]
set spine_high [dict create]
dict for {key y} $tracks {
    if {![dict exists $reach $key]} continue
    set net [lindex [split $key ,] 2]
    set x [dict get $spine_x $net]
    lassign [dict get $reach $key] low high
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
    via2 $x $y
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {dict set spine_low $net $y}
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {dict set spine_high $net $y}
}

# Ports end at the top edge, so the level above can reach them from one side.
dict set spine_low vdd $block_top
dict set spine_high vdd $block_top
foreach net $nets {
    set x [dict get $spine_x $net]
    set low [expr {[dict get $spine_low $net] - 0.3}]
    set high [expr {[dict get $spine_high $net] + 0.3}]
    if {[lsearch -exact $ports $net] >= 0} {
        set high [expr {$block_top + 1.0}]
    }
    if {$net eq "vss"} {
        set low 0.95
    }
    rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# substrate ring
set ring_top [expr {$block_top + 1.7}]
set ring_right [expr {$block_right + 0.7}]
# a substrate tap with its contacts inset across and along it
proc tap {x1 y1 x2 y2 edge across along_x along_y} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
    rect metal1 [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
    if {$x2 - $x1 > $y2 - $y1} {
        set box [list [expr {$x1 + $along_x}] [expr {$y1 + $across}] [expr {$x2 - $along_x}] [expr {$y2 - $across}]]
    } else {
        set box [list [expr {$x1 + $across}] [expr {$y1 + $along_y}] [expr {$x2 - $across}] [expr {$y2 - $along_y}]]
    }
    rect psubdiffcont {*}$box
    rect viali {*}$box
}
foreach strip $tap_strips {
    tap 0.2 $strip [expr {$ring_right - 0.2}] [expr {$strip + 0.5}] 0.125 0.165 1.0 1.0
}
foreach x $filter_taps {
    tap [expr {$x - 0.25}] [lindex $tap_strips 0] [expr {$x + 0.25}] [expr {[lindex $tap_strips 1] + 0.5}] 0.125 0.165 1.0 1.0
}
# ring sides stop their contacts short of the corners
proc ring_side {x1 y1 x2 y2} {
    tap $x1 $y1 $x2 $y2 0.225 0.265 0.4 0.9
}
ring_side 0 0 $ring_right 0.7
ring_side 0 $ring_top $ring_right [expr {$ring_top + 0.7}]
ring_side 0 0 0.7 [expr {$ring_top + 0.7}]
ring_side [expr {$ring_right - 0.7}] 0 $ring_right [expr {$ring_top + 0.7}]

# vss spine down onto the ring
set x [dict get $spine_x vss]
via2 $x 1.2
rect metal2 [expr {$x - 0.25}] 0.2 [expr {$x + 0.25}] 1.35
via1 $x 0.4

# port labels at the top of their spines
set index 1
foreach net $ports {
    set x [dict get $spine_x $net]
    box values [grid [expr {$x - 0.25}]] [grid [expr {$block_top + 0.5}]] [grid [expr {$x + 0.25}]] [grid [expr {$block_top + 1.0}]]
    if {$net eq "vdd"} {paint metal3}
    label $net center metal3
    port make $index
    incr index
}

select top cell
puts "subtract_mirror bounding box [box values]"
drc on
drc check
drc catchup
drc count total
writeall force
gds write subtract_mirror.gds
quit -noprompt
