* reset_loop: loop gain of the reset loop by Tian's method, broken between pd_gate and pd
.include spice/lpw_core.sp

.param pv=1
.param pi=0

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* photodiode at 1 nA
cpd pd 0 1p
ipd pd 0 1n

* bias reference through 1 GOhm
ibias ibias 0 50n
rbias ibias 0 1g

* reset held, controls through 1 kOhm
vrst rst_src 0 {vddd}
vboost boost_src 0 {vddd}
vsleep sleep 0 0
rrst rst_src rst_sw 1k
rboost boost_src boost_sw 1k

* lipwmfront with its pd join opened for the probe
xcore vdda vss pd pd_gate ibias rst rst_b boost boost_b sleep_core sleep_core_b trip lpw_core
xdriver vdda vss rst_sw boost_sw sleep rst rst_b boost boost_b sleep_core sleep_core_b lpw_driver
cwire_rst rst vss 5f
cwire_boost boost vss 3f
cwire_boost_b boost_b vss 3f
cwire_rst_b rst_b vss 3f
cwire_sleep sleep_core vss 5f
cwire_sleep_b sleep_core_b vss 5f
ctrip trip 0 5f

* probe: voltage in series, current into the gate side
vprobe pd_gate pd dc 0 ac {pv}
iprobe 0 pd_gate dc 0 ac {pi}

.control
set num_threads=1
ac dec 40 10 10g
let vx1 = v(pd_gate)
let ix1 = i(vprobe)
alterparam pv=0
alterparam pi=1
reset
ac dec 40 10 10g
let vx2 = v(pd_gate)
let ix2 = i(vprobe)
let loop = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
let dc_gain_db = db(loop_mag[0])
print phase_margin_deg unity_hz dc_gain_db
.endc
.end
