* Switch drivers of the channel

.subckt drivers rst pre unity phi_a phi_b sample rst_d rst_b pre_d pre_b unity_d unity_b
+ phi_a_d phi_a_b phi_b_d phi_b_b sample_d sample_b vdd vss

* Inverter
.subckt drivers_inv in out vdd vss wn=0.42 wp=1
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends drivers_inv

* Low-threshold inverter and NAND that read the RC nodes
* A standard gate is close to subthreshold at its switching point at ss_cold,
* so on the slow ramp of an RC node it adds up to 0.4 ns there. The gaps then
* grew from 0.33 ns at ff_cold to 0.73 ns at ss_cold, and with low-threshold
* devices they stay within 0.34 to 0.42 ns.
.subckt drivers_inv_lvt in out vdd vss wn=1.5 wp=5
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends drivers_inv_lvt

.subckt drivers_nand_lvt a b out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stack of two, twice the width
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ lvt pfet starts at 0.35 um
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends drivers_nand_lvt

* RC delay
* A poly resistor into MOS gate capacitance. Its 50 percent point moves by
* about 15 percent over the corners, far less than the delay of a gate chain.
.subckt drivers_rc in out vdd vss length=1
XR in out vss sky130_fd_pr__res_high_po_0p35 l={length}
XCN vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ NMOS to PMOS area set for equal edges
XCP vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
.ends drivers_rc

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

* Phase switch: phi_a, phi_b and sample
* Delayed by the short RC on both edges, so both integration windows stay
* equal, and the unity switch has opened before any of them closes.
.subckt drivers_phase x d b vdd vss
Xdrive x xn vdd vss drivers_inv wn=1 wp=2
Xdelay xn slow vdd vss drivers_rc length=16.5
Xsense vdd slow on vdd vss drivers_nand_lvt $ matches the unity NAND
Xout on d b vdd vss drivers_output
.ends drivers_phase

* Unity switch
* It opens through a single inverter, about 0.4 ns before a phase switch
* closes, and closes through the long RC, about 0.4 ns after a phase switch
* has opened. late also closes the precharge switch.
.subckt drivers_unity x late d b vdd vss
Xdrive x xn vdd vss drivers_inv wn=1 wp=2
Xearly xn early vdd vss drivers_inv
Xdelay xn slow vdd vss drivers_rc length=43
Xlate slow late vdd vss drivers_inv_lvt
Xgate early late on_n vdd vss drivers_nand_lvt
Xout on_n b d vdd vss drivers_output
.ends drivers_unity

* Precharge switch
* It closes with the unity switch, after phi_b has opened, and opens with its
* own phase.
.subckt drivers_pre x late d b vdd vss
Xgate x late on_n vdd vss drivers_nand_lvt
Xout on_n b d vdd vss drivers_output
.ends drivers_pre

* Reset switch, no timing against the others
.subckt drivers_reset x d b vdd vss
Xin x xn vdd vss drivers_inv
Xout xn b d vdd vss drivers_output wn=1 wp=2 $ 20 fF of gate load
.ends drivers_reset

* Switches
Xunity unity unity_late unity_d unity_b vdd vss drivers_unity
Xphi_a phi_a phi_a_d phi_a_b vdd vss drivers_phase
Xphi_b phi_b phi_b_d phi_b_b vdd vss drivers_phase
Xsample sample sample_d sample_b vdd vss drivers_phase
Xpre pre unity_late pre_d pre_b vdd vss drivers_pre
Xrst rst rst_d rst_b vdd vss drivers_reset

.ends drivers
