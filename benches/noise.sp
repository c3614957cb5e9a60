* noise: pd noise in integration, 1 Hz to 100 kHz, with the reset noise added
.include spice/lpw_core.sp
.include spice/lipwmfront.sp

* levels of pd and vc where the detector's first stage sits at its threshold
.param pd_hold=0.3
.param vc_hold=0.2

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* held copy: pd from a swept source, to find that level and current
.include benches/include/held_copy.inc

* integration operating point, lipwmfront with the pd join opened
* pd is held at the threshold level through a 1e14 H choke: a short at DC, so the operating point
* is unique, and above 1 Hz more than forty times the impedance of pd's own capacitance, so pd stays
* a high-impedance node for the noise; the photodiode's shot noise belongs to the sensor
* A current hold of a few fA sat below the solver's current tolerance, and pd then settled near 0 V.
cpd_int pd_int 0 1p
lhold pd_int pd_dc 1e14
vpd_dc pd_dc 0 {pd_hold}
.nodeset v(xcore_int.vc)={vc_hold} v(xcore_int.xdetector.out1)={vdd/2}
ibias_int ibias_int 0 50n
rbias_int ibias_int 0 1g
vrst_int rst_int 0 0
vboost_int boost_int 0 0
vsleep_int sleep_int 0 0
xcore_int vdda vss pd_int gate_int ibias_int rst_i rst_b_i boost_i boost_b_i sleep_i sleep_b_i trip_int lpw_core
xdriver_int vdda vss rst_int boost_int sleep_int rst_i rst_b_i boost_i boost_b_i sleep_i sleep_b_i lpw_driver
cwire_rst_int rst_i vss 5f
cwire_boost_int boost_i vss 3f
cwire_boost_b_int boost_b_i vss 3f
cwire_rst_b_int rst_b_i vss 3f
cwire_sleep_int sleep_i vss 5f
cwire_sleep_b_int sleep_b_i vss 5f
ctrip_int trip_int 0 5f

* input of the noise analysis, in the pd join of lipwmfront
* every noise source then refers to the sense gate through the real gain
vnoise_in gate_int pd_int dc 0 ac 1

* reset operating point
cpd_rst pd_rst 0 1p
ipd_rst pd_rst 0 1n
ibias_rst ibias_rst 0 50n
rbias_rst ibias_rst 0 1g
vrst_rst rst_rst 0 {vddd}
vboost_rst boost_rst 0 {vddd}
vsleep_rst sleep_rst 0 0
xrst vdda vss pd_rst ibias_rst rst_rst boost_rst sleep_rst trip_rst lipwmfront
ctrip_rst trip_rst 0 5f

.csparam vmid={vdd/2}

.control
set num_threads=1
let integration_uv = 0
let reset_uv = 0

* threshold level of pd, and vc's level there
dc vhold 0 0.7 1m
meas dc pd_level when v(xcore_held.xdetector.out1)=vmid
meas dc vc_level find v(xcore_held.vc) at=pd_level
if pd_level < 0
  echo "the detector's first stage never reached its threshold"
  quit 1
end
alterparam pd_hold=$&pd_level
alterparam vc_hold=$&vc_level
reset

op
let vc_op_mv = 1000*v(xcore_int.vc)
let pd_op_mv = 1000*v(pd_int)
let out1_error_mv = 1000*(v(xcore_int.xdetector.out1) - vmid)
print vc_op_mv pd_op_mv out1_error_mv

noise v(xcore_int.xdetector.out1) vnoise_in dec 20 1 100k
let integration_uv[0] = 1e6*inoise_total
* spectrum at pd for the datasheet, beside the run's log
wrdata pd_noise_spectrum.txt noise1.inoise_spectrum
* reset noise at pd, frozen when the switch opens
noise v(pd_rst) vnoise_in dec 10 1 1g
let reset_uv[0] = 1e6*onoise_total
let total_uv = sqrt(integration_uv^2 + reset_uv^2)
print integration_uv reset_uv total_uv
.endc
.end
