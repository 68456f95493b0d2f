# Reset switch, nothing matched. XMN and XMP sit side by side in their own guard rings, and node in is a single
# junction of each device, joined by a short strap to keep the load on the channel gate small.

drc off
tech unlock *
cellname rename (UNNAMED) reset_switch
load reset_switch

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The generator puts the corner of the device's FIXED_BBOX at the box, so offset by half its size.
proc device {kind name half_width half_height x y params} {
    box [expr {$x - $half_width}]um [expr {$y - $half_height}]um [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    eval magic::gencell sky130::$kind $name $params
}

proc pin {name index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make $index
}

# devices
set pfet_x 2.2
device sky130_fd_pr__nfet_01v8 XMN 0.79 1.38 0 0 {w 1.5 l 0.15 nf 1 guard 1 topc 1 botc 0}
device sky130_fd_pr__pfet_01v8 XMP 0.79 2.155 $pfet_x 0 {w 3 l 0.15 nf 1 guard 1 topc 1 botc 0}

# in strap between the inner source/drain strips
rect metal1 0.105 -0.5 [expr {$pfet_x - 0.105}] -0.2

# vrst from the outer strips to a bus below both rings
rect metal1 -0.335 -2.75 -0.105 -0.905
rect metal1 [expr {$pfet_x + 0.105}] -2.75 [expr {$pfet_x + 0.335}] -1.68
rect metal1 -0.335 -2.75 [expr {$pfet_x + 0.335}] -2.45

# gate straps up past the rings
rect metal1 -0.145 0.755 0.145 1.9
rect metal1 [expr {$pfet_x - 0.145}] 1.525 [expr {$pfet_x + 0.145}] 2.7

# ring ties, on the outer sides
rect viali -0.875 -0.9 -0.705 0.9
rect metal1 -0.905 -0.96 -0.675 0.96
rect viali [expr {$pfet_x + 0.705}] -1.6 [expr {$pfet_x + 0.875}] 1.6
rect metal1 [expr {$pfet_x + 0.675}] -1.66 [expr {$pfet_x + 0.905}] 1.66

# ports, in the schematic's order
pin in 1 1.2 -0.5 1.8 -0.2
pin vrst 2 1.2 -2.75 1.8 -2.45
pin rst 3 -0.145 1.6 0.145 1.9
pin rst_b 4 [expr {$pfet_x - 0.145}] 2.4 [expr {$pfet_x + 0.145}] 2.7
pin vdd 5 [expr {$pfet_x + 0.675}] -0.3 [expr {$pfet_x + 0.905}] 0.3
pin vss 6 -0.905 -0.3 -0.675 0.3

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"

save reset_switch
gds write reset_switch.gds
quit -noprompt
