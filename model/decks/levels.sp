* lpw_core alone: trip level, leakage and I_RST, and the noise that sets the trip level

.param pd_hold=0.3

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* integration state, held copy: pd from a swept source
vhold pd_held 0 {pd_hold}
ibias_held ibias_held 0 50n
rbias_held ibias_held 0 1g
vrst_held rst_held_src 0 0
vboost_held boost_held_src 0 0
vboost_b_held boost_b_held_src 0 {vdd}
rrst_held rst_held_src rst_held 1k
rboost_held boost_held_src boost_held 1k
rboost_b_held boost_b_held_src boost_b_held 1k
vrst_b_held rst_b_held 0 {vdd}
vsleep_held sleep_held 0 0
vsleep_b_held sleep_b_held 0 {vdd}
xheld vdda vss pd_held pd_held ibias_held rst_held rst_b_held boost_held boost_b_held sleep_held sleep_b_held trip_held lpw_core
ctrip_held trip_held 0 5f

* reset state: pd held at 0 V, so the sensing transistor is off and the source takes all of I_RST
vreset_pd pd_reset 0 0
ibias_reset ibias_reset 0 50n
rbias_reset ibias_reset 0 1g
vrst_reset rst_reset_src 0 {vdd}
vboost_reset boost_reset_src 0 {vdd}
vboost_b_reset boost_b_reset_src 0 0
rrst_reset rst_reset_src rst_reset 1k
rboost_reset boost_reset_src boost_reset 1k
rboost_b_reset boost_b_reset_src boost_b_reset 1k
vrst_b_reset rst_b_reset 0 0
vsleep_reset sleep_reset 0 0
vsleep_b_reset sleep_b_reset 0 {vdd}
xreset vdda vss pd_reset pd_reset ibias_reset rst_reset rst_b_reset boost_reset boost_b_reset sleep_reset sleep_b_reset trip_reset lpw_core
ctrip_reset trip_reset 0 5f

* reset state, pd free on the photodiode's 1 pF: its reset level and reset noise
cpd_free pd_free 0 1p
ibias_free ibias_free 0 50n
rbias_free ibias_free 0 1g
vrst_free rst_free_src 0 {vdd}
vboost_free boost_free_src 0 {vdd}
vboost_b_free boost_b_free_src 0 0
rrst_free rst_free_src rst_free 1k
rboost_free boost_free_src boost_free 1k
rboost_b_free boost_b_free_src boost_b_free 1k
vrst_b_free rst_b_free 0 0
vsleep_free sleep_free 0 0
vsleep_b_free sleep_b_free 0 {vdd}
xfree vdda vss pd_free pd_free ibias_free rst_free rst_b_free boost_free boost_b_free sleep_free sleep_b_free trip_free lpw_core
ctrip_free trip_free 0 5f

* integration point for .noise: pd is held at the trip level through a 1e14 H choke, a short at
* DC, so the operating point is unique, and above 1 Hz far above pd's own impedance, so pd stays a
* high-impedance node; the photodiode's shot noise belongs to the sensor and is left out
cpd_int pd_int 0 1p
lhold pd_int pd_dc 1e14
vpd_dc pd_dc 0 {pd_hold}
ibias_int ibias_int 0 50n
rbias_int ibias_int 0 1g
vrst_int rst_int_src 0 0
vboost_int boost_int_src 0 0
vboost_b_int boost_b_int_src 0 {vdd}
rrst_int rst_int_src rst_int 1k
rboost_int boost_int_src boost_int 1k
rboost_b_int boost_b_int_src boost_b_int 1k
vrst_b_int rst_b_int 0 {vdd}
vsleep_int sleep_int 0 0
vsleep_b_int sleep_b_int 0 {vdd}
xint vdda vss pd_int gate_int ibias_int rst_int rst_b_int boost_int boost_b_int sleep_int sleep_b_int trip_int lpw_core
ctrip_int trip_int 0 5f

* noise input in the pd join, so every source refers to the sense gate through the real gain
vnoise_in gate_int pd_int dc 0 ac 1

.csparam vhalf={vdd/2}

.control
set num_threads=1

* reset level and I_RST; kept in the const plot for the later sweeps
op
setplot const
let reset_a = op1.i(vreset_pd)
let reset_level_v = op1.v(pd_free)
setplot op1
print reset_a reset_level_v

* trip level as pd falls: a coarse sweep down, then a fine one across the crossing
* Both go down as a conversion does, because with hysteresis after out1 a sweep up finds the release
* level, and the fine sweep starts 5 mV above the coarse crossing to begin on the untripped branch.
dc vhold 0.7 0 -1m
let m_coarse = -1
meas dc m_coarse when v(trip_held)=vhalf rise=1
if m_coarse < 0
  echo "levels: trip never crossed half supply in the coarse sweep"
  quit 1
end
setplot const
let fine_start = dc1.m_coarse + 5m
let fine_stop = dc1.m_coarse - 1.5m
dc vhold $&fine_start $&fine_stop -5u
if v(trip_held)[0] > vhalf
  echo "levels: trip was already high at the start of the fine sweep"
  quit 1
end
let m_level = -1
meas dc m_level when v(trip_held)=vhalf rise=1
if m_level < fine_stop
  echo "levels: trip never crossed half supply in the fine sweep"
  quit 1
end
setplot const
let pd_level_v = dc2.m_level
setplot dc2
print pd_level_v
if reset_level_v < pd_level_v + 10m
  echo "levels: the reset level is not above the trip level"
  quit 1
end

* mean current that the core puts into pd over the ramp from the reset level to the trip level,
* which a slow conversion sees; the switch's share falls by e every few tens of mV above the trip
* swept down like a conversion, so that it never starts inside a hysteresis band
dc vhold $&reset_level_v $&pd_level_v -0.5m
meas dc leak_ramp_a avg i(vhold)
print leak_ramp_a

* at the trip level: the current that the core puts into pd, and the integration point
alterparam pd_hold = $&pd_level_v
reset
op
let leak_a = i(vhold)
let int_pd_v = v(pd_int)
let int_trip_v = v(trip_int)
print leak_a int_pd_v int_trip_v

* Integration noise over the detector's own band. The band is the noise bandwidth of the gain
* from the sense gate to trip, which a first run up to 1 GHz gives as output over input noise:
* the squared gain integrated over frequency over its low-frequency value squared (about 360 kHz
* at tt). The noise row stops at 100 kHz instead, where the specification defines it.
noise v(trip_int) vnoise_in dec 20 1 1g
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let gain_dc = gain[0]
let band = 0
let index = 1
while index < length(frequency)
  let band = band + 0.5*((gain[index]/gain_dc)^2 + (gain[index-1]/gain_dc)^2)*(frequency[index] - frequency[index-1])
  let index = index + 1
end
if band < 1k or band > 100meg
  echo "levels: the detector's noise bandwidth is out of reach"
  quit 1
end
set noise_band = "$&band"
noise v(trip_int) vnoise_in dec 20 1 $noise_band
set integration_noise = "$&inoise_total"

* reset noise at pd, frozen when the switch opens
noise v(pd_free) vnoise_in dec 10 1 1g
set reset_noise = "$&onoise_total"

setplot const
let noise_band_hz = $noise_band
let integration_noise_v = $integration_noise
let reset_noise_v = $reset_noise
let noise_v = sqrt(integration_noise_v^2 + reset_noise_v^2)
print noise_band_hz integration_noise_v reset_noise_v noise_v
.endc
