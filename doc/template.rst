.. ============================================================================
.. template.rst  Thick-oxide row template and stick format
.. ============================================================================

==========================
vaultflop row template
==========================

Every cell of the library is built on one row template of thick-oxide
devices. The numbers live in ``vaultflop/template.py``, which every generator
reads, and each one names the SG13G2 layout rule behind it. The template has
its own site, ``vf_hv_site``, and never abuts the kit's ``sg13g2_stdcell``
rows, whose 1.2 V devices and 3.78 um height it does not share.

1. Row
======

A row is 17 Metal1 tracks high. The table below gives the fixed figures of a
row.

==========================  ==============  ==========================================
Item                        Value           Reason
==========================  ==============  ==========================================
Site width                  0.48 um         Metal2 pitch of the technology LEF
Height                      7.14 um         17 Metal1 tracks of 0.42 um
Metal1 rails                0.44 um         centred on the top and bottom edges
Columns                     x = k 0.48 um   on the Metal2 tracks, offset 0
Cell width                  n + 1 sites     for n columns
Pin tracks                  Metal1          vertical, 0.26 um wide, on a column
Gate length                 0.45 um         Gat.a3, and Gat.a4 (0.40 um) is met
Tap distance                10 um           half of LU.a and LU.b (20 um)
==========================  ==============  ==========================================

Pins are vertical Metal1 strips centred on a column, so every pin lies under
a Metal2 track and takes a Via1 with its M1.c1 end cap. Horizontal Metal1
wires inside a cell are 0.20 um wide on the 0.42 um track pitch, which leaves
0.22 um between neighbours. Tracks 0 and 17 are the rails.

2. Vertical stack
=================

Wells, implant and thick oxide have the same edges in every cell, so that
cells abut in any order and in both orientations. Heights below are measured
from the centre of the VSS rail.

==========================  ===============  ======================================
Edge                        Height (um)      Rule
==========================  ===============  ======================================
ThickGateOx bottom          -0.42            TGO.a over the VSS tie
VSS tie, P+ Activ           -0.15 to 0.15    straddles the rail
pSD over the VSS tie        -0.18 to 0.18    pSD.c1
NMOS band                   0.58 to 2.74     pSD.j1 below, NW.d1 above
NWell and pSD bottom        3.36             8 tracks
PMOS band                   3.98 to 6.56     NW.c1 below, pSD.i1 above
pSD top                     6.96             pSD.d1 to the VDD tie
VDD tie, N+ Activ           6.99 to 7.29     straddles the rail
ThickGateOx top             7.56             TGO.a over the VDD tie
NWell top                   7.91             NW.e1 over the VDD tie
==========================  ===============  ======================================

ThickGateOx covers the whole cell and reaches 0.19 um past each side, and
NWell reaches 0.24 um past each side. A one-site cell is then 0.86 um wide in
ThickGateOx (TGO.f) and 0.96 um in NWell (NW.a), and the overhangs of
neighbours merge. The pSD band spans the cell from side to side.

Logic cells carry no ties. ``vf_tap`` holds both ties, each 0.38 um in from
the cell sides so that NW.e1 holds with the well's overhang alone at the end
of a row. Because a flipped row may place its tap any whole number of sites
away, tie contacts sit on site centres, and the substrate tie's implant spans
the cell. Copies across a shared rail then land exactly on each other or
0.32 um apart, and never form a contact bar.

3. Height for the flip-flop
===========================

The height is chosen for ``vf_dicedfs_1``, whose NMOS and PMOS groups each
sit inside a guard ring with their gate contacts inside the ring. The ring
bars under the rails are ties of the template, and the inner bars lie beside
the well edge. Signals leave a ring on Metal2, because every bar carries
Metal1 over its contacts. The table below works the stack upward for one
strip in each well, with 0.30 um bars and gate contacts on Metal1 tracks 5
and 11.

============================  ==============  ==============================
Step                          Height (um)     Rule
============================  ==============  ==============================
NMOS bottom                   0.58            pSD.j1
NMOS top                      1.88            Cnt.e below the t5 contact
Gate contact                  2.10            track 5
Inner P+ bar                  2.44 to 2.74    M1.b to the gate pad, NW.f1
NWell edge                    3.36
Inner N+ bar                  3.98 to 4.28    NW.e1, M1.b to the gate pad
Gate contact                  4.62            track 11
PMOS bottom                   4.84            Cnt.e above the t11 contact
PMOS top                      6.56            pSD.i1
============================  ==============  ==============================

A ringed strip can then be 1.30 um wide in the NMOS and 1.72 um in the PMOS.
At 16 tracks (6.72 um) the PMOS top drops to 6.14 um and the widest ringed
PMOS to 1.30 um, so 17 tracks were chosen. ``tests/cases/ring.stick`` draws
this stack. One run of the kit's main and maximal DRC decks on that case,
placed between two ``vf_tap`` cells, found no violation. CI does not repeat
that run, because sign-off judges library cells only. The simple cells have
no rings, and they use the gap between the bands as a channel for gate
contacts and one or two horizontal wires.

4. Stick diagrams
=================

Each cell's layout source is ``cells/NAME.stick``, a text grid read by
``vaultflop/layout/stick.py`` and drawn by ``vaultflop/layout/draw.py``. A
strip line gives one row of diffusion with one token for every column. The
statements are listed in the table below.

============================================  ================================================
Statement                                     Meaning
============================================  ================================================
``cell NAME``                                 cell name
``columns N``                                 number of columns, the cell is N + 1 sites wide
``class core|tap|spacer``                     LEF class, core by default
``strip n|p BOTTOM WIDTH TOKEN ...``          one diffusion strip, bottom edge and width in um
``contact NET cK tT``                         poly contact on the gate of NET in column K
``wire NET cK tA-tB [DIRECTION]``             vertical Metal1 on column K
``wire NET tT cA-cB [DIRECTION]``             horizontal Metal1 on track T
``wire2 NET ...``                              Metal2, on a column or a track as for wire
``via NET cK tT``                             Via1 with its Metal1 and Metal2 pads
``tie n|p NET``                               tie under the VDD or VSS rail
``ring n|p NET cA-cB BOTTOM TOP``             guard ring of 0.30 um bars, outer edges in um
============================================  ================================================

In a strip, ``.`` leaves a column without diffusion, and every run of
diffusion alternates source or drain, gate, source or drain. A source or
drain token is a net name, contacted, or ``~NET`` for shared diffusion with
no contact. Gates of one net that follow each other in a column share one
straight poly line. A contacted source or drain on VDD or VSS is joined to its
rail. A wire with a direction (input, output or inout) is a pin, and every
Metal1 shape of a pin's net becomes the pin in GDS and LEF. Other nets keep a
text label on Metal1 that is not a pin. The VDD and VSS rails are pins of
their own and their wires take no direction. The ``cell`` line must give the
file's name, and the pins with the two rails must be exactly the ports of the
cell's schematic ``cells/NAME.spice``, so a wire that lost its direction word
fails the build in place of leaving a port without a pin.

Gates of one net in a column share a poly line only where no other diffusion
lies between them, so a gate never crosses a ring bar. A ring bar under a rail
takes its contacts on site centres, like the tie of ``vf_tap``.

The generator refuses a diagram that breaks the rules it draws to (the bands
of section 2, Act.a, Act.b, Cnt.a, Cnt.c, Cnt.e, Gat.b, Gat.c, Gat.d, M1.b,
M2.b, V1.b and the 5 nm grid) and names the line. It does not replace the kit's DRC,
which sign-off runs on every cell.
