* lpw_mirror: switched-ratio PMOS mirror, I_INT always on, I_RST while boost
.subckt lpw_mirror vdda vss ibias gate vc boost boost_b sleep sleep_b starve
* units: W 4 um, L 4 um, 16 um2 of gate for sigma(ratio) under 3.4 %
* and weak inversion at 50 nA, so the gate line recovers with tau near 1 us

* reference diode
xmref gate gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integration leg, always on
xmint vc gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* starving leg of the detector, about 50 nA
xmstarve starve gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost legs, 32 units, so I_RST/I_INT = 33 and the trip charge sits near 120 fC
* separate instances, so every unit gets its own mismatch draw
xmboost1 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost2 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost3 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost4 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost5 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost6 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost7 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost8 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost9 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost10 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost11 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost12 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost13 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost14 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost15 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost16 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost17 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost18 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost19 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost20 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost21 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost22 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost23 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost24 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost25 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost26 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost27 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost28 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost29 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost30 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost31 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost32 bst gate vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drain switch of the boost legs
* switched at the drains, not the gate, so the swing keeps its reset level when the current drops
xmbn bst boost vc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp bst boost_b vc vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sleep: the reference pin is cut from the gate line and clamped to vss, so a reference that
* keeps sinking draws from vss, and the gate line goes to vdda, so every leg is off
* transmission gate, because the gate line sits 0.5 to 1 V up, where one device alone runs out of drive
* It sees all of vdda in sleep and carries only the reference, so the NMOS is a stacked pair and
* the PMOS long, as in lpw_driver.
xmpass_na ibias sleep_b pass_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass_nb pass_stack sleep_b gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass_p ibias sleep gate vdda sg13_lv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wide enough to take 50 nA from vss with the pin within a few mV of it
xmclamp ibias sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long, so its leakage into the gate line while awake stays far below the reference
xmgate_off gate sleep_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vc to vss in sleep, so pd sits near 0 V through the closed switch and no oxide sees more than vdda
xmvc_off vc sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lpw_mirror
