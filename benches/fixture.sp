* channel fixture: supply, reference lines, detector and ADC load

.param vref_level=0.55 vpre_level=0.43
.param ibias_level=10u iref_level=7u irst_level=2.6u
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=1

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vground vss 0 0

* reference lines at the largest resistance the channel allows
Vref vref_source 0 {vref_level}
Rref_line vref_source vref 500
Vpre vpre_source 0 {vpre_level}
Rpre_line vpre_source vpre 500

* reference currents drawn from vdd, so the supply current includes them
Ibias vdd ibias {ibias_level}
Rbias_source vdd ibias 10meg
Iref vdd iref {iref_level}
Riref_source vdd iref 10meg
Irst vdd irst {irst_level}
Rirst_source vdd irst 10meg

* static trim bits
Vtrim0 trim0 vss {trim0*vdd}
Vtrim1 trim1 vss {trim1*vdd}
Vtrim2 trim2 vss {trim2*vdd}
Vtrim3 trim3 vss {trim3*vdd}
Vtrim4 trim4 vss {trim4*vdd}
Vtrim5 trim5 vss {trim5*vdd}

* sensor pixel
Cdetector in vss 0.5p

xchan in out irst vref vpre iref ibias trim0 trim1 trim2 trim3 trim4 trim5
+ rst pre unity phi_a phi_b sample vdd vss channel

* SAR ADC sampling capacitor, 1 pF
XCadc out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
