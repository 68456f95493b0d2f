* Integrator OTA, folded cascode with a pfet_01v8_lvt input pair

.subckt ota vref sum ota_out bias vdd vss

* bias pin diode and mirror legs (10 uA in, about 3.6 uA per leg)
XMPB bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMPN nbias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMPK ncasc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=4.16 ps=4.16

* folding source gate, 2 um like the folding sources
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=7.56 ps=7.56

* nmos cascode gate
* Sized so that the folding nodes sit near 0.18 V at ss_cold and 0.21 V at tt,
* which keeps both the folding sources and the cascodes saturated with ota_out
* at 0.25 V.
XMNK ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2.6 ad=0.29 as=0.29 pd=3.16 ps=3.16

* pmos cascode gate
* Sets about 0.23 V across the mirror sources. The mirror carries about 35 uA at
* rest and 24 uA with the full-scale 25 uA sink at tt.
XMNP pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=7.56 ps=7.56
XMPP pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16

* tail, about 160 uA at tt
* Large so that the full-scale sink needs only about 25 mV across the pair.
XMPT tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=82 l=1 ad=23.78 as=23.78 pd=165.16 ps=165.16

* input pair, wide for gm/Id near weak inversion and a low input noise
XMIL foldl vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=321.16 ps=321.16
XMIR foldr sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=321.16 ps=321.16

* folding sources, about 116 uA each
* Long, so that their transconductance stays near the pair's within the 0.18 V
* that the output window leaves them. They are the largest noise source.
XMNL foldl nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=181.16 ps=181.16
XMNR foldr nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=181.16 ps=181.16

* nmos cascodes, short for a fast folding node
XMCL mirror ncasc foldl vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMCR ota_out ncasc foldr vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16

* low-voltage cascode mirror
* The mirror devices are kept short because their gates set the mirror pole.
XMML topl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMMR topr mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMPL mirror pcasc topl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPR ota_out pcasc topr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16

* cascode gate decoupling
* Both gate lines are fed from about 3.6 uA, and a flip kicks them through the
* cascode capacitances. About 0.8 pF and 0.5 pF of gate oxide hold them.
XMDP vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMDN vss ncasc vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=21.16 ps=21.16

* output load
* About 0.6 pF for phase margin. The 0.9 kOhm in series puts a zero near the
* folding-node pole, so less capacitance is needed and the flip still settles.
XRZ ota_out comp vss sky130_fd_pr__res_high_po_1p41 l=3
XCC comp vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.ends ota
