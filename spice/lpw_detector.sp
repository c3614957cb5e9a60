* lpw_detector: starved first stage, starved Schmitt stage and a buffer, vc to trip
.subckt lpw_detector vdda vss vc starve bias rst_b trip
* first stage, starved by one mirror unit (about 50 nA from starve)
* wide short NMOS, so it trips near 0.25 V at typical, just above vc's resting level
* and still leaks under a tenth of the starving current at vc = 0 when fast and hot
xmp1 out1 vc starve vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 out1 vc n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* held while rst is high (rst_b low): the footer opens the first stage and out1 goes to vdda,
* so snap and trip are low and no stage idles at mid-rail while vc sits at its threshold
xmnr n1 rst_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpr out1 rst_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Schmitt stage, out1 to snap, with its hysteresis on the falling side of out1
* source on the mirror's gate line: one unit's current (about 50 nA) at every corner, so the stage
* draws no more while out1 crawls down, and nothing in sleep, when the gate line is at vdda
xms_src hs bias vdda vdda sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* out1 gates the source off while it is high, in reset, sleep and most of the integration
xms_p1 sx out1 hs vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms_p2 snap out1 sx vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stacked, so that its drain pulls less on it than on one short device and snap does not hang at
* mid-rail once xms_p2 carries the whole source current
xms_n1 ns out1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms_n2 snap out1 ns vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
* feedback: while snap is low it drains the source's current from sx, so xms_p2 stays off until
* out1 is near 0.25 V; as snap rises it lets go, and the whole current turns into snap
* long, so that sx sits a few hundred mV up and the threshold on out1 stays above vss
xms_fb sx snap vss vdda sg13_lv_pmos w=0.15u l=2u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* buffer into the synchroniser's flop; its gain turns snap's rise of about 100 ns into a
* nanosecond edge
* off in sleep: the stacked NMOS pair of the first inverter and the long PMOS of the second
xmb1_p snap_b snap vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb1_na snap_b snap b1_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb1_nb b1_stack snap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb2_p trip snap_b vdda vdda sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2_n trip snap_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lpw_detector
