* lpw_core: sense, switch, mirror and detector
.subckt lpw_core vdda vss pd pd_gate ibias rst boost boost_b trip
xsense pd_gate vc vss lpw_sense
xswitch pd vc rst vdda vss lpw_switch
xmirror vdda vss ibias vc boost boost_b starve lpw_mirror
xdetector vdda vss vc starve trip lpw_detector

.ends lpw_core
