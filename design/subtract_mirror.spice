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
* XRF is 1004.2 um drawn as 22 segments in series. Every segment adds the model's 590 ohm
* end resistance (0.53 um of body), so the segments are that much shorter per extra end.
XRF_0 gate_ref filter_1 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_1 filter_1 filter_2 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_2 filter_2 filter_3 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_3 filter_3 filter_4 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_4 filter_4 filter_5 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_5 filter_5 filter_6 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_6 filter_6 filter_7 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_7 filter_7 filter_8 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_8 filter_8 filter_9 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_9 filter_9 filter_10 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_10 filter_10 filter_11 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_11 filter_11 filter_12 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_12 filter_12 filter_13 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_13 filter_13 filter_14 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_14 filter_14 filter_15 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_15 filter_15 filter_16 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_16 filter_16 filter_17 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_17 filter_17 filter_18 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_18 filter_18 filter_19 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_19 filter_19 filter_20 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_20 filter_20 filter_21 vss sky130_fd_pr__res_high_po_0p35 l=45.14
XRF_21 filter_21 gate vss sky130_fd_pr__res_high_po_0p35 l=45.14
XCF1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2
XCF2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=121.2 ps=121.2

* main output, about 27 uA, so the stage's rest current sits near mid-range of the trim
* Four 9.9 um units with the reference's 10.5 um, all wide enough to avoid the
* narrow-width shift of the model.
XMO1 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.96 ps=20.96
XMO2 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.96 ps=20.96
XMO3 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.96 ps=20.96
XMO4 drain gate out_source vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.96 ps=20.96
XRO out_source vss vss sky130_fd_pr__res_high_po_0p35 l=8.27
XMCO sum iref drain vss sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=225.2 ps=225.2

* Every trim unit is a 1 um by 4 um device, drawn as its own instance so that
* each unit gets its own mismatch draw. The units of a cell share one resistor
* of 727 um over the unit count, which keeps 0.25 V of degeneration and a
* fraction of the poly area of a resistor per unit. The switch sits in the
* drain, where its drop does not change the current. Resistors above 45 um
* are series segments of about 45 um, shortened like XRF's for their extra ends.

* trim cell 0, 1 unit of 0.345 uA
XST0 drain trim0 trim_drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT0_0 trim_drain0 gate trim_source0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT0_0 trim_source0 trim_series0_1 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_1 trim_series0_1 trim_series0_2 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_2 trim_series0_2 trim_series0_3 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_3 trim_series0_3 trim_series0_4 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_4 trim_series0_4 trim_series0_5 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_5 trim_series0_5 trim_series0_6 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_6 trim_series0_6 trim_series0_7 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_7 trim_series0_7 trim_series0_8 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_8 trim_series0_8 trim_series0_9 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_9 trim_series0_9 trim_series0_10 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_10 trim_series0_10 trim_series0_11 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_11 trim_series0_11 trim_series0_12 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_12 trim_series0_12 trim_series0_13 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_13 trim_series0_13 trim_series0_14 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_14 trim_series0_14 trim_series0_15 vss sky130_fd_pr__res_high_po_0p35 l=44.97
XRT0_15 trim_series0_15 vss vss sky130_fd_pr__res_high_po_0p35 l=44.97

* trim cell 1, 2 units of 0.345 uA
XST1 drain trim1 trim_drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT1_0 trim_drain1 gate trim_source1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT1_1 trim_drain1 gate trim_source1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT1_0 trim_source1 trim_series1_1 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_1 trim_series1_1 trim_series1_2 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_2 trim_series1_2 trim_series1_3 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_3 trim_series1_3 trim_series1_4 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_4 trim_series1_4 trim_series1_5 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_5 trim_series1_5 trim_series1_6 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_6 trim_series1_6 trim_series1_7 vss sky130_fd_pr__res_high_po_0p35 l=44.94
XRT1_7 trim_series1_7 vss vss sky130_fd_pr__res_high_po_0p35 l=44.94

* trim cell 2, 4 units of 0.345 uA
XST2 drain trim2 trim_drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMT2_0 trim_drain2 gate trim_source2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT2_1 trim_drain2 gate trim_source2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT2_2 trim_drain2 gate trim_source2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT2_3 trim_drain2 gate trim_source2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT2_0 trim_source2 trim_series2_1 vss sky130_fd_pr__res_high_po_0p35 l=44.88
XRT2_1 trim_series2_1 trim_series2_2 vss sky130_fd_pr__res_high_po_0p35 l=44.88
XRT2_2 trim_series2_2 trim_series2_3 vss sky130_fd_pr__res_high_po_0p35 l=44.88
XRT2_3 trim_series2_3 vss vss sky130_fd_pr__res_high_po_0p35 l=44.88

* trim cell 3, 8 units of 0.345 uA
XST3 drain trim3 trim_drain3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMT3_0 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_1 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_2 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_3 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_4 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_5 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_6 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT3_7 trim_drain3 gate trim_source3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT3_0 trim_source3 trim_series3_1 vss sky130_fd_pr__res_high_po_0p35 l=44.79
XRT3_1 trim_series3_1 vss vss sky130_fd_pr__res_high_po_0p35 l=44.79

* trim cell 4, 16 units of 0.345 uA
XST4 drain trim4 trim_drain4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMT4_0 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_1 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_2 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_3 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_4 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_5 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_6 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_7 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_8 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_9 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_10 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_11 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_12 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_13 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_14 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT4_15 trim_drain4 gate trim_source4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT4 trim_source4 vss vss sky130_fd_pr__res_high_po_0p35 l=44.6

* trim cell 5, 32 units of 0.345 uA
XST5 drain trim5 trim_drain5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.88 ps=7.88
XMT5_0 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_1 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_2 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_3 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_4 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_5 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_6 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_7 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_8 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_9 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_10 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_11 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_12 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_13 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_14 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_15 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_16 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_17 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_18 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_19 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_20 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_21 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_22 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_23 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_24 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_25 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_26 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_27 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_28 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_29 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_30 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMT5_31 trim_drain5 gate trim_source5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRT5 trim_source5 vss vss sky130_fd_pr__res_high_po_0p35 l=21.8

.ends subtract_mirror
