* Gate reset level, from a replica of branch 1 referred to vdd

.subckt rest_level irst out phi_a sample vdd vss

* Complement of a phase line for the sense switches
.subckt rest_level_inverter out in vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rest_level_inverter

* reference, one current per corner from the pin
* A low W/L keeps the sinks' noise low. At 8 by 16 um their mismatch moves the
* level by about 0.4 mV per sigma, half of what 4 by 8 um gave.
XMS irst irst vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK hold irst vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three times the reference for the follower, so out settles the gate within the reset
XMB out irst vss vss sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58

* R1 ten times over, as ten copies of its body, so ends and contacts scale too
XRR1 vdd r1 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR4 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR5 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR6 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR7 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR8 r7 r8 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR9 r8 r9 vss sky130_fd_pr__res_high_po_1p41 l=3
XRR10 r9 replica_source vss sky130_fd_pr__res_high_po_1p41 l=3

* M1's replica, in its own well on its source like M1
* At 1/10 of branch 1's current or less. L = 1 brings the threshold sigma to about
* 1 mV, against 5.7 mV for one of M1's 6 by 0.35 um fingers. Its longer channel
* moves the level by tens of mV, which the reference current of each corner takes up.
XMR hold sense replica_source replica_source sky130_fd_pr__pfet_01v8 w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* Sense switches, closed in phi_a and sample and open through the reset
* The replica sees out only while the gate is away from it, so the charge of a
* full-scale gate never reaches the loop. They take the phase lines ahead of
* the drivers, whose sample waits for phi_b, so that a DC bench can close them
* with sample alone. XCS keeps their charge injection near 0.1 mV and is
* returned to vdd like the replica's source.
XIA phi_a_b phi_a vdd vss rest_level_inverter
XIS sample_b sample vdd vss rest_level_inverter
XSNA out phi_a sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPA out phi_a_b sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNS out sample sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPS out sample_b sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS sense vdd sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* Loop: the replica's current less the reference integrates on hold, which the
* follower takes to out. About 3.6 pF puts the loop near 1 MHz, far below the
* follower's pole with the gate on out, and keeps the replica's noise in a
* narrow band. MIM to vdd, so that hold follows a supply step while the loop
* is held (a MOS capacitor to vss left 13 mV of a 20 mV step on the next
* reset at ss_cold), with the bottom plate on vdd.
XCC1 hold vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 hold vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Follower onto the gate's reset switch
* Low Vt keeps hold below the replica's source by more than its saturation
* voltage at every corner. It pulls the gate up from a full-scale frame with
* all the current it needs and then settles on the hold level.
XMF vdd hold out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends rest_level
