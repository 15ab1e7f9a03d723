* vf_dicedfs_1 with S1 and S2 glitches across the edges of CLK
* ============================================================================
* dicedfs_edge.sp  Set-line glitches across the edges of CLK
* ============================================================================
* signoff supplies the models, the temperature, vdd and the cell.
*
* A glitch on S1 (a SET_B tree glitch) or on S2 (a strike inside the filter)
* must not change what an edge of CLK leaves when CLK falls or rises while it
* lasts. Each copy loads 0 by clocking and then sees a 1.3 ns glitch, longer
* than the widest tree glitch, with one edge of CLK at delta from its start.
* In the first forty copies D stays 0, and every node must end at a stored 0.
* In the second forty D rises to 1 at d_rise. After a falling edge the slave
* and Q must then keep 0 while the transparent master holds 1, and after a
* rising edge every node and Q must hold 1.

VDD   vdd  0  {vdd}

.param start  = 4n
.param width  = 1.3n
.param edge   = 0.1n
.param d_rise = 2n
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e18

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* S1 is driven from SET_B, S2 is forced high through a switch. The falling
* case holds CLK high from the loading edge on, the rising case holds it low
* from 2.5 ns. D rises at d_rise, after the load and before CLK falls in the
* rising case, so the master takes 1 when it opens at 2.5 ns, 1.3 ns before
* the earliest edge under test. BE adds the nodes on the wrong side of VDD/2
* for what the edge leaves, with d_end = 0 for a stored 0 everywhere.

.subckt fall_s1 vdd in out params: delta=0 d_end=0
VC    clk   0  PWL(0 0  1n 0  {1n + edge} {vdd}  {start + delta} {vdd}  {start + delta + edge} 0)
VD    d     0  PWL(0 0  {d_rise} 0  {d_rise + 50p} {d_end * vdd})
VS    setb  0  PWL(0 {vdd}  {start} {vdd}  {start + 50p} 0  {start + width} 0  {start + width + 50p} {vdd})
XF    q  d  clk  setb  vdd  0  vf_dicedfs_1
BE    out  0  V = v(in) + (v(q) > {vdd / 2}) + (v(xf.sx1) > {vdd / 2}) + (v(xf.sx2) < {vdd / 2}) + (v(xf.sx3) > {vdd / 2}) + (v(xf.sx4) < {vdd / 2}) + ((v(xf.mx1) > {vdd / 2}) != {d_end}) + ((v(xf.mx2) > {vdd / 2}) == {d_end}) + ((v(xf.mx3) > {vdd / 2}) != {d_end}) + ((v(xf.mx4) > {vdd / 2}) == {d_end})
.ends

.subckt rise_s1 vdd in out params: delta=0 d_end=0
VC    clk   0  PWL(0 0  1n 0  {1n + edge} {vdd}  2.5n {vdd}  {2.5n + edge} 0  {start + delta} 0  {start + delta + edge} {vdd})
VD    d     0  PWL(0 0  {d_rise} 0  {d_rise + 50p} {d_end * vdd})
VS    setb  0  PWL(0 {vdd}  {start} {vdd}  {start + 50p} 0  {start + width} 0  {start + width + 50p} {vdd})
XF    q  d  clk  setb  vdd  0  vf_dicedfs_1
BE    out  0  V = v(in) + ((v(q) > {vdd / 2}) != {d_end}) + ((v(xf.sx1) > {vdd / 2}) != {d_end}) + ((v(xf.sx2) > {vdd / 2}) == {d_end}) + ((v(xf.sx3) > {vdd / 2}) != {d_end}) + ((v(xf.sx4) > {vdd / 2}) == {d_end}) + ((v(xf.mx1) > {vdd / 2}) != {d_end}) + ((v(xf.mx2) > {vdd / 2}) == {d_end}) + ((v(xf.mx3) > {vdd / 2}) != {d_end}) + ((v(xf.mx4) > {vdd / 2}) == {d_end})
.ends

.subckt fall_s2 vdd in out params: delta=0 d_end=0
VC    clk   0  PWL(0 0  1n 0  {1n + edge} {vdd}  {start + delta} {vdd}  {start + delta + edge} 0)
VD    d     0  PWL(0 0  {d_rise} 0  {d_rise + 50p} {d_end * vdd})
VG    g     0  PWL(0 0  {start} 0  {start + 10p} 1  {start + width} 1  {start + width + 10p} 0)
SF    xf.s2  vdd  g  0  force
XF    q  d  clk  vdd  vdd  0  vf_dicedfs_1
BE    out  0  V = v(in) + (v(q) > {vdd / 2}) + (v(xf.sx1) > {vdd / 2}) + (v(xf.sx2) < {vdd / 2}) + (v(xf.sx3) > {vdd / 2}) + (v(xf.sx4) < {vdd / 2}) + ((v(xf.mx1) > {vdd / 2}) != {d_end}) + ((v(xf.mx2) > {vdd / 2}) == {d_end}) + ((v(xf.mx3) > {vdd / 2}) != {d_end}) + ((v(xf.mx4) > {vdd / 2}) == {d_end})
.ends

.subckt rise_s2 vdd in out params: delta=0 d_end=0
VC    clk   0  PWL(0 0  1n 0  {1n + edge} {vdd}  2.5n {vdd}  {2.5n + edge} 0  {start + delta} 0  {start + delta + edge} {vdd})
VD    d     0  PWL(0 0  {d_rise} 0  {d_rise + 50p} {d_end * vdd})
VG    g     0  PWL(0 0  {start} 0  {start + 10p} 1  {start + width} 1  {start + width + 10p} 0)
SF    xf.s2  vdd  g  0  force
XF    q  d  clk  vdd  vdd  0  vf_dicedfs_1
BE    out  0  V = v(in) + ((v(q) > {vdd / 2}) != {d_end}) + ((v(xf.sx1) > {vdd / 2}) != {d_end}) + ((v(xf.sx2) > {vdd / 2}) == {d_end}) + ((v(xf.sx3) > {vdd / 2}) != {d_end}) + ((v(xf.sx4) > {vdd / 2}) == {d_end}) + ((v(xf.mx1) > {vdd / 2}) != {d_end}) + ((v(xf.mx2) > {vdd / 2}) == {d_end}) + ((v(xf.mx3) > {vdd / 2}) != {d_end}) + ((v(xf.mx4) > {vdd / 2}) == {d_end})
.ends

* ----------------------------------------------------------------------------
* Copies, delta from -0.2 ns to 1.6 ns in steps of 0.2 ns
* ----------------------------------------------------------------------------
* Each copy adds its count of wrong nodes to a chain, so e40 at the end counts
* them over the copies with D = 0 and f40 over those with D rising to 1.

VE    e0   0  0
VF    f0   0  0

Xfs1_0  vdd  e0  e1  fall_s1  delta=-0.2n
Xfs1_1  vdd  e1  e2  fall_s1  delta=0n
Xfs1_2  vdd  e2  e3  fall_s1  delta=0.2n
Xfs1_3  vdd  e3  e4  fall_s1  delta=0.4n
Xfs1_4  vdd  e4  e5  fall_s1  delta=0.6n
Xfs1_5  vdd  e5  e6  fall_s1  delta=0.8n
Xfs1_6  vdd  e6  e7  fall_s1  delta=1.0n
Xfs1_7  vdd  e7  e8  fall_s1  delta=1.2n
Xfs1_8  vdd  e8  e9  fall_s1  delta=1.4n
Xfs1_9  vdd  e9  e10 fall_s1  delta=1.6n

Xrs1_0  vdd  e10 e11 rise_s1  delta=-0.2n
Xrs1_1  vdd  e11 e12 rise_s1  delta=0n
Xrs1_2  vdd  e12 e13 rise_s1  delta=0.2n
Xrs1_3  vdd  e13 e14 rise_s1  delta=0.4n
Xrs1_4  vdd  e14 e15 rise_s1  delta=0.6n
Xrs1_5  vdd  e15 e16 rise_s1  delta=0.8n
Xrs1_6  vdd  e16 e17 rise_s1  delta=1.0n
Xrs1_7  vdd  e17 e18 rise_s1  delta=1.2n
Xrs1_8  vdd  e18 e19 rise_s1  delta=1.4n
Xrs1_9  vdd  e19 e20 rise_s1  delta=1.6n

Xfs2_0  vdd  e20 e21 fall_s2  delta=-0.2n
Xfs2_1  vdd  e21 e22 fall_s2  delta=0n
Xfs2_2  vdd  e22 e23 fall_s2  delta=0.2n
Xfs2_3  vdd  e23 e24 fall_s2  delta=0.4n
Xfs2_4  vdd  e24 e25 fall_s2  delta=0.6n
Xfs2_5  vdd  e25 e26 fall_s2  delta=0.8n
Xfs2_6  vdd  e26 e27 fall_s2  delta=1.0n
Xfs2_7  vdd  e27 e28 fall_s2  delta=1.2n
Xfs2_8  vdd  e28 e29 fall_s2  delta=1.4n
Xfs2_9  vdd  e29 e30 fall_s2  delta=1.6n

Xrs2_0  vdd  e30 e31 rise_s2  delta=-0.2n
Xrs2_1  vdd  e31 e32 rise_s2  delta=0n
Xrs2_2  vdd  e32 e33 rise_s2  delta=0.2n
Xrs2_3  vdd  e33 e34 rise_s2  delta=0.4n
Xrs2_4  vdd  e34 e35 rise_s2  delta=0.6n
Xrs2_5  vdd  e35 e36 rise_s2  delta=0.8n
Xrs2_6  vdd  e36 e37 rise_s2  delta=1.0n
Xrs2_7  vdd  e37 e38 rise_s2  delta=1.2n
Xrs2_8  vdd  e38 e39 rise_s2  delta=1.4n
Xrs2_9  vdd  e39 e40 rise_s2  delta=1.6n

Xfs1_d1_0  vdd  f0  f1  fall_s1  delta=-0.2n d_end=1
Xfs1_d1_1  vdd  f1  f2  fall_s1  delta=0n    d_end=1
Xfs1_d1_2  vdd  f2  f3  fall_s1  delta=0.2n  d_end=1
Xfs1_d1_3  vdd  f3  f4  fall_s1  delta=0.4n  d_end=1
Xfs1_d1_4  vdd  f4  f5  fall_s1  delta=0.6n  d_end=1
Xfs1_d1_5  vdd  f5  f6  fall_s1  delta=0.8n  d_end=1
Xfs1_d1_6  vdd  f6  f7  fall_s1  delta=1.0n  d_end=1
Xfs1_d1_7  vdd  f7  f8  fall_s1  delta=1.2n  d_end=1
Xfs1_d1_8  vdd  f8  f9  fall_s1  delta=1.4n  d_end=1
Xfs1_d1_9  vdd  f9  f10 fall_s1  delta=1.6n  d_end=1

Xrs1_d1_0  vdd  f10 f11 rise_s1  delta=-0.2n d_end=1
Xrs1_d1_1  vdd  f11 f12 rise_s1  delta=0n    d_end=1
Xrs1_d1_2  vdd  f12 f13 rise_s1  delta=0.2n  d_end=1
Xrs1_d1_3  vdd  f13 f14 rise_s1  delta=0.4n  d_end=1
Xrs1_d1_4  vdd  f14 f15 rise_s1  delta=0.6n  d_end=1
Xrs1_d1_5  vdd  f15 f16 rise_s1  delta=0.8n  d_end=1
Xrs1_d1_6  vdd  f16 f17 rise_s1  delta=1.0n  d_end=1
Xrs1_d1_7  vdd  f17 f18 rise_s1  delta=1.2n  d_end=1
Xrs1_d1_8  vdd  f18 f19 rise_s1  delta=1.4n  d_end=1
Xrs1_d1_9  vdd  f19 f20 rise_s1  delta=1.6n  d_end=1

Xfs2_d1_0  vdd  f20 f21 fall_s2  delta=-0.2n d_end=1
Xfs2_d1_1  vdd  f21 f22 fall_s2  delta=0n    d_end=1
Xfs2_d1_2  vdd  f22 f23 fall_s2  delta=0.2n  d_end=1
Xfs2_d1_3  vdd  f23 f24 fall_s2  delta=0.4n  d_end=1
Xfs2_d1_4  vdd  f24 f25 fall_s2  delta=0.6n  d_end=1
Xfs2_d1_5  vdd  f25 f26 fall_s2  delta=0.8n  d_end=1
Xfs2_d1_6  vdd  f26 f27 fall_s2  delta=1.0n  d_end=1
Xfs2_d1_7  vdd  f27 f28 fall_s2  delta=1.2n  d_end=1
Xfs2_d1_8  vdd  f28 f29 fall_s2  delta=1.4n  d_end=1
Xfs2_d1_9  vdd  f29 f30 fall_s2  delta=1.6n  d_end=1

Xrs2_d1_0  vdd  f30 f31 rise_s2  delta=-0.2n d_end=1
Xrs2_d1_1  vdd  f31 f32 rise_s2  delta=0n    d_end=1
Xrs2_d1_2  vdd  f32 f33 rise_s2  delta=0.2n  d_end=1
Xrs2_d1_3  vdd  f33 f34 rise_s2  delta=0.4n  d_end=1
Xrs2_d1_4  vdd  f34 f35 rise_s2  delta=0.6n  d_end=1
Xrs2_d1_5  vdd  f35 f36 rise_s2  delta=0.8n  d_end=1
Xrs2_d1_6  vdd  f36 f37 rise_s2  delta=1.0n  d_end=1
Xrs2_d1_7  vdd  f37 f38 rise_s2  delta=1.2n  d_end=1
Xrs2_d1_8  vdd  f38 f39 rise_s2  delta=1.4n  d_end=1
Xrs2_d1_9  vdd  f39 f40 rise_s2  delta=1.6n  d_end=1

.control
set num_threads=1
option klu
tran 10p 9.5n

let edge_errors = v(e40)[length(time) - 1]
let edge_errors_d1 = v(f40)[length(time) - 1]
print edge_errors
print edge_errors_d1
.endc

.end
