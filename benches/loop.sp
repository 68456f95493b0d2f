maincompress loop gain of the integrator OTA inside the channel

* The loop is opened at the OTA output by Tian's method, one AC run with a
* series voltage probe and one with a shunt current probe, so every block
* loads it as in the channel. The bench writes a copy of the channel whose OTA
* drives ota_amp, with both probe ends brought out as ports.
* Each configuration holds the phases as one phase of the frame leaves the
* switches. An inductor from ota_out to sum sets the integrating
* configurations' operating point and is open above a few kHz. Full scale
* holds the gate at vrst less the 0.69 V swing, so the OTA sinks the stage's
* full-scale current.

.param vref_level=0.55 vpre_level=0.43 vrst=0.69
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

Ibias vdd ibias {ibias_level}
Rbias_source vdd ibias 10meg
Iref vdd iref {iref_level}
Riref_source vdd iref 10meg
Irst vdd irst {irst_level}
Rirst_source vdd irst 10meg

Vtrim0 trim0 vss {trim0*vdd}
Vtrim1 trim1 vss {trim1*vdd}
Vtrim2 trim2 vss {trim2*vdd}
Vtrim3 trim3 vss {trim3*vdd}
Vtrim4 trim4 vss {trim4*vdd}
Vtrim5 trim5 vss {trim5*vdd}

Cdetector in vss 0.5p
Vgate gate_level 0 {vrst}
Lgate gate_level in 1meg

* phases, set per configuration
Vrst_phase rst vss 0
Vpre_phase pre vss 0
Vunity_phase unity vss 0
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss 0
Vsample_phase sample vss 0

xchan ota_amp ota_out in out irst vref vpre iref ibias trim0 trim1 trim2 trim3 trim4 trim5
+ rst pre unity phi_a phi_b sample vdd vss channel_loop

XCadc out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* probes
Vprobe ota_out ota_amp dc 0 ac 0
Iprobe 0 ota_out dc 0 ac 0

* DC path of the integrating configurations
Ldc ota_out level 1meg
Vlevel level xchan.sum 0

.control
set num_threads=1
.endc
.end
