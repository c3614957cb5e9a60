* held copy of the channel for the detector's trip level, and a step guard around that level
* The held copy is in the netlist only while held is 1. A deck sweeps it, then sets held to 0 and
* guard_level to the level found, and reloads, so its transients carry one channel.
.param held=1
.param guard_level=-1

.if (held == 1)
vhold pd_held 0 0.3
ibias_held ibias_held 0 50n
rbias_held ibias_held 0 1g
vrst_held rst_held 0 0
vboost_held boost_held 0 0
vsleep_held sleep_held 0 0
xcore_held vdda vss pd_held pd_held ibias_held rst_h rst_b_h boost_h boost_b_h sleep_h sleep_b_h trip_held lpw_core
xdriver_held vdda vss rst_held boost_held sleep_held rst_h rst_b_h boost_h boost_b_h sleep_h sleep_b_h lpw_driver
cwire_rst_held rst_h vss 5f
cwire_rst_b_held rst_b_h vss 3f
cwire_boost_held boost_h vss 3f
cwire_boost_b_held boost_b_h vss 3f
cwire_sleep_held sleep_h vss 5f
cwire_sleep_b_held sleep_b_h vss 5f
ctrip_held trip_held 0 5f
.endif

* step guard, off the circuit: while pd is within 1 mV below and 1.2 mV above the trip level, a
* behavioural probe of pd swings a 1 pF capacitor through a sine of 100 uV of pd. ngspice's
* truncation error control then takes steps of a few uV of pd there. A long step across the
* detector's snap otherwise lands on the tripped branch early or stops the solver.
bguard guard 0 v = (v(pd) > guard_level - 1m && v(pd) < guard_level + 1.2m)
+ ? sin(6.283185*(v(pd) - guard_level)/100u) : 0
cguard guard 0 1p
