* maincompress input stage: three PMOS branches into triode NMOS loads, and the loads' replica

.subckt input_stage in sum vbn vdd vss

* branch 1, high gain
* degeneration, about 1.1 kOhm at ss, flattens gm around the rest point
XR1 vdd s1 vss sky130_fd_pr__res_high_po_1p41 l=3
* W/L 137 at L=0.35 gives more gm for less gate area than 40/0.5, and lifts vrst by 70 mV
* eight separate 6 um fingers as drawn, each with its own diffusion
XM1 d1 in s1 s1 sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
* 13.5 times the replica's W/L at the replica's L, so the knee sits near 55 uA.
* L=1 and 54 um keep its threshold sigma near 0.5 mV. Fingers of 4.5 um, as drawn,
* put the loads in the replica's model bin, so the knee tracks the replica's.
XMN1 d1 vbn sum vss sky130_fd_pr__nfet_01v8 w=54 l=1 nf=12 ad=15.66 as=15.66 pd=114.96 ps=114.96
* d1 clamp, off at rest. Past the knee it holds d1 0.4 to 0.6 V above sum and takes
* M1's excess to vss. Left free, d1 climbed toward the rail for some 50 ns and pulled
* the gate back through M1's Cgd, so the second window saw a flat step from 85 to
* 100 photons at ss_hot. Low Vt and its body on d1 put the clamp just above the knee.
XMC1 d1 sum vss d1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* branch 2, linearised by about 51 kOhm, carries the large signals
* Longer R2 trims the top of the curve, so branch 3 fits in the full scale.
XR2 vdd s2 vss sky130_fd_pr__res_high_po_0p35 l=48
* two 2 um fingers between dummies in its own well
XM2 d2 in s2 s2 sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* knee near 27 uA, so branch 2 stays linear to full scale
XMN2 d2 vbn sum vss sky130_fd_pr__nfet_01v8 w=27 l=1 nf=6 ad=7.83 as=7.83 pd=57.48 ps=57.48

* branch 3, about 17 kOhm, fills in between the branch 1 knee and 300 photons
* It rests near 0.7 uA and adds about 4 percent to the one-photon gain.
XR3 vdd s3 vss sky130_fd_pr__res_high_po_0p35 l=16
XM3 d3 in s3 s3 sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1.25 times the replica, so the branch clamps near 4.5 uA, at about 300 photons
XMN3 d3 vbn sum vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* d3 clamp, as on d1, so branch 3 hands over to branch 2 without a dip
XMC3 d3 sum vss d3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16

* load replica, fed 4 uA from the bias block, with its source on sum, so vbn - sum holds at full scale
* 4 by 1 um keeps the knee's sigma near 3 mV of gate voltage. It is drawn in the middle of the loads' row.
XRN1 vbn vbn sum vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends input_stage
