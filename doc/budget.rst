.. ============================================================================
.. budget.rst  CI stage times against the budget
.. ============================================================================

===================
vaultflop CI budget
===================

CI must finish within 60 minutes on a machine of two cores, and the target is
50 minutes. ``.ci/run`` prints the wall time of each stage and the number of
cores it saw. The measured figures below come from one run of ``.ci/run`` on
a fresh clone of main at commit 7f7ca4b, with an empty HOME, on this
project's machine restricted to two cores (``taskset -c 4,5``), on
2026-12-21, with no other run on the machine for most of its length. Its
three stages took 3565 s together (venvs 86 s, build 65 s, check 3414 s).
The check stage holds pytest (191 s, 624 tests) and ``signoff run``, and the
edge bench strike_edge takes most of the latter. The run failed, because
setb_strike stopped at ss and 27 C on a failed gmin step of the prepared
engine. The bench now starts its copies from a shared operating point with
more Newton iterations, as section 3 gives, and strike_edge passed at all six
conditions with the same figures as before.

The run at commit 1c6d0be, with that mend, passed in the same way on the same
day: 3676 s together (venvs 90 s, build 75 s, check 3511 s, of which pytest
took 222 s for 625 tests). That is 61.3 minutes, over the limit. strike_edge
took 6208 s of one core in its six calls (51.7 minutes on two cores, 1.77 s a
strike), and setb_strike 271 s, with the figures of the flip-flop's document
at every condition.

The machine ran ngspice more slowly on that day than on the day of the run at
commit 7e26802, which the previous version of this document used. In a run
of strike_edge at tt and 27 C with the kit's own subcircuits on one core, the
same day, a strike cost 2.56 s of ngspice, where the run at commit 7e26802
gave 1.36 s for the same strikes. Times of different days are therefore not
compared below, only the two engines side by side and instruction counts.

1. Measured stages
==================

The table below gives each stage as the run at commit 7f7ca4b measured it,
or as an estimate where the stage is not built yet.

========================================================  ==========  ==================================
Stage                                                     Figure      Contents of the run
========================================================  ==========  ==================================
venvs                                                     86 s        two virtual environments
cells, extract, characterisation of 5 cells               65 s        characterisation 53 s
pytest                                                    191 s       624 tests
signoff drawn, logic, liberty, arcs of 5 cells            about 3 min from the sign-off schedule
strike_edge, 6 conditions                                 50.2 min    6022 s of one core in six calls
setb_strike, 6 conditions                                 2.2 min     5 calls of 46 to 54 s, one failed
total                                                     59.4 min    the run at commit 7f7ca4b
========================================================  ==========  ==================================

2. Strike rate
==============

Every call of strike_edge times its own ngspice runs and prints them in its
log, together with the cost of a strike: the ngspice time of all its runs
(the start-up transient, eight level runs, the shared operating points and
the struck transients) divided by its strikes. The table below gives the
calls of the run at commit 7f7ca4b, two at a time, each on one core.

=======================  =======  ==========  =======  ==========  ======  ========
Condition                Strikes  Transients  Copy-ns  ngspice, s  s per   Start-up
                                                                   strike  run, s
=======================  =======  ==========  =======  ==========  ======  ========
tt_3p30V_27C at -40 C    632      164         2606.9   1090.1      1.73    1.94
tt_3p30V_27C at 27 C     560      148         2318.7   1003.5      1.79    1.73
tt_3p30V_27C at 125 C    560      148         2318.7   948.0       1.69    0.86
ss_3p00V_125C at -40 C   632      164         2606.9   1066.1      1.69    0.84
ss_3p00V_125C at 27 C    568      148         2344.9   1005.6      1.77    0.94
ss_3p00V_125C at 125 C   560      148         2318.7   909.1       1.62    1.01
=======================  =======  ==========  =======  ==========  ======  ========

The 3512 strikes took 6022 s, 1.71 s of one core for each strike with the
start-up included. The figures of the bench (strikes, crossed, not crossed
and upsets at each condition) are those of the run at commit 7e26802, which
the flip-flop's document gives.

The two engines were run side by side on the same day, strike_edge at tt and
27 C in two calls on two other cores of the machine, one with
``VAULTFLOP_ENGINE=kit``. The prepared engine took 1011 s (1.81 s a strike)
and the kit engine 1432 s (2.56 s a strike), a ratio of 0.71, with equal
figures. At the speed of the run at commit 7e26802 the prepared engine would
cost about 0.96 s a strike, above the 0.6 s that the engine was to reach.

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

The table below recomputes the stages of the plan with the cost of a strike
measured in section 2, once at the speed of the machine on the day of the run
and once at the speed of the run at commit 7e26802 (0.96 s a strike). It
counts strikes after the drain-type rule of the next issue (1,930 for
strike_edge) and takes an extracted flip-flop at 1.2 times its schematic, as
the plan does. The characterisation, the block and sign-off's checks of the
other cells keep the plan's estimates.

==================================================  ======  ========  ========
Stage                                               Runs    At 1.71   At 0.96
                                                            s, min    s, min
==================================================  ======  ========  ========
venvs, build and pytest, measured                           5.7       5.7
signoff of 5 cells, measured                                3         3
signoff of the four other cells and the block               10        10
strike_edge, 6 conditions                           1,930   33.0      18.5
setb_strike, 6 conditions, measured                         2.2       2.2
characterisation, 2 flip-flops at 3 corners         3,000   40        40
block (ORFS) and OpenSTA                                    3         3
strike_single, 6 conditions                         900     15.4      8.6
strike_setpath and strike_baseline                  400     6.8       3.8
strike_pairs and the search for q                   2,400   41.0      23.0
strike_cases and setflt strikes                     450     7.7       4.3
faults                                              200     3.4       1.9
total                                                       171       123
==================================================  ======  ========  ========

The landed stages took 61.3 minutes on two cores in the run at commit
1c6d0be, on a day when the machine ran ngspice about 1.9 times slower than at
commit 7e26802. The plan does not fit at either speed, and the strike engine alone cannot close
the gap: it takes the strike stages to about 0.7 of their cost, where the gap
is about half of the total. The plan's cuts (the drain-type rule, counted
above, the characteriser's step rule and 2 by 2 constraint tables) and a
measured rate from each stage as it lands remain the way to the limit.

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
Recovery and disturbance tables               48          3        26 min
Testbench results, three corners              (benches)   3        21 min
setb_strike, six conditions                   (bench)     6        1.4 min
Edge table, known-bad cell                    7300        4        143.5 min
Edge table, vf_dicedfs_1                      8732        7        113.6 min
strike_edge on the known-bad cell, six calls  (bench)     6        10.2 min
============================================  ==========  =======  =========

The edge table of the known-bad cell struck 27,794 copies in its 7,300
transients, and that of vf_dicedfs_1 struck 33,835 copies in 8,732, with one
unstruck copy in each transient. Five and ten transients, in that order, ran
again with a 20 ps time step. The second run took 46,765 s of user time, about
1.4 s of one core for each struck copy.

The edge bench was also run on the known-bad cell with its own nets at all
six conditions, one call a condition on six cores at once. The calls took
475 to 614 s each, and their figures are in the flip-flop's document,
section 8.
