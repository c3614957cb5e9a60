lpw_control in ngspice
======================

The channel bench runs rtl/lpw_control.sv inside ngspice 45 through the XSPICE d_cosim model with Icarus Verilog (simulation="ivlng"). d_cosim connects bits by position, so the wrapper lpw_control_cosim.sv turns the ports into one input vector and one output vector. `make rtl` compiles it to build/cosim/lpw_control.vvp and copies lpw_control.inc beside it. That include holds the d_cosim model line.

Bit order
---------

| vector | bits in d_cosim order |
|---|---|
| input | clk rst_n start trip |
| output | rst_sw boost_sw sleep valid timeout overrange pw clk_req code15 ... code0 |

Instance lines
--------------

benches/include/control_cosim.inc holds the bridge models and the d_cosim instance, and benches/include/channel_bench.inc the rest of the channel's surroundings, so the channel and bright benches and the model bench's channel runs share them. The sleep bench includes control_cosim.inc with surroundings of its own, because it raises start late and stops the reference while the channel sleeps. Each deck keeps the .control lines that link the build into the run folder. The bench supplies `.param vddd=...`, and the bridge thresholds and levels follow it. trip comes from the detector at vdda levels, and vdda equals vddd at every corner, so one threshold serves. The model line of d_cosim is in lpw_control.inc, which `make rtl` copies beside the .vvp. The .control block must create the link named in sim_args before the first analysis, and both are relative to ngspice's working directory, the run folder. The code is read from the dac_bridge outputs half a clock after valid rises.

Timing
------

code exceeds the trip crossing time after edge 0, times 8 MHz, by between 1 and 2 counts (1.5 on average). trip needs one clock to reach the synchroniser's first flop, one more for the second, and the capture loads the count register one clock later. For a crossing at 160.32 counts the code is 162. Between the clock and rst_sw at the channel's pin the bridges add their set delays (50 ps in adc_bridge, 200 ps in d_cosim and the 2 ns dac_bridge edge), plus up to one time step, because adc_bridge switches at the first time point past its threshold and does not interpolate the crossing. All of it is far below a count.

Traps
-----

ngspice lowercases quoted strings on .model lines (only a `file=` path keeps its case), and it never expands `$ROOT` there. An absolute path in sim_args therefore breaks as soon as it contains a capital letter. We name a lowercase link in the run folder instead and make it from the .control block, where `setcs` keeps the case and does expand environment variables.

A .vvp that cannot be opened only prints `Unable to open input file` and two warnings about mismatched XSPICE/co-simulator port counts. The outputs then stay at 0, and in our runs the transient sometimes hung. ngspice 45 does expand environment variables in `.include` paths and exits at once when the variable or the file is missing, so the deck includes lpw_control.inc from build/cosim to fail early.

d_cosim takes the Verilog ports in declaration order, inputs before outputs, and each vector most significant bit first. A single port must not exceed 32 bits, because the Icarus shim passes one 32-bit word per port.

An adc_bridge with in_low below in_high reports x between the thresholds. Verilog counts 0 to x and x to 1 as rising edges, so a clock edge through that band would clock the design twice. Both thresholds are therefore set to vddd/2.

The d_cosim outputs start at 0, and the operating point is solved before the Verilog reset acts. rst_sw and sleep are low in the .op and rise 0.3 ns into the transient, so the channel starts from an awake operating point and goes to sleep at once. A bench must not measure anything that depends on that first state. Measuring a conversion that follows a full reset after an earlier conversion avoids it, and so does measuring sleep after the channel has settled asleep.

rst_n must be held low at the start of the transient (the channel bench holds it for 200 ns). When it is high from the operating point on, Verilog never sees a falling edge on rst_n, the flops stay at x, and since an output that never changes is never sent, rst_sw, boost_sw and sleep stay at 0 for the whole run.

The Verilog run cannot be restarted inside one ngspice process. After `reset` and a second `tran`, d_cosim prints `This VVP simulation has already run and can not be reused` and the XSPICE port-count warnings, and the outputs stay at 0. A bench therefore runs one transient per process (the sleep bench puts its phases one after another in a single transient, and the model bench starts one process a light level).

The defaults of d_cosim `delay`, adc_bridge `rise_delay` and `fall_delay` and dac_bridge `t_rise` and `t_fall` are all 1 ns, which would shift every edge by a few ns. They are set explicitly.

In the .control block `>` redirects output, so comparisons in `let` use `gt`.

In Icarus 13, `$isunknown` returns 1 for any operand wider than 32 bits. The testbench compares the XOR reduction with x instead.
