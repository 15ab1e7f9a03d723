.. ============================================================================
.. sizing.rst  Sizing of vf_inv_1 and vf_buf_4
.. ============================================================================

================================
Sizing of vf_inv_1 and vf_buf_4
================================

vf_buf_4 drives the set and clock trees of vf_csr16, and vf_inv_1 follows the
set filter, so their delay and their balance of rise against fall reach every
flip-flop. This document gives the aims of their sizing, the sizes chosen, the
layout that holds them, and where the figures before and after are found.

1. Aims
=======

At tt_3p30V_27C, with an input transition of 19 ps (20 % to 80 %) and a load
of 23 fF:

- the slower delay of vf_buf_4 is at most 130 ps;
- the rise and fall delays of vf_inv_1 differ by at most 10 %, counted as the
  larger over the smaller;
- each cell keeps its width, 4 sites for vf_inv_1 and 14 for vf_buf_4.

``tests/test_sizing.py`` reads the committed typical Liberty and fails when
either delay aim is missed.

2. Sizes
========

The table below gives the transistors before and after, as total width over
fingers. Every gate is 0.45 um long.

===========  ===========  ===================  ===================
Cell         Device       Before               After
===========  ===========  ===================  ===================
vf_inv_1     NMOS         1.0 um, 1 finger     1.0 um, 1 finger
vf_inv_1     PMOS         2.0 um, 1 finger     2.5 um, 1 finger
vf_buf_4     input NMOS   1.0 um, 1 finger     1.9 um, 2 fingers
vf_buf_4     input PMOS   2.0 um, 1 finger     4.0 um, 2 fingers
vf_buf_4     output NMOS  4.0 um, 4 fingers    4.0 um, 4 fingers
vf_buf_4     output PMOS  8.0 um, 4 fingers    8.0 um, 4 fingers
===========  ===========  ===================  ===================

vf_inv_1 rose 25 % slower than it fell, with a PMOS twice the NMOS. Its PMOS
is now 2.5 times the NMOS. The p strip grows downwards from 4.56 um to
4.06 um, inside the PMOS band of the template (3.98 um to 6.56 um).

vf_buf_4's input stage had the size of vf_inv_1 and drove the four output
fingers with the wiring between them. It now has two fingers, and the output
stage is kept. The internal stage ratio below is a hand calculation from the
typical Liberty before (commit b30342d) and after (this build) and from the
extracted netlists:

- output stage, 12 um of gate with the PMOS twice the NMOS: 25.0 fF before
  and after, at the input capacitance per um of gate of vf_inv_1 before its
  sizing, which had the same ratio (6.248 fF over 3.0 um, or 2.08 fF/um);
- wiring on the internal net n1, the sum of the coupling capacitances on n1
  in ``build/extracted/vf_buf_4.spice``: 4.24 fF (before: 4.24 fF, from
  ``signoff extract`` of the layout drawn from commit b30342d's stick
  diagram);
- input capacitance of vf_buf_4: 11.89 fF (before: 6.272 fF).

The internal ratio is thus (25.0 + 4.24) / 11.89 = 2.5, against
(25.0 + 4.24) / 6.272 = 4.7 before. The drain capacitance of the input stage
is left out of both. A ratio of 3 would need an input stage of about 1.5
times the earlier one, which two fingers give only if they are narrower. One
such trial, with input NMOS fingers of 0.8 um, was extracted and
characterised at the three corners with the same commands as ``make lib``. At
19 ps and 23 fF it gave rise and fall delays of 125.4 and 117.5 ps, against
113.6 and 118.3 ps for the fingers of 0.95 um, so the wider fingers were kept.
Their cost is the input capacitance, which rises by a factor of 1.9 and is
carried by whatever drives vf_buf_4.

3. Layout
=========

Both cells keep their width. vf_buf_4 has 13 columns, and the input stage
shares its source column c5 with the output stage::

    c1   c2  c3  c4  c5   c6  c7  c8  c9   c10 c11 c12 c13
    VDD  A   n1  A   VDD  n1  X   n1  VDD  n1  X   n1  VDD

Metal1 alone joins every net:

- A runs on track 6 from its pin in c2 to the poly contact in c4.
- The lower drain of n1 in c3 cannot cross track 6 there. It runs on track 4
  to c5, then up the middle of the source column c5 to the gate track 8. The
  upper drain of n1 joins track 8 directly.
- The output drains in c7 and c11 join on track 5 and on track 10. These meet
  in the middle of the source column c13, where the X pin lies.

The wire on track 4 passes over the source contacts in c5, so those must stop
0.18 um (M1.b) below it. The input stage's NMOS is therefore a separate strip
0.95 um wide, which takes two contacts whose Metal1 ends at 1.355 um, 0.225 um
below the wire. A strip of 1.0 um would take three contacts, ending at
1.55 um. The output stage's 1.0 um strip shares the diffusion of c5 without
contacts of its own (``~VSS``).

Sign-off's drc, abutment, lvs, pex, lef, logic and arcs checks pass for both
cells. ``make check`` runs them.

4. Results
==========

Section 5 of the generated comparison, "vaultflop cells against the kit",
gives every figure of the sizing issue before and after, with its ratio to
the kit's cell. The figures before come from the typical Liberty that
``make lib`` wrote at commit b30342d, kept in
``doc/sizing/vaultflop_tt_3p30V_27C_b30342d.lib``. The figures after come
from the same build as the comparison. At 19 ps and 23 fF, that comparison
gives:

- vf_buf_4's slower delay: the fall delay of 180.6 ps before and the fall
  delay of 118.3 ps after;
- vf_inv_1's rise and fall delays: 121.3 and 97.03 ps before, 25.0 % apart,
  and 100.8 and 99.00 ps after, 1.9 % apart.
