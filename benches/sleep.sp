* sleep: lipwmfront with lpw_control asleep, then woken for two conversions at 1 nA
.include spice/lpw_core.sp
.include $ROOT/build/cosim/lpw_control.inc

* One transient, because d_cosim cannot restart its Verilog run: asleep in the dark until tlit,
* asleep at 10 nA until tgate, then at 1 nA with the reference stopped while asleep, and awake
* from twake for two conversions.
.param tlit=200u
.param tgate=300u
.param twake=310u
.param tstop=720u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* photodiode: 1 pF, dark current and the photocurrent of each phase
cpd pd 0 1p
bdark pd 0 i=1p*pow(2,(temper-27)/8)
bphoto pd 0 i=(time < tlit ? 0 : (time < tgate ? 10n : 1n) - 1p*pow(2,(temper-27)/8))

* bias reference through 1 GOhm, stopped by the controller's sleep output from tgate on
vgating gating 0 pwl(0 0 {tgate} 0 {tgate+2n} 1)
bbias ibias 0 i=50n*(1 - v(gating)*v(sleep_logic)/vddd)
rbias ibias 0 1g

* 8 MHz clock and controls through 1 kOhm with 2 ns edges
vclock clk_src 0 pulse(0 {vddd} 0 2n 2n 60.5n 125n)
rclock clk_src clk 1k
vreset rst_n_src 0 pwl(0 0 200n 0 202n {vddd})
rreset rst_n_src rst_n 1k
vstart start_src 0 pwl(0 0 {twake} 0 {twake+2n} {vddd})
rstart start_src start 1k

* analog channel, its control inputs through 1 kOhm
.include benches/include/channel_top.inc
rrst rst_sw_logic rst_sw 1k
rboost boost_sw_logic boost_sw 1k
rsleep sleep_logic sleep 1k

* controller in Icarus
.include benches/include/control_cosim.inc

* synchroniser input
ctrip trip 0 5f

.csparam vdhalf={vddd/2}
.csparam vhalf={vdd/2}
.csparam tlit={tlit}
.csparam tgate={tgate}
.csparam tstop={tstop}

.control
set num_threads=1
* sim_args cannot hold a path, because ngspice lowercases it; link the build here
setcs vvp_file = "$ROOT/build/cosim/lpw_control.vvp"
shell ln -sf "$vvp_file" lpw_control.vvp
save i(vdda) v(sleep) v(rst_sw) v(trip) v(pd) v(rst) v(xcore.xswitch.mid) v(xcore.vc)

* steps of about 1 mV on pd at 10 nA
tran 1n $&tstop 0 100n

* asleep, the last 50 us of each phase
let dark_from = tlit - 50u
let lit_from = tgate - 50u
meas tran dark_avg avg i(vdda) from=$&dark_from to=$&tlit
meas tran lit_avg avg i(vdda) from=$&lit_from to=$&tgate
let sleep_dark_na = -1e9*dark_avg
let sleep_lit_na = -1e9*lit_avg
let sleep_current_na = sleep_dark_na
if sleep_lit_na gt sleep_dark_na
  let sleep_current_na = sleep_lit_na
end

* gate of both switch devices against their source and drain, asleep at 10 nA
let gate_pd = abs(v(rst) - v(pd))
let gate_mid = abs(v(rst) - v(xcore.xswitch.mid))
let gate_vc = abs(v(rst) - v(xcore.vc))
meas tran gate_pd_max max gate_pd from=$&lit_from to=$&tgate
meas tran gate_mid_max max gate_mid from=$&lit_from to=$&tgate
meas tran gate_vc_max max gate_vc from=$&lit_from to=$&tgate
let switch_gate_max_mv = 1000*gate_pd_max
if 1000*gate_mid_max gt switch_gate_max_mv
  let switch_gate_max_mv = 1000*gate_mid_max
end
if 1000*gate_vc_max gt switch_gate_max_mv
  let switch_gate_max_mv = 1000*gate_vc_max
end
print sleep_dark_na sleep_lit_na sleep_current_na switch_gate_max_mv

* the wake, and the edges of the first and the next conversion
* rise 1 of sleep and rst_sw is the start of the run, where the d_cosim outputs leave 0
meas tran wake_begin when v(sleep)=vdhalf fall=1
meas tran edge0_first when v(rst_sw)=vdhalf fall=1
meas tran first_end when v(rst_sw)=vdhalf rise=2
meas tran edge0_next when v(rst_sw)=vdhalf fall=2
if edge0_next lt first_end
  echo "no second conversion in the run"
  quit 1
end
let trip_after_first = edge0_first + 1u
let trip_after_next = edge0_next + 1u
meas tran trip_first when v(trip)=vhalf rise=1 from=$&trip_after_first
meas tran trip_next when v(trip)=vhalf rise=1 from=$&trip_after_next
if trip_next lt trip_after_next
  echo "no trip in the second conversion"
  quit 1
end
let first_us = 1e6*(trip_first - edge0_first)
let next_us = 1e6*(trip_next - edge0_next)
let wake_first_pct = 100*(first_us/next_us - 1)
let wake_to_edge0_us = 1e6*(edge0_first - wake_begin)
print first_us next_us wake_first_pct wake_to_edge0_us

* charge of one wake, reset and conversion, and ten of them a second with sleep in between
meas tran wake_charge integ i(vdda) from=$&wake_begin to=$&first_end
let wake_charge_pc = -1e12*wake_charge
let active_s = first_end - wake_begin
let power_10sps_na = 1e-3*10*wake_charge_pc + sleep_current_na*(1 - 10*active_s)
print wake_charge_pc power_10sps_na
.endc
.end
