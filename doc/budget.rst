.. ============================================================================
.. budget.rst  CI stage times against the budget
.. ============================================================================

===================
vaultflop CI budget
===================

CI must finish within 60 minutes on a machine of two cores, and the target is
50 minutes. ``.ci/run`` prints the wall time of each stage and the number of
cores it saw. The measured figures below come from one run of ``.ci/run`` on
a fresh clone of main at commit 1e652d5, with an empty HOME, on this
project's machine restricted to two cores (``taskset -c 4,5``), on
2026-12-21. It passed, and its three stages took 2010 s together (venvs
80 s, build 62 s, check 1868 s), 33.5 minutes, within the limit and the
target. The check stage holds pytest (243 s, 844 tests) and ``signoff run``,
and the edge bench strike_edge takes most of the latter: 1,928 strikes in
2858 s of one core in its six calls, 23.8 minutes on two cores. The run at
commit 98668ce, which section 2 takes its calls from, passed in 34.2 minutes
with 692 tests and 3043 s of one core for strike_edge.

That commit strikes a net only with a drain type that the net has (the
architecture, section 8.3). The run at commit 648ec55, before the strike
engine, gave strike_edge 3,512 strikes in 36 minutes on two cores, at 1.23 s
a strike, and 1,584 of them (45 %) were on a drain type that the net does not
have. The run at commit 1c6d0be, with the strike engine and before the rule,
passed in 3676 s (61.3 minutes, over the limit), with the same 3,512 strikes
in 6208 s of one core (1.77 s a strike). The machine ran ngspice at different
speeds on different days and even within one day, so the times of these runs
are not compared with each other; section 2 gives the two versions of the
bench run side by side.

1. Measured stages
==================

The table below gives each stage as the run at commit 1e652d5 measured it.

========================================================  ==========  ==================================
Stage                                                     Figure      Contents of the run
========================================================  ==========  ==================================
venvs                                                     80 s        two virtual environments
cells, extract, characterisation of 5 cells               62 s        the five drawn cells
pytest                                                    243 s       844 tests
signoff drawn, logic, liberty, arcs of 5 cells            about 3 min from the sign-off schedule
strike_edge, 6 conditions                                 23.8 min    2858 s of one core in six calls
setb_strike, 6 conditions                                 2.5 min     6 calls of 48 to 55 s
total                                                     33.5 min    the run at commit 1e652d5
========================================================  ==========  ==================================

The pytest stage grew by 152 tests against the run at commit 98668ce. Most of
them start a command line and read its one error line. One runs the edge
table for 12 transients, and two end the recovery study and the edge table by
a signal while their ngspice runs are going.

2. Strike rate
==============

Every call of strike_edge times its own ngspice runs and prints them in its
log, together with the cost of a strike: the ngspice time of all its runs
(the start-up transient, eight level runs, the shared operating points and
the struck transients) divided by its strikes. The table below gives the
calls of the run at commit 98668ce, two at a time, each on one core. Left out
counts the strikes that the level of a net called for on a drain type that
the net does not have, which were not run.

=======================  =======  ========  ==========  =======  ==========  ======  ========
Condition                Strikes  Left out  Transients  Copy-ns  ngspice, s  s per   Start-up
                                                                             strike  run, s
=======================  =======  ========  ==========  =======  ==========  ======  ========
tt_3p30V_27C at -40 C    368      264       100         1532.7   550.7       1.50    1.82
tt_3p30V_27C at 27 C     296      264       84          1244.5   476.1       1.61    1.64
tt_3p30V_27C at 125 C    296      264       84          1244.5   483.1       1.63    0.86
ss_3p00V_125C at -40 C   368      264       100         1532.7   571.0       1.55    0.87
ss_3p00V_125C at 27 C    304      264       84          1270.7   490.9       1.61    0.96
ss_3p00V_125C at 125 C   296      264       84          1244.5   470.5       1.59    0.55
=======================  =======  ========  ==========  =======  ==========  ======  ========

The 1,928 strikes took 3042 s, 1.58 s of one core for each strike with the
start-up included, and none left Q or a storage node wrong or unsettled at any
condition. The 1,584 strikes left out are those that the flip-flop's document
names: at each condition 264, eight on each net of one diffusion type at its
edge and sixteen on s2_p, which is struck at both edges. This is the hand
count: a node between NMOS only never comes within 10 % of VDD of VDD, so its
level calls for a P+ drain in every state, and a node between PMOS only
likewise for an N+ drain, so each of the 16 such nets at the rising edge and
17 at the falling edge leaves one strike out in each of the four states at
each of the two times, 33 times 8. A test holds the count of such nets.

The two versions of the bench ran side by side on the same day, strike_edge at
tt and 27 C on the schematic in two calls on two other cores of the machine,
one from commit 82db1c9, before the rule, and one from commit 98668ce. The
earlier struck 560 times in 148 transients and took 891.1 s; the later struck
296 times in 84 transients and took 447.0 s, with the same verdicts: no upset,
and every kept strike crossed VDD/2. The ratio of the times is 0.50, and that
of the strikes 0.53. The transients hold fewer strikes on average (3.5 against
3.8), because a state and time now often leaves its last transient partly full.

The run at commit 7f7ca4b, before the rule, gave its 3,512 strikes in 6022 s,
1.71 s a strike, with the figures of the run at commit 7e26802. The two
engines were run side by side on that day, strike_edge at tt and 27 C in two
calls on two other cores of the machine, one with ``VAULTFLOP_ENGINE=kit``.
The prepared engine took 1011 s (1.81 s a strike) and the kit engine 1432 s
(2.56 s a strike), a ratio of 0.71, with equal figures. At the speed of the
run at commit 7e26802 the prepared engine would cost about 0.96 s a strike,
above the 0.6 s that the engine was to reach.

3. Strike engine
================

Every strike deck of the project is written and run by vaultflop/strike/
engine.py. The instruction counts below come from ``valgrind --tool=callgrind``
on one struck transient of the edge bench (the known-bad cell at tt and 27 C,
Q = 0 and D = 0, four strikes 0.6 ns before the rising edge and one unstruck
copy), which do not depend on the load of the machine. Each row adds one
change to the row above it, except the last, which replaces the card for each
geometry with the card for each device that landed.

=========================================================  ============  =====
Deck                                                       Instructions  Ratio
=========================================================  ============  =====
kit subcircuits, the deck before the engine                19.35e9       1.00
one card for each geometry, ``option noinit``, ``save``    15.13e9       0.78
and every copy started from a shared operating point       13.21e9       0.68
one card for each device, shared operating point           14.17e9       0.73
=========================================================  ============  =====

The kit's subcircuits read the model file in every instance, about 1,940
cards for a deck of five flip-flops. With one card for each geometry the
set-up fell from about 29 % to 8 % of the run, and the rest of the run is the
model evaluation itself. The operating point of a struck transient took about
128 Newton iterations of its 1001, and started from the operating point of one
unstruck copy, which the prepared engine runs once for each state, edge and
condition, it takes about ten.

One card for each geometry did not land. ngspice loads the devices of one card
together, so a shared card sums the matrix in another order than the kit's
subcircuits. At tt and 27 C before the falling edge with Q = D = 1 the
operating point of the levels run then went through a singular matrix into
gmin stepping, which the runner counts as a failure, where the kit's
subcircuits converged. With a card for each device, which every copy of the
cell shares, the 48 level runs and operating points of each netlist passed at
all six conditions. Likewise the set-input bench, whose operating point went
through a failed gmin step at ss and 27 C, now starts its three copies from
the operating point of one copy and allows 1000 Newton iterations in place of
300, which gave the same figures with the kit's subcircuits.

The engine's validation set (204 strikes, the engine validation document)
compares the prepared engine with the kit's subcircuits on fixed netlists: no
verdict changed, and the struck nets' extremes and the glitch widths agreed
to within 0.01 uV and 1 fs. The further savings below were not taken:

* Many decks in one ngspice process, so that the models are read once. The
  set-up is now under a tenth of a struck transient, so it can save no more
  than that, and it was not tried.
* Fewer breakpoints after the strike. The plan's probe found 19 in place of
  39 at 0.84 of the instructions with extremes up to 2.1 mV apart, more than
  the 1 mV that the engine's regression in CI allows, so it was not tried
  again.

4. Projection
=============

The table below recomputes the stages of the plan (the architecture, section
11.2) with the cost of a strike measured in section 2, 1.58 s, and again at
the 0.84 s that the plan takes for the engine. It takes an extracted
flip-flop at 1.2 times its schematic, as the plan does, for strike_edge as for
the strike stages not yet built. The characterisation, the block and
sign-off's checks of the other cells keep the plan's estimates.

==================================================  ======  ========  ========
Stage                                               Runs    At 1.58   At 0.84
                                                            s, min    s, min
==================================================  ======  ========  ========
venvs, build and pytest, measured                           5.5       5.5
signoff of 5 cells, measured                                3         3
signoff of the four other cells and the block               10        10
strike_edge, 6 conditions, on the extracted cell    1,928   30.5      16.2
setb_strike, 6 conditions, measured                         2.5       2.5
characterisation, 2 flip-flops at 3 corners         3,000   40        40
block (ORFS) and OpenSTA                                    3         3
strike_single, 6 conditions                         900     14.2      7.6
strike_setpath and strike_baseline                  400     6.3       3.4
strike_pairs and the search for q                   2,400   37.9      20.2
strike_cases and setflt strikes                     450     7.1       3.8
faults                                              200     3.2       1.7
total                                                       163       117
==================================================  ======  ========  ========

The landed stages took 33.5 minutes on two cores in the run at commit 1e652d5.
The strike_edge row is measured with the drain-type rule, 1,928 strikes as
the plan counted, and it took 25.4 minutes on the schematic at the rate of
the run at commit 98668ce and 23.8 minutes in the run at commit 1e652d5. The plan does not fit at either rate: the total is about 163 minutes at
the measured rate and 117 at the plan's, where the plan found about 112. The
remaining cuts of the plan (the characteriser's step rule and 2 by 2
constraint tables) and a measured rate from each stage as it lands remain the
way to the limit.

5. Characterisation
===================

``make lib`` runs as many ngspice workers as the process may use cores, two in
the run at commit 7e26802. The table below gives the runs of each corner and
the time that its ngspice processes took, summed over the workers. A run is
one transient of a grid point or one operating point of a leakage state. The
slow corner ran one grid point again with a doubled window.

================  ======  ================
Corner            Runs    ngspice time
================  ======  ================
tt_3p30V_27C      57      14.1 s
ss_3p00V_125C     58      18.9 s
ff_3p60V_m40C     57      17.7 s
================  ======  ================

The 172 runs took 28.3 s of wall time on two cores, about 0.29 s of ngspice
time each, against the 1.5 s for a delay run that the architecture assumed.
The run at commit 385ada9 took 31.4 s for the same runs.
They come from cells of two to twelve transistors, and a flip-flop will take
longer for each point. In the run at commit b4ea85b, with other runs on the
machine, the same 172 runs took 60 s of wall time and 112.8 s of ngspice time.

The run at commit 1dea93b took 46 s for 173 runs. On the same machine, after
the CI run above, the characteriser of commit 9e59385 took 75.0 s on two cores
for the extracted cells of that commit, and 66.9 s for the extracted cells of
commit b30342d, from before the sizing. The sizing thus adds about 8 s, and
the rest of the rise from 46 s came with the machine on the later run.

6. Studies outside CI
=====================

The studies below are made while designing and committed as documents. CI
does not run them again: its tests check that their netlist checksums match
the netlists they name, and read the committed edge tables. Each ran on this
project's machine of eight cores, shared with the other runs of the day, on
the schematic of vf_dicedfs_1 with sha256 e36f675b, except the edge table of
the known-bad cell and the edge bench on it, which ran on
``tests/cases/vf_dicedfs_1_single_copy.spice`` (sha256 48aea2f3).

============================================  ==========  =======  =========
Study                                         Transients  Workers  Wall time
============================================  ==========  =======  =========
Recovery and disturbance tables               48          3        42 min
Testbench results, three corners              (benches)   3        17 min
setb_strike, six conditions                   (bench)     6        1.4 min
Edge table, known-bad cell                    7300        4        143.5 min
Edge table, vf_dicedfs_1                      8732        7        113.6 min
strike_edge on the known-bad cell, six calls  (bench)     6        6.9 min
============================================  ==========  =======  =========

The edge table of the known-bad cell struck 27,794 copies in its 7,300
transients, and that of vf_dicedfs_1 struck 33,835 copies in 8,732, with one
unstruck copy in each transient. Five and ten transients, in that order, ran
again with a 20 ps time step. The second run took 46,765 s of user time, about
1.4 s of one core for each struck copy.

The recovery tables and the testbench results were made again at commit
98668ce, which gave the recovery document its sentence on the edge tables and
the testbench strikes the drain-type rule. The recovery tables came out the
same, in 42 minutes against 26 before, with up to nine other ngspice runs on
the machine. The testbench results took 17 minutes against 21, with the
testbench strikes at 92, 92 and 124 at the three corners in place of 232, 232
and 264, and 140 left out at each.

The edge bench was also run on the known-bad cell with its own nets at all
six conditions, one call a condition on six cores at once, at commit 98668ce
with the drain-type rule. The calls took 370 to 411 s each, and their figures
are in the flip-flop's document, section 8. The same calls before the rule
took 475 to 614 s each.
