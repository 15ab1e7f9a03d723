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
     - The recovery tables, and strike_single over all clock-copy nets.
       pending: brief:study:recovery,
       vaultflop:spec:single_node_upsets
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
plan and the specification. All four hold for the plan. C1 was shown by the
review bench ``benches/review/run_setflt_pulse.sh``, which pytest runs. C3 and
C4 follow from the specification's strike model (37 x 10.35 fC/um x 2 um x 2 =
1532 fC) and the run counts of the budget, and C2 follows from the pair
selection of the architecture, section 8.3. None of their parts is built yet,
so the fix column gives the rule that the part must follow, and the last
column gives the pending row that waits for it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 30 20

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Waiting row
   * - C1
     - The only row for vf_setflt_1 asks for at least 0.3 V of hysteresis,
       and a filter that meets it still passes any full-swing transient. A
       rail-to-rail pulse of 0.5 to 1 ns on SET_B crosses both thresholds and
       sets the register. In the review bench, a plain Schmitt inverter of
       sg13_hv devices at ss, 3.0 V and 125 C has 0.74 V of hysteresis and
       passes pulses of 1 ns and 0.5 ns, its output crossing VDD/2 about
       0.3 ns after the input falls.
     - high
     - A pulse width to be rejected is stated, derived from the strike model
       at the slow corner (strike_tf_ps = 200 ps gives pulses of about 1 ns).
       The filter is given the delay or RC that this width needs. A testbench
       applies such pulses in both polarities and fails when one passes.
     - pending: vaultflop:spec:setflt_hysteresis_v
       (the filter and its testbench)
   * - C2
     - A pair that the recovery tables wrongly mark safe can upset the cell
       without failing any row. A table-safe pair 1 um apart that upsets at ss
       and -40 C shows up only as a printed miss. A pair 5.5 um apart that is
       not among the 20 closest safe pairs is not simulated at all.
     - high
     - strike_pairs fails when any table-safe pair upsets. The tables are
       built at all six strike conditions, and all sensitive pairs within the
       stated distance are simulated, not only 20 safe ones.
     - pending: vaultflop:spec:pair_upsets_beyond_rule,
       brief:study:recovery
   * - C3
     - The agreement check uses the spacing rule S = 5 um as its upset
       threshold, so a harder cell loses agreement. At 1532 fC a neighbour
       5 um away collects 10.3 fC. If the least charge that upsets is
       q = 25 fC, the real threshold is 4.1 um, and a pair at 4.5 um survives
       where an upset is predicted. With 48 results per condition two misses
       are allowed, and one such pair gives four (91.7%).
     - medium
     - Upsets are predicted from d < lambda ln(Q / q), with q taken per pair
       type and condition. S is kept only for critical_pairs_inside_rule.
     - pending: vaultflop:spec:spacing_agreement_pct
   * - C4
     - The budget holds no runs for the search for q behind rule_margin_um.
       An 8-step bisection over 20 critical pairs, 2 states, 2 orders and
       6 conditions adds 3,840 runs (about 45 CPU minutes). This raises the
       estimated total from 59 to about 81 minutes on 2 cores, above the
       60-minute limit.
     - high
     - Each critical pair is run once at the least q found so far, and only
       the pairs that still upset are bisected. These runs are entered in the
       budget document before the pair scan lands.
     - pending: vaultflop:spec:rule_margin_um
