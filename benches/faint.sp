* faint: trip charge at 10 and 31.6 pA against 1 nA
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include benches/include/photodiode_bench.inc

.control
set num_threads=1
save v(rst_sw) v(trip)
compose currents values 10p 31.6p 1n
let charges = currents*0
let k = 0
foreach inow 10p 31.6p 1n
  alterparam iin=$inow
  reset
  * steps of about 1 mV on pd
  let tstop = 32u + 7.5*170f/currents[k]
  let tmax = 1.12e-15/currents[k]
  tran 1n $&tstop 0 $&tmax
  meas tran t0 when v(rst_sw)=vdhalf fall=2
  meas tran t1 when v(trip)=vhalf rise=last
  if t1 < t0
    echo "no crossing by the end of the run, so the charge printed is a lower bound"
    let t1 = tstop
  end
  let charges[k] = currents[k]*(t1-t0)
  let k = k + 1
end

let charge_10p_fc = 1e15*charges[0]
let charge_31p6_fc = 1e15*charges[1]
let charge_1n_fc = 1e15*charges[2]
let error_pct = 100*vecmax(abs(charges/charges[2] - 1))
print charge_10p_fc charge_31p6_fc charge_1n_fc error_pct
.endc
.end
