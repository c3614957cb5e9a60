* linearity_hot: I times conversion time at 100 pA and 10 nA against 1 nA
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include benches/include/photodiode_bench.inc

.control
set num_threads=1
save v(rst_sw) v(trip)
compose currents values 100p 1n 10n
let charges = currents*0
let k = 0
foreach inow 100p 1n 10n
  alterparam iin=$inow
  reset
  * steps of about 1 mV on pd
  let tstop = 32u + 7.5*170f/currents[k]
  let tmax = 1.12e-15/currents[k]
  tran 1n $&tstop 0 $&tmax
  meas tran t0 when v(rst_sw)=vdhalf fall=2
  meas tran t1 when v(trip)=vhalf rise=last
  if t1 < t0
    echo "no crossing after the second reset at $inow"
    quit 1
  end
  let charges[k] = currents[k]*(t1-t0)
  let k = k + 1
end

let charge_100p_fc = 1e15*charges[0]
let charge_1n_fc = 1e15*charges[1]
let charge_10n_fc = 1e15*charges[2]
let error_pct = 100*vecmax(abs(charges/charges[1] - 1))
print charge_100p_fc charge_1n_fc charge_10n_fc
print error_pct

* 100 pA alone, where the switch's leakage shows
let error_100p_pct = 100*(charges[0]/charges[1] - 1)
print error_100p_pct
.endc
.end
