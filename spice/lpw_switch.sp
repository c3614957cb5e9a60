* lpw_switch: reset switch between vc and pd, with a held middle node
.subckt lpw_switch pd vc rst gate vdda vss
* minimum L, because the threshold peaks there in this kit and keeps the off leakage low
* pd side at 0.2 um, the narrow-width minimum of its off current: 1.5 pA at pd's trip level at ff;
* the pair is still near 140 kOhm at ss with pd at its reset level
xmpd pd rst mid vss sg13_lv_nmos w=0.2u l=0.13u ng=1
+ as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmvc mid rst vc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* middle-node holder
* the follower keeps mid 0.26 to 0.42 V above pd, so pd stays xmpd's source over the whole ramp
* while its drain sees a few hundred mV instead of vdda; off in reset, with mid joined to pd
* 2 nA at tt and 4 nA at ff from the mirror's gate line, several times xmvc's off current at ff,
* and nothing in sleep with the gate line at vdda
xmhold mid gate vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfollow vss pd mid vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lpw_switch
