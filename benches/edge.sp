* edge: trip's edge as pd falls through its trip level at the slopes of 100 pA and 10 pA on 1 pF
.include spice/lpw_core.sp

* pd falls from pd_start at slope (V/s) from tramp on, after a reset that ends at treset
.param pd_start=0.3
.param slope=100
.param treset=2u
.param tramp=4u

* supplies; the core has its own, so that its current can be read
vdda vdda 0 {vdd}
vcore vdda_core 0 {vdd}
vss vss 0 0

* held copy: pd from a swept source, to find the level where out1 crosses mid-rail
.include benches/include/held_copy.inc

* ramped copy: pd from a source, a short reset with boost low, then integration
vpd pd 0 pwl(0 {pd_start} {tramp} {pd_start} {tramp+1} {pd_start-slope})
ibias ibias 0 50n
rbias ibias 0 1g
vrst rst_src 0 pwl(0 {vddd} {treset} {vddd} {treset+2n} 0)
rrst rst_src rst_sw 1k
vboost boost_src 0 0
rboost boost_src boost_sw 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k
xcore vdda_core vss pd pd ibias rst rst_b boost boost_b sleep_core sleep_core_b trip lpw_core
xdriver vdda vss rst_sw boost_sw sleep rst rst_b boost boost_b sleep_core sleep_core_b lpw_driver
cwire_rst rst vss 5f
cwire_rst_b rst_b vss 3f
cwire_boost boost vss 3f
cwire_boost_b boost_b vss 3f
cwire_sleep sleep_core vss 5f
cwire_sleep_b sleep_core_b vss 5f

* synchroniser input
ctrip trip 0 5f

* The charge tolerance is far below the few fC that move trip, so ngspice shortens its steps
* across the edge by itself, and a 20 ns ceiling elsewhere keeps the 10 pA ramp to 30,000 steps.
* A ceiling of 1 ns would take 600,000. The deck checks the steps across every edge it times.
.option chgtol=1e-18

.csparam vhalf={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam tramp={tramp}

.control
set num_threads=1

* levels of pd where out1 crosses mid-rail and where trip rises, sweeping down as a conversion goes
dc vhold 0.7 0 -0.1m
meas dc pd_level when v(xcore_held.xdetector.out1)=vhalf
meas dc pd_trip when v(trip_held)=vhalf
meas dc vc_trip find v(xcore_held.vc) when v(trip_held)=vhalf
if pd_level < 0
  echo "edge: out1 never crossed mid-rail in the held copy"
  quit 1
end
if pd_trip < 0
  echo "edge: trip never rose in the held copy"
  quit 1
end
let pd_level_mv = 1000*pd_level
let pd_trip_mv = 1000*pd_trip
print pd_level_mv pd_trip_mv

* release level on the way up, and the hysteresis on vc
dc vhold 0 0.7 0.1m
meas dc pd_release when v(trip_held)=vhalf
meas dc vc_release find v(xcore_held.vc) when v(trip_held)=vhalf
if pd_release < 0
  echo "edge: trip never fell in the held copy"
  quit 1
end
let hysteresis_pd_mv = 1000*(pd_release - dc1.pd_trip)
let hysteresis_vc_mv = 1000*(dc1.vc_trip - vc_release)
print hysteresis_pd_mv hysteresis_vc_mv

* slopes of 100 pA and 10 pA on 1 pF, each from 3 mV above the level to 1 mV below trip's
setplot const
let level = dc1.pd_level
let level_trip = dc1.pd_trip
compose slopes values 100 10
let rises = slopes*0
let steps = slopes*0
let charges = slopes*0
let peaks = slopes*0
let approach_peaks = slopes*0
let k = 0
while k < 2
  let start = level + 3m
  let slope_now = slopes[k]
  let tstop = tramp + (start - level_trip + 1m)/slope_now
  alterparam pd_start = $&start
  alterparam slope = $&slope_now
  reset
  save v(trip) v(xcore.xdetector.out1) i(vcore)
  tran 1n $&tstop 0 20n
  let t10 = 0
  let t90 = 0
  let tout = 0
  meas tran t10 when v(trip)=v10 rise=last
  meas tran t90 when v(trip)=v90 rise=last
  meas tran tout when v(xcore.xdetector.out1)=v90 fall=last
  if t90 < tramp
    echo "edge: trip did not rise during the ramp"
    quit 1
  end
  if tout < tramp
    echo "edge: out1 did not fall during the ramp"
    quit 1
  end
  if tout > t10
    echo "edge: trip rose before out1 left vdda"
    quit 1
  end
  let rises[k] = t90 - t10

  * largest step across the edge: at most 1 ns, or a fifth of an edge slower than 5 ns
  let n = length(time)
  let step = time[1,n-1] - time[0,n-2]
  let step_end = time[1,n-1]
  let across = (step_end gt t10) and (time[0,n-2] lt t90)
  let steps[k] = vecmax(step*across)
  if steps[k] > 1n and steps[k] > 0.2*rises[k]
    echo "edge: the steps across the edge are too long to time it"
    quit 1
  end

  * core current above its value where out1 leaves vdda, up to trip's 90 % point, and its
  * peak before trip leaves vss
  let icore = -i(vcore)
  meas tran ibase find icore at=tout
  let extra = icore - ibase
  meas tran qextra integ extra from=tout to=t90
  meas tran ipeak max extra from=tout to=t90
  meas tran iapproach max extra from=tout to=t10
  let charges[k] = qextra
  let peaks[k] = ipeak
  let approach_peaks[k] = iapproach
  let k = k + 1
end

let trip_rise_100p_ns = 1e9*rises[0]
let trip_rise_10p_ns = 1e9*rises[1]
let trip_rise_ns = 1e9*vecmax(rises)
let edge_step_ns = 1e9*vecmax(steps)
print trip_rise_100p_ns trip_rise_10p_ns trip_rise_ns edge_step_ns
let crossing_charge_100p_pc = 1e12*charges[0]
let crossing_charge_10p_pc = 1e12*charges[1]
let crossing_peak_100p_na = 1e9*peaks[0]
let crossing_peak_10p_na = 1e9*peaks[1]
let approach_peak_na = 1e9*vecmax(approach_peaks)
print crossing_charge_100p_pc crossing_charge_10p_pc crossing_peak_100p_na crossing_peak_10p_na
print approach_peak_na
.endc
.end
