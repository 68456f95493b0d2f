* input stage in the form of an extracted netlist, written for the M1 finder's test
.subckt ota vref sum out bias vdd vss
X0 d1 in s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
.ends ota
.subckt input_stage in sum vbn vdd vss
X0 d1 in s1 s1 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
X1 d1 vbn sum vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=1
X3 s1 vdd vss sky130_fd_pr__res_high_po_1p41 l=3
X8 d1 in s1 s1 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
X11 s1 s1 s1 s1 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=20.88 ps=150.96 w=6 l=0.35
X36 d2 in s2 s2 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 in d1 1e-15
.ends input_stage
