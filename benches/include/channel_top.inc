* lipwmfront as it wires lpw_core and lpw_driver, placed at the top of the bench so that the
* core's inner nets can be probed in its extracted netlist (xcore.xswitch.mid, xcore.vc)
* nodes: vdda vss pd ibias rst_sw boost_sw sleep trip
xcore vdda vss pd pd ibias rst rst_b boost boost_b sleep_core sleep_core_b trip lpw_core
xdriver vdda vss rst_sw boost_sw sleep rst rst_b boost boost_b sleep_core sleep_core_b lpw_driver
cwire_rst rst vss 5f
cwire_rst_b rst_b vss 3f
cwire_boost boost vss 3f
cwire_boost_b boost_b vss 3f
cwire_sleep sleep_core vss 5f
cwire_sleep_b sleep_core_b vss 5f
