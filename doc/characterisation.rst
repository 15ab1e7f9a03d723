.. ============================================================================
.. characterisation.rst  How the Liberty figures are measured
.. ============================================================================

================================
vaultflop characterisation
================================

Every Liberty figure of the library comes from ngspice runs on the netlist
that ``signoff extract`` writes for each cell (``build/extracted/CELL.spice``),
with the same model sections that sign-off loads. The corners are read from
the locked limits file, and one Liberty file is written for each of them
(``lib/vaultflop_CORNER.lib``). ``make lib`` runs
``python -m vaultflop.characterize``.

1. Conditions
=============

The table below gives the thresholds and units that every Liberty file
states in its header.

=============================  ======================================
Item                           Value
=============================  ======================================
Delay threshold                50% of VDD, input and output
Slew thresholds                20% and 80% of VDD
Input waveform                 straight ramp, 0 to VDD in slew / 0.6
Time, capacitance              ns, pF
Internal energy                pJ (V x pF)
Leakage power                  pW
=============================  ======================================

The models are the kit's ``cornerMOShv.lib`` and ``cornerMOSlv.lib`` at the
corner's process, with the resistor, capacitor and HBT sections of the corner
(``typ`` where the corner names none), as in the sign-off header.

2. Grids
========

Delay, transition and energy tables are 5 by 5. The load axis is scaled by
the drive strength in the cell's name (4 for vf_buf_4).

=====================  ==================================================
Axis                   Points
=====================  ==================================================
Input slew (ns)        0.02, 0.1, 0.3, 0.8, 2.0
Load, drive 1 (pF)     0.001, 0.01, 0.03, 0.08, 0.2
=====================  ==================================================

The last slew point is the input pins' ``max_transition`` and the last load
point the outputs' ``max_capacitance``.

3. Runs
=======

Each arc runs in one ngspice process with one thread, which loops over the
25 grid points with ``alterparam`` and ``reset``. A point is one transient in
which the related input rises and then falls, each edge followed by a window
of the ramp plus 1 ns plus 20 ns for every pF of load per unit of drive. A
point whose output is not within 1% of its rail at the end of a window is run
again with both windows doubled, at most three times, and the run then fails
with the arc and grid point named. Every arc and every leakage run has its
own folder under ``build/char``, and as many run at once as the machine has
cores.

Where an arc has more than one side state (a state of the other inputs in
which the related pin moves the output), every side state is run, and each
grid point takes the delay, transition and energy of the slowest one.

4. Figures
==========

The table below defines the figures that are not plain delays or
transitions.

======================  ============================================================
Figure                  Definition
======================  ============================================================
Pin capacitance         charge that the input source delivers over a whole edge,
                        divided by VDD, median over the grid, rise and fall apart
Internal energy         energy from VDD over the window of an output edge, less
                        the load's C VDD squared on a rising output and less the
                        leakage of the state after the edge over the window
Leakage                 VDD times the supply current at the operating point, for
                        every input state, and their mean for the cell
======================  ============================================================

The input charge is taken over a settled window, so it depends only on the
states before and after the edge and not on the slew or the load. Energy of
a falling output can be negative at fast slews, because charge coupled from
the input into VDD flows back into the supply during that edge.

5. Verilog
==========

``make verilog`` writes each cell's model from the typical Liberty. Each path
delay of the ``specify`` block is the middle grid point (0.3 ns slew and the
middle load) of the arc's ``cell_rise`` and ``cell_fall`` tables, rounded to
1 ps.
