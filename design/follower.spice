* Output follower with sample switch

.subckt follower in out sample_d sample_b ibias vdd vss

* bias diode and x4 source
* Wide for a Vdsat well under 0.17 V. L stays at 1 um because a larger gate
* area slows the recovery of the gate line after each step on the source node.
XMD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMS1 source gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMS2 source gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMS3 source gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMS4 source gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16

* gate line filter, about 20 kOhm into 2 pF
* The diode and the reference chain behind it reach the held sample four
* times amplified, so their noise is cut above about 4 MHz. The 40 ns time
* constant still lets a kick from the source node die out before the next
* sample, which keeps the frames free of memory.
XRG ibias gate vss sky130_fd_pr__res_high_po_0p35 l=20
XCG vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=41.16 ps=41.16

* follower in its own well
* Wide so that Vsg stays near 0.5 V at ss_cold, which leaves the source its 0.17 V
XMF vss in source source sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=97.16 ps=97.16
* estimated well and wire load
Cwell source vss 50f

* sample switch
* The PMOS is lvt because a standard pair leaves a dead band near 0.9 V at ss_cold
XSN source sample_d out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XSP source sample_b out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16

* half-size dummies on out
* They take back the channel charge that the switch releases toward the held
* sample, which keeps the hold step near 0.1 mV over the whole input range.
XDN out sample_b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDP out sample_d out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16

.ends follower
