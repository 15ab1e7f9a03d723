# ============================================================================
# template.py  Thick-oxide row template of the library
# ============================================================================
#
# Every generator reads its numbers from here. Lengths are in um, and each
# value names the SG13G2 layout rule (or the technology LEF entry) behind it.
# Heights are measured from the cell's bottom edge, the centre of the VSS rail.

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
PSD         = (14, 0)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)
BOUNDARY    = (189, 4)

DBU = 0.001
GRID = 0.005                      # manufacturing grid

# ----------------------------------------------------------------------------
# Rules of the kit that the generator draws to
# ----------------------------------------------------------------------------

ACT_WIDTH        = 0.15           # Act.a
ACT_SPACE        = 0.21           # Act.b
ACT_EXTENSION    = 0.23           # Act.c, source and drain beyond the gate

GATE_LENGTH      = 0.45           # Gat.a3, 3.3 V NFET; Gat.a4 (0.40, PFET) is met too
POLY_SPACE       = 0.18           # Gat.b
POLY_SPACE_GATE  = 0.25           # Gat.b1, unrelated 3.3 V gates over Activ
POLY_ENDCAP      = 0.18           # Gat.c
POLY_ACT_SPACE   = 0.07           # Gat.d

CONT_SIZE        = 0.16           # Cnt.a
CONT_SPACE       = 0.18           # Cnt.b
CONT_ACT_ENC     = 0.07           # Cnt.c
CONT_POLY_ENC    = 0.07           # Cnt.d
CONT_POLY_ACT    = 0.14           # Cnt.e, contact on poly to Activ
CONT_ACT_POLY    = 0.11           # Cnt.f, contact on Activ to poly

M1_WIDTH         = 0.16           # M1.a
M1_SPACE         = 0.18           # M1.b
M1_ENDCAP        = 0.05           # M1.c1
M1_AREA          = 0.09           # M1.d

VIA1_SIZE        = 0.19           # V1.a
VIA1_SPACE       = 0.22           # V1.b
VIA1_M1_ENDCAP   = 0.05           # V1.c1
M2_WIDTH         = 0.20           # M2.a
M2_SPACE         = 0.21           # M2.b
M2_ENDCAP        = 0.05           # M2.c1
M2_AREA          = 0.144          # M2.d

PSD_WIDTH        = 0.31           # pSD.a
PSD_ENC_NWELL    = 0.18           # pSD.c, P+ Activ in NWell
PSD_ENC_PWELL    = 0.03           # pSD.c1, P+ Activ in PWell
PSD_NACT_PWELL   = 0.18           # pSD.d, to N+ Activ in PWell
PSD_NACT_NWELL   = 0.03           # pSD.d1, to N+ Activ in NWell
PSD_PGATE_ENC    = 0.40           # pSD.i1, PFET gate inside ThickGateOx
PSD_NGATE_SPACE  = 0.40           # pSD.j1, NFET gate inside ThickGateOx

NWELL_PACT_ENC   = 0.62           # NW.c1, P+ Activ inside ThickGateOx
NWELL_NACT_SPACE = 0.62           # NW.d1, N+ Activ inside ThickGateOx
NWELL_TIE_ENC    = 0.62           # NW.e1, NWell tie inside ThickGateOx
NWELL_SUB_SPACE  = 0.62           # NW.f1, substrate tie inside ThickGateOx

TGO_ACT_ENC      = 0.27           # TGO.a
TGO_WIDTH        = 0.86           # TGO.f

LATCHUP_TIE_MAX  = 20.0           # LU.a and LU.b

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

SITE_NAME   = "vf_hv_site"
SITE_WIDTH  = 0.48                # Metal2 pitch of the technology LEF
M1_PITCH    = 0.42                # Metal1 pitch of the technology LEF
TRACKS      = 17
HEIGHT      = TRACKS * M1_PITCH   # 7.14
RAIL_WIDTH  = 0.44                # Metal1, centred on the cell edge

# Columns sit on the Metal2 tracks (x = k * SITE_WIDTH, offset 0), and a cell
# of n columns is n + 1 sites wide, so that no contacted diffusion comes
# closer to the cell side than half of Act.b.
COLUMN_PITCH = SITE_WIDTH

# ----------------------------------------------------------------------------
# Wells, implant and thick oxide
# ----------------------------------------------------------------------------

# Ties straddle the rails like the kit's own, so the wells and the thick
# oxide reach past the cell's top and bottom edges by the tie's enclosure.
TIE_HALF        = 0.15                                   # tie Activ, 0.30 wide
NWELL_BOTTOM    = 8 * M1_PITCH                           # 3.36
NWELL_TOP       = HEIGHT + TIE_HALF + NWELL_TIE_ENC      # NW.e1 over the VDD tie
NWELL_SIDE      = 0.24                                   # NW.a for a one-site cell in a row
TGO_SIDE        = 0.19                                   # TGO.f: 0.48 + 2 x 0.19 = 0.86
TGO_BOTTOM      = -(TIE_HALF + TGO_ACT_ENC)              # TGO.a under the VSS tie
TGO_TOP         = HEIGHT + TIE_HALF + TGO_ACT_ENC
PSD_BOTTOM      = NWELL_BOTTOM
PSD_TOP         = HEIGHT - TIE_HALF - PSD_NACT_NWELL     # pSD.d1 to the VDD tie
PTIE_PSD        = TIE_HALF + PSD_ENC_PWELL               # pSD.c1 around the VSS tie

# Where transistor diffusion may lie. The NMOS band keeps pSD.j1 to the VSS
# tie's implant and NW.d1 to the well; the PMOS band keeps NW.c1 and pSD.i1.
NMOS_BOTTOM     = PTIE_PSD + PSD_NGATE_SPACE             # 0.58
NMOS_TOP        = NWELL_BOTTOM - NWELL_NACT_SPACE        # 2.74
PMOS_BOTTOM     = NWELL_BOTTOM + NWELL_PACT_ENC          # 3.98
PMOS_TOP        = PSD_TOP - PSD_PGATE_ENC                # 6.56

# A tie at the cell side keeps NW.e1 alone, with only the well's overhang.
TIE_SIDE_INSET  = NWELL_TIE_ENC - NWELL_SIDE             # 0.38

# ----------------------------------------------------------------------------
# Metal in the stick generator
# ----------------------------------------------------------------------------

COLUMN_WIRE     = 0.26            # vertical Metal1 on a column, over contacts and pins
TRACK_WIRE      = 0.20            # horizontal Metal1 on a track, 0.22 apart on the pitch
GATE_PAD_LENGTH = 0.36            # M1.d over a lone poly contact (0.26 x 0.36)
VIA_PAD_LENGTH  = 0.56            # M2.d over a lone via (0.26 x 0.56)

# ----------------------------------------------------------------------------
# Tap policy
# ----------------------------------------------------------------------------

# Logic cells carry no ties. vf_tap is placed at least every TAP_DISTANCE in
# every row, half of LU.a and LU.b, which lowers the latch-up risk at 3.3 V.
TAP_CELL     = "vf_tap"
TAP_DISTANCE = 10.0


def column_x(column):
    return column * COLUMN_PITCH


def track_y(track):
    return track * M1_PITCH


def cell_width(columns):
    return (columns + 1) * SITE_WIDTH
