* pa_core, extracted by Magic, left over from an earlier run
.subckt pa_core drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss
.ends pa_core
