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
half 1 alone, which recovers, while a real set drives both halves. This
document gives the circuit as it stands in the schematic
(``vaultflop/cells/vf_dicedfs_1.py``). The layout follows in a later issue.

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
rejection width (section 5) forces half 1 only and leaves Q unchanged.

2. Circuit
==========

2.1 Latches
-----------

Each latch is a DICE of four nodes X1 to X4 (nets mx1 to mx4 in the master,
sx1 to sx4 in the slave). Node Xi is pulled up by a PMOS gated by X(i-1) and
pulled down by an NMOS gated by X(i+1). The stored state is X1 = X3 = Q and
X2 = X4 = !Q in both latches.

Every node is written by its own clocked inverter, with the data device on
the rail and the clock device on the node. Master nodes X1 and X3 are written
from the data copy db and X2 and X4 from its complement dp. Slave node Xi is
written from master node X(i+1), which holds its complement, so no master
node is loaded by more than one slave writer. Q is driven by an inverter from
slave X4, a node on the S2 side.

The data copy is db = !(D | S1 S2) and dp is its inverse, so while S1 and S2
are both asserted the master writers drive the set state. A transparent
master is then set through its own writers and no node is held against a
writer. Either set line alone leaves db to D, so a glitch on one of them
across a rising edge of CLK is not loaded. The master is transparent while
CLK is low, so a glitch on db or dp is written into the master and then
overwritten by D. It reaches no node while CLK is high.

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
then rise through their own pull-ups with no contention, so the set needs no
PMOS. The split follows the recovery tables. S1 reaches master X4 and slave
X2, and S2 reaches master X2 and slave X4, so each alone is a single node of
each latch, which recovers in both stored states. The nodes of S1 form half 1
and those of S2 half 2.

The slave pair is crossed because of the transparent slave. While CLK is
high, slave X3 follows master X4. Were S1 on both X4 nodes, a falling edge of
CLK inside an S1 glitch would close the slave with X3 high and X4 low, which
does not recover. With the crossing, a glitch on one line closes the slave
with (X3 high, X2 low) or (X1 high, X4 low), which both recover. Section 6
gives the sweep of glitches across the clock edges.

- S1 (net s1) is an inverter on SET_B and follows it at once.
- S2 (net s2) is NOR(SET_B, late), where late is SET_B delayed on its
  falling edge only. S2 asserts once SET_B has been low for the filter delay
  and clears as soon as SET_B rises.

Both lines also gate the data copy, as given in section 2.1.

The delay line has two inverting stages. The first rises slowly through a
stack of four 0.5 um PMOS devices into a PMOS load capacitor, and the second
falls slowly through a stack of four 0.5 um NMOS devices into an NMOS load
capacitor. Each load device is of the type that is inverted while its node
moves slowly. The opposite edges pass single strong devices, so the line
resets fast after a release.

While SET_B is held low with CLK low and D = 0, the cell draws leakage only
(section 6). With CLK low and D = 0, master X4 is pulled low against its
writer for one filter delay, between the assertion of S1 and that of S2.

The table below gives the storage nodes that each internal control net can
reach, as designed. The disturbance table of the recovery document gives the
nodes that each net forces in simulation.

=============  ==============================  =============================
Net            Reaches                         Direction it can force
=============  ==============================  =============================
s1             master X4, slave X2             low
s2             master X2, slave X4             low
s1 and s2      db, dp                          the set state into the master
together                                       while CLK is low
f1, late       s2 only                         as s2
ckb1 .. ckb4   master Xk, slave Xk (k = 1..4)  either, D into master Xk while
                                               CLK is high, master into slave
                                               Xk while CLK is low
db             master X1 and X3                either, only while CLK is low
dp             master X2 and X4                either, only while CLK is low
=============  ==============================  =============================

3. Devices
==========

Every gate is 0.45 um long. The device widths are listed below.

=======================  =====  =========  =========
Group                    Count  NMOS (um)  PMOS (um)
=======================  =====  =========  =========
DICE pull-ups and downs  16     0.6        1.0
Writers, each device     32     1.0        2.5
Clock copies             8      0.6        1.2
Data gate (db)           6      1.0, 2.0   3.0
Data inverter (dp)       2      1.0        2.0
S1 buffer                2      1.0        2.5
Set pull-downs           4      1.5
S2 NOR                   4      1.0        3.0
Delay line, stacks       8      0.5        0.5
Delay line, fast edges   2      1.0        2.0
Delay line, loads        2      4.0        4.0
Q driver                 2      1.0        2.5
=======================  =====  =========  =========

The data gate's NMOS for D is 1.0 um, and its S1 and S2 NMOS devices, in
series, are 2.0 um each. The cell holds 88 transistors with 58.05 um2 of gate
area (W x L). The baseline vf_dicedfs1_1 differs only in its set, where one
buffer drives all four pull-downs and a data NOR of the same sizes, and it
has no filter. The table below gives what the split and the filter add over
it. The area of the layout is reported with the layout.

=======================================  =====  ===============
Part                                     Count  Gate area (um2)
=======================================  =====  ===============
Split, second set buffer (S1 buffer)     2      1.575
Split, data gate less a NOR              2      2.700
Filter, S2 NOR less an inverter          2      2.025
Filter, delay line                       12     6.750
=======================================  =====  ===============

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
at the six strike conditions.

=========  =====  ======  =======  =========  ======  ======  ========
Corner     Temp   Upsets  Glitch   Rejection  Margin  Filter  SET_B pin
           (C)            (ns)     (ns)       (ns)    (ns)    (fF)
=========  =====  ======  =======  =========  ======  ======  ========
tt, 3.3 V  -40    0       0.916    2.125      1.209   2.106   21.89
tt, 3.3 V  27     0       0.986    2.438      1.451   2.429   21.71
tt, 3.3 V  125    0       1.088    3.156      2.068   3.113   21.88
ss, 3.0 V  -40    0       1.097    2.719      1.622   2.687   20.57
ss, 3.0 V  27     0       1.174    3.125      1.951   3.094   20.43
ss, 3.0 V  125    0       1.285    3.906      2.621   3.864   20.63
=========  =====  ======  =======  =========  ======  ======  ========

The widest glitch at every condition comes from the strike on the vf_inv_1
output, and it is the same with CLK at either level. The filter delay grows
from tt at -40 C to ss at 125 C by a factor of 1.83, against 1.40 for the
glitch, so tt at -40 C has the least margin, 1.21 ns or 2.3 times the glitch.
The filter was sized there. Its delay adds to the SET_B to Q delay, which is
2.6 ns at tt and 27 C (section 6).

After SET_B rises, the delay line resets through its fast edges, and a short
SET_B pulse is filtered again once late is back above VDD/2. That takes
0.30 ns at ss and 125 C (section 6). A tree glitch inside that window sets
the cell again. The first clock edge after a release must therefore come at
least one filter delay later (3.86 ns at ss and 125 C), which covers the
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

No single internal net forces a subset that does not recover. The glitches
of s1, s2, db and their filter and stack nodes force more than two nodes in
some states (the master through its data copies while it is transparent, or
a transparent slave that follows a forced master node), and the cell returned
after each of them at all six conditions. The disturbance table gives every
glitch.
