* vf_dicedfs_1 release of SET_B near the edges of CLK, with D = 0
* ============================================================================
* dicedfs_release.sp  Release of SET_B near each clock edge
* ============================================================================
* signoff supplies the models, the temperature, vdd and the cell.

VDD   vdd  0  {vdd}
VD    d    0  0
VCLK  clk  0  PWL(0 0  10n 0  10.1n {vdd}  20n {vdd}  20.1n 0  30n 0  30.1n {vdd})

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* Every copy starts set with SET_B low. CLK rises at 10 ns and 30 ns and
* falls at 20 ns. SET_B rises at
*   xa   8.0 ns   2 ns before the first rising edge, which loads 0
*   xb  10.5 ns   after the rising edge, Q holds 1 until 30 ns
*   xc  19.5 ns   before the falling edge, Q holds 1 until 30 ns
*   xd  20.5 ns   after the falling edge, Q holds 1 until 30 ns

VSA   sba  0  PWL(0 0   8n 0   8.1n {vdd})
VSB   sbb  0  PWL(0 0  10.5n 0  10.6n {vdd})
VSC   sbc  0  PWL(0 0  19.5n 0  19.6n {vdd})
VSD   sbd  0  PWL(0 0  20.5n 0  20.6n {vdd})
XA    qa   d  clk  sba  vdd  0  vf_dicedfs_1
XB    qb   d  clk  sbb  vdd  0  vf_dicedfs_1
XC    qc   d  clk  sbc  vdd  0  vf_dicedfs_1
XD    qd   d  clk  sbd  vdd  0  vf_dicedfs_1

.ic v(xa.mx1)={vdd} v(xa.mx2)=0 v(xa.mx3)={vdd} v(xa.mx4)=0
.ic v(xa.sx1)={vdd} v(xa.sx2)=0 v(xa.sx3)={vdd} v(xa.sx4)=0
.ic v(xb.mx1)={vdd} v(xb.mx2)=0 v(xb.mx3)={vdd} v(xb.mx4)=0
.ic v(xb.sx1)={vdd} v(xb.sx2)=0 v(xb.sx3)={vdd} v(xb.sx4)=0
.ic v(xc.mx1)={vdd} v(xc.mx2)=0 v(xc.mx3)={vdd} v(xc.mx4)=0
.ic v(xc.sx1)={vdd} v(xc.sx2)=0 v(xc.sx3)={vdd} v(xc.sx4)=0
.ic v(xd.mx1)={vdd} v(xd.mx2)=0 v(xd.mx3)={vdd} v(xd.mx4)=0
.ic v(xd.sx1)={vdd} v(xd.sx2)=0 v(xd.sx3)={vdd} v(xd.sx4)=0

* levels: a node is at 1 above 90 % of vdd and at 0 below 10 %
.csparam half = {vdd / 2}
.csparam high = {0.9 * vdd}
.csparam low  = {0.1 * vdd}

.control
set num_threads=1
tran 10p 40n

linearize v(qa) v(xa.mx1) v(xa.mx2) v(xa.mx3) v(xa.mx4) v(xa.sx1) v(xa.sx2) v(xa.sx3) v(xa.sx4) v(qb) v(xb.mx1) v(xb.mx2) v(xb.mx3) v(xb.mx4) v(xb.sx1) v(xb.sx2) v(xb.sx3) v(xb.sx4) v(qc) v(xc.mx1) v(xc.mx2) v(xc.mx3) v(xc.mx4) v(xc.sx1) v(xc.sx2) v(xc.sx3) v(xc.sx4) v(qd) v(xd.mx1) v(xd.mx2) v(xd.mx3) v(xd.mx4) v(xd.sx1) v(xd.sx2) v(xd.sx3) v(xd.sx4)

* Q after the first rising edge, at 18 ns with CLK high
let k = 1800
let release_rise_early_q = v(qa)[k] gt half
let release_node_errors = (v(qa)[k] gt low)
let release_node_errors = release_node_errors + (v(xa.mx1)[k] gt low) + (v(xa.mx2)[k] lt high) + (v(xa.mx3)[k] gt low) + (v(xa.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xa.sx1)[k] gt low) + (v(xa.sx2)[k] lt high) + (v(xa.sx3)[k] gt low) + (v(xa.sx4)[k] lt high)

* Q held at 29 ns with CLK low: slave still set, master open to D = 0
let k = 2900
let release_rise_late_q_held = v(qb)[k] gt half
let release_fall_early_q_held = v(qc)[k] gt half
let release_fall_late_q_held = v(qd)[k] gt half
let release_node_errors = release_node_errors + (v(qb)[k] lt high) + (v(qc)[k] lt high) + (v(qd)[k] lt high)
let release_node_errors = release_node_errors + (v(xb.mx1)[k] gt low) + (v(xb.mx2)[k] lt high) + (v(xb.mx3)[k] gt low) + (v(xb.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xb.sx1)[k] lt high) + (v(xb.sx2)[k] gt low) + (v(xb.sx3)[k] lt high) + (v(xb.sx4)[k] gt low)
let release_node_errors = release_node_errors + (v(xc.mx1)[k] gt low) + (v(xc.mx2)[k] lt high) + (v(xc.mx3)[k] gt low) + (v(xc.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xc.sx1)[k] lt high) + (v(xc.sx2)[k] gt low) + (v(xc.sx3)[k] lt high) + (v(xc.sx4)[k] gt low)
let release_node_errors = release_node_errors + (v(xd.mx1)[k] gt low) + (v(xd.mx2)[k] lt high) + (v(xd.mx3)[k] gt low) + (v(xd.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xd.sx1)[k] lt high) + (v(xd.sx2)[k] gt low) + (v(xd.sx3)[k] lt high) + (v(xd.sx4)[k] gt low)

* Q after the next rising edge, at 38 ns with CLK high
let k = 3800
let release_rise_late_q_next = v(qb)[k] gt half
let release_fall_early_q_next = v(qc)[k] gt half
let release_fall_late_q_next = v(qd)[k] gt half
let release_node_errors = release_node_errors + (v(qb)[k] gt low) + (v(qc)[k] gt low) + (v(qd)[k] gt low)
let release_node_errors = release_node_errors + (v(xb.mx1)[k] gt low) + (v(xb.mx2)[k] lt high) + (v(xb.mx3)[k] gt low) + (v(xb.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xb.sx1)[k] gt low) + (v(xb.sx2)[k] lt high) + (v(xb.sx3)[k] gt low) + (v(xb.sx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xc.mx1)[k] gt low) + (v(xc.mx2)[k] lt high) + (v(xc.mx3)[k] gt low) + (v(xc.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xc.sx1)[k] gt low) + (v(xc.sx2)[k] lt high) + (v(xc.sx3)[k] gt low) + (v(xc.sx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xd.mx1)[k] gt low) + (v(xd.mx2)[k] lt high) + (v(xd.mx3)[k] gt low) + (v(xd.mx4)[k] lt high)
let release_node_errors = release_node_errors + (v(xd.sx1)[k] gt low) + (v(xd.sx2)[k] lt high) + (v(xd.sx3)[k] gt low) + (v(xd.sx4)[k] lt high)

print release_rise_early_q
print release_rise_late_q_held
print release_rise_late_q_next
print release_fall_early_q_held
print release_fall_early_q_next
print release_fall_late_q_held
print release_fall_late_q_next
print release_node_errors
.endc

.end
