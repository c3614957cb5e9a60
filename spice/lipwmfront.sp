* lipwmfront: analog channel, core and control drivers
.subckt lipwmfront vdda vss pd ibias rst_sw boost_sw sleep trip
xcore vdda vss pd pd ibias rst rst_b boost boost_b sleep_core sleep_core_b trip lpw_core
xdriver vdda vss rst_sw boost_sw sleep rst rst_b boost boost_b sleep_core sleep_core_b lpw_driver

* estimated wire loads
cwire_rst rst vss 5f
cwire_rst_b rst_b vss 3f
cwire_boost boost vss 3f
cwire_boost_b boost_b vss 3f
cwire_sleep sleep_core vss 5f
cwire_sleep_b sleep_core_b vss 5f
.ends lipwmfront
