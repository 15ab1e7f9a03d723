# ============================================================================
# draw.py  Stick diagram to SG13G2 geometry
# ============================================================================

import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from vaultflop import template as T
from vaultflop.layout.stick import SUPPLIES


class LayoutError(ValueError):
    def __init__(self, name, faults):
        super().__init__(f"{name}: " + "; ".join(faults))
        self.faults = faults


def nm(value):
    return int(round(value / T.DBU))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def snap_down(value):
    return math.floor(round(value / T.GRID, 6)) * T.GRID


def snap_up(value):
    return math.ceil(round(value / T.GRID, 6)) * T.GRID


@dataclass
class Drawing:
    """Shapes of one cell in database units, metal kept by net."""
    name: str
    width: float
    cell_class: str
    pins: dict
    activ: list = field(default_factory=list)          # (kind, Box, line)
    poly: list = field(default_factory=list)           # (net, Box, column, own diffusion)
    contacts: db.Region = field(default_factory=db.Region)
    metal1: dict = field(default_factory=lambda: defaultdict(db.Region))
    metal2: dict = field(default_factory=lambda: defaultdict(db.Region))
    vias: db.Region = field(default_factory=db.Region)
    psd: db.Region = field(default_factory=db.Region)
    labels: dict = field(default_factory=dict)         # net -> Point

    @property
    def outline(self):
        return box(0, 0, self.width, T.HEIGHT)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def draw(stick):
    faults = []
    fail = faults.append
    width = T.cell_width(stick.columns)
    drawing = Drawing(stick.name, width, stick.cell_class, stick.pins())

    _check_grid(stick, fail)
    _rails(drawing)
    for strip in stick.strips:
        _strip(stick, drawing, strip, fail)
    for tie in stick.ties:
        _tie(drawing, tie, fail)
    for ring in stick.rings:
        _ring(stick, drawing, ring, fail)
    _gates(stick, drawing, fail)
    for wire in stick.wires:
        _wire(stick, drawing, wire, fail)
    for via in stick.vias:
        _via(stick, drawing, via, fail)
    _implant(drawing)
    _labels(stick, drawing)

    _check_activ(drawing, fail)
    _check_poly(drawing, fail)
    _check_metal(drawing.metal1, "Metal1", T.M1_WIDTH, T.M1_SPACE, T.M1_AREA, "M1", fail)
    _check_metal(drawing.metal2, "Metal2", T.M2_WIDTH, T.M2_SPACE, T.M2_AREA, "M2", fail)
    for pair in drawing.vias.space_check(nm(T.VIA1_SPACE)).each():
        fail(f"Via1 closer than V1.b {T.VIA1_SPACE} um near {_place(pair.first.bbox())}")
    if faults:
        raise LayoutError(stick.name, faults)
    return drawing


def _check_grid(stick, fail):
    for strip in stick.strips:
        for value, what in ((strip.bottom, "bottom edge"), (strip.width, "width")):
            if nm(value) % nm(T.GRID):
                fail(f"line {strip.line}: the strip's {what} {value} is off the {T.GRID} um grid")
    for ring in stick.rings:
        for value in (ring.bottom, ring.top):
            if nm(value) % nm(T.GRID):
                fail(f"line {ring.line}: the ring edge {value} is off the {T.GRID} um grid")


def _column(stick, column, line, fail):
    if not 1 <= column <= stick.columns:
        fail(f"line {line}: column {column} is outside 1 to {stick.columns}")
        return False
    return True


def _track(track, line, fail):
    if not 0 <= track <= T.TRACKS:
        fail(f"line {line}: track {track} is outside 0 to {T.TRACKS}")
        return False
    return True


# ----------------------------------------------------------------------------
# Rails, diffusion and ties
# ----------------------------------------------------------------------------

def _rails(drawing):
    half = T.RAIL_WIDTH / 2
    drawing.metal1["VSS"].insert(box(0, -half, drawing.width, half))
    drawing.metal1["VDD"].insert(box(0, T.HEIGHT - half, drawing.width, T.HEIGHT + half))
    drawing.labels["VSS"] = db.Point(nm(drawing.width / 2), 0)
    drawing.labels["VDD"] = db.Point(nm(drawing.width / 2), nm(T.HEIGHT))


def _contact_stack(low, high):
    """Centres of the contacts that fit between two diffusion edges."""
    room = high - low - 2 * T.CONT_ACT_ENC
    count = int((room + T.CONT_SPACE) / (T.CONT_SIZE + T.CONT_SPACE) + 1e-9)
    if count < 1:
        return []
    span = count * T.CONT_SIZE + (count - 1) * T.CONT_SPACE
    first = snap_down(low + T.CONT_ACT_ENC + (room - span) / 2) + T.CONT_SIZE / 2
    return [round(first + index * (T.CONT_SIZE + T.CONT_SPACE), 4) for index in range(count)]


def _contact(x, y):
    half = T.CONT_SIZE / 2
    return box(x - half, y - half, x + half, y + half)


def _column_metal(drawing, net, x, low, high):
    """Metal1 over a column of contacts, grown to M1.d and joined to its rail."""
    half = T.COLUMN_WIRE / 2
    bottom, top = low - T.CONT_SIZE / 2 - T.M1_ENDCAP, high + T.CONT_SIZE / 2 + T.M1_ENDCAP
    shortest = T.M1_AREA / T.COLUMN_WIRE
    if top - bottom < shortest:
        middle = (top + bottom) / 2
        bottom, top = snap_down(middle - shortest / 2), snap_up(middle + shortest / 2)
    if net == "VSS":
        bottom = 0
    elif net == "VDD":
        top = T.HEIGHT
    drawing.metal1[net].insert(box(x - half, bottom, x + half, top))


def _strip(stick, drawing, strip, fail):
    band = {"n": (T.NMOS_BOTTOM, T.NMOS_TOP), "p": (T.PMOS_BOTTOM, T.PMOS_TOP)}[strip.kind]
    if strip.bottom < band[0] - 1e-9 or strip.top > band[1] + 1e-9:
        fail(f"line {strip.line}: the {strip.kind} strip {strip.bottom:g} to {strip.top:g} leaves its band "
             f"{band[0]:g} to {band[1]:g} (NW.c1, NW.d1, pSD.i1, pSD.j1)")
    if strip.width < T.ACT_WIDTH - 1e-9:
        fail(f"line {strip.line}: the strip is {strip.width:g} wide, under Act.a {T.ACT_WIDTH}")

    centres = _contact_stack(strip.bottom, strip.top)
    for first, tokens in strip.runs():
        last = first + len(tokens) - 1
        if not (_column(stick, first, strip.line, fail) and _column(stick, last, strip.line, fail)):
            continue
        extension = T.CONT_SIZE / 2 + T.CONT_ACT_ENC
        outline = box(T.column_x(first) - extension, strip.bottom, T.column_x(last) + extension, strip.top)
        drawing.activ.append((strip.kind, outline, strip.line))

        for offset in range(0, len(tokens), 2):
            token = tokens[offset]
            if not token.contacted:
                continue
            if not centres:
                fail(f"line {strip.line}: no contact fits a strip {strip.width:g} wide (Cnt.a, Cnt.c)")
                break
            x = T.column_x(first + offset)
            for y in centres:
                drawing.contacts.insert(_contact(x, y))
            _column_metal(drawing, token.net, x, centres[0], centres[-1])


def _row_contacts(drawing, left, right, y):
    for x in _contact_stack(left, right):
        drawing.contacts.insert(_contact(x, y))


def _tie(drawing, tie, fail):
    expected = {"p": "VSS", "n": "VDD"}[tie.kind]
    if tie.net != expected:
        fail(f"line {tie.line}: a rail tie of type {tie.kind} belongs to {expected}, not {tie.net}")
        return
    y = 0 if tie.kind == "p" else T.HEIGHT
    left, right = T.TIE_SIDE_INSET, drawing.width - T.TIE_SIDE_INSET
    drawing.activ.append((tie.kind + "tie", box(left, y - T.TIE_HALF, right, y + T.TIE_HALF), tie.line))

    _rail_contacts(drawing, left, right, y, tie.line, fail)


def _rail_contacts(drawing, left, right, y, line, fail):
    # The row across the rail may hold a tie at any whole site from this one.
    # Contacts on site centres then land on each other or 0.32 um apart, never
    # half over one another.
    reach = T.CONT_SIZE / 2 + T.CONT_ACT_ENC
    centres = [T.SITE_WIDTH * (index + 0.5) for index in range(round(drawing.width / T.SITE_WIDTH))]
    centres = [x for x in centres if left + reach - 1e-9 <= x <= right - reach + 1e-9]
    if not centres:
        fail(f"line {line}: no contact on a site centre fits the tie between {left:g} and {right:g} (Cnt.c)")
    for x in centres:
        drawing.contacts.insert(_contact(x, y))


def _ring(stick, drawing, ring, fail):
    if not (_column(stick, ring.first, ring.line, fail) and _column(stick, ring.last, ring.line, fail)):
        return
    if ring.kind == "p" and ring.top > T.NWELL_BOTTOM - T.NWELL_SUB_SPACE + 1e-9:
        fail(f"line {ring.line}: the P+ ring reaches {ring.top:g}, inside NW.f1 of the well at {T.NWELL_BOTTOM:g}")
    if ring.kind == "n" and ring.bottom < T.NWELL_BOTTOM + T.NWELL_TIE_ENC - 1e-9:
        fail(f"line {ring.line}: the N+ ring starts at {ring.bottom:g}, inside NW.e1 of the well edge")

    bar = 2 * T.TIE_HALF
    left = T.column_x(ring.first) - T.TIE_HALF
    right = T.column_x(ring.last) + T.TIE_HALF
    bars = [box(left, ring.bottom, right, ring.bottom + bar), box(left, ring.top - bar, right, ring.top),
            box(left, ring.bottom, left + bar, ring.top), box(right - bar, ring.bottom, right, ring.top)]
    frame = db.Region(bars).merged()
    inner = frame.holes()
    if inner.is_empty():
        fail(f"line {ring.line}: the ring has no opening inside it")
        return
    for piece in bars:
        drawing.activ.append((ring.kind + "ring", piece, ring.line))

    # contacts along each bar, corners once; a bar under a rail is a tie
    low, high = ring.bottom + T.TIE_HALF, ring.top - T.TIE_HALF
    for y in (low, high):
        if abs(y) < 1e-9 or abs(y - T.HEIGHT) < 1e-9:
            _rail_contacts(drawing, left, right, y, ring.line, fail)
        else:
            _row_contacts(drawing, left, right, y)
    side_low, side_high = low + T.TIE_HALF + T.CONT_SPACE / 2, high - T.TIE_HALF - T.CONT_SPACE / 2
    for x in (left + T.TIE_HALF, right - T.TIE_HALF):
        for y in _contact_stack(side_low - T.CONT_ACT_ENC, side_high + T.CONT_ACT_ENC):
            drawing.contacts.insert(_contact(x, y))

    half = T.COLUMN_WIRE / 2
    outer = box(left + T.TIE_HALF - half, low - half, right - T.TIE_HALF + half, high + half)
    drawing.metal1[ring.net].insert(db.Region(outer) - db.Region(outer).sized(-nm(T.COLUMN_WIRE)))
    if ring.kind == "p":
        enclosure = nm(T.PSD_ENC_PWELL)
        drawing.psd.insert(frame.sized(enclosure) - inner.sized(-enclosure))


# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

def _gates(stick, drawing, fail):
    by_column = defaultdict(list)
    for strip in stick.strips:
        for column, net, _, _ in strip.gates():
            x = nm(T.column_x(column))
            own = [outline for _, outline, line in drawing.activ
                   if line == strip.line and outline.left < x < outline.right]
            by_column[column].append((strip.bottom, strip.top, net, strip.line, own))

    # Gates of one net share a poly line only where no other diffusion lies
    # between them, such as the inner bar of a guard ring.
    segments = defaultdict(list)       # column -> [[net, bottom, top, lines, own diffusion]]
    for column, gates in by_column.items():
        x, reach = T.column_x(column), T.GATE_LENGTH / 2 + T.POLY_ACT_SPACE
        for bottom, top, net, line, own in sorted(gates, key=lambda gate: gate[:2]):
            last = segments[column][-1] if segments[column] else None
            if last and last[0] == net:
                gap = db.Region(box(x - reach, last[2], x + reach, bottom - T.POLY_ENDCAP))
                between = [outline for _, outline, _ in drawing.activ
                           if outline not in last[4] + own and not (gap & db.Region(outline)).is_empty()]
                if not between:
                    last[2] = top + T.POLY_ENDCAP
                    last[3].append(line)
                    last[4].extend(own)
                    continue
            segments[column].append([net, bottom - T.POLY_ENDCAP, top + T.POLY_ENDCAP, [line], list(own)])

    pad = T.CONT_SIZE / 2 + T.CONT_POLY_ENC
    reached = set()
    for contact in stick.contacts:
        if not (_column(stick, contact.column, contact.line, fail) and _track(contact.track, contact.line, fail)):
            continue
        y = T.track_y(contact.track)
        choices = [segment for segment in segments[contact.column] if segment[0] == contact.net]
        if not choices:
            fail(f"line {contact.line}: column {contact.column} has no gate of {contact.net} to contact")
            continue
        segment = min(choices, key=lambda one: 0 if one[1] <= y <= one[2] else min(abs(one[1] - y), abs(one[2] - y)))
        segment[1], segment[2] = min(segment[1], y - pad), max(segment[2], y + pad)
        reached.add(id(segment))

        x = T.column_x(contact.column)
        drawing.contacts.insert(_contact(x, y))
        half = T.COLUMN_WIRE / 2
        length = max(T.GATE_PAD_LENGTH, T.CONT_SIZE + 2 * T.M1_ENDCAP)
        drawing.metal1[contact.net].insert(box(x - half, y - length / 2, x + half, y + length / 2))
        near = [outline for _, outline, _ in drawing.activ
                if db.Region(outline).separation_check(db.Region(_contact(x, y)), nm(T.CONT_POLY_ACT)).count()
                or outline.overlaps(_contact(x, y))]
        if near:
            fail(f"line {contact.line}: the poly contact at c{contact.column} t{contact.track} lies within "
                 f"Cnt.e {T.CONT_POLY_ACT} um of diffusion")

    half = T.GATE_LENGTH / 2
    for column, column_segments in segments.items():
        x = T.column_x(column)
        for segment in column_segments:
            net, bottom, top, lines, own = segment
            if id(segment) not in reached:
                fail(f"line {lines[0]}: the gate {net} in column {column} has no poly contact")
            drawing.poly.append((net, box(x - half, bottom, x + half, top), column, own))


# ----------------------------------------------------------------------------
# Metal1 wires, implant and labels
# ----------------------------------------------------------------------------

def _wire(stick, drawing, wire, fail):
    for column in wire.column:
        _column(stick, column, wire.line, fail)
    for track in wire.track:
        _track(track, wire.line, fail)
    left, right = T.column_x(wire.column[0]), T.column_x(wire.column[1])
    low, high = T.track_y(wire.track[0]), T.track_y(wire.track[1])
    if wire.column[0] == wire.column[1]:
        half = T.COLUMN_WIRE / 2
        shape = box(left - half, low - half, right + half, high + half)
    else:
        shape = box(left - T.COLUMN_WIRE / 2, low - T.TRACK_WIRE / 2, right + T.COLUMN_WIRE / 2, high + T.TRACK_WIRE / 2)
    metal = drawing.metal1 if wire.layer == 1 else drawing.metal2
    metal[wire.net].insert(shape)
    if wire.direction and wire.net not in drawing.labels:
        drawing.labels[wire.net] = shape.center()


def _via(stick, drawing, via, fail):
    if not (_column(stick, via.column, via.line, fail) and _track(via.track, via.line, fail)):
        return
    x, y = T.column_x(via.column), T.track_y(via.track)
    half = T.VIA1_SIZE / 2
    drawing.vias.insert(box(x - half, y - half, x + half, y + half))
    pad = T.COLUMN_WIRE / 2
    below = max(T.GATE_PAD_LENGTH, T.VIA1_SIZE + 2 * T.VIA1_M1_ENDCAP)
    above = max(T.VIA_PAD_LENGTH, T.VIA1_SIZE + 2 * T.M2_ENDCAP)
    drawing.metal1[via.net].insert(box(x - pad, y - below / 2, x + pad, y + below / 2))
    drawing.metal2[via.net].insert(box(x - pad, y - above / 2, x + pad, y + above / 2))


def _implant(drawing):
    # band over every PMOS, grown over P+ ties, then kept clear of N+ in the well
    drawing.psd.insert(box(0, T.PSD_BOTTOM, drawing.width, T.PSD_TOP))

    # A P+ tie under the VSS rail takes implant across the whole cell, so that
    # it merges with the implant of a tie at any site of the row across.
    rail = box(0, -T.TIE_HALF, drawing.width, T.TIE_HALF)
    if any(kind in ("ptie", "pring") and outline.overlaps(rail) for kind, outline, _ in drawing.activ):
        drawing.psd.insert(box(0, -T.PTIE_PSD, drawing.width, T.PTIE_PSD))
    well = db.Region(box(-T.NWELL_SIDE, T.NWELL_BOTTOM, drawing.width + T.NWELL_SIDE, T.NWELL_TOP))
    ntype = db.Region([outline for kind, outline, _ in drawing.activ if kind in ("ntie", "nring", "n")])
    drawing.psd = drawing.psd.merged() - (ntype & well).sized(nm(T.PSD_NACT_NWELL))


def _labels(stick, drawing):
    for net, region in drawing.metal1.items():
        if net not in drawing.labels and not region.is_empty():
            drawing.labels[net] = region.merged()[0].bbox().center()


# ----------------------------------------------------------------------------
# Own checks on what the generator drew
# ----------------------------------------------------------------------------

def _check_activ(drawing, fail):
    activ = db.Region([outline for _, outline, _ in drawing.activ]).merged()
    for pair in activ.space_check(nm(T.ACT_SPACE)).each():
        fail(f"diffusion closer than Act.b {T.ACT_SPACE} um near {_place(pair.first.bbox())}")
    for pair in activ.width_check(nm(T.ACT_WIDTH)).each():
        fail(f"diffusion narrower than Act.a {T.ACT_WIDTH} um near {_place(pair.first.bbox())}")


def _check_poly(drawing, fail):
    activ = [outline for _, outline, _ in drawing.activ]
    for index, (net, shape, column, own) in enumerate(drawing.poly):
        for outline in own:
            if not (outline.bottom >= shape.bottom + nm(T.POLY_ENDCAP) and outline.top <= shape.top - nm(T.POLY_ENDCAP)):
                fail(f"the gate {net} in column {column} does not cross the diffusion at {_place(outline)} "
                     f"with Gat.c {T.POLY_ENDCAP} um to spare")
        others = db.Region([outline for outline in activ if outline not in own])
        if not (others & db.Region(shape)).is_empty():
            fail(f"the poly of {net} in column {column} crosses diffusion that is not its gate")
        elif others.separation_check(db.Region(shape), nm(T.POLY_ACT_SPACE)).count():
            fail(f"the gate {net} in column {column} comes within Gat.d {T.POLY_ACT_SPACE} um of other diffusion")
        for other_net, other, other_column, _ in drawing.poly[index + 1:]:
            if db.Region(shape).separation_check(db.Region(other), nm(T.POLY_SPACE)).count() or shape.overlaps(other):
                fail(f"poly of {net} (column {column}) and {other_net} (column {other_column}) are closer than "
                     f"Gat.b {T.POLY_SPACE} um")


def _check_metal(metal, layer, width, space, area, rule, fail):
    nets = {net: region.merged() for net, region in metal.items()}
    names = sorted(nets)
    for index, net in enumerate(names):
        for polygon in nets[net].each():
            if polygon.area() * T.DBU * T.DBU < area - 1e-9:
                fail(f"{layer} of {net} at {_place(polygon.bbox())} is under {rule}.d {area} um2")
        for pair in nets[net].width_check(nm(width)).each():
            fail(f"{layer} of {net} narrower than {rule}.a {width} um near {_place(pair.first.bbox())}")
        for other in names[index + 1:]:
            if not (nets[net] & nets[other]).is_empty():
                fail(f"{layer} of {net} and {other} touch (a short)")
            for pair in nets[net].separation_check(nets[other], nm(space)).each():
                fail(f"{layer} of {net} and {other} closer than {rule}.b {space} um near {_place(pair.first.bbox())}")


def _place(shape):
    return f"({shape.center().x * T.DBU:.3f}, {shape.center().y * T.DBU:.3f})"


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def to_layout(drawing):
    layout = db.Layout()
    layout.dbu = T.DBU
    cell = layout.create_cell(drawing.name)

    def layer(spec):
        return layout.layer(*spec)

    width = drawing.width
    cell.shapes(layer(T.BOUNDARY)).insert(drawing.outline)
    cell.shapes(layer(T.NWELL)).insert(box(-T.NWELL_SIDE, T.NWELL_BOTTOM, width + T.NWELL_SIDE, T.NWELL_TOP))
    cell.shapes(layer(T.THICKGATEOX)).insert(box(-T.TGO_SIDE, T.TGO_BOTTOM, width + T.TGO_SIDE, T.TGO_TOP))
    cell.shapes(layer(T.PSD)).insert(drawing.psd)

    activ = db.Region()
    for kind, outline, _ in drawing.activ:
        activ.insert(outline)
    cell.shapes(layer(T.ACTIV)).insert(activ.merged())
    cell.shapes(layer(T.GATPOLY)).insert(db.Region([entry[1] for entry in drawing.poly]).merged())
    cell.shapes(layer(T.CONT)).insert(drawing.contacts)

    pins = set(drawing.pins) | set(SUPPLIES)
    for net, region in sorted(drawing.metal1.items()):
        cell.shapes(layer(T.METAL1)).insert(region.merged())
        if net in pins:
            cell.shapes(layer(T.METAL1_PIN)).insert(region.merged())
    cell.shapes(layer(T.VIA1)).insert(drawing.vias)
    for net, region in sorted(drawing.metal2.items()):
        cell.shapes(layer(T.METAL2)).insert(region.merged())
        if net in pins:
            cell.shapes(layer(T.METAL2_PIN)).insert(region.merged())
    for net, point in sorted(drawing.labels.items()):
        cell.shapes(layer(T.METAL1_TEXT)).insert(db.Text(net, db.Trans(point)))
    return layout
