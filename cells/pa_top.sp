* 2.45 GHz class E power amplifier

.subckt pa_top rfin rfout vdd vss iref
xmatch rfin drv_gate bias vss pa_input_match
* the cascode segments and the driver cascode have their gates on vdd until their drivers are drawn
xcore drv_gate drv_drain sw_gate drain vdd vdd vdd vdd vdd bias drv_x sw_x vss pa_core
xinter drv_drain sw_gate vdd vss pa_interstage
xbias iref bias sw_gate vss pa_bias
xout drain rfout vdd vss pa_output_network
xdecap vdd vss pa_decap
.ends pa_top
