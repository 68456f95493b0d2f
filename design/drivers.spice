* Switch drivers of the channel

.subckt drivers rst pre unity phi_a phi_b sample rst_d rst_b pre_d pre_b unity_d unity_b
+ phi_a_d phi_a_b phi_b_d phi_b_b sample_d sample_b vdd vss

* Inverter
.subckt drivers_inv in out vdd vss wn=0.42 wp=1
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends drivers_inv

* Open sense
* Reads a partner's NMOS gate line and rises only once that line is below
* about 0.7 V. The switch NMOS is off from about 0.75 V down, because its
* lower terminal never falls under 0.25 V, and the strong NMOS against a weak
* PMOS keeps the trip point that low.
.subckt drivers_sense in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
.ends drivers_sense

* Gated phase, two inputs
.subckt drivers_nand2 x enable out vdd vss
XMN1 out x mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ stack of two, twice the width
XMN2 mid enable vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
XMP1 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
XMP2 out enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
.ends drivers_nand2

* Gated phase, three inputs
.subckt drivers_nand3 x enable_a enable_b out vdd vss
XMN1 out x mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stack of three
XMN2 mid1 enable_a mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMN3 mid2 enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP1 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
XMP2 out enable_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
XMP3 out enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
.ends drivers_nand3

* Complementary output pair
* same follows the input and other is its complement. The pass gate stands in
* for the inverter on the other side, so both final stages switch together.
.subckt drivers_output in same other vdd vss wn=3 wp=6
XMTN in vdd pass vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMTP in vss pass vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xmid in mid vdd vss drivers_inv wn=1 wp=2
Xsame mid same vdd vss drivers_inv wn={wn} wp={wp} $ fast edges keep the gaps at the switch thresholds close to those at vdd/2
Xother pass other vdd vss drivers_inv wn={wn} wp={wp}
.ends drivers_output

* Break-before-make
* Each switch that hands over to another closes only once the other's own NMOS
* gate line has fallen, so the gap is the sense, the gate and the output stage
* and holds for any skew between the phase lines. Every opening goes straight
* through, so the windows are set by the phase lines alone.
Xunity_open unity_d unity_open vdd vss drivers_sense
Xphi_a_open phi_a_d phi_a_open vdd vss drivers_sense
Xphi_b_open phi_b_d phi_b_open vdd vss drivers_sense

* unity after phi_a and phi_b, both phases after unity, pre after phi_b
Xunity_gate unity phi_a_open phi_b_open unity_on_n vdd vss drivers_nand3
Xphi_a_gate phi_a unity_open phi_a_on_n vdd vss drivers_nand2
Xphi_b_gate phi_b unity_open phi_b_on_n vdd vss drivers_nand2
Xpre_gate pre phi_b_open pre_on_n vdd vss drivers_nand2

* sample after phi_b has closed
* Closing the sample switch kicks the follower with the last held value. With
* unity still closed that kick reaches sum and the next window (0.8 mV of
* memory after full scale with unity 1 ns late), with Cf in place the OTA
* takes it. The gate matches the phi_a gate, so both windows end alike.
Xsample_gate sample phi_b_d sample_on_n vdd vss drivers_nand2

Xunity_out unity_on_n unity_b unity_d vdd vss drivers_output
Xphi_a_out phi_a_on_n phi_a_b phi_a_d vdd vss drivers_output
Xphi_b_out phi_b_on_n phi_b_b phi_b_d vdd vss drivers_output
Xpre_out pre_on_n pre_b pre_d vdd vss drivers_output
Xsample_out sample_on_n sample_b sample_d vdd vss drivers_output

* Reset switch, no timing against the others
Xrst_in rst rst_n vdd vss drivers_inv
Xrst_out rst_n rst_b rst_d vdd vss drivers_output wn=1 wp=2 $ 20 fF of gate load

.ends drivers
