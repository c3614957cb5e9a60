* lpw_detector: current-starved inverter and a fast second inverter, vc to trip
.subckt lpw_detector vdda vss vc starve rst_b trip
* first stage, starved by one mirror unit
* wide short NMOS, so it trips near 0.25 V at typical, just above vc's resting level
* and still leaks under a tenth of the starving current at vc = 0 when fast and hot
xmp1 out1 vc starve vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 out1 vc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage, fast edge into the synchroniser
xmp2 trip out1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 trip out1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lpw_detector
