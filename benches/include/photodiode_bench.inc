* bench surroundings of the analog channel
* photodiode, bias reference and control inputs; the measured conversion
* follows a first conversion and a full reset

.param iin=1n
.param treset=16u
.param tgap=125n
* boost only for the last part of each reset, as lpw_control drives it
.param tboost=5u
.param qmax=170f
.param tconv1={1.5*qmax/iin}
.param tedge0={treset+tconv1+treset}

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* photodiode: 1 pF, photocurrent and dark current, the two adding up to iin
cpd pd 0 1p
bdark pd 0 i=1p*pow(2,(temper-27)/8)
bphoto pd 0 i=iin-1p*pow(2,(temper-27)/8)

* bias reference through 1 GOhm
ibias ibias 0 50n
rbias ibias 0 1g

* controls through 1 kOhm with 2 ns edges
vrst rst_src 0 pwl(0 {vddd} {treset} {vddd} {treset+2n} 0 {treset+tconv1} 0
+ {treset+tconv1+2n} {vddd} {tedge0} {vddd} {tedge0+2n} 0)
vboost boost_src 0 pwl(0 0 {treset-tboost} 0 {treset-tboost+2n} {vddd} {treset+tgap} {vddd}
+ {treset+tgap+2n} 0 {tedge0-tboost} 0 {tedge0-tboost+2n} {vddd} {tedge0+tgap} {vddd} {tedge0+tgap+2n} 0)
vsleep sleep_src 0 0
rrst rst_src rst_sw 1k
rboost boost_src boost_sw 1k
rsleep sleep_src sleep 1k

.include benches/include/channel_top.inc

* synchroniser input of the controller
ctrip trip 0 5f

.csparam vhalf={vdd/2}
.csparam vdhalf={vddd/2}
