* switch_leakage: off current of the switch's pd-side device against its length
* gate and bulk at 0, drain on the middle node at vdda, source at pd's trip level

.param vsource=0.154
.param width=0.5u

vdda vdda 0 {vdd}
vsource source 0 {vsource}

* one device a length, each source through its own ammeter
xm0p13 vdda 0 s0p13 0 sg13_lv_nmos w={width} l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm0p13 s0p13 source 0
xm0p2 vdda 0 s0p2 0 sg13_lv_nmos w={width} l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm0p2 s0p2 source 0
xm0p3 vdda 0 s0p3 0 sg13_lv_nmos w={width} l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm0p3 s0p3 source 0
xm0p5 vdda 0 s0p5 0 sg13_lv_nmos w={width} l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm0p5 s0p5 source 0
xm1 vdda 0 s1 0 sg13_lv_nmos w={width} l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm1 s1 source 0
xm2 vdda 0 s2 0 sg13_lv_nmos w={width} l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm2 s2 source 0
xm4 vdda 0 s4 0 sg13_lv_nmos w={width} l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vm4 s4 source 0

.control
set num_threads=1
op
* current out of the drain into pd's side, in pA
let leak_l0p13_pa = 1e12*i(vm0p13)
let leak_l0p2_pa = 1e12*i(vm0p2)
let leak_l0p3_pa = 1e12*i(vm0p3)
let leak_l0p5_pa = 1e12*i(vm0p5)
let leak_l1_pa = 1e12*i(vm1)
let leak_l2_pa = 1e12*i(vm2)
let leak_l4_pa = 1e12*i(vm4)
print leak_l0p13_pa leak_l0p2_pa leak_l0p3_pa leak_l0p5_pa leak_l1_pa leak_l2_pa leak_l4_pa
.endc
.end
