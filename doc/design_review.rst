.. ============================================================================
.. design_review.rst  Findings of the design review
.. ============================================================================

=============
Design review
=============

The architecture of vaultflop was reviewed once before design work began.
Reviewers who had no part in the plan were given only the customer's brief and
the plan. They worked concrete cases through it on the project's machine
(ngspice on thick-oxide devices, Yosys dfflibmap, the kit's DRC deck and
``signoff validate``) and reported only faults that they could show. Each
finding was then fixed in the plan, and no requirement was eased.

Most of the library is not built yet. Where the test or run that covers a
finding belongs to a part still to be built, the last column gives the row of
the pending list that waits for it.


1. Findings of the review
=========================

The twelve findings are listed below with the fix now in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - The critical-pair table held storage nodes only, so no pair with the S2
       drain could be critical. With S2 moved beside S1,
       critical_pairs_inside_rule stayed at 0 and the s2_inside_rule fault
       could not fail. In a sketch, the LET charge on S2 plus 52 fC on X1 of
       the other half's slave upset the cell at every corner.
     - high
     - The recovery study also glitches each internal driver net and records
       the storage nodes it forces. Pairs are critical by the union of the
       nodes their two nets force (the architecture, section 3.2).
     - The s2_inside_rule fault, and a spacing test in which S1 beside S2 is
       flagged and S1 beside a node of its own half is not.
       pending: vaultflop:spec:critical_pairs_inside_rule,
       brief:fault:s2_inside_rule
   * - R2
     - The strike benches needed about 5,600 runs at six conditions (about
       110 CPU minutes against 22 budgeted). Characterisation needed 2,880 to
       4,300 runs against 30 CPU minutes, and merged_set_paths repeated the
       single-node scan. The recomputed total was 200 minutes on 2 cores.
     - high
     - Strikes only on drain types that can move their net in that state, one
       single-strike run per net, short windows from stored states, critical
       charge at tt and 27 C only, the baseline on set-path nets only, pairs
       chosen from the tables and a seeded 6-step constraint bisection. The
       budget was recomputed with an ordered list of cuts (the architecture,
       section 11).
     - The budget document, with stage times measured by .ci/run.
   * - R3
     - The prediction ignored the stored state and the direction in which each
       drain pushes. An N+ pair on X1 and X3 inside S upsets only while the
       slave holds 1, so one prediction per pair could match at most 62.5% of
       the results against the 95% goal.
     - high
     - One prediction for each pair, state, order and condition, with the
       polarity rule (the architecture, section 8.4).
     - strike_cases with its printed misses, and a spacing test with a mixed
       N+ and P+ pair.
       pending: vaultflop:spec:spacing_agreement_pct
   * - R4
     - vf_dicedfs1_1 has the same function as vf_dicedfs_1 and one buffer
       fewer, so Yosys dfflibmap chose it (a trial run mapped 2 $_DFF_PN1_
       cells to vf_dicedfs1_1). All later checks would still pass.
     - high, silent
     - vf_dicedfs1_1, vf_maj3_1 and vf_setflt_1 are in DONT_USE_CELLS, and
       the explicit instances are kept from resizing (the architecture,
       section 7).
     - A test of the final netlist that fails when a register outside the
       monitor row is not vf_dicedfs_1.
       pending: vaultflop:routed
   * - R5
     - vf_setflt_1 inverts and sat at the root of a non-inverting buffer
       tree. SET_B low would not set the register, and SET_B high would hold
       it set.
     - high
     - A vf_inv_1 follows the filter, and the RTL instantiates both (the
       architecture, section 7).
     - The Icarus test of power-up set and load on the RTL and the routed
       netlist.
       pending: brief:block:icarus
   * - R6
     - About 60 drains give some 470 pairs within 1.5 S at S = 3.4 um,
       against a cap of 80 pairs. The scan would either fail or quietly skip
       the pairs between S and 1.5 S that the brief asks for.
     - high
     - Pairs are chosen by rule from the tables, the number that qualified is
       printed, and the scan fails instead of truncating (the architecture,
       section 8.3).
     - A strike test with more qualifying pairs than the stated count, which
       must fail.
       pending: vaultflop:spec:pair_upsets_beyond_rule
   * - R7
     - A command bench is run once for each corner of the specification, and
       the scan also looped over its own conditions, which gave 18 conditions
       instead of 6.
     - medium
     - The strike rows name the typical and slow corners at -40, 27 and
       125 C. One invocation runs the single condition given by
       SIGNOFF_PROCESS and SIGNOFF_TEMP (the architecture, section 8.2).
     - The strike rows of the specification, which are in place, and the
       strike bench log of one CI run.
       pending: vaultflop:spec:single_node_upsets
   * - R8
     - Adjacent DICE pairs are critical in one stored state only, but (X1, X3)
       and (X2, X4) are critical in both. A clock copy writes D in either
       direction, so a two-way split like that of the set fails. In a sketch
       at ss and 125 C, a copy on nodes 1 and 2 upset Q = 0 at 383 fC, and a
       copy on nodes 1 and 4 upset Q = 1 at 100 fC.
     - medium
     - The recovery study runs in both states and records directions. Each
       clock copy reaches at most one node of any critical subset, which can
       take four copies (the architecture, section 3.1).
     - The recovery tables of the recovery document, measured at six
       conditions, and strike_single over all clock-copy nets.
       pending: vaultflop:spec:single_node_upsets
   * - R9
     - Without a clamp, a struck 0.6 um N+ drain reached -6.2 V at 383 fC and
       -16.6 V at 5 pC. In a sketch, one P+ strike of 5 pC upset the cell
       through overdriven gates, so the verdict depended on an unstated
       largest charge.
     - medium
     - The current stops once the junction is forward biased, the largest
       charge is a stated multiple of the LET charge, and the scan reports the
       excursion of each node (the architecture, section 8.2).
     - A strike test of a clamped pulse against a hand calculation of the
       injected charge.
       pending: vaultflop:spec:single_node_upsets
   * - R10
     - A symmetric injection gave Qpair of 27.5 to 49 fC and S = 2.63 lambda.
       The scan's asymmetric injection, with the full charge on one node,
       upset with 12.6 to 16.9 fC on the neighbour, which reaches
       3.41 lambda. Pairs that met the rule would upset.
     - medium
     - S is stated as 5.0 um with lambda = 1.0 um. The bench derives S' from
       the same asymmetric injection over all conditions and reports
       rule_margin_um = S - S', which must be 0 or more (the architecture,
       section 8.3).
     - The rule_margin_um row of the specification.
       pending: vaultflop:spec:rule_margin_um
   * - R11
     - Qpair lies near the neighbour's C dV (about 13 fC at every corner), so
       S = lambda ln(Q / 13 fC) is set by lambda alone, and cases built on the
       formula would test it against itself.
     - medium
     - lambda is stated as an assumption. The agreement is described as a
       test of the rule's simplifications against circuit simulation, not of
       charge sharing, and the cases vary circuit and geometry rather than
       the formula (the architecture, section 8.2).
     - The strike document, which comes with the scan, and the strike cases.
       pending: vaultflop:spec:single_node_upsets,
       vaultflop:spec:spacing_agreement_pct
   * - R12
     - ``make`` wrote into the committed paths, so CI overwrote a stale LEF
       and the comparison of each view with itself passed. The test of the
       fallback SPICE writer also needed hdl21.
     - medium
     - Builds write only under build/, ``make update`` copies the views to
       their committed paths, and ``[[rebuilt]]`` compares the two. Both
       writers emit one header, and the fallback writer is tested against the
       committed netlists without hdl21 (the architecture, sections 4 and 5).
     - The ``[[rebuilt]]`` entries of signoff/vaultflop.toml, and
       tests/test_netlist.py.


2. Cases from the second review
===============================

Four further cases were raised after the plan was fixed, found by reading the
plan and the specification. They are R13 to R16 of the review record, and the
plan now carries a fix for each. C1 was shown by the review bench
``benches/review/run_setflt_pulse.sh``, which pytest runs. C3 and C4 follow
from the specification's strike model (37 x 10.35 fC/um x 2 um x 2 =
1532 fC) and the run counts of the budget, and C2 follows from the pair
selection of the architecture, section 8.3. The table below gives each fix
with the test or run that covers it, or the pending row that waits for it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - The only row for vf_setflt_1 asks for at least 0.3 V of hysteresis,
       and a filter that meets it still passes any full-swing transient. A
       rail-to-rail pulse of 0.5 to 1 ns on SET_B crosses both thresholds and
       sets the register. In the review bench, a plain Schmitt inverter of
       sg13_hv devices at ss, 3.0 V and 125 C has 0.74 V of hysteresis and
       passes pulses of 1 ns and 0.5 ns, its output crossing VDD/2 about
       0.3 ns after the input falls.
     - high
     - The setflt bench drives vf_setflt_1 from a vf_inv_1 and strikes that
       driver at the scan maximum in both directions, with SET_B high and
       low. setflt_strike_passes, with a limit of 0, counts strikes that move
       the filter's output across VDD/2 (the architecture, section 8.5).
     - The setflt bench at six conditions.
       pending: vaultflop:spec:setflt_strike_passes
   * - C2
     - A pair that the recovery tables wrongly mark safe can upset the cell
       without failing any row. A table-safe pair 1 um apart that upsets at ss
       and -40 C shows up only as a printed miss. A pair 5.5 um apart that is
       not among the 20 closest safe pairs is not simulated at all.
     - high
     - The tables are measured at all six strike conditions. Every sensitive
       pair closer than S is simulated whatever the tables say, critical
       pairs are simulated out to 1.5 S, and table_safe_pair_upsets, with a
       limit of 0, counts upsets of pairs that the tables mark safe (the
       architecture, sections 3.2 and 8.3).
     - The recovery tables at six conditions, committed in the recovery
       document. strike_pairs at six conditions, with a strike test in which
       a table-safe pair upsets and the row fails.
       pending: vaultflop:spec:table_safe_pair_upsets
   * - C3
     - The agreement check uses the spacing rule S = 5 um as its upset
       threshold, so a harder cell loses agreement. At 1532 fC a neighbour
       5 um away collects 10.3 fC. If the least charge that upsets is
       q = 25 fC, the real threshold is 4.1 um, and a pair at 4.5 um survives
       where an upset is predicted. With 48 results per condition two misses
       are allowed, and one such pair gives four (91.7%).
     - medium
     - Upsets are predicted from d < lambda ln(Q / q_pair), with q_pair
       calculated for each pair type and condition from node capacitance and
       restoring current. S is kept only for critical_pairs_inside_rule, and
       the strike cases place pairs between the predicted threshold and S
       (the architecture, section 8.4).
     - strike_cases, and a hand calculation of one q_pair.
       pending: vaultflop:spec:spacing_agreement_pct
   * - C4
     - The budget holds no runs for the search for q behind rule_margin_um.
       An 8-step bisection over 20 critical pairs, 2 states, 2 orders and
       6 conditions adds 3,840 runs (about 45 CPU minutes). This raises the
       estimated total from 59 to about 81 minutes on 2 cores, above the
       60-minute limit.
     - high
     - Each critical pair is run once at the least q found so far at that
       condition, and only the pairs that still upset are bisected. Strikes
       of one state share a transient (the architecture, sections 8.3 and
       11).
     - The budget document, with the measured time of the pair scan.
       pending: vaultflop:spec:rule_margin_um


3. Findings after the first cells
=================================

A probe of the first extracted cells gave R17. The plan was fixed again, and
one reviewer who had no part in it read the changed sections and gave R18 to
R22. The table below gives each with its fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R17
     - One SET_B tree reaches all sixteen flip-flops of vf_csr16. A strike at
       the scan maximum on the output drain of a vf_buf_4 with 100 fF held it
       below VDD/2 for 0.78 ns at ss, 3.0 V and 125 C, and on a vf_inv_1 with
       30 fF for 1.13 ns. A full-swing SET_B pulse of that length sets a
       DICE, so one strike would set every bit.
     - high
     - S2 is driven through a pulse-width filter inside vf_dicedfs_1 that
       asserts only after SET_B has been low for longer than the widest tree
       glitch, while S1 follows SET_B at once. A tree glitch then forces half
       1 alone, which recovers, and Q is driven from half 2 (the
       architecture, sections 3.1 and 8.5).
     - setb_strike_upsets at six conditions, on the schematic now.
       pending: vaultflop:spec:setb_strike_upsets (the layout)
   * - R18
     - Each SET_B pin feeds the S1 buffer and the filter, so a leaf net
       carries 100 to 250 fF, not 30 fF. A struck vf_inv_1 then held SET_B
       low for 1.90 ns at ss and 125 C with 100 fF, and a filter sized 25%
       above 1.13 ns would let S2 assert for 0.5 ns. A delay line shrinks
       faster than the glitch towards tt and -40 C.
     - high
     - The setb_strike bench builds the tree path with the block's loads,
       which the flip-flop's document states and the block follows. The
       filter and the recovery hold time are sized from that bench at each
       condition, tt and -40 C first (the architecture, sections 3.1, 3.2
       and 8.5).
     - setb_strike_upsets at six conditions, and the hold times of the
       recovery document, taken from the same bench.
       pending: vaultflop:spec:setb_strike_upsets (the layout)
   * - R19
     - Characterisation and the strike benches run one after the other, the
       constraint runs need about 500 runs a corner, the circuit has about
       27 nets, and the recovery tables at six conditions had no line. The
       recomputed total was about 70 minutes on 2 cores.
     - high
     - One ngspice worker per core inside each strike bench. The recovery
       tables are held to the netlist by a checksum instead of being rebuilt
       in CI. Cuts are taken in a stated order while the measured total stays
       above 50 minutes (the architecture, section 11).
     - The budget document from measured stage times, and the checksum test
       of the recovery document.
   * - R20
     - A strike on the driver of vf_setflt_1 swings its input from rail to
       clamp for 0.89 ns at ss and 125 C and 0.68 ns at tt and -40 C, and a
       Schmitt inverter of vf_inv_1's size switches fully at both.
     - medium-high
     - vf_setflt_1 has a stated time constant at its input stage, from
       stacked devices and a MOS capacitor because L is fixed, sized at tt
       and -40 C (the architecture, section 8.5).
     - The setflt bench at six conditions.
       pending: vaultflop:spec:setflt_strike_passes
   * - R21
     - With a true recovery of 0.35 ns and a filter of 2.2 ns, a recovery
       padded to 2.55 ns puts sign-off's probe 30% short of it 1.79 ns
       before the edge, where the cell still works, so the arcs check fails.
     - medium
     - Recovery and removal come from bisection. The filter adds only to the
       SET_B to Q delay and the SET_B pulse width (the architecture, section
       3.1).
     - Sign-off's arcs check of vf_dicedfs_1.
       pending: vaultflop:arcs:vf_dicedfs_1*
   * - R22
     - After SET_B rises the delayed copy is still low, so a tree glitch
       shortly after the release sets the cell again. Data loaded by a clock
       edge in between is lost.
     - low
     - The first clock edge comes at least one filter delay after the
       release, which the register document and the datasheet state, so a
       second set only repeats the value the bits hold (the architecture,
       section 3.1). The delay line of vf_dicedfs_1 is slow only on its
       falling edge, which keeps this window short (the flip-flop's
       document gives it).
     - The block's Icarus test, which keeps that interval.
       pending: brief:block:icarus


4. Review of the set circuit
============================

The set circuit of vf_dicedfs_1 changed the plan in two places: the set
pulls X2 and X4 through NMOS devices, and the set lines also drive the
master's data copy, so that a transparent master is set through its own
writers. One reviewer who had no part in the design was given the brief and
the changed sections, and probed them with a DICE flip-flop of their own
sizes. E1 and E2 below were then reproduced on the project's schematic at
tt and 27 C with the cases of the testbench ``benches/dicedfs_edge.sp``.
Before the fix 19 of its 40 copies ended with Q = 1, and after it none did.
The circuit was fixed for E1 and E2 as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - E1
     - The cell holds 0 with CLK high, and a SET_B tree glitch asserts S1,
       which then reached X4 of both latches. CLK falls while the glitch
       lasts. Slave X3 follows master X4 while the slave is transparent, so
       the slave closes with X3 high and X4 low, a pair that does not
       recover, and Q becomes 1. On the project's schematic this happened
       for falling edges 0.2 to 1.2 ns into a 1.3 ns glitch, and the same
       for a pulse on S2 from a strike inside the filter. One tree strike
       would set every bit that holds 0 on the branch.
     - high
     - The slave's set devices are crossed: S1 pulls master X4 and slave
       X2, S2 pulls master X2 and slave X4, and Q is driven from slave X4.
       A glitch on one line then closes the slave with (X3 high, X2 low) or
       (X1 high, X4 low), which recover.
     - The testbench dicedfs_edge at the three corners of the
       specification, with glitches of 1.3 ns on S1 and S2 across falling
       and rising edges of CLK in steps of 0.2 ns, and the results table of
       the flip-flop's document.
   * - E2
     - The data copy was NOR(D, S2). The cell holds 0 with D = 0 and CLK
       low, a strike inside the filter pulses S2, and CLK rises while it
       lasts. The set state is written into the transparent master and
       captured, and the bit is set. On the project's schematic this
       happened for rising edges 0.4 to 1.6 ns into a 1.3 ns pulse on S2.
     - medium
     - The data copy is db = !(D | S1 S2), so that S1 alone or S2 alone
       leaves it to D. A real set still drives it, and the set with CLK low
       draws leakage only.
     - The testbench dicedfs_edge, as for E1, and the set testbench
       dicedfs_set, which measures the supply current held in set with
       CLK low.
   * - E3
     - A SET_B tree glitch while D falls within about one glitch width
       before a rising CLK edge keeps Q = 1, because SET_B and S1 hold
       master X3 and X4 against their writers.
     - high
     - Open.
     - Pending row vaultflop:spec:setb_strike_upsets.


5. Review at the clock edge
===========================

A simulation review of the schematic of vf_dicedfs_1 as it stood after the
set circuit (sha256 131a5f61) struck its nets at times around the clock
edges, which no bench had tried (R23 and R24). The plan was fixed, and one
reviewer who had no part in it read the changed sections (R25 and R26). The
circuit was then changed as the table gives. The netlist before the change
is kept in ``tests/cases/vf_dicedfs_1_single_copy.spice`` as the known-bad
cell, and both cases are testbenches against it and against the new
schematic (``python -m vaultflop.strike.edgecases``). The set term of E2 no
longer sits in a data copy. The set lines cut the master writers that would
oppose them instead, and dicedfs_edge still covers E1 and E2.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R23
     - At tt, 3.3 V and 27 C, with Q = 0 and D = 0, an N+ strike of the LET
       charge on the data copy db, 0.6 ns before the rising edge, held db
       low until the edge. Master X1 and X3, both written from db, were at
       3.55 V when the master closed, and Q rose through VDD/2 at 3.215 ns
       and stayed at 3.3 V after the next falling edge.
     - high
     - Each master node is written from a data copy of its own. X2 and X4
       take the D pin, which has no drain in the cell, and X1 and X3 take
       the inverters d1 and d3. The set term moved from the data copy into
       series cuts in the master writers (the flip-flop's document, section
       2).
     - tests/test_edgecases.py (the case upsets the known-bad cell and not
       the schematic, struck on d1). The edge tables of the recovery
       document. strike_edge at six conditions on the schematic (the
       flip-flop's document, section 8). pending:
       vaultflop:spec:edge_strike_upsets until the layout is drawn
   * - R24
     - At ss, 3.0 V and 125 C, with Q = 0, D = 0 and CLK high, a P+ strike
       of the scan maximum on master X1, 0.5 ns before the falling edge,
       pulled master X4 to 0.51 V through X1's pull-down. The slave, with Xi
       written from master X(i+1), closed with X3 at 2.46 V and X4 at
       0.19 V, and Q read 3.0 V at 9 ns while the master recovered.
     - high
     - Each slave node is written by a clocked C-element gated by master
       X(i+1) and X(i-1), so that one wrong master node releases the writer
       (the flip-flop's document, section 2.1).
     - tests/test_edgecases.py, as for R23, struck on mx1. The edge tables
       of the recovery document. strike_edge, as for R23. pending:
       vaultflop:spec:edge_strike_upsets until the layout is drawn
   * - R25
     - Two data copies of one master latch struck together 0.6 ns before
       the rising edge close the master with X1 and X3 wrong. In the stored
       tables such a pair forces a transparent latch, which rewrites itself,
       so it was marked safe and could be drawn side by side.
     - high
     - The recovery document derives the edge-critical pairs from the
       recovery and disturbance tables: the nodes that a pair forces in a
       transparent latch are judged against the same latch when it is
       opaque. They join the critical pairs of the spacing rule.
     - tests/test_recovery.py (edge-critical pairs on made-up tables), and
       section 4 of the recovery document. pending:
       vaultflop:spec:critical_pairs_inside_rule
   * - R26
     - With the single-device slave writer gated the other way (PMOS from
       master X(i-1), NMOS from X(i+1)), an S1 glitch 0.5 ns before the
       falling edge turns both devices of slave X1's writer on while slave
       X2 is held low, and the slave closes on a pair that does not
       recover.
     - high
     - The C-element writer is used. It releases for any single wrong master
       node, whatever its gate order, at the cost of eight devices (the
       flip-flop's document, section 2.1).
     - dicedfs_edge at three corners with D = Q and with D opposite to Q
       (the results table of the flip-flop's document). The edge tables, in
       which s1 and s2 are struck before both edges.
   * - R27
     - A scan that struck after the edge instead of before it reports no
       upset on the repaired cell and none on the known-bad cell either,
       because the data copy reaches no node while CLK is high.
     - high
     - The known-bad cell's edge table fixes the bench's times, two inside
       every window at every condition, and a test requires the bench to
       find every upset that the table lists at those nets and times.
     - tests/test_edgebench.py (all 30 listed upsets at tt and 27 C, and
       planted bugs that strike after the edge or at the other edge miss
       the data-copy and master-node upsets). The bench on the known-bad
       cell at six conditions (the flip-flop's document, section 8).
   * - R28
     - At the review's rate of 0.18 s a copy-ns, the edge scan alone costs
       about 25 CPU minutes, which the budget had counted at half.
     - medium
     - The strike rate of the flip-flop is measured by the bench itself,
       and the budget document projects every strike stage from it and
       names the cuts that touch no specification row.
     - The sign-off run of strike_edge on two cores (the budget document,
       sections 1 to 3).


6. Review of the edge bench
===========================

The edge bench strikes fewer nets than the plan first named, at two times
instead of three, so the changed plan was reviewed once more by one reviewer
who had no part in it and was given only the brief and the changed plan.
Two cases did not hold when worked through. A glitch on a data copy before
the falling edge reaches one master node, and the C-element slave writer
releases for one wrong master node. An S1 glitch before the falling edge
leaves the slave on the pair in the set direction, which recovers. The four
findings are given below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R29
     - At the measured cost of about 1.2 s of one core for each strike, the
       edge bench takes about 36 minutes on two cores, and the strike stages
       of the plan then exceed 60 minutes before any characterisation. The
       plan's total still counted the bench at 13 minutes.
     - high
     - The budget document projects each strike stage from the measured
       rate, names the cuts that touch no specification row in the order
       they would be taken, and states the gap that remains.
     - The CI run on two cores (the budget document, sections 1 and 3).
   * - R30
     - A selector that chose the latch that opens at each edge would leave
       the data copies out before the rising edge, and a known-bad test
       handed the window nets directly would still pass.
     - high
     - The test's nets are cut to the selector's lists, so a net left out
       drops its expected upsets, and the test requires all 30. Every net
       with a window must be in the list of its edge, and a planted bug in
       the selector must leave db, db_p and dp out.
     - tests/test_edgebench.py
   * - R31
     - Both planted bugs were judged on the data-copy strike before the
       rising edge only, so a slip that moved only the falling-edge strikes
       after the edge would not be shown to fail.
     - medium
     - The known-bad test at tt and 27 C requires the 16 listed upsets of
       mx1 to mx4 before the falling edge as well, and the planted bugs are
       judged on a P+ strike on mx1 before the falling edge too.
     - tests/test_edgebench.py
   * - R32
     - The edge table steps 0.2 ns, so a window narrower than that between
       two steps is not in it, and the rule that both times lie in every
       window cannot cover such a window.
     - medium
     - None in this change. The bench with its own nets found exactly the
       listed upsets at the two times on the known-bad cell at all six
       conditions, and no other. A finer table is a design-time run of
       several hours, and the flip-flop's document states the limit.
     - The six-condition run on the known-bad cell (the flip-flop's
       document, section 8).


7. Review of the strike engine
==============================

The strike engine, the floorplan step and a new budget were added to the
plan after the edge bench, and that change was reviewed by one reviewer who
had no part in it and was given only the brief and the changed plan. The plan
numbers its findings R33 to R37, after the project's own R29 to R32. The two
findings below concern the engine and the budget, which landed together. R35
to R37 belong to the floorplan, the layout and the strike scan, and enter
this table with those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R33
     - One model card for each width, length and finger count ignored the
       kit's pre_layout switch. An extracted netlist sets pre_layout=0 on
       every device, and the kit's cards change their overlap and fringe
       terms with it, so a card made from the schematic's setting gives an
       extracted device the wrong capacitances. An inverter driving three
       like it at tt and 27 C took 100.5/112.7 ps with pre_layout=1 against
       74.0/80.8 ps with 0. The probe's validation set held schematic
       devices of one finger at two conditions only and could not see it.
     - high
     - The preparation writes one card for each device, with the W, L,
       finger count, pre_layout and rfmode of its own line written into the
       kit's card text, and stops with the file and line on a device
       parameter that it does not map. The validation set gains
       stored-state strikes at tt and -40 C, the set-input strikes on the
       extracted vf_inv_1 and vf_buf_4 at tt and -40 C and ss and 125 C, the
       extracted vf_buf_4 struck at its output and an inverter of two-finger
       devices.
     - tests/test_prepare.py (a pre_layout=0 card differs from its
       pre_layout=1 twin in lov, dlq and cfrw, and both engines give the
       same overlap capacitance and drain current within 0.1 %),
       tests/test_validation.py and the engine validation document.
   * - R34
     - The budget took the probe's 1.10 s a strike on a quiet core where CI
       measured 1.23 s, left out the cost of extracted netlists and
       sign-off's own checks of the four other cells and the routed block,
       and named as its next lever many decks in one process, which is worth
       a few per cent once the set-up is a small part of a run. The
       corrected projection was about 120 minutes before cuts.
     - high
     - The budget document projects from the strike rate that the edge
       bench measures in a CI run on two cores, with an extraction factor
       and the missing rows, and each strike stage measures its own rate
       before it lands. A measured CI time over 60 minutes on two cores goes
       on the locked pending list with its figure.
     - The CI run on two cores in the budget document.
