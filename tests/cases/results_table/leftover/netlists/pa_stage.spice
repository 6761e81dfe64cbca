* pa_stage, extracted by Magic, left over from an earlier run
.subckt pa_stage drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate bias drv_x sw_x drv_on seg_on0 seg_on1 seg_on2 seg_on3 vdd vss
.ends pa_stage
