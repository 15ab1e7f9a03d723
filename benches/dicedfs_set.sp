* vf_dicedfs_1 set by SET_B with CLK low and with CLK high
* ============================================================================
* dicedfs_set.sp  Asynchronous set of vf_dicedfs_1
* ============================================================================
* signoff supplies the models, the temperature, vdd and the cell.

VDD   vdd   0  {vdd}
VDDL  vddl  0  {vdd}
VD    d     0  0
VSET  setb  0  PWL(0 {vdd}  2n {vdd}  2.1n 0  22n 0  22.1n {vdd})

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* Every copy holds 0 with D = 0, so D works against the set. SET_B is low
* from 2 ns to 22 ns. xe is set with CLK low and sees a rising edge at 15 ns
* while SET_B is still low. xl has its own supply, to measure the current it
* draws while held in set with CLK low.

VCL   clkl  0  0
VCH   clkh  0  {vdd}
VCE   clke  0  PWL(0 0  15n 0  15.1n {vdd})
XL    ql    d  clkl  setb  vddl  0  vf_dicedfs_1
XH    qh    d  clkh  setb  vdd  0  vf_dicedfs_1
XE    qe    d  clke  setb  vdd  0  vf_dicedfs_1

.ic v(xl.mx1)=0 v(xl.mx2)={vdd} v(xl.mx3)=0 v(xl.mx4)={vdd}
.ic v(xl.sx1)=0 v(xl.sx2)={vdd} v(xl.sx3)=0 v(xl.sx4)={vdd}
.ic v(xh.mx1)=0 v(xh.mx2)={vdd} v(xh.mx3)=0 v(xh.mx4)={vdd}
.ic v(xh.sx1)=0 v(xh.sx2)={vdd} v(xh.sx3)=0 v(xh.sx4)={vdd}
.ic v(xe.mx1)=0 v(xe.mx2)={vdd} v(xe.mx3)=0 v(xe.mx4)={vdd}
.ic v(xe.sx1)=0 v(xe.sx2)={vdd} v(xe.sx3)=0 v(xe.sx4)={vdd}

* levels: a node is at 1 above 90 % of vdd and at 0 below 10 %
.csparam half = {vdd / 2}
.csparam high = {0.9 * vdd}
.csparam low  = {0.1 * vdd}

.control
set num_threads=1
tran 10p 30n

* SET_B to Q, 50 % to 50 %
meas tran setb_q_clk0 trig v(setb) val=$&half fall=1 targ v(ql) val=$&half rise=1
meas tran setb_q_clk1 trig v(setb) val=$&half fall=1 targ v(qh) val=$&half rise=1

* SET_B rising to the delayed copy back above VDD/2, after which a short
* SET_B pulse is filtered again
meas tran filter_reset trig v(setb) val=$&half rise=1 targ v(xl.late) val=$&half rise=1

* supply current held in set with CLK low and D = 0, negative as it leaves vddl
meas tran set_clk0_supply avg i(vddl) from=18n to=21n

linearize v(ql) v(xl.mx1) v(xl.mx2) v(xl.mx3) v(xl.mx4) v(xl.sx1) v(xl.sx2) v(xl.sx3) v(xl.sx4) v(qh) v(xh.mx1) v(xh.mx2) v(xh.mx3) v(xh.mx4) v(xh.sx1) v(xh.sx2) v(xh.sx3) v(xh.sx4) v(qe) v(xe.mx1) v(xe.mx2) v(xe.mx3) v(xe.mx4) v(xe.sx1) v(xe.sx2) v(xe.sx3) v(xe.sx4)

* set state at 21.5 ns, SET_B still low
let k = 2150
let set_clk0_slave_errors  = (v(ql)[k] lt high) + (v(xl.sx1)[k] lt high) + (v(xl.sx2)[k] gt low) + (v(xl.sx3)[k] lt high) + (v(xl.sx4)[k] gt low)
let set_clk0_master_errors = (v(xl.mx1)[k] lt high) + (v(xl.mx2)[k] gt low) + (v(xl.mx3)[k] lt high) + (v(xl.mx4)[k] gt low)
let set_clk1_slave_errors  = (v(qh)[k] lt high) + (v(xh.sx1)[k] lt high) + (v(xh.sx2)[k] gt low) + (v(xh.sx3)[k] lt high) + (v(xh.sx4)[k] gt low)
let set_clk1_master_errors = (v(xh.mx1)[k] lt high) + (v(xh.mx2)[k] gt low) + (v(xh.mx3)[k] lt high) + (v(xh.mx4)[k] gt low)
let set_edge_errors = (v(qe)[k] lt high) + (v(xe.sx1)[k] lt high) + (v(xe.sx2)[k] gt low) + (v(xe.sx3)[k] lt high) + (v(xe.sx4)[k] gt low)
let set_edge_errors = set_edge_errors + (v(xe.mx1)[k] lt high) + (v(xe.mx2)[k] gt low) + (v(xe.mx3)[k] lt high) + (v(xe.mx4)[k] gt low)

* Q still 1 at 29.5 ns, after the release and with no rising edge since
let k = 2950
let set_clk0_q_released = v(ql)[k] gt half
let set_clk1_q_released = v(qh)[k] gt half

print set_clk0_slave_errors
print set_clk0_master_errors
print set_clk1_slave_errors
print set_clk1_master_errors
print set_edge_errors
print set_clk0_q_released
print set_clk1_q_released
.endc

.end
