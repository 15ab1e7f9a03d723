# ============================================================================
# test_layout.py  Geometry generator and its rule limits
# ============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

from vaultflop import template as T
from vaultflop.layout import lef
from vaultflop.layout.draw import LayoutError, draw, to_layout
from vaultflop.layout.stick import parse, read

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.stick"))


def faults_of(text):
    try:
        draw(parse(text, "probe.stick"))
    except LayoutError as error:
        return error.faults
    return []


def has(faults, rule):
    return any(rule in fault for fault in faults)


def inverter(n_strip="0.58  1.00", p_strip="4.56  2.00", contact="t6", extra=""):
    return f"""\
cell     vf_probe
columns  3
strip    p  {p_strip}   VDD  A  Y
strip    n  {n_strip}   VSS  A  Y
contact  A  c2  {contact}
wire     A  c2  t5-t7    input
wire     Y  c3  t2-t12   output
{extra}"""


def test_inverter_is_clean():
    assert faults_of(inverter()) == []


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def test_template_figures():
    assert T.HEIGHT == pytest.approx(7.14)
    assert T.NMOS_BOTTOM == pytest.approx(0.58) and T.NMOS_TOP == pytest.approx(2.74)
    assert T.PMOS_BOTTOM == pytest.approx(3.98) and T.PMOS_TOP == pytest.approx(6.56)
    assert 0.48 + 2 * T.TGO_SIDE >= T.TGO_WIDTH
    assert T.TAP_DISTANCE <= T.LATCHUP_TIE_MAX
    for name in ("NWELL_BOTTOM", "NWELL_TOP", "PSD_TOP", "TGO_BOTTOM", "TGO_TOP", "TIE_SIDE_INSET"):
        value = getattr(T, name)
        assert abs(value / T.GRID - round(value / T.GRID)) < 1e-6, name


# ----------------------------------------------------------------------------
# Limits, each met exactly and missed by one grid step
# ----------------------------------------------------------------------------

def test_nmos_band_top():
    assert not has(faults_of(inverter(n_strip="1.74  1.00")), "band")
    assert has(faults_of(inverter(n_strip="1.745  1.00")), "band")


def test_nmos_band_bottom():
    assert not has(faults_of(inverter(n_strip="0.58  1.00")), "band")
    assert has(faults_of(inverter(n_strip="0.575  1.00")), "band")


def test_pmos_band_edges():
    assert not has(faults_of(inverter(p_strip="3.98  2.58")), "band")
    assert has(faults_of(inverter(p_strip="3.975  2.00")), "band")
    assert has(faults_of(inverter(p_strip="4.565  2.00")), "band")


def test_contacted_strip_width():
    assert not has(faults_of(inverter(n_strip="0.58  0.30")), "Cnt.a")
    assert has(faults_of(inverter(n_strip="0.58  0.295")), "Cnt.a")


def test_poly_contact_to_diffusion():
    # contact t6 spans 2.44 to 2.60
    assert not has(faults_of(inverter(n_strip="1.30  1.00")), "Cnt.e")
    assert has(faults_of(inverter(n_strip="1.305  1.00")), "Cnt.e")
    assert not has(faults_of(inverter(p_strip="4.56  2.00", contact="t8")), "Cnt.e")


def test_off_grid_strip():
    assert has(faults_of(inverter(n_strip="0.582  1.00")), "grid")


STACKED = """\
cell     vf_probe
columns  3
strip    n  0.58  0.50   VSS  A  Y
strip    n  {bottom}  0.50   VSS  A  Y
contact  A  c2  t7
"""


def test_diffusion_space():
    assert not has(faults_of(STACKED.format(bottom="1.29")), "Act.b")
    assert has(faults_of(STACKED.format(bottom="1.285")), "Act.b")


SPLIT_POLY = """\
cell     vf_probe
columns  3
strip    n  0.58  0.50   VSS  A  Y
strip    n  {bottom}  0.50   VSS  B  Z
contact  A  c2  t4
contact  B  c2  t7
"""


def test_poly_space():
    # the lower gate runs up to its contact at t4 (1.83), the upper one starts Gat.c below its strip
    assert not has(faults_of(SPLIT_POLY.format(bottom="2.19")), "Gat.b")
    assert has(faults_of(SPLIT_POLY.format(bottom="2.185")), "Gat.b")


OFFSET_STRIPS = """\
cell     vf_probe
columns  5
strip    n  0.58  0.50   VSS  A  Y  .  .
strip    n  {bottom}  0.50   .  Y  B  Z  .
contact  A  c2  t0
contact  B  c3  t7
"""


def test_poly_to_other_diffusion():
    # the column 3 gate ends Gat.c below its strip, over the lower strip's drain
    assert not has(faults_of(OFFSET_STRIPS.format(bottom="1.33")), "Gat.d")
    assert has(faults_of(OFFSET_STRIPS.format(bottom="1.325")), "Gat.d")


PADS = """\
cell     vf_probe
columns  3
strip    n  {bottom}  0.30   P  G  Q
contact  G  c2  t2
wire     R  c3  t6-t8
"""


def test_metal1_space():
    # the lone drain contact grows to M1.d, 0.35 um tall, and the wire starts 0.13 below t6
    assert not has(faults_of(PADS.format(bottom="1.885")), "M1.b")
    assert has(faults_of(PADS.format(bottom="1.89")), "M1.b")


def test_metal1_short():
    assert has(faults_of(inverter(extra="wire  Q  c3  t8-t9\n")), "short")


def test_gate_without_contact():
    text = inverter().replace("contact  A  c2  t6\n", "")
    assert has(faults_of(text), "no poly contact")


def test_contact_off_any_gate():
    assert has(faults_of(inverter(extra="contact  A  c3  t8\n")), "no gate of A")


def test_column_out_of_range():
    assert has(faults_of(inverter(extra="wire  Q  c4  t8-t9\n")), "outside 1 to 3")


TAP = """\
cell     vf_probe
columns  {columns}
class    tap
tie      p  VSS
tie      n  VDD
"""


def test_tie_needs_a_site_centre():
    assert faults_of(TAP.format(columns=2)) == []
    assert has(faults_of(TAP.format(columns=1)), "Cnt.c")


def test_tie_belongs_to_its_rail():
    assert has(faults_of(TAP.format(columns=2).replace("p  VSS", "p  VDD")), "belongs to VSS")


RING = """\
cell     vf_probe
columns  6
ring     p  VSS  c1-c6  {bottom}  {top}
"""


def test_substrate_ring_to_well():
    limit = T.NWELL_BOTTOM - T.NWELL_SUB_SPACE
    assert not has(faults_of(RING.format(bottom="0.30", top=f"{limit:.3f}")), "NW.f1")
    assert has(faults_of(RING.format(bottom="0.30", top=f"{limit + 0.005:.3f}")), "NW.f1")


def test_well_ring_to_well_edge():
    limit = T.NWELL_BOTTOM + T.NWELL_TIE_ENC
    text = RING.replace("ring     p  VSS", "ring     n  VDD")
    assert not has(faults_of(text.format(bottom=f"{limit:.3f}", top="6.80")), "NW.e1")
    assert has(faults_of(text.format(bottom=f"{limit - 0.005:.3f}", top="6.80")), "NW.e1")


def test_ring_is_closed_around_an_opening():
    drawing = draw(parse(RING.format(bottom="0.30", top="2.00")))
    activ = db.Region([outline for _, outline, _ in drawing.activ]).merged()
    assert activ.count() == 1 and activ.holes().count() == 1


# ----------------------------------------------------------------------------
# Shapes that the generator draws to rule by construction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_committed_cell_draws(path):
    drawing = draw(read(path))
    layout = to_layout(drawing)
    cell = layout.top_cell()
    assert cell.name == path.stem

    def region(spec):
        return db.Region(cell.shapes(layout.layer(*spec)))

    activ, poly, contacts = region(T.ACTIV), region(T.GATPOLY), region(T.CONT)
    metal1 = region(T.METAL1)
    for polygon in metal1.each():
        assert polygon.area() * T.DBU ** 2 >= T.M1_AREA - 1e-9
    assert contacts.not_inside(metal1).is_empty()
    gates = poly & activ
    for gate in gates.each():
        assert gate.bbox().width() == round(T.GATE_LENGTH / T.DBU)
    for index in layout.layer_indexes():
        for shape in cell.each_shape(index):
            if not shape.is_text():
                assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in shape.polygon.each_point_hull())


def test_contacts_stay_on_grid_in_an_odd_strip():
    # 0.585 + 0.995 centres the stack on a half grid step
    drawing = draw(parse(inverter(n_strip="0.585  0.995")))
    for contact in [one for one in drawing.contacts.each() if one.bbox().top < 2000]:
        assert contact.bbox().bottom % 5 == 0
        assert contact.bbox().bottom >= 585 + 70 and contact.bbox().top <= 1580 - 70


def test_lef_follows_the_shapes():
    drawing = draw(parse(inverter()))
    text = lef.macro(drawing, "test")
    assert re.search(r"SIZE 1\.92 BY 7\.14 ;", text)
    assert text.index("PIN Y") < text.index("PIN A")
    assert "RECT 0.83 1.97 1.09 3.07 ;" in text


def test_diffusion_width():
    text = "cell vf_probe\ncolumns 3\nstrip n 0.58 {width} ~VSS A ~Y\ncontact A c2 t6\n"
    assert not has(faults_of(text.format(width="0.15")), "Act.a")
    assert has(faults_of(text.format(width="0.145")), "Act.a")


THREE_GATES = """\
cell     vf_probe
columns  3
strip    p  4.56  0.50   VDD  A  Y
strip    n  2.20  0.30   VSS  B  Z
strip    n  0.58  0.30   VSS  A  Y
contact  B  c2  t7
{first}
{second}
"""


@pytest.mark.parametrize("order", [0, 1])
def test_contact_joins_the_nearest_gate_of_its_net(order):
    contacts = ["contact  A  c2  t3", "contact  A  c2  t9"]
    if order:
        contacts.reverse()
    drawing = draw(parse(THREE_GATES.format(first=contacts[0], second=contacts[1])))
    spans = sorted((shape.bottom, shape.top) for net, shape, *_ in drawing.poly if net == "A")
    assert spans == [(400, 1410), (3630, 5240)]


def test_ringed_pair_keeps_gates_inside_their_rings():
    # gate contacts on t5 and t11 leave M1.b to the inner ring bars at the
    # widest strips that the template allows in a ringed cell
    drawing = draw(read(ROOT / "tests" / "cases" / "ring.stick"))
    spans = sorted((shape.bottom, shape.top) for net, shape, *_ in drawing.poly if net == "A")
    assert spans == [(400, 2250), (4470, 6740)]
    assert drawing.vias.count() == 6 and "Y" in drawing.metal2


def test_poly_may_not_cross_a_ring_bar():
    text = (ROOT / "tests" / "cases" / "ring.stick").read_text().replace("contact  A  c4  t5\n", "")
    text = text.replace("contact  A  c4  t11", "contact  A  c4  t7")
    faults = faults_of(text)
    assert has(faults, "the poly of A in column 4 crosses diffusion that is not its gate")
    assert has(faults, "the gate A in column 4 has no poly contact")
