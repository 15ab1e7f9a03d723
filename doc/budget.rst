.. ============================================================================
.. budget.rst  CI stage times against the budget
.. ============================================================================

===================
vaultflop CI budget
===================

CI must finish within 60 minutes on a machine of two cores, and the target is
50 minutes. ``.ci/run`` prints the wall time of each stage and the number of
cores it saw. The measured figures below come from one run of ``.ci/run`` on
a fresh clone of main at commit 7e26802, with an empty HOME, on this
project's machine restricted to two cores (``taskset -c 2,3``), on 2026-12-20.
For its first ten minutes another sign-off run used two other cores, and the
rest of the machine carried lighter work throughout. Its three stages took
2510 s together (venvs 44 s, build 34 s, check 2432 s). The check stage holds
pytest (138 s) and ``signoff run`` (about 2290 s), and the edge bench
strike_edge takes most of the latter. The run at commit 385ada9, before the
edge bench, took 261 s.

1. Measured stages
==================

The table below sets each stage beside the estimate that the budget held
before the edge bench. A stage that has landed gives its measured time. The
strike stages that are not built yet give a projection from the measured
strike rate of section 2, and the other stages keep their estimate.

========================================================  ========  ==========  ==================================
Stage                                                     Estimate  Figure      Contents of the run
========================================================  ========  ==========  ==================================
venvs, cells, extract                                     5 min     78 s        venvs 44 s, build 34 s with the
                                                                                characterisation below
characterisation, 2 flip-flops at 3 corners               17 min                not built
characterisation, 7 smaller cells                         5 min     28 s        5 cells, 172 runs
block (ORFS) and OpenSTA                                  3 min                 not built
pytest and Icarus                                         2 min     138 s       pytest only, 513 tests
signoff drawn, logic, liberty, arcs                       10 min    1 min       every check of 5 cells, from the
                                                                                sign-off time less its benches
strike_single, 6 conditions                               3 min     14 min      projected
strike_edge, 6 conditions                                 13 min    36.3 min    4361 s of one core in six calls
strike_pairs, 6 conditions                                6 min     25 min      projected
setb_strike and setflt strikes, 6 conditions              1 min     1.4 min     setb_strike only, 171 s of one
                                                                                core in six calls
strike_baseline and spacing                               1 min     0.5 min     projected
strike_cases, 6 conditions                                2 min     2.5 min     projected
faults                                                    5 min     14 min      projected, merged_set_paths runs
                                                                                strike_single again
total of the landed stages                                          42 min      the run at commit 7e26802
========================================================  ========  ==========  ==================================

The estimate of 13 minutes for strike_edge is the architecture's. The pytest
time rose from 39 s at commit 385ada9. The tests of the edge bench, which
strike the known-bad cell 98 times, took 54 s of it when run alone on two
cores after the CI run, and the rest of the rise came with the load of the
machine.

2. Strike rate
==============

Every call of strike_edge times its own ngspice runs and prints them in its
log: one start-up transient of one unstruck copy that stops after its first
step, eight unstruck level runs, and the struck transients of four strikes
and one unstruck copy each. The table below gives the struck transients of
each call in the CI run at commit 7e26802, where two calls ran at a time, each
on one core. A copy-ns is one nanosecond simulated on one copy of the cell.

=======================  =======  ==========  =======  ==========  ======  ========
Condition                Strikes  Transients  Copy-ns  ngspice, s  s per   Start-up
                                                                   strike  run, s
=======================  =======  ==========  =======  ==========  ======  ========
tt_3p30V_27C at -40 C    632      164         2606.9   719.8       1.14    1.30
tt_3p30V_27C at 27 C     560      148         2318.7   762.9       1.36    1.40
tt_3p30V_27C at 125 C    560      148         2318.7   704.2       1.26    0.40
ss_3p00V_125C at -40 C   632      164         2606.9   773.3       1.22    0.60
ss_3p00V_125C at 27 C    568      148         2344.9   759.3       1.34    0.40
ss_3p00V_125C at 125 C   560      148         2318.7   604.3       1.08    0.40
=======================  =======  ==========  =======  ==========  ======  ========

The 920 struck transients took 4324 s for 14,515 copy-ns, 0.298 s of one core
for each copy-ns with the start-up included. The six start-up runs took 0.4 to
1.4 s, and their median of 0.5 s leaves 0.27 s for each copy-ns after it. A
struck transient of the edge bench, 3.3 ns long with five copies, therefore
costs about 4.7 s, or 1.2 s for each strike. The review had assumed 0.18 s for
each copy-ns and 0.35 s of start-up. A stored-state strike of 2.7 ns in the
same sharing costs about 4.1 s a transient, or 1.0 s a strike.

Most of that time is spent just after the strike. In one struck transient of
the edge bench at tt and 27 C (four strikes 0.9 ns before the rising edge),
174 of its 241 time points fell in the 100 ps after the strike, where the
breakpoints that keep the strike current from being stepped over hold the
step to 0.5 to 2 ps. An unstruck run of the same length took 58 points.

3. Projection and cuts
======================

The strike stages still to land are projected from the rate of section 2,
four strikes and one unstruck copy to a transient, with the run counts of the
architecture: 264 single strikes a condition (the most that the testbench
results of the flip-flop's document show at one corner), 2,880 pair runs,
400 runs of the search for the least upsetting neighbour charge, 290 strike
case runs and 60 baseline runs, all at six conditions. The table below gives
each with the characterisation of the two flip-flops at the architecture's
estimate of 23 minutes on two cores.

==================================================  ==========
Stage                                               Wall time,
                                                    2 cores
==================================================  ==========
landed stages, the run at commit 7e26802            42 min
characterisation, 2 flip-flops at 3 corners         23 min
block (ORFS) and OpenSTA                            3 min
strike_single, 6 conditions                         14 min
strike_pairs, 6 conditions                          25 min
search for the least upsetting neighbour charge     3.4 min
strike_baseline, spacing and setflt strikes         1.5 min
strike_cases, 6 conditions                          2.5 min
faults, merged_set_paths with strike_single         14 min
total                                               128 min
==================================================  ==========

The projection is more than twice the limit. The cuts below touch no row of
the specification and are taken in this order while the measured total stays
above 50 minutes.

1. Constraint tables of 2 by 2 in place of 3 by 3 for both flip-flops, the
   first of the architecture's cuts. About 3,000 of the 3,450 flip-flop runs
   are constraint runs, and 2 by 2 needs 4 points of 9, so the cut saves
   about 11 minutes. The 4 by 4 delay tables of the small cells, the next of
   the architecture's cuts, save about 10 s at the measured 28 s, and shorter
   windows are not measured yet.
2. Breakpoints after a strike at a lower density. Halving the 174 points that
   follow a strike makes a struck transient about a third cheaper, which
   saves about 32 minutes over the strike stages, 12 of them in strike_edge.
   The density must first give the same verdicts and the same lowest and
   highest voltage of each struck net as the present one, on the schematic
   and the known-bad cell at all six conditions. A trial with 9 breakpoints
   in place of 39 stopped with "timestep too small" on the known-bad cell and
   turned two passing strikes into upsets, so this cut is not taken yet.
3. One unstruck copy for eight strikes in place of four. It removes about a
   tenth of the copies of every strike stage, about 6 minutes after the
   second cut, if a copy costs the same in a transient of nine copies. In a
   timing run outside CI of single transients 0.6 ns before the rising edge
   with Q = 0 and D = 0, nine copies took 1.05 s a copy at tt and 27 C
   against 1.22 s in five copies, and 1.43 s against 0.86 s at ss and 125 C,
   so the cut waits for a measurement over a whole call.

The three cuts together are worth about 49 minutes and leave about 79
minutes, still over the limit. The gap is an open risk of the release, and
the strike stages that land next measure their own figures before they are
allowed into CI. The pair scan's 2,880 runs rest on an estimate of 60 pairs
a state, which the layout will replace.

4. Characterisation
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

5. Studies outside CI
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
