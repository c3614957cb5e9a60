# Power of the routed lpw_control with the activity of one simulated window
foreach name {POWER_LIBERTY POWER_RESULTS POWER_VCD POWER_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "power.tcl: $name is not set"
  }
}

read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_RESULTS)/6_final.v
link_design lpw_control
read_sdc $::env(POWER_RESULTS)/6_final.sdc
read_spef $::env(POWER_RESULTS)/6_final.spef

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
