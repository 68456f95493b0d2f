* maincompress bias: reference currents and the replica's filtered feed

.subckt bias ibias ota_bias fol_bias vbn vdd vss

* reference diode, 10 uA from the bench
* L=4 for every device on ibias, so the replica feed matches within about 0.5 percent
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* 10 uA sinks for the OTA and follower
XMO ota_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMF fol_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* 4 uA into a PMOS diode for the replica feed
XMP pref ibias vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=7.0 ps=7.0
XPD pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=8 ad=27.84 as=27.84 pd=193.2 ps=193.2

* feed filter, about 1 MOhm into 10 pF
* The replica current flows into sum, so the flicker noise of XMR, XMP and XPD is kept
* out of the 1 to 10 MHz band here. A large C keeps the resistor's own noise low above the pole.
XRP pref pref_filtered vss sky130_fd_pr__res_high_po_0p35 l=1004.2
XCP1 vdd pref_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2
XCP2 vdd pref_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2

* low Vov so that vbn can reach 1.4 V at 1.62 V (0.22 V left at ss_cold), long L for low flicker noise
XPR vbn pref_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=8 ad=27.84 as=27.84 pd=193.2 ps=193.2

* The load replica that this feed drives sits in the input stage, drawn beside the loads.

.ends bias
