* channel surroundings: lipwmfront and lpw_control with photodiode, bias, clock and controls
* the deck defines light(t), the diode current in A

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* photodiode: 1 pF, photocurrent and dark current, the two adding up to light(time)
cpd pd 0 1p
bdark pd 0 i=1p*pow(2,(temper-27)/8)
bphoto pd 0 i=light(time) - 1p*pow(2,(temper-27)/8)

* bias reference through 1 GOhm
ibias ibias 0 50n
rbias ibias 0 1g

* 8 MHz clock and controls through 1 kOhm with 2 ns edges
vclock clk_src 0 pulse(0 {vddd} 0 2n 2n 60.5n 125n)
rclock clk_src clk 1k
vreset rst_n_src 0 pwl(0 0 200n 0 202n {vddd})
rreset rst_n_src rst_n 1k
vstart start_src 0 {vddd}
rstart start_src start 1k

* analog channel, its control inputs through 1 kOhm
xdut vdda vss pd ibias rst_sw boost_sw sleep trip lipwmfront
rrst rst_sw_logic rst_sw 1k
rboost boost_sw_logic boost_sw 1k
rsleep sleep_logic sleep 1k

* controller in Icarus
.include benches/include/control_cosim.inc

* synchroniser input
ctrip trip 0 5f

