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

* the core with pd_gate and pd joined, trip into the synchroniser's load
xcore vdda vss pd pd ibias rst rst_b boost boost_b sleep sleep_b trip lpw_core
ctrip trip 0 5f

* Steps of 1 us put pd's reset level most of a millivolt off at low light, so corners every
* 100 ns force short steps through the boost of each reset.
vsettle_first settle_first 0 pulse(0 1 {treset-tboost} 100n 100n 100n 300n {ceil((tboost+1u)/300n)})
rsettle_first settle_first 0 1k
vsettle_last settle_last 0 pulse(0 1 {tedge0-tboost} 100n 100n 100n 300n {ceil((tboost+1u)/300n)})
rsettle_last settle_last 0 1k

* corners every 2.5 ns around each trip, placed after the first run
.param tguard_first=1
.param tguard_last=1
.param nguard=1
vguard_first guard_first 0 pulse(0 1 {tguard_first} 2.5n 2.5n 2.5n 7.5n {nguard})
rguard_first guard_first 0 1k
vguard_last guard_last 0 pulse(0 1 {tguard_last} 2.5n 2.5n 2.5n 7.5n {nguard})
rguard_last guard_last 0 1k

* 1 until edge 0 of the first conversion, then pd
bwatch watch 0 v=time < treset ? 1 : v(pd)

.csparam iin={iin}
.csparam qmax={qmax}
.csparam treset={treset}
.csparam tedge0={tedge0}
.csparam pd_level={pd_level}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(pd) v(rst) v(trip) v(watch)

* The direct operating point fails here and leaves its message behind, which ngspice would then
* print at the stop below in place of a pause, so the operating point starts with gmin stepping.
option noopiter

* Steps of at most 0.1 mV on pd, because the detector delay is the small difference of two times
* that are both a conversion long, and of at most 1 us, since longer ones can stall at the snap.
* Margin for a trip charge of 1.5 qmax.
let tstop = tedge0 + 1.5*qmax/iin
let tmax = min(0.112e-15/iin, 1u)
let stop_level = pd_level + 2m
let slope_level = pd_level + 5m
let guard_period = 7.5n

* first run, up to 2 mV above the trip level in the first conversion
stop when v(watch) < $&stop_level
tran 1n $&tstop 0 $&tmax
let m_slope = -1
meas tran m_slope when v(pd)=slope_level fall=1 from=$&treset
let last = length(time) - 1
if m_slope < treset or v(watch)[last] > stop_level
  echo "block run: the first run did not stop short of the trip level"
  quit 1
end

* first crossing from pd's last 3 mV
let slope = (v(pd)[last] - slope_level) / (time[last] - m_slope)
let first_cross = time[last] + (pd_level - v(pd)[last]) / slope

* A step that spans the Schmitt stage's snap can land on the tripped branch early, or stall the
* run, so the full run takes steps of 2.5 ns from 1 us before each predicted crossing until well
* after the trip. The detector delay goes as one over the square root of the current and reaches
* 3 us at 100 pA when slow and cold, so the window allows twice that. Both conversions start
* from the same reset level, so the second crossing comes tedge0 - treset after the first.
setplot const
let guard_after = 1u + 2u*sqrt(1n/iin)
let guard_first = tran1.first_cross - 1u
let guard_start = guard_first + tedge0 - treset
let guard_pulses = floor((1u + guard_after) / guard_period) + 1
let guard_stop = guard_start + guard_pulses * guard_period
alterparam tguard_first = $&guard_first
alterparam tguard_last = $&guard_start
alterparam nguard = $&guard_pulses

* full run
* reset drops the saves and the stop as well, so the saves are given again.
reset
save v(pd) v(rst) v(trip)
tran 1n $&tstop 0 $&tmax

* a failed meas keeps the old value, so each starts from -1
let m_fall = -1
let m_trip = -1
let m_cross = -1
let m_pd_reset = -1
meas tran m_fall when v(rst)=vhalf fall=2
meas tran m_trip when v(trip)=vhalf rise=last
meas tran m_cross when v(pd)=pd_level fall=1 from=$&m_fall
meas tran m_pd_reset find v(pd) at=$&m_fall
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
if m_cross < guard_start or m_trip > guard_stop
  echo "block run: the crossing or the trip fell outside the short steps"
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
print current_a delta_t_s cross_s pd_reset_v
.endc
