* maincompress input stage: three PMOS branches into triode NMOS loads, and the loads' replica

.subckt input_stage in sum vbn vdd vss

* branch 1, high gain
* degeneration, about 1.1 kOhm at ss with the limiter's 0.1 kOhm, flattens gm around the rest point
XR1 top1 s1 vss sky130_fd_pr__res_high_po_1p41 l=2.6
* W/L 137 at L=0.35 gives more gm for less gate area than 40/0.5, and lifts vrst by 70 mV
* eight separate 6 um fingers as drawn, each with its own diffusion
XM1 d1 in s1 s1 sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
* 13.5 times the replica's W/L at the replica's L, so the knee sits near 55 uA.
* L=1 and 54 um keep its threshold sigma near 0.5 mV. Fingers of 4.5 um, as drawn,
* put the loads in the replica's model bin, so the knee tracks the replica's.
XMN1 d1 vbn sum vss sky130_fd_pr__nfet_01v8 w=54 l=1 nf=12 ad=15.66 as=15.66 pd=114.96 ps=114.96
* d1 clamp, off at rest. Past the knee it holds d1 0.4 to 0.7 V above sum and takes
* M1's excess into clamp1, which sets the limiter. Left free, d1 climbed toward the rail for some 50 ns and pulled
* the gate back through M1's Cgd, so the second window saw a flat step from 85 to
* 100 photons at ss_hot. Low Vt and its body on d1 put the clamp just above the knee.
XMC1 d1 sum clamp1 d1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* branch 2, linearised by about 51 kOhm, carries the large signals
* Longer R2 trims the top of the curve, so branch 3 fits in the full scale.
XR2 vdd s2 vss sky130_fd_pr__res_high_po_0p35 l=48
* two 2 um fingers between dummies in its own well
XM2 d2 in s2 s2 sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* knee near 27 uA, so branch 2 stays linear to full scale
XMN2 d2 vbn sum vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=6 ad=7.83 as=7.83 pd=57.48 ps=57.48

* branch 3, about 17 kOhm, fills in between the branch 1 knee and 300 photons
* It rests near 0.7 uA and adds about 4 percent to the one-photon gain.
XR3 top3 s3 vss sky130_fd_pr__res_high_po_0p35 l=15.25
XM3 d3 in s3 s3 sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1.25 times the replica, so the branch clamps near 4.5 uA, at about 300 photons
XMN3 d3 vbn sum vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* d3 clamp, as on d1, so branch 3 hands over to branch 2 without a dip
XMC3 d3 sum clamp3 d3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16

* limiters, one for each clamped branch
* At rest the clamps are off, the sinks hold clamp1 and clamp3 at vss and each limiter is a
* small resistor in its branch. Past a knee the clamp's current rises to its sink's, clamp1 or
* clamp3 lifts, and the limiter throttles the branch, so M1 carries at most MN1's current plus
* XMS1's (94 to 122 uA, about twice the knee) and M3 MN3's plus XMS3's (8 to 12 uA).
* 40 um at L=0.15 is about 0.1 kOhm of R1's degeneration at rest. Four 10 um fingers, as drawn.
XML1 top1 clamp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* the sinks' gates on vbn, so their overdrive follows the loads' threshold
* 1.1 by 1 um sinks 46 to 75 uA over the corners. Where the limit sets in, the branch loses
* the gm that MN1's rising drain had added, so the limit is placed below the weakest stretch
* of the curve at ss_cold (200 to 400 photons) and at ss_hot (400 to 700).
XMS1 clamp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
* 4 by 0.15 um is about 0.8 kOhm, taken from R3
XML3 top3 clamp3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.42 by 4 um sinks 4 to 8 uA
XMS3 clamp3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load replica, fed 4 uA from the bias block, with its source on sum, so vbn - sum holds at full scale
* 4 by 1 um keeps the knee's sigma near 3 mV of gate voltage. It is drawn in the middle of the loads' row.
XRN1 vbn vbn sum vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends input_stage
