.. ============================================================================
.. budget.rst  CI stage times against the budget
.. ============================================================================

===================
vaultflop CI budget
===================

CI must finish within 60 minutes on a machine of two cores, and the target is
50 minutes. ``.ci/run`` prints the wall time of each stage and the number of
cores it saw. Every figure below comes from one run of ``.ci/run`` on a fresh
clone of main at commit 385ada9, with an empty HOME, on this project's machine
restricted to two cores (``taskset -c 0,1``), on 2026-12-20, with no other
run on the machine. Its three stages took 261 s together (venvs 52 s, build
38 s, check 171 s). The run at commit b4ea85b on the same day took 404 s
(venvs 88 s, build 70 s, check 246 s) while other runs shared the machine,
and the run at commit 40d6710, on a busier machine, took 541 s. The work of
the stages has not shrunk since b4ea85b: the schematic of vf_dicedfs_1 has
more devices, and pytest has 466 tests against 339. The drop most likely
comes from the load of the machine, which neither run measured, so the budget
is read against the higher of the two totals as well.

1. Measured stages
==================

The table below sets each stage that has landed beside the estimate of the
architecture. Stages whose parts are not built yet keep their estimate.

========================================================  ==========  ==========  ==============================
Stage                                                     Estimate    Measured    Contents of the run
========================================================  ==========  ==========  ==============================
venvs, cells, extract                                     5 min       59 s        venvs 52 s, cells and extract
characterisation, 2 flip-flops at 3 corners               17 min                  not built
characterisation, 7 smaller cells                         5 min       31 s        5 cells, 172 runs
block (ORFS) and OpenSTA                                  3 min                   not built
pytest and Icarus                                         2 min       39 s        pytest only, 466 tests
signoff drawn, logic, liberty, arcs                       10 min      132 s       every check of 5 cells, and
                                                                                  setb_strike at 6 conditions
strike_single, 6 conditions                               3 min                   not built
strike_pairs, 6 conditions                                6 min                   not built
setb_strike and setflt strikes, 6 conditions              1 min       (above)     setb_strike only, 72 runs
strike_baseline and spacing                               1 min                   not built
strike_cases, 6 conditions                                2 min                   not built
faults                                                    5 min                   not built
total                                                     60 min      261 s
========================================================  ==========  ==========  ==============================

The recovery tables, edge tables and testbench results of vf_dicedfs_1 are
not rebuilt in CI. Section 3 gives their run times.

The largest parts of the pytest time are the review bench of the set filter
case (``benches/review``) and the switch cell runs of the characteriser tests,
which took about 8 s and 6 s in the run at commit 1dea93b.

2. Characterisation
===================

``make lib`` runs as many ngspice workers as the process may use cores, two in
this run. The table below gives the runs of each corner and the time that its
ngspice processes took, summed over the workers. A run is one transient of a
grid point or one operating point of a leakage state. The slow corner ran one
grid point again with a doubled window.

================  ======  ================
Corner            Runs    ngspice time
================  ======  ================
tt_3p30V_27C      57      18.6 s
ss_3p00V_125C     58      21.6 s
ff_3p60V_m40C     57      17.5 s
================  ======  ================

The 172 runs took 31.4 s of wall time on two cores, about 0.34 s of ngspice
time each, against the 1.5 s for a delay run that the architecture assumed.
They come from cells of two to twelve transistors, and a flip-flop will take
longer for each point. In the run at commit b4ea85b, with other runs on the
machine, the same 172 runs took 60 s of wall time and 112.8 s of ngspice time.

The run at commit 1dea93b took 46 s for 173 runs. On the same machine, after
the CI run above, the characteriser of commit 9e59385 took 75.0 s on two cores
for the extracted cells of that commit, and 66.9 s for the extracted cells of
commit b30342d, from before the sizing. The sizing thus adds about 8 s, and
the rest of the rise from 46 s came with the machine on the later run.

3. Studies outside CI
=====================

The studies below are made while designing and committed as documents. CI
does not run them again: its tests check that their netlist checksums match
the netlists they name, and read the committed edge tables. Each ran on this
project's machine of eight cores, shared with the other runs of the day, on
the schematic of vf_dicedfs_1 with sha256 e36f675b, except the edge table of
the known-bad cell, which ran on ``tests/cases/vf_dicedfs_1_single_copy.spice``
(sha256 48aea2f3).

=========================================  ===========  =======  ============
Study                                      Transients   Workers  Wall time
=========================================  ===========  =======  ============
Recovery and disturbance tables            48           3        26 min
Testbench results, three corners           (benches)    3        21 min
setb_strike, six conditions                (bench)      6        1.4 min
Edge table, known-bad cell                 7300         4        143.5 min
Edge table, vf_dicedfs_1                   8732         7        113.6 min
=========================================  ===========  =======  ============

The edge table of the known-bad cell struck 27,794 copies in its 7,300
transients, and that of vf_dicedfs_1 struck 33,835 copies in 8,732, with one
unstruck copy in each transient. Five and ten transients, in that order, ran
again with a 20 ps time step. The second run took 46,765 s of user time, about
1.4 s of one core for each struck copy.

4. Open risk
============

The estimate holds no runs for the search of the least upsetting neighbour
charge behind rule_margin_um. A bisection of 8 steps over 20 critical pairs,
2 states, 2 orders and 6 conditions adds 3,840 runs, about 45 CPU minutes or
22 minutes on two cores, and takes the estimate to about 81 minutes. Before
the pair scan lands, each critical pair is run once at the least charge found
so far and only the pairs that still upset are bisected, and the cuts listed
in the architecture are taken in their order until the estimate is below
50 minutes. The measured figures of the scan replace these numbers.
