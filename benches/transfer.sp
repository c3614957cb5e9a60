* transfer: trip charge from 100 pA to 10 nA
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include benches/include/photodiode_bench.inc

* channel held at a fixed pd in integration, for the leakage figure
vleak_pd leak_pd 0 0.3
vleak_rst leak_rst 0 0
vleak_boost leak_boost 0 0
vleak_sleep leak_sleep 0 0
ileak_bias leak_ibias 0 50n
xleak vdda vss leak_pd leak_ibias leak_rst leak_boost leak_sleep leak_trip lipwmfront

.control
set num_threads=1
save v(pd) v(rst_sw) v(trip) v(ibias) v(xcore.xswitch.mid)
compose currents values 100p 316p 1n 3.16n 10n
let charges = currents*0
let pdtrip = currents*0
let gate = currents*0
let pdreset = currents*0
let midtrip = currents*0
let midmargin = currents*0
let k = 0
foreach inow 100p 316p 1n 3.16n 10n
  alterparam iin=$inow
  reset
  * steps of about 1 mV on pd
  let tstop = 32u + 7.5*170f/currents[k]
  let tmax = 1.12e-15/currents[k]
  tran 1n $&tstop 0 $&tmax
  meas tran t0 when v(rst_sw)=vdhalf fall=2
  meas tran t1 when v(trip)=vhalf rise=last
  meas tran vpd1 find v(pd) at=t1
  meas tran vbias0 find v(ibias) at=t0
  meas tran vpd0 find v(pd) at=t0
  * switch's middle node: at the trip, and its least height above pd over the ramp
  let margin = v(xcore.xswitch.mid) - v(pd)
  let ramp_start = t0 + 1u
  meas tran vmid1 find v(xcore.xswitch.mid) at=t1
  meas tran mid_low min margin from=$&ramp_start to=t1
  if t1 < t0
    echo "no crossing by the end of the run, so the charge printed is a lower bound"
    let t1 = tstop
  end
  let charges[k] = currents[k]*(t1-t0)
  let pdtrip[k] = vpd1
  let pdreset[k] = vpd0
  let midtrip[k] = vmid1
  let midmargin[k] = mid_low
  let gate[k] = vbias0 - v(ibias)[0]
  let k = k + 1
end

let charge_100p_fc = 1e15*charges[0]
let charge_316p_fc = 1e15*charges[1]
let charge_1n_fc = 1e15*charges[2]
let charge_3n16_fc = 1e15*charges[3]
let charge_10n_fc = 1e15*charges[4]
let error_pct = 100*vecmax(abs(charges/charges[2] - 1))
print charge_100p_fc charge_316p_fc charge_1n_fc charge_3n16_fc charge_10n_fc
print error_pct
let pd_trip_mv = 1000*pdtrip[0]
let gate_error_mv = 1000*gate[2]
print pd_trip_mv gate_error_mv
let mid_trip_mv = 1000*midtrip[0]
let mid_margin_mv = 1000*midmargin[0]
print mid_trip_mv mid_margin_mv

* net current into pd at its trip level, photodiode removed
alter vleak_pd dc = pdtrip[0]
op
let pd_leak_pa = 1e12*i(vleak_pd)
print pd_leak_pa

* mean of that current over the ramp from pd's reset level down to its trip level at 100 pA,
* since pd falls at a constant rate; the switch's share falls by e every few tens of mV above the trip
let ramp_top = pdreset[0]
let ramp_bottom = pdtrip[0]
dc vleak_pd $&ramp_bottom $&ramp_top 0.5m
meas dc ramp_a avg i(vleak_pd)
let pd_ramp_pa = 1e12*ramp_a
print pd_ramp_pa
.endc
.end
