* lpw_mirror: switched-ratio PMOS mirror, I_INT always on, I_RST while boost
.subckt lpw_mirror vdda vss ibias vc boost boost_b starve
* units: W 4 um, L 4 um, 16 um2 of gate for sigma(ratio) under 3.4 %
* and weak inversion at 50 nA, so the gate line recovers with tau near 1 us

* reference diode
xmref ibias ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integration leg, always on
xmint vc ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* starving leg of the detector, about 50 nA
xmstarve starve ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost legs, 32 units, so I_RST/I_INT = 33 and the trip charge sits near 120 fC
* separate instances, so every unit gets its own mismatch draw
xmboost1 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost2 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost3 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost4 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost5 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost6 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost7 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost8 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost9 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost10 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost11 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost12 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost13 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost14 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost15 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost16 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost17 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost18 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost19 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost20 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost21 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost22 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost23 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost24 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost25 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost26 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost27 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost28 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost29 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost30 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost31 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost32 bst ibias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drain switch of the boost legs
* switched at the drains, not the gate, so the swing keeps its reset level when the current drops
xmbn bst boost vc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp bst boost_b vc vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lpw_mirror
