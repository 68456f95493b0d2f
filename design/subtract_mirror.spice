* Subtraction mirror with binary trim

.subckt subtract_mirror iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* reference side
* The 7 uA runs through XRB into a self-biased cascode. The drop on XRB puts the
* cascode gates about 0.14 V above the main gates, which keeps the main devices
* saturated with sum down to 0.5 V.
XRB iref gate_ref vss sky130_fd_pr__res_high_po_0p35 l=19.1
XMCR gate_ref iref ref_drain vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMR ref_drain gate_ref ref_source vss sky130_fd_pr__nfet_01v8 w=10.5 l=2 ad=3.045 as=3.045 pd=22.16 ps=22.16
* 0.25 V of degeneration at every device sets the output noise near 4kT I / 0.25 V
XRR ref_source vss vss sky130_fd_pr__res_high_po_0p35 l=34.9
* cascode gate bypass
XCC vss iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=21.16 ps=21.16

* gate filter, pole near 15 kHz
* We take a large C rather than a larger R because the filter's own noise above the
* pole falls with C times sqrt(R). The reference side, amplified by (40/7)^2, stays out of band.
XRF gate_ref gate vss sky130_fd_pr__res_high_po_0p35 l=1004.2
XCF1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2
XCF2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2

* main output, 34 uA
* Four 12.75 um units with the reference's 10.5 um, all wide enough to avoid the
* narrow-width shift of the model.
XMO1 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=12.75 l=2 ad=3.70 as=3.70 pd=26.66 ps=26.66
XMO2 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=12.75 l=2 ad=3.70 as=3.70 pd=26.66 ps=26.66
XMO3 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=12.75 l=2 ad=3.70 as=3.70 pd=26.66 ps=26.66
XMO4 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=12.75 l=2 ad=3.70 as=3.70 pd=26.66 ps=26.66
XRO out_source vss vss sky130_fd_pr__res_high_po_0p35 l=6.3
XMCO sum iref drain vss sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=225.2 ps=225.2

* Every trim unit is a 1 um by 4 um device with its own 727 um resistor, drawn as its
* own instance so that each unit gets its own mismatch draw. The switch sits in the
* drain, where its drop does not change the current.

* trim cell 0, 1 unit of 0.345 uA
XST0 drain trim0 trim_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT0_0 trim_drain0 gate trim_source0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT0_0 trim_source0_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

* trim cell 1, 2 units of 0.345 uA
XST1 drain trim1 trim_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT1_0 trim_drain1 gate trim_source1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT1_0 trim_source1_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT1_1 trim_drain1 gate trim_source1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT1_1 trim_source1_1 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

* trim cell 2, 4 units of 0.345 uA
XST2 drain trim2 trim_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT2_0 trim_drain2 gate trim_source2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT2_0 trim_source2_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT2_1 trim_drain2 gate trim_source2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT2_1 trim_source2_1 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT2_2 trim_drain2 gate trim_source2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT2_2 trim_source2_2 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT2_3 trim_drain2 gate trim_source2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT2_3 trim_source2_3 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

* trim cell 3, 8 units of 0.345 uA
XST3 drain trim3 trim_drain3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMT3_0 trim_drain3 gate trim_source3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_0 trim_source3_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_1 trim_drain3 gate trim_source3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_1 trim_source3_1 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_2 trim_drain3 gate trim_source3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_2 trim_source3_2 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_3 trim_drain3 gate trim_source3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_3 trim_source3_3 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_4 trim_drain3 gate trim_source3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_4 trim_source3_4 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_5 trim_drain3 gate trim_source3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_5 trim_source3_5 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_6 trim_drain3 gate trim_source3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_6 trim_source3_6 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT3_7 trim_drain3 gate trim_source3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_7 trim_source3_7 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

* trim cell 4, 16 units of 0.345 uA
XST4 drain trim4 trim_drain4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMT4_0 trim_drain4 gate trim_source4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_0 trim_source4_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_1 trim_drain4 gate trim_source4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_1 trim_source4_1 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_2 trim_drain4 gate trim_source4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_2 trim_source4_2 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_3 trim_drain4 gate trim_source4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_3 trim_source4_3 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_4 trim_drain4 gate trim_source4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_4 trim_source4_4 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_5 trim_drain4 gate trim_source4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_5 trim_source4_5 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_6 trim_drain4 gate trim_source4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_6 trim_source4_6 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_7 trim_drain4 gate trim_source4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_7 trim_source4_7 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_8 trim_drain4 gate trim_source4_8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_8 trim_source4_8 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_9 trim_drain4 gate trim_source4_9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_9 trim_source4_9 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_10 trim_drain4 gate trim_source4_10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_10 trim_source4_10 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_11 trim_drain4 gate trim_source4_11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_11 trim_source4_11 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_12 trim_drain4 gate trim_source4_12 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_12 trim_source4_12 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_13 trim_drain4 gate trim_source4_13 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_13 trim_source4_13 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_14 trim_drain4 gate trim_source4_14 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_14 trim_source4_14 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT4_15 trim_drain4 gate trim_source4_15 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4_15 trim_source4_15 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

* trim cell 5, 32 units of 0.345 uA
XST5 drain trim5 trim_drain5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.88 ps=7.88
XMT5_0 trim_drain5 gate trim_source5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_0 trim_source5_0 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_1 trim_drain5 gate trim_source5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_1 trim_source5_1 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_2 trim_drain5 gate trim_source5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_2 trim_source5_2 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_3 trim_drain5 gate trim_source5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_3 trim_source5_3 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_4 trim_drain5 gate trim_source5_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_4 trim_source5_4 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_5 trim_drain5 gate trim_source5_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_5 trim_source5_5 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_6 trim_drain5 gate trim_source5_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_6 trim_source5_6 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_7 trim_drain5 gate trim_source5_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_7 trim_source5_7 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_8 trim_drain5 gate trim_source5_8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_8 trim_source5_8 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_9 trim_drain5 gate trim_source5_9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_9 trim_source5_9 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_10 trim_drain5 gate trim_source5_10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_10 trim_source5_10 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_11 trim_drain5 gate trim_source5_11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_11 trim_source5_11 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_12 trim_drain5 gate trim_source5_12 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_12 trim_source5_12 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_13 trim_drain5 gate trim_source5_13 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_13 trim_source5_13 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_14 trim_drain5 gate trim_source5_14 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_14 trim_source5_14 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_15 trim_drain5 gate trim_source5_15 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_15 trim_source5_15 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_16 trim_drain5 gate trim_source5_16 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_16 trim_source5_16 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_17 trim_drain5 gate trim_source5_17 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_17 trim_source5_17 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_18 trim_drain5 gate trim_source5_18 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_18 trim_source5_18 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_19 trim_drain5 gate trim_source5_19 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_19 trim_source5_19 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_20 trim_drain5 gate trim_source5_20 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_20 trim_source5_20 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_21 trim_drain5 gate trim_source5_21 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_21 trim_source5_21 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_22 trim_drain5 gate trim_source5_22 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_22 trim_source5_22 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_23 trim_drain5 gate trim_source5_23 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_23 trim_source5_23 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_24 trim_drain5 gate trim_source5_24 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_24 trim_source5_24 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_25 trim_drain5 gate trim_source5_25 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_25 trim_source5_25 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_26 trim_drain5 gate trim_source5_26 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_26 trim_source5_26 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_27 trim_drain5 gate trim_source5_27 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_27 trim_source5_27 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_28 trim_drain5 gate trim_source5_28 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_28 trim_source5_28 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_29 trim_drain5 gate trim_source5_29 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_29 trim_source5_29 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_30 trim_drain5 gate trim_source5_30 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_30 trim_source5_30 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4
XMT5_31 trim_drain5 gate trim_source5_31 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5_31 trim_source5_31 vss vss sky130_fd_pr__res_high_po_0p35 l=727.4

.ends subtract_mirror
