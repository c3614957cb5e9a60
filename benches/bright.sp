* bright: lipwmfront with lpw_control at 2 uA, above I_RST, where trip is high from edge 0
.include spice/lpw_core.sp
.include spice/lipwmfront.sp
.include $ROOT/build/cosim/lpw_control.inc

.func light(t) {2u}
.include benches/include/channel_bench.inc

.csparam vdhalf={vddd/2}

.control
set num_threads=1
* sim_args cannot hold a path, because ngspice lowercases it; link the build here
setcs vvp_file = "$ROOT/build/cosim/lpw_control.vvp"
shell ln -sf "$vvp_file" lpw_control.vvp
save v(valid) v(timeout) v(overrange) v(code15) v(code14) v(code13) v(code12) v(code11)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)

* the wake and two conversions with their resets, about 56 us
tran 1n 60u 0 10n

* the second conversion, read a half clock after its valid
meas tran valid_time when v(valid)=vdhalf rise=2
let read_time = valid_time + 62.5n
let code_bright = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&read_time
  let code_bright = 2*code_bright + (level gt vdhalf)
end
meas tran overrange_level find v(overrange) at=$&read_time
meas tran timeout_level find v(timeout) at=$&read_time
let overrange = overrange_level gt vdhalf
let timeout = timeout_level gt vdhalf
print overrange timeout code_bright
.endc
.end
