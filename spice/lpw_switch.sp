* lpw_switch: reset switch between vc and pd, with a guarded middle node
.subckt lpw_switch pd vc rst vdda vss
* short devices, because the threshold peaks at minimum L in this kit and keeps the off leakage low
* W of 0.5 um for R_on near 120 kOhm each at the slow corner with pd at 0.5 V
xmpd pd rst mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvc mid rst vc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* middle node to vdda while the pair is off
* then the pd-side device sees a negative gate-source voltage of V(pd)
* 0.5 um long, because a short one leaked about 0.3 nA into the closed switch in sleep at ff
xmguard mid rst vdda vdda sg13_lv_pmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lpw_switch
