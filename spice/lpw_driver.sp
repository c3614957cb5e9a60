* lpw_driver: buffers for rst, boost and sleep, both polarities of each
.subckt lpw_driver vdda vss rst_sw boost_sw sleep_in rst rst_b boost boost_b sleep sleep_b
* A device that is off in sleep is a stacked pair of short NMOS or a 0.5 um PMOS, because in
* this kit a longer NMOS leaks more (its threshold peaks at minimum length) and a longer PMOS less.

* rst_b: sleep forces the reset, so the switch stays closed whatever rst_sw does
xmp1a rst_or rst_sw vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1b rst_b sleep_in rst_or vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1a rst_b rst_sw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1b rst_b sleep_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rst, high in sleep
xmp2 rst rst_b vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2a rst rst_b rst_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2b rst_stack rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost_b, high in sleep
xmp3 boost_b boost_sw vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3a boost_b boost_sw boost_b_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3b boost_b_stack boost_sw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost, low in sleep
xmp4 boost boost_b vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn4 boost boost_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sleep_b, low in sleep
xmp5 sleep_b sleep_in vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn5 sleep_b sleep_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sleep, high in sleep
xmp6 sleep sleep_b vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn6a sleep sleep_b sleep_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn6b sleep_stack sleep_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lpw_driver
