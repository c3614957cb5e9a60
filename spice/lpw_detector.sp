* lpw_detector: current-starved two-inverter detector, vc to trip, held while rst is high
.subckt lpw_detector vdda vss vc starve rst_b trip
* first stage, starved by one mirror unit (about 50 nA from starve)
* wide short NMOS, so it trips near 0.25 V at typical, just above vc's resting level
* and still leaks under a tenth of the starving current at vc = 0 when fast and hot
xmp1 out1 vc starve vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 out1 vc n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* held while rst is high (rst_b low): the footer opens the first stage and out1 goes to vdda,
* so trip is low and no stage idles at mid-rail while vc sits at its threshold before the boost
xmnr n1 rst_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpr out1 rst_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second stage, starved on its NMOS side by a long device, so that while out1 crawls through
* mid-rail the stage passes a few microamps at most
xmp2 trip out1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 trip out1 n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2s n2 vdda vss vss sg13_lv_nmos w=0.15u l=4u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lpw_detector
