* test case written in the form of a Magic extraction of lpw_core
.subckt lpw_core vdda vss pd pd_gate vc
X0 vc pd_gate vss vss sg13_lv_nmos ad=1.19p pd=7.68u as=1.19p ps=7.68u w=3.5u l=0.13u
Cw0 pd vss 4.5e-16
Cw1 pd vc 2.0f
Cw2 vc vdda 1.5e-15
C3 pd_gate vss 820a
.ends
