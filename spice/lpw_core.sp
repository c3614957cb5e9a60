* lpw_core: sense, switch, mirror and detector
.subckt lpw_core vdda vss pd pd_gate ibias rst rst_b boost boost_b sleep sleep_b trip
xsense pd_gate vc vss lpw_sense
xswitch pd vc rst vdda vss lpw_switch
xmirror vdda vss ibias gate vc boost boost_b sleep sleep_b starve lpw_mirror
xdetector vdda vss vc starve rst_b trip lpw_detector

.ends lpw_core
