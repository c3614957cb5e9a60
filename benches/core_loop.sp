* core_loop: reset loop of lpw_core alone, Tian's method between pd_gate and pd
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
vrst rst_src 0 {vdd}
vboost boost_src 0 {vdd}
vboost_b boost_b_src 0 0
vrst_b rst_b_src 0 0
vsleep sleep_src 0 0
vsleep_b sleep_b_src 0 {vdd}
rrst rst_src rst 1k
rboost boost_src boost 1k
rboost_b boost_b_src boost_b 1k
rrst_b rst_b_src rst_b 1k
rsleep sleep_src sleep 1k
rsleep_b sleep_b_src sleep_b 1k

* lpw_core with its pd join open for the probe
xcore vdda vss pd pd_gate ibias rst rst_b boost boost_b sleep sleep_b trip lpw_core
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
