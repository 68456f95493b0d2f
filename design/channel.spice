* maincompress channel top level

.subckt channel in out irst vref vpre iref ibias trim0 trim1 trim2 trim3 trim4 trim5
+ rst pre unity phi_a phi_b sample vdd vss

* signal path
xstage in sum vbn vdd vss input_stage
xreset in vrst rst_d rst_b vdd vss reset_switch
xmirror iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss subtract_mirror
xota vref sum ota_out ota_bias vdd vss ota
xfilter sum ota_out vref vpre phi_a_d phi_a_b phi_b_d phi_b_b unity_d unity_b pre_d pre_b vdd vss
+ flip_filter
xfollower ota_out out sample_d sample_b fol_bias vdd vss follower

* support
xbias ibias ota_bias fol_bias vbn vdd vss bias
xrest irst vrst phi_a sample vdd vss rest_level
xdrivers rst pre unity phi_a phi_b sample rst_d rst_b pre_d pre_b unity_d unity_b
+ phi_a_d phi_a_b phi_b_d phi_b_b sample_d sample_b vdd vss drivers

* estimated wire loads
cwire_in in vss 20f
cwire_sum sum vss 30f
cwire_ota ota_out vss 30f
cwire_rst vrst vss 10f

.ends channel
