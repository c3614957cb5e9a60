* held copy of the channel in integration, pd from the swept source vhold
vhold pd_held 0 0.3
ibias_held ibias_held 0 50n
rbias_held ibias_held 0 1g
vrst_held rst_held 0 0
vboost_held boost_held 0 0
vsleep_held sleep_held 0 0
xcore_held vdda vss pd_held pd_held ibias_held rst_h rst_b_h boost_h boost_b_h sleep_h sleep_b_h trip_held lpw_core
xdriver_held vdda vss rst_held boost_held sleep_held rst_h rst_b_h boost_h boost_b_h sleep_h sleep_b_h lpw_driver
cwire_rst_held rst_h vss 5f
cwire_boost_held boost_h vss 3f
cwire_boost_b_held boost_b_h vss 3f
cwire_rst_b_held rst_b_h vss 3f
cwire_sleep_held sleep_h vss 5f
cwire_sleep_b_held sleep_b_h vss 5f
ctrip_held trip_held 0 5f
