* ramp: the power steps up and down at 0 dBm available drive, then power-down
.include cells/pa_top.sp

.param f0=2.45e9
.param pavail_dbm=0
.param vsrc_amp={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
.param tramp=2n

* One dwell is a period of the controller's 32 MHz clock at its fastest ramp. The post script
* takes the same dwell and edge order, so change them together.
.param dwell=31.25n
.param edge=0.2n

vsup vsrc 0 {vdd}

* source EMF, amplitude ramped over 2 ns
bsig sig 0 v={vsrc_amp*min(time/tramp,1)*sin(2*3.141592653589793*f0*time)}

* drv_on at 2 dwells, segment 0 at 3, then a segment more each dwell from 5 up to 4, one fewer each
* dwell from 8, and drv_on low at 12. Segment 0 gets two dwells because its gate comes up from vss
* and at the slow corners takes about 25 ns to reach the supply.
vdrv_on drv_on 0 pwl(0 0 {2*dwell} 0 {2*dwell+edge} {vdd} {12*dwell} {vdd} {12*dwell+edge} 0)
vseg_on0 seg_on0 0 pwl(0 0 {3*dwell} 0 {3*dwell+edge} {vdd} {11*dwell} {vdd} {11*dwell+edge} 0)
vseg_on1 seg_on1 0 pwl(0 0 {5*dwell} 0 {5*dwell+edge} {vdd} {10*dwell} {vdd} {10*dwell+edge} 0)
vseg_on2 seg_on2 0 pwl(0 0 {6*dwell} 0 {6*dwell+edge} {vdd} {9*dwell} {vdd} {9*dwell+edge} 0)
vseg_on3 seg_on3 0 pwl(0 0 {7*dwell} 0 {7*dwell+edge} {vdd} {8*dwell} {vdd} {8*dwell+edge} 0)

.include benches/pa_fixture.sp

.control
set wr_singlescale
set wr_vecnames
* The drivers' inner nets take their extracted, flat names (xseg0_drive), since signoff renames
* probes into an extracted cell only one level below the deck.
save v(rfin) i(vinmeter) v(rfout) i(vloadmeter) v(vdd) i(vpinmeter) v(vsrc) i(vrefmeter) v(xdut.drain) v(xdut.sw_x) v(xdut.sw_gate) v(xdut.drv_gate) v(xdut.drv_x) v(xdut.drv_drain) v(xdut.xout.shunt_mid) v(xdut.xout.res_in) v(xdut.xout.res_mid) v(xdut.xout.match) v(xdut.xout.trap) v(xdut.bias) v(xdut.seg_gate0) v(xdut.seg_gate1) v(xdut.seg_gate2) v(xdut.seg_gate3) v(xdut.drv_cascode_gate) v(xdut.xstage.xgates_xseg0_drive) v(xdut.xstage.xgates_xseg1_drive) v(xdut.xstage.xgates_xseg2_drive) v(xdut.xstage.xgates_xseg3_drive) v(xdut.xstage.xgates_xdrv_drive) v(xdut.xstage.xgates_xseg0_clamp_gate) v(xdut.xstage.xgates_xseg1_clamp_gate) v(xdut.xstage.xgates_xseg2_clamp_gate) v(xdut.xstage.xgates_xseg3_clamp_gate) v(xdut.xstage.xgates_xdrv_clamp_gate)
* 13 dwells
tran 4p 406.25n 0 4p
let v_rfin = v(rfin)
let i_rfin = i(vinmeter)
let v_rfout = v(rfout)
let i_load = i(vloadmeter)
let v_vdd = v(vdd)
let i_vdd = i(vpinmeter)
let v_supply = v(vsrc)
let i_iref = i(vrefmeter)
let v_drain = v(xdut.drain)
let v_sw_x = v(xdut.sw_x)
let v_sw_gate = v(xdut.sw_gate)
let v_drv_gate = v(xdut.drv_gate)
let v_drv_x = v(xdut.drv_x)
let v_seg_gate0 = v(xdut.seg_gate0)
let v_seg_gate1 = v(xdut.seg_gate1)
let v_seg_gate2 = v(xdut.seg_gate2)
let v_seg_gate3 = v(xdut.seg_gate3)
let v_drv_cascode_gate = v(xdut.drv_cascode_gate)
let driver_seg0_drive = v(xdut.xstage.xgates_xseg0_drive)
let driver_seg1_drive = v(xdut.xstage.xgates_xseg1_drive)
let driver_seg2_drive = v(xdut.xstage.xgates_xseg2_drive)
let driver_seg3_drive = v(xdut.xstage.xgates_xseg3_drive)
let driver_drv_drive = v(xdut.xstage.xgates_xdrv_drive)
let driver_seg0_clamp = v(xdut.xstage.xgates_xseg0_clamp_gate)
let driver_seg1_clamp = v(xdut.xstage.xgates_xseg1_clamp_gate)
let driver_seg2_clamp = v(xdut.xstage.xgates_xseg2_clamp_gate)
let driver_seg3_clamp = v(xdut.xstage.xgates_xseg3_clamp_gate)
let driver_drv_clamp = v(xdut.xstage.xgates_xdrv_clamp_gate)
let mim_shunt_top = v(xdut.drain) - v(xdut.xout.shunt_mid)
let mim_shunt_bottom = v(xdut.xout.shunt_mid)
let mim_res_top = v(xdut.xout.res_in) - v(xdut.xout.res_mid)
let mim_res_bottom = v(xdut.xout.res_mid) - v(xdut.xout.match)
let mim_trap = v(xdut.xout.trap)
let mim_coupling = v(xdut.drv_drain) - v(xdut.sw_gate)
let mim_decap = v(vdd)
let mim_input = v(rfin) - v(xdut.drv_gate)
let mim_bias = v(xdut.bias)
let mim_seg_gate0 = v(vdd) - v(xdut.seg_gate0)
let mim_seg_gate1 = v(vdd) - v(xdut.seg_gate1)
let mim_seg_gate2 = v(vdd) - v(xdut.seg_gate2)
let mim_seg_gate3 = v(vdd) - v(xdut.seg_gate3)
let mim_drv_cascode_gate = v(vdd) - v(xdut.drv_cascode_gate)
* the run folder is the post script's $SIGNOFF_DIR
wrdata ramp.dat v_rfin i_rfin v_rfout i_load v_vdd i_vdd v_supply i_iref v_drain v_sw_x v_sw_gate v_drv_gate v_drv_x v_seg_gate0 v_seg_gate1 v_seg_gate2 v_seg_gate3 v_drv_cascode_gate driver_seg0_drive driver_seg1_drive driver_seg2_drive driver_seg3_drive driver_drv_drive driver_seg0_clamp driver_seg1_clamp driver_seg2_clamp driver_seg3_clamp driver_drv_clamp mim_shunt_top mim_shunt_bottom mim_res_top mim_res_bottom mim_trap mim_coupling mim_decap mim_input mim_bias mim_seg_gate0 mim_seg_gate1 mim_seg_gate2 mim_seg_gate3 mim_drv_cascode_gate
.endc
.end
