* sense_op: operating point of the sensing transistor at I_INT and I_RST
.include spice/lpw_sense.sp

* nominal leg currents: one mirror unit, and the ratio of units in reset
.param iint=50n
.param ratio=33

* supplies
vss vss 0 0

* diode-connected through its own ports, as in reset
iint vss vc_int {iint}
xint vc_int vc_int vss lpw_sense
irst vss vc_rst {ratio*iint}
xrst vc_rst vc_rst vss lpw_sense

.csparam iint={iint}
.csparam irst={ratio*iint}

.control
set num_threads=1
op
let vgs_int = v(vc_int)
let vgs_rst = v(vc_rst)

* g_m/I_D as d ln(I)/dV_GS over a 1 % step
alter iint dc = iint*1.01
alter irst dc = irst*1.01
op
let gmid_int = ln(1.01)/(v(vc_int) - op1.vgs_int)
let gmid_rst = ln(1.01)/(v(vc_rst) - op1.vgs_rst)
let gmid_ratio = gmid_rst/gmid_int
let vgs_int_mv = 1000*op1.vgs_int
let vgs_rst_mv = 1000*op1.vgs_rst
print gmid_int gmid_rst gmid_ratio vgs_int_mv vgs_rst_mv
.endc
.end
