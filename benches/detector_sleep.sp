* detector_sleep: lpw_detector alone asleep, its share of the channel's sleep current
.include spice/lpw_detector.sp

vdda vdda 0 {vdd}
vss vss 0 0

* asleep: vc clamped to vss and the hold on (rst_b low)
vvc vc 0 0
vrst_b rst_b 0 0
* the starving leg is off in sleep, so starve is left to its leakage
xdetector vdda vss vc starve rst_b trip lpw_detector
ctrip trip 0 5f

.control
set num_threads=1
tran 10n 20u
meas tran isleep avg i(vdda) from=10u to=20u
let detector_sleep_pa = -1e12*isleep
print detector_sleep_pa
.endc
.end
