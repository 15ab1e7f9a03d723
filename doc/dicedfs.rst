.. ============================================================================
.. dicedfs.rst  Circuit of the DICE flip-flop vf_dicedfs_1
.. ============================================================================

===========================================
vf_dicedfs_1, DICE flip-flop with split set
===========================================

vf_dicedfs_1 is a rising-edge D flip-flop with an active-low asynchronous
set, built from two DICE latches of sg13_hv_nmos and sg13_hv_pmos devices.
Its set reaches the DICE through two paths, S1 and S2, each forcing only its
own half of each latch, and S2 passes a pulse-width filter inside the cell. A
glitch on SET_B from a strike on the set tree of vf_csr16 therefore forces
half 1 alone, which recovers, while a real set drives both halves. This fails
while D falls within about one glitch width before a rising edge of CLK, and
the bit then keeps Q = 1 (section 2.3). This document gives the circuit as it
stands in the schematic (``vaultflop/cells/vf_dicedfs_1.py``). The layout
follows in a later issue.

1. Function and pins
====================

The cell's pins are listed below.

=======  =========  ====================================================
Pin      Direction  Function
=======  =========  ====================================================
D        input      data, loaded on the rising edge of CLK
CLK      input      clock
SET_B    input      asynchronous set, active low (Q = 1 while it is low)
Q        output     stored bit
VDD      supply     3.3 V domain
VSS      supply     ground
=======  =========  ====================================================

The master latch is transparent while CLK is low and the slave while CLK is
high. SET_B forces both latches, because a slave set alone would be
overwritten by a transparent master. A set pulse shorter than the filter's
rejection width (section 5) forces half 1 only and leaves Q unchanged. Such a
pulse also blocks a falling D, so a bit whose D falls within about one pulse
width before a rising edge of CLK keeps Q = 1.

2. Circuit
==========

2.1 Latches
-----------

Each latch is a DICE of four nodes X1 to X4 (nets mx1 to mx4 in the master,
sx1 to sx4 in the slave). Node Xi is pulled up by a PMOS gated by X(i-1) and
pulled down by an NMOS gated by X(i+1). The stored state is X1 = X3 = Q and
X2 = X4 = !Q in both latches.

Every node is written by its own clocked writer, a stack of devices from
each rail to the node with the data devices at the rail and the clock device
at the node. Q is driven by an inverter from slave X4, a node on the S2 side.

Each master node is written from a data copy of its own, so that a strike on
one copy shortly before the rising edge of CLK writes one node when the
master closes, and a single wrong node recovers. Master X2 and X4 take the D
pin itself, which has no drain inside the cell, and master X1 and X3 take the
inverters d1 and d3 of D. Before this arrangement one data copy wrote both
X1 and X3, and an N+ strike of the LET charge on it 0.6 ns before the rising
edge loaded Q = 1 with D = 0 (the known-bad cell of the recovery document,
section 3).

Each slave node is written by a clocked C-element. Slave Xi is pulled up
through two series PMOS devices gated by master X(i+1) and X(i-1), and pulled
down through two series NMOS devices gated by the same nodes. The two master
nodes hold the same value, so a single wrong master node turns one device of
each stack off and releases the writer instead of driving it. A strike on a
master node shortly before the falling edge of CLK pulls its DICE neighbour
part of the way for a few hundred picoseconds, and the slave then closes on
its own state. With slave Xi written from master X(i+1) alone, a P+ strike on
master X1 0.5 ns before the falling edge at ss and 125 C closed the slave
with X3 high and X4 low, which does not recover. A writer with one PMOS and
one NMOS data device gated by different master nodes would cost two devices
less for each slave node, eight in the cell. With one of its two gate
assignments an S1 glitch before the falling edge turns both devices of a
writer on (the design review, finding R26), so the choice would rest on that
assignment, and the C-element needs no such argument. That writer was not
simulated. The set-line glitches across the falling edge of CLK (section 6)
and the edge table of the recovery document were run on the C-element writer.

2.2 Clock copies
----------------

A glitch on an internal clock line opens the writers it reaches and writes D
into their nodes in either direction. Four clock copies (ckb1 to ckb4, each
an inverter on CLK) therefore open one node of each latch apiece: copy k
gates the NMOS clock device of master Xk and the PMOS clock device of slave
Xk. The other phase is the CLK pin itself. A strike on the driver of CLK is a
strike on the block's clock tree, which no cell can reject alone, and the
block states it as a usage limit.

2.3 Set paths
-------------

The set pulls X2 and X4 of both latches low through NMOS devices. X1 and X3
then rise through their own keepers, so the set needs no PMOS. The split
follows the recovery tables. S1 reaches master X4 and slave X2, and S2
reaches master X2 and slave X4, so each alone is a single node of each latch,
which recovers in both stored states. The nodes of S1 form half 1 and those
of S2 half 2.

The slave pair is crossed so that Q, buffered from slave X4, stays clean
while S1 alone is asserted by a glitch of the set tree.

- S1 (net s1) is an inverter on SET_B and follows it at once.
- S2 (net s2) is NOR(SET_B, late), where late is SET_B delayed on its
  falling edge only. S2 asserts once SET_B has been low for the filter delay
  and clears as soon as SET_B rises.

A transparent master would fight the set through its writers. Each set line
therefore cuts the writer paths that oppose it, with one series device in
the path. S1 cuts the pull-up of master X4 and, through SET_B, the pull-down
of master X3. S2 cuts the pull-up of master X2, and the pull-down of master
X1 opens while SET_B and late are both low, which is the condition that
asserts S2 (two NMOS devices in parallel, gated by SET_B and late). A glitch
on one line then moves only the node that it pulls down. The node whose
pull-down it cuts holds its level, because both of its keepers are off while
the master holds 0. While D falls in the transparent master, the cut of
master X3 holds it at 1 against its writer and S1 holds master X4 low, so a
rising edge of CLK during the glitch closes the master on the old value. In a
real set the master is set through its keepers and no node is held against a
writer.

The delay line has two inverting stages. The first rises slowly through a
stack of four 0.5 um PMOS devices into a PMOS load capacitor, and the second
falls slowly through a stack of four 0.5 um NMOS devices into an NMOS load
capacitor. Each load device is of the type that is inverted while its node
moves slowly. The opposite edges pass single strong devices, so the line
resets fast after a release.

While SET_B is held low the cell draws leakage only (section 6). With CLK
low and D = 0, the writer of master X1 holds X1 low against its keeper for
one filter delay, between the assertion of S1 and that of S2.

The table below gives the storage nodes that each internal control net can
reach, as designed. The disturbance table of the recovery document gives the
nodes that each net forces in simulation.

=============  ==============================  =============================
Net            Reaches                         Direction it can force
=============  ==============================  =============================
s1             master X4, slave X2             low, and cuts the writers of
                                               master X4 (up) and X3 (down)
s2             master X2, slave X4             low, and cuts the writer of
                                               master X2 (up)
late           the writer of master X1         cuts it (down) while SET_B is
                                               low, and drives s2
f1             s2 only                         as s2
ckb1 .. ckb4   master Xk, slave Xk (k = 1..4)  either, D into master Xk while
                                               CLK is high, master into slave
                                               Xk while CLK is low
d1, d3         master X1, master X3            either, only while CLK is low
=============  ==============================  =============================

3. Devices
==========

Every gate is 0.45 um long. The device widths are listed below.

=============================  =====  =========  =========
Group                          Count  NMOS (um)  PMOS (um)
=============================  =====  =========  =========
DICE pull-ups and downs        16     0.6        1.0
Master writers, data, clock    16     1.0        2.5
Master writers, set cuts       5      1.0        2.5
Slave writers                  24     1.0        2.5
Clock copies                   8      0.6        1.2
Data copies (d1, d3)           4      1.0        2.0
S1 buffer                      2      1.0        2.5
Set pull-downs                 4      1.5
S2 NOR                         4      1.0        3.0
Delay line, stacks             8      0.5        0.5
Delay line, fast edges         2      1.0        2.0
Delay line, loads              2      4.0        4.0
Q driver                       2      1.0        2.5
=============================  =====  =========  =========

The cell holds 97 transistors with 63.00 um2 of gate area (W x L), against
88 transistors and 58.05 um2 before the clock-edge repair. The repair's first
trial, with four gated data copies and the same C-element writers, held 116
transistors and 84.6 um2. The set cuts in the master writers replace the set
term that the gated copies carried, and the D pin serves two writers.

The C-element puts three devices in series in each slave writer, where the
clocked inverter had two, and CLK to Q grows with it. The table below gives
the delays of the capture and set testbenches at tt, 3.3 V and 27 C, before
the repair (sha256 131a5f61) and on this schematic (section 6).

=====================  ======  =====
Delay (ns)             Before  After
=====================  ======  =====
CLK to Q, Q rising     0.162   0.210
CLK to Q, Q falling    0.193   0.239
SET_B to Q, CLK low    2.563   2.588
SET_B to Q, CLK high   2.610   2.661
=====================  ======  =====

The baseline vf_dicedfs1_1 differs only in its set, where one buffer drives
all four pull-downs and every set cut, and it has no filter. The table below
gives what the split and the filter add over it. The area of the layout is
reported with the layout.

===========================================  =====  ===============
Part                                         Count  Gate area (um2)
===========================================  =====  ===============
Split, second set buffer                     2      1.575
Filter, S2 NOR less an inverter              2      2.025
Filter, delay line                           12     6.750
Filter, late device in the writer of X1      1      0.450
===========================================  =====  ===============

4. Set tree of the block
========================

In vf_csr16 a vf_inv_1 after the root filter drives the inputs of the
vf_buf_4 cells of the set tree, and each vf_buf_4 drives SET_B pins. The
setb_strike bench builds that path with the loads below, and the block must
stay within them.

=============================================  =========
Load                                           Value
=============================================  =========
vf_buf_4 inputs on the vf_inv_1 output         2
Wire on the vf_inv_1 output                    20 fF
SET_B pins on each vf_buf_4 output, at most    8
Wire on each vf_buf_4 output, at most          40 fF
=============================================  =========

The bench strikes, at the scan maximum of the specification's strike model,
every drain of that path that can pull SET_B low: the N+ drain of the
vf_inv_1 output, the P+ drain of the vf_buf_4 internal net n1 and the N+
drain of the vf_buf_4 output. Each strike is run with the flip-flop holding 0
and with CLK at each level. An ideal source stands for the root filter, whose
own output drain is struck once vf_setflt_1 exists. The other pins on each
leaf are lumped as a capacitance equal to the SET_B pin capacitance that the
bench measures at the same condition. The glitch width is the time that
SET_B at the flip-flop spends below VDD/2.

5. Set filter
=============

The rejection width is the longest SET_B low pulse, applied straight at the
pin with 50 ps edges and CLK low, that leaves Q = 0. It is found by eight
bisection steps between 0 and 8 ns, so it is resolved to 31 ps. The filter
delay is measured from SET_B falling to S2 rising, both at VDD/2, with SET_B
held low. The table below gives the figures of ``signoff sim
signoff/vaultflop.toml setb_strike --schematic`` on the committed schematic,
at the six strike conditions. Its strikes hold D static at 1 with the
flip-flop holding 0, and the Upsets column counts those only. A tree strike
while D falls within about one glitch width before a rising edge of CLK fails
(section 2.3).

=========  =====  ======  =======  =========  ======  ======  ========
Corner     Temp   Upsets  Glitch   Rejection  Margin  Filter  SET_B pin
           (C)            (ns)     (ns)       (ns)    (ns)    (fF)
=========  =====  ======  =======  =========  ======  ======  ========
tt, 3.3 V  -40    0       0.919    2.125      1.206   2.096   23.82
tt, 3.3 V  27     0       0.990    2.438      1.448   2.417   23.64
tt, 3.3 V  125    0       1.092    3.125      2.033   3.099   23.84
ss, 3.0 V  -40    0       1.102    2.719      1.617   2.677   22.50
ss, 3.0 V  27     0       1.180    3.125      1.945   3.082   22.35
ss, 3.0 V  125    0       1.292    3.906      2.614   3.850   22.60
=========  =====  ======  =======  =========  ======  ======  ========

The widest glitch at every condition comes from the strike on the vf_inv_1
output, and it is the same with CLK at either level. The filter delay grows
from tt at -40 C to ss at 125 C by a factor of 1.84, against 1.41 for the
glitch, so tt at -40 C has the least margin, 1.21 ns or 1.31 times the
glitch. The rejection width there is 2.3 times the glitch. The filter was
sized at this condition. Its delay adds to the SET_B to Q delay, which is
2.6 ns at tt and 27 C (section 6).

After SET_B rises, the delay line resets through its fast edges, and a short
SET_B pulse is filtered again once late is back above VDD/2. That takes
0.31 ns at ss and 125 C (section 6). A tree glitch inside that window sets
the cell again. The first clock edge after a release must therefore come at
least one filter delay later (3.85 ns at ss and 125 C), which covers the
window, and the register document states that interval.

The same bench on the baseline vf_dicedfs1_1 is to be reported beside these
figures. That cell belongs to release 0.2 and is not built yet.

6. Testbench results
====================

The testbenches of ``benches/`` were run on the committed schematic at the
three corners of the specification. The results below are generated, and
they name the netlist and the command that made them.

.. include:: dicedfs_results.rst

7. Recovery
===========

The recovery document holds the tables that the split of the set and clock
lines was chosen from, measured on this schematic at the six strike
conditions with a hold time of 2.5 ns, longer than the widest glitch of
section 5. No single node fails to recover. The pairs that do not recover
all lie in the opaque latch: (X1, X3) and (X2, X4) in both stored states,
and two adjacent pairs in each state.

No single internal net forces a subset that does not recover, and no glitch
of one net forces more than one node of a latch. The set lines force one node
of each latch at most (s1 master X4 and slave X2, s2 master X2 and slave X4),
and each data copy and writer stack node forces only the node it writes. The
cell returned after every glitch at all six conditions. The disturbance table
gives every glitch.

The recovery document also lists the pairs of nets that are critical at a
clock edge, because an edge inside their glitch closes a transparent latch on
a subset that does not recover. Some of them are critical there only, such as
the data copies d1 and d3 and the writer stack nodes of master X1 and X3. The
layout spaces them with the other critical pairs.

8. Strikes at the clock edges
=============================

The strike_edge bench of the sign-off configuration strikes the schematic at
fixed times before each edge of CLK, at each of the six strike conditions.
At each edge it strikes the nets of the latch that closes there, which it
reads from the netlist: the four storage nodes, the stack nodes of every
device chain whose channel reaches them, the internal nets on the gates of
those chains, and the stack nodes of the devices that drive those gate nets,
other than storage nodes. The latch that opens at an edge is written again
from its writers after the edge and holds no value across it. The edge table
of the recovery document strikes every internal net at both edges. The table
below gives the nets of this schematic.

======  ============  ====  =================================================
Edge    Latch closed  Nets  Groups
======  ============  ====  =================================================
rise    master        29    mx1 to mx4, the twelve master writer stack nodes,
                            d1, d3, the four clock copies, s1, s2, late, and
                            the stack nodes late_n1 to late_n3 and s2_p
fall    slave         31    sx1 to sx4, the sixteen slave writer stack nodes,
                            mx1 to mx4, the four clock copies, s1, s2 and s2_p
======  ============  ====  =================================================

Every net is struck 0.60 ns and 0.55 ns before the CLK midpoint, in the four
states of Q and D with SET_B high, at the scan maximum and with each drain
that moves the net away from its level in an unstruck run of the same state,
but only with a drain type that the net has in the netlist: N+ where the
source or drain of an NMOS touches it, P+ where a PMOS does. A stack node
between two NMOS of a writer is never struck as a P+ drain, nor one between
two PMOS as an N+ drain, because neither strike can happen in the cell. The
bench counts the strikes left out by this rule, by net and drain type, in its
log and its table, and prints their number as edge_strikes_left_out.
Up to four strikes of one time share a transient with an unstruck copy. Q and
the eight storage nodes are judged 2.5 ns (strike_settle_ns) after the edge
against the state that the edge should leave, as in the edge table, and
edge_strike_upsets counts the strikes that leave any of them wrong or outside
10 % of VDD of its rail. A strike whose net never crossed VDD/2 away from its
level is counted apart and not as a pass, and it still counts as an upset
when it leaves a node wrong. Most of these are the drain that pushes a net at
an intermediate level further toward the rail that it is nearer.

The two times come from the edge table of the known-bad cell. Its narrowest
window, a P+ strike on dp before the rising edge with Q = 0 and D = 0, runs
from -0.65 ns to -0.50 ns at tt and 27 C and at ss and 27 C. Both times lie
inside it, each 0.05 ns from an end, and inside every other window of that
table at every condition. The table steps 0.2 ns, so a window narrower than
that between two of its steps is not known, and the claim covers the windows
that it lists.

The table below gives the bench on this schematic in the CI run at commit
98668ce, the first with the drain-type rule. No strike left Q or a storage
node wrong or unsettled at any condition. The strikes counted apart did not
cross VDD/2, and left out gives the strikes that the rule left out, which the
budget document, section 2, counts by net against a hand count. The bench
time of each call on one core is in that section too. The CI runs at commits
7e26802 and 7f7ca4b, before the rule, struck each net with each drain type
that its level called for: 632, 560, 560, 632, 568 and 560 strikes at the
six conditions in the order of the table, with 496 crossed at each and no
upset. The strikes kept are those of the earlier runs on a drain type that
the net has, so the 264 left out at each condition are the difference: 192
that crossed and 72 counted apart at -40 C, and 200 that crossed and 64
counted apart at the other four conditions.

=========  =============  =======  =======  ===========  ======  ========
Condition  Corner         Strikes  Crossed  Not crossed  Upsets  Left out
=========  =============  =======  =======  ===========  ======  ========
tt -40     tt_3p30V_27C   368      304      64           0       264
tt 27      tt_3p30V_27C   296      296      0            0       264
tt 125     tt_3p30V_27C   296      296      0            0       264
ss -40     ss_3p00V_125C  368      304      64           0       264
ss 27      ss_3p00V_125C  304      296      8            0       264
ss 125     ss_3p00V_125C  296      296      0            0       264
=========  =============  =======  =======  ===========  ======  ========

The bench was run outside CI on the known-bad cell with its own nets, 23 at
each edge, at all six conditions, with the SIGNOFF variables set as sign-off
sets them, at commit 98668ce with the drain-type rule (276 or 296 strikes at
each condition, and 160 left out). It left exactly the upsets that the
known-bad cell's edge table lists at the two times and no other: 30 at each
condition, and 28 at 125 C, where dp has no window. An earlier run, before the
rule, left the same upsets. Every struck net among them crossed VDD/2. A test of
CI repeats this at tt and 27 C on the nets with windows, and requires all 30.
