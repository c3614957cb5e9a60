# lpw_control timing constraints
current_design lpw_control

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# trip comes from the analog detector through a two-flop synchroniser, and
# rst_n clears the reset synchroniser, which releases it. Both are asynchronous,
# so we drop their hold check and only bound the wire to a quarter period,
# measured without clock latency. The zero input delay just ties them to clk,
# so that no endpoint is left unclocked.
set asynchronous_inputs [get_ports {trip rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay [expr {0.25 * $clk_period}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

set clocked_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni {trip rst_n}} {
    lappend clocked_inputs $port
  }
}

# I/O budget
# start comes from, and the results go to, logic on the same 8 MHz clock, and
# the switch drives feed lpw_driver. We give the outside a fifth of the period
# each way, which still leaves 75 ns for the 16-bit count and compare. The
# minimum of zero lets the outside flops change right after the edge.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk $clocked_inputs
set_input_delay -min 0.0 -clock clk $clocked_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# clk_req follows start through gates alone, so the budget above times it as a
# path from input to output. The gated clocks need no clocks of their own: STA
# carries clk through the kit's gate cells and checks each gate's enable against it.
