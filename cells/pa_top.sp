* 2.45 GHz class E power amplifier

.subckt pa_top rfin rfout vdd vss iref drv_on seg_on0 seg_on1 seg_on2 seg_on3
xmatch rfin drv_gate bias vss pa_input_match
xstage drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate
+ bias drv_x sw_x drv_on seg_on0 seg_on1 seg_on2 seg_on3 vdd vss pa_stage
xinter drv_drain sw_gate vdd vss pa_interstage
xbias iref bias sw_gate vss pa_bias
xout drain rfout vdd vss drv_on pa_output_network
xdecap vdd vss pa_decap
.ends pa_top
