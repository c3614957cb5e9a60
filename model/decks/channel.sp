* lipwmfront with lpw_control in d_cosim at a constant light: the wake, then two conversions
* the top deck sets light_level and tstop and links lpw_control.vvp into the run folder

.include $ROOT/build/cosim/lpw_control.inc
.func light(t) {light_level}
.include $ROOT/benches/include/channel_bench.inc

* count of valid strobes, 0.125 V each, so the run can stop after the second conversion
bvalid_count 0 valid_count i=1u*v(valid)/{vddd}
cvalid_count valid_count 0 1p
rvalid_count valid_count 0 1t

.csparam vdhalf={vddd/2}
.csparam vhalf={vdd/2}
.csparam light_level={light_level}
.csparam tstop={tstop}
.csparam tmax={min(1.12e-15/light_level, 110n)}

.control
set num_threads=1
save v(valid_count) v(rst_sw) v(trip) v(valid) v(code15) v(code14) v(code13) v(code12)
+ v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)

* steps of about 1 mV on pd, at most 110 ns; tstop leaves room for two slow conversions
stop when v(valid_count) > 0.245
tran 1n $&tstop 0 $&tmax
let stop_s = time[length(time) - 1]

* rise 1 of rst_sw is the start of the run, where the d_cosim outputs leave 0.
* A conversion that has not ended by the end of the run prints -1 for its trip, valid and code.
foreach conversion 1 2
  let m_fall = -1
  let m_end = -1
  let m_trip = -1
  let m_valid = -1
  meas tran m_fall when v(rst_sw)=vdhalf fall=$conversion
  if m_fall > 0
    meas tran m_end when v(rst_sw)=vdhalf rise=1 from=$&m_fall
    let window_end = stop_s
    if m_end > m_fall
      let window_end = m_end
    end
    meas tran m_trip when v(trip)=vhalf rise=last from=$&m_fall to=$&window_end
    if m_trip < m_fall
      let m_trip = -1
    end
    meas tran m_valid when v(valid)=vdhalf rise=1 from=$&m_fall
  end
  let code = -1
  let read_time = m_valid + 62.5e-9
  if m_valid > 0 and read_time < stop_s
    let code = 0
    foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      meas tran level find v(code$bit) at=$&read_time
      let code = 2*code + (level gt vdhalf)
    end
  end
  let fall_$conversion = m_fall
  let trip_$conversion = m_trip
  let valid_$conversion = m_valid
  let code_$conversion = code
end

let light_a = light_level
print light_a stop_s fall_1 trip_1 valid_1 code_1 fall_2 trip_2 valid_2 code_2
.endc
