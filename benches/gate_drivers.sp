* gate_drivers: decoupling seen from each cascode gate port at f0, every driver on

vsup vdd 0 {vdd}
vdrvon drv_on 0 {vdd}
vsegon0 seg_on0 0 {vdd}
vsegon1 seg_on1 0 {vdd}
vsegon2 seg_on2 0 {vdd}
vsegon3 seg_on3 0 {vdd}

* AC current into one gate at a time, the drivers holding its DC level
idrv 0 drv_cascode_gate dc 0 ac 0
iseg0 0 seg_gate0 dc 0 ac 0
iseg1 0 seg_gate1 dc 0 ac 0
iseg2 0 seg_gate2 dc 0 ac 0
iseg3 0 seg_gate3 dc 0 ac 0

xdut drv_on seg_on0 seg_on1 seg_on2 seg_on3 drv_cascode_gate seg_gate0 seg_gate1 seg_gate2
+ seg_gate3 vdd 0 pa_gate_drivers

.control
* gate to vdd, which the supply source holds at AC ground
let omega = 2 * pi * 2.45e9

alter idrv acmag = 1
ac lin 1 2.45e9 2.45e9
let drv_decap = -1e12 / (omega * imag(v(drv_cascode_gate)))
let drv_esr = real(v(drv_cascode_gate))
echo "drv_decap_pf = $&drv_decap"
echo "drv_esr_ohm = $&drv_esr"
alter idrv acmag = 0

alter iseg0 acmag = 1
ac lin 1 2.45e9 2.45e9
let seg0_decap = -1e12 / (omega * imag(v(seg_gate0)))
let seg0_esr = real(v(seg_gate0))
echo "seg0_decap_pf = $&seg0_decap"
echo "seg0_esr_ohm = $&seg0_esr"
alter iseg0 acmag = 0

alter iseg1 acmag = 1
ac lin 1 2.45e9 2.45e9
let seg1_decap = -1e12 / (omega * imag(v(seg_gate1)))
let seg1_esr = real(v(seg_gate1))
echo "seg1_decap_pf = $&seg1_decap"
echo "seg1_esr_ohm = $&seg1_esr"
alter iseg1 acmag = 0

alter iseg2 acmag = 1
ac lin 1 2.45e9 2.45e9
let seg2_decap = -1e12 / (omega * imag(v(seg_gate2)))
let seg2_esr = real(v(seg_gate2))
echo "seg2_decap_pf = $&seg2_decap"
echo "seg2_esr_ohm = $&seg2_esr"
alter iseg2 acmag = 0

alter iseg3 acmag = 1
ac lin 1 2.45e9 2.45e9
let seg3_decap = -1e12 / (omega * imag(v(seg_gate3)))
let seg3_esr = real(v(seg_gate3))
echo "seg3_decap_pf = $&seg3_decap"
echo "seg3_esr_ohm = $&seg3_esr"
alter iseg3 acmag = 0
.endc
.end
