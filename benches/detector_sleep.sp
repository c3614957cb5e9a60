* detector_sleep: lpw_detector alone asleep, its share of the channel's sleep current
.include spice/lpw_detector.sp

vdda vdda 0 {vdd}
vss vss 0 0

* asleep: vc clamped to vss, the hold on (rst_b low) and the mirror's gate line at vdda
vvc vc 0 0
vrst_b rst_b 0 0
vbias bias 0 {vdd}
* the starving leg is off in sleep, so starve is left to its leakage
xdetector vdda vss vc starve bias rst_b trip lpw_detector
ctrip trip 0 5f

.control
set num_threads=1
tran 10n 20u
meas tran isleep avg i(vdda) from=10u to=20u
let detector_sleep_pa = -1e12*isleep
print detector_sleep_pa
.endc
.end
