* Output stage as drawn: pa_core with its cascode gate drivers and their decoupling placed under
* the segments they drive

* The cascode gates are ports only so that benches can probe them. The level above joins none of
* them.
.subckt pa_stage drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3
+ drv_cascode_gate bias drv_x sw_x drv_on seg_on0 seg_on1 seg_on2 seg_on3 vdd vss
xcore drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate
+ bias drv_x sw_x vss pa_core
xgates drv_on seg_on0 seg_on1 seg_on2 seg_on3 drv_cascode_gate seg_gate0 seg_gate1 seg_gate2
+ seg_gate3 vdd vss pa_gate_drivers
.ends pa_stage
