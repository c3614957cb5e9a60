* channel: lipwmfront with lpw_control, codes at 10 nA and 1 nA and the supply current
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include $ROOT/build/cosim/lpw_control.inc

* 10 nA for two conversions, then 1 nA from the reset of the third
* The run starts asleep, and the wake (WAKE_CYCLES of lpw_control, 20 us) comes first.
.param tswitch=82u
.func light(t) {t < tswitch ? 10n : 1n}
.include benches/include/channel_bench.inc

.csparam vdhalf={vddd/2}
.csparam vhalf={vdd/2}
.csparam tswitch={tswitch}

.control
set num_threads=1
* sim_args cannot hold a path, because ngspice lowercases it; link the build here
setcs vvp_file = "$ROOT/build/cosim/lpw_control.vvp"
shell ln -sf "$vvp_file" lpw_control.vvp
save v(rst_sw) v(boost_sw) v(trip) v(valid) i(vdda) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* steps of about 1 mV on pd at 10 nA
tran 1n 350u 0 110n

* the current must change while the third conversion is still in reset
meas tran rst_at_switch find v(rst_sw) at=tswitch
if rst_at_switch lt vdhalf
  echo "the photocurrent changed outside the reset of the third conversion"
  quit 1
end

* codes read a half clock after each valid
let codes = vector(3)
foreach conversion 1 2 3
  meas tran valid_time when v(valid)=vdhalf rise=$conversion
  let read_time = valid_time + 62.5n
  let code = 0
  foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&read_time
    let code = 2*code + (level gt vdhalf)
  end
  let codes[$conversion - 1] = code
end
let code_10n_first = codes[0]
let code_10n = codes[1]
let code_1n = codes[2]

* mean supply current over the second and the third cycle, each with its reset
* rise 1 is the start of the run, where the d_cosim outputs leave 0
meas tran cycle_10n_start when v(rst_sw)=vdhalf rise=2
meas tran cycle_start when v(rst_sw)=vdhalf rise=3
meas tran cycle_end when v(rst_sw)=vdhalf rise=4
meas tran ivdda_10n avg i(vdda) from=cycle_10n_start to=cycle_start
meas tran ivdda avg i(vdda) from=cycle_start to=cycle_end
let iavg_10n_na = -1e9*ivdda_10n
let iavg_na = -1e9*ivdda
print code_10n_first code_10n code_1n iavg_na iavg_10n_na

* ten times the steady 10 nA code against the 1 nA code
let code_linearity_pct = 100*(10*code_10n/code_1n - 1)
print code_linearity_pct

* trip's clearing after edge 1 (boost_sw falls) in each conversion, where the detector may fire
* on vc's glitch after edge 0; the controller counts samples from edge 9 on
let clear_times = vector(3)*0
foreach conversion 1 2 3
  meas tran edge1 when v(boost_sw)=vdhalf fall=$conversion
  let edge0 = edge1 - 125n
  let edge9 = edge1 + 1u
  meas tran trip_top max v(trip) from=$&edge0 to=$&edge9
  meas tran trip_end find v(trip) at=$&edge9
  if trip_end gt vhalf
    echo "trip still high at edge 9 of conversion $conversion"
    let clear_times[$conversion - 1] = 1u
  else
    if trip_top gt vhalf
      meas tran trip_clear when v(trip)=vhalf fall=last from=$&edge0 to=$&edge9
      let clear_times[$conversion - 1] = trip_clear - edge1
    end
  end
end
let trip_clear_ns = 1e9*vecmax(clear_times)
print trip_clear_ns

* cycle lengths, for the energy per conversion
let cycle_10n_us = 1e6*(cycle_start - cycle_10n_start)
let cycle_1n_us = 1e6*(cycle_end - cycle_start)
print cycle_10n_us cycle_1n_us
.endc
.end
