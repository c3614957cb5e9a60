* swing: pd at reset minus pd at the trip, at 1 nA
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include benches/include/photodiode_bench.inc

.control
set num_threads=1
save v(pd) v(rst_sw) v(trip)
* steps of about 1 mV on pd
tran 1n 1.3m 0 1.12u
meas tran t0 when v(rst_sw)=vdhalf fall=2
meas tran t1 when v(trip)=vhalf rise=last
if t1 < t0
  echo "no crossing after the second reset"
  quit 1
end
meas tran vreset find v(pd) at=t0
meas tran vtrip find v(pd) at=t1
let swing_mv = 1000*(vreset - vtrip)
print swing_mv
.endc
.end
