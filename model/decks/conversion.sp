* lpw_core alone: a conversion at iin that follows a full reset after an earlier one
* the top deck sets iin and pd_level, the detector's static threshold referred to pd

.param treset=16u
.param tgap=125n
* boost only for the last part of each reset, as lpw_control drives it
.param tboost=5u
.param qmax=170f
.param tconv1={1.5*qmax/iin}
.param tedge0={treset+tconv1+treset}

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* photodiode: 1 pF, photocurrent and dark current, the two adding up to iin
cpd pd 0 1p
bdark pd 0 i=1p*pow(2,(temper-27)/8)
bphoto pd 0 i=iin-1p*pow(2,(temper-27)/8)

* bias reference through 1 GOhm
ibias ibias 0 50n
rbias ibias 0 1g

* rst, boost, sleep and their complements in place of lpw_driver, through 1 kOhm with 2 ns edges
vrst rst_src 0 pwl(0 {vdd} {treset} {vdd} {treset+2n} 0 {treset+tconv1} 0
+ {treset+tconv1+2n} {vdd} {tedge0} {vdd} {tedge0+2n} 0)
vrst_b rst_b_src 0 pwl(0 0 {treset} 0 {treset+2n} {vdd} {treset+tconv1} {vdd}
+ {treset+tconv1+2n} 0 {tedge0} 0 {tedge0+2n} {vdd})
vboost boost_src 0 pwl(0 0 {treset-tboost} 0 {treset-tboost+2n} {vdd} {treset+tgap} {vdd}
+ {treset+tgap+2n} 0 {tedge0-tboost} 0 {tedge0-tboost+2n} {vdd} {tedge0+tgap} {vdd} {tedge0+tgap+2n} 0)
vboost_b boost_b_src 0 pwl(0 {vdd} {treset-tboost} {vdd} {treset-tboost+2n} 0 {treset+tgap} 0
+ {treset+tgap+2n} {vdd} {tedge0-tboost} {vdd} {tedge0-tboost+2n} 0 {tedge0+tgap} 0 {tedge0+tgap+2n} {vdd})
vsleep sleep_src 0 0
vsleep_b sleep_b_src 0 {vdd}
rrst rst_src rst 1k
rboost boost_src boost 1k
rboost_b boost_b_src boost_b 1k
rrst_b rst_b_src rst_b 1k
rsleep sleep_src sleep 1k
rsleep_b sleep_b_src sleep_b 1k

* Corners every 100 ns through each reset and the first microsecond after it, because steps of a
* microsecond there put pd's reset level 0.7 mV low at 100 pA
vsteps_first steps_first 0 pulse(0 1 0 100n 100n 100n 300n {ceil((treset+1u)/300n)})
rsteps_first steps_first 0 1k
vsteps_last steps_last 0 pulse(0 1 {treset+tconv1} 100n 100n 100n 300n {ceil((treset+1u)/300n)})
rsteps_last steps_last 0 1k

* the core with pd_gate and pd joined, trip into the synchroniser's load
xcore vdda vss pd pd ibias rst rst_b boost boost_b sleep sleep_b trip lpw_core
ctrip trip 0 5f

.csparam iin={iin}
.csparam qmax={qmax}
.csparam tedge0={tedge0}
.csparam pd_level={pd_level}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(pd) v(rst) v(trip)

* steps of about 0.1 mV on pd elsewhere; margin for a trip charge of 1.5 qmax
let tstop = tedge0 + 1.5*qmax/iin
let tmax = 0.112e-15/iin
tran 1n $&tstop 0 $&tmax

* a failed meas keeps the old value, so each starts from -1
let m_fall = -1
let m_trip = -1
let m_cross = -1
let m_pd_reset = -1
let m_delay = -1
meas tran m_fall when v(rst)=vhalf fall=2
meas tran m_trip when v(trip)=vhalf rise=last
meas tran m_cross when v(pd)=pd_level fall=1 from=$&m_fall
meas tran m_pd_reset find v(pd) at=$&m_fall
* The detector delay is measured on its own, from pd passing the trip level to the rise of trip,
* because meas keeps about seven digits, a nanosecond of the 4 ms that a run at 100 pA lasts.
meas tran m_delay trig v(pd) val=$&pd_level fall=1 td=$&m_fall targ v(trip) val=$&vhalf rise=last
let trip_end = v(trip)[length(v(trip)) - 1]
if m_fall < tedge0
  echo "block run: no second fall of rst"
  quit 1
end
if m_cross < m_fall
  echo "block run: pd never reached the trip level"
  quit 1
end
if m_trip < m_cross
  echo "block run: no trip after pd reached the trip level"
  quit 1
end
if m_delay <= 0
  echo "block run: no detector delay"
  quit 1
end
if trip_end < vhalf
  echo "block run: trip low at the end of the run"
  quit 1
end

let current_a = iin
let delta_t_s = m_trip - m_fall
let cross_s = m_cross - m_fall
let pd_reset_v = m_pd_reset
let delay_s = m_delay
print current_a delta_t_s cross_s delay_s pd_reset_v
.endc
