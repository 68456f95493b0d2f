* Gate reset switch

.subckt reset_switch in vrst rst rst_b vdd vss

* Sized at tt, where vrst near 0.9 V leaves both devices the least drive.
* Minimum L and small W keep the load on the gate node near 3 fF (4.1 fF extracted).
XMN in rst vrst vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMP in rst_b vrst vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

.ends reset_switch
