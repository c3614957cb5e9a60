* lpw_sense: common-source sensing transistor, gate on pd, drain on vc
.subckt lpw_sense pd_gate vc vss
* L at minimum for the highest threshold, so pd stays near 0.15 V at the trip when fast and hot
* W of 3.5 um keeps it in weak inversion at I_RST too (g_m/I_D at least 0.87 of its I_INT value)
xmsense vc pd_gate vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1
+ as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends lpw_sense
