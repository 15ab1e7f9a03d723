* vf_dicedfs_1 captures 0 and 1 on the rising edge of CLK
* ============================================================================
* dicedfs_capture.sp  Capture of 0 and 1 by vf_dicedfs_1
* ============================================================================
* signoff supplies the models, the temperature, vdd and the cell.

VDD   vdd  0  {vdd}
VCLK  clk  0  PWL(0 0  5n 0  5.1n {vdd})

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* x0 holds 1 and captures 0, x1 holds 0 and captures 1. D turns over 2 ns
* after the edge, so the checks at 11.5 ns also show that the master is
* closed while CLK is high.

VD0   d0   0  PWL(0 0     7n 0     7.1n {vdd})
VD1   d1   0  PWL(0 {vdd} 7n {vdd} 7.1n 0)
X0    q0   d0  clk  vdd  vdd  0  vf_dicedfs_1
X1    q1   d1  clk  vdd  vdd  0  vf_dicedfs_1

* master follows D while CLK is low, slave holds the old Q
.ic v(x0.mx1)=0     v(x0.mx2)={vdd} v(x0.mx3)=0     v(x0.mx4)={vdd}
.ic v(x0.sx1)={vdd} v(x0.sx2)=0     v(x0.sx3)={vdd} v(x0.sx4)=0
.ic v(x1.mx1)={vdd} v(x1.mx2)=0     v(x1.mx3)={vdd} v(x1.mx4)=0
.ic v(x1.sx1)=0     v(x1.sx2)={vdd} v(x1.sx3)=0     v(x1.sx4)={vdd}

* levels: a node is at 1 above 90 % of vdd and at 0 below 10 %
.csparam half = {vdd / 2}
.csparam high = {0.9 * vdd}
.csparam low  = {0.1 * vdd}

.control
set num_threads=1
tran 10p 12n

* CLK to Q, 50 % to 50 %
meas tran clk_q_fall trig v(clk) val=$&half rise=1 targ v(q0) val=$&half fall=1
meas tran clk_q_rise trig v(clk) val=$&half rise=1 targ v(q1) val=$&half rise=1

linearize v(q0) v(x0.mx1) v(x0.mx2) v(x0.mx3) v(x0.mx4) v(x0.sx1) v(x0.sx2) v(x0.sx3) v(x0.sx4) v(q1) v(x1.mx1) v(x1.mx2) v(x1.mx3) v(x1.mx4) v(x1.sx1) v(x1.sx2) v(x1.sx3) v(x1.sx4)

* old Q just before the edge
let k = 450
let capture_0_errors = v(q0)[k] lt high
let capture_1_errors = v(q1)[k] gt low

* captured value with CLK high and D turned over
let k = 1150
let capture_0_errors = capture_0_errors + (v(q0)[k] gt low)
let capture_0_errors = capture_0_errors + (v(x0.mx1)[k] gt low) + (v(x0.mx2)[k] lt high) + (v(x0.mx3)[k] gt low) + (v(x0.mx4)[k] lt high)
let capture_0_errors = capture_0_errors + (v(x0.sx1)[k] gt low) + (v(x0.sx2)[k] lt high) + (v(x0.sx3)[k] gt low) + (v(x0.sx4)[k] lt high)
let capture_1_errors = capture_1_errors + (v(q1)[k] lt high)
let capture_1_errors = capture_1_errors + (v(x1.mx1)[k] lt high) + (v(x1.mx2)[k] gt low) + (v(x1.mx3)[k] lt high) + (v(x1.mx4)[k] gt low)
let capture_1_errors = capture_1_errors + (v(x1.sx1)[k] lt high) + (v(x1.sx2)[k] gt low) + (v(x1.sx3)[k] lt high) + (v(x1.sx4)[k] gt low)

print capture_0_errors
print capture_1_errors
.endc

.end
