# ============================================================================
# stick.py  Reader of the stick-diagram text grid
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from vaultflop.netlist.spice import NetlistError, statements

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("input", "output", "inout")
CLASSES = ("core", "tap", "spacer")


class StickError(ValueError):
    def __init__(self, path, line, column, message):
        place = "".join(f":{value}" for value in (line, column) if value is not None)
        super().__init__(f"{path}{place}: {message}")
        self.path, self.line, self.column = path, line, column


@dataclass
class Strip:
    kind: str                 # n or p
    bottom: float
    width: float
    tokens: list              # one per column; None where there is no diffusion
    line: int

    @property
    def top(self):
        return self.bottom + self.width

    def runs(self):
        """Runs of diffusion as (first column, tokens), columns counted from 1."""
        runs, start = [], None
        for index, token in enumerate(self.tokens + [None]):
            if token is not None and start is None:
                start = index
            elif token is None and start is not None:
                runs.append((start + 1, self.tokens[start:index]))
                start = None
        return runs

    def gates(self):
        """(column, gate net, left net, right net) for every gate of the strip."""
        found = []
        for first, tokens in self.runs():
            for offset in range(1, len(tokens), 2):
                found.append((first + offset, tokens[offset].net,
                              tokens[offset - 1].net, tokens[offset + 1].net))
        return found


@dataclass
class Token:
    net: str
    contacted: bool


@dataclass
class Tie:
    kind: str
    net: str
    line: int


@dataclass
class Ring:
    kind: str
    net: str
    first: int
    last: int
    bottom: float
    top: float
    line: int


@dataclass
class Contact:
    net: str
    column: int
    track: int
    line: int


@dataclass
class Wire:
    net: str
    column: tuple             # (first, last)
    track: tuple              # (first, last)
    direction: str            # pin direction, or "" for an internal wire
    line: int
    layer: int = 1            # Metal1 or Metal2
    net_column: int = 0
    end_column: int = 0       # where a missing direction would start


class Via(Contact):
    pass


@dataclass
class Stick:
    path: str
    name: str = ""
    name_line: int = 0
    name_column: int = 0
    columns: int = None
    cell_class: str = "core"
    strips: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    def pins(self):
        found = {}
        for wire in self.wires:
            if wire.direction:
                found.setdefault(wire.net, wire.direction)
        return found

    def devices(self):
        """Every gate as (kind, gate, {drain, source}, width)."""
        return [(strip.kind, gate, frozenset((left, right)), strip.width)
                for strip in self.strips for _, gate, left, right in strip.gates()]


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class _Line:
    def __init__(self, path, number, text):
        self.path, self.row, self.text = path, number, text
        self.words = [(match.group(), match.start() + 1) for match in re.finditer(r"\S+", text)]

    def fail(self, index, message):
        column = self.words[index][1] if index < len(self.words) else len(self.text) + 1
        raise StickError(self.path, self.row, column, message)

    def word(self, index, what):
        if index >= len(self.words):
            self.fail(index, f"missing {what}")
        return self.words[index][0]

    def number(self, index, what):
        text = self.word(index, what)
        try:
            return float(text)
        except ValueError:
            self.fail(index, f"{what} must be a number, not '{text}'")

    def integer(self, index, prefix, what):
        text = self.word(index, what)
        if not re.fullmatch(prefix + r"\d+", text):
            self.fail(index, f"{what} must look like {prefix}N, not '{text}'")
        return int(text[len(prefix):])

    def span(self, index, prefix, what):
        text = self.word(index, what)
        match = re.fullmatch(rf"{prefix}(\d+)(?:-{prefix}?(\d+))?", text)
        if not match:
            self.fail(index, f"{what} must look like {prefix}N or {prefix}N-{prefix}M, not '{text}'")
        first, last = int(match[1]), int(match[2] or match[1])
        if last < first:
            self.fail(index, f"{what} runs backwards")
        return first, last

    def net(self, index):
        text = self.word(index, "net")
        if not NET.match(text):
            self.fail(index, f"'{text}' is not a net name")
        return text

    def end(self, count):
        if len(self.words) > count:
            self.fail(count, f"unexpected '{self.words[count][0]}'")


def parse(text, path="<stick>"):
    stick = Stick(path=str(path))
    for number, raw in enumerate(text.splitlines(), 1):
        line = _Line(stick.path, number, raw.split("#", 1)[0].rstrip())
        if not line.words:
            continue
        keyword = line.words[0][0]
        handler = _HANDLERS.get(keyword)
        if handler is None:
            line.fail(0, f"unknown statement '{keyword}'")
        handler(stick, line)

    if not stick.name:
        raise StickError(stick.path, 1, 1, "no 'cell' statement")
    if stick.columns is None:
        raise StickError(stick.path, 1, 1, "no 'columns' statement")
    return stick


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(str(path), None, None, f"cannot read the stick diagram ({error.strerror})") from None
    return parse(text, path)


def _cell(stick, line):
    stick.name = line.net(1)
    stick.name_line, stick.name_column = line.row, line.words[1][1]
    line.end(2)


def _columns(stick, line):
    count = line.number(1, "column count")
    if count != int(count) or count < 0:
        line.fail(1, "the column count must be a whole number")
    stick.columns = int(count)
    line.end(2)


def _class(stick, line):
    value = line.word(1, "cell class")
    if value not in CLASSES:
        line.fail(1, f"the class must be one of {', '.join(CLASSES)}")
    stick.cell_class = value
    line.end(2)


def _strip(stick, line):
    if stick.columns is None:
        line.fail(0, "'columns' must come before the first strip")
    kind = line.word(1, "strip type")
    if kind not in ("n", "p"):
        line.fail(1, "the strip type must be n or p")
    bottom, width = line.number(2, "bottom edge"), line.number(3, "width")
    if width <= 0:
        line.fail(3, "the width must be positive")

    tokens = []
    for index in range(4, 4 + stick.columns):
        text = line.word(index, f"token for column {index - 3}")
        if text == ".":
            tokens.append(None)
            continue
        contacted = not text.startswith("~")
        name = text if contacted else text[1:]
        if not NET.match(name):
            line.fail(index, f"'{text}' is not a net, ~net or '.'")
        tokens.append(Token(name, contacted))
    line.end(4 + stick.columns)

    strip = Strip(kind, bottom, width, tokens, line.row)
    for first, run in strip.runs():
        if len(run) % 2 == 0:
            line.fail(3 + first + len(run) - 1, "a diffusion run must end on a source or drain (odd length)")
        if len(run) < 3:
            line.fail(3 + first, "a diffusion run needs at least one gate")
        for offset in range(1, len(run), 2):
            if not run[offset].contacted:
                line.fail(3 + first + offset, "a gate column takes a net, not ~net")
    stick.strips.append(strip)


def _tie(stick, line):
    kind = line.word(1, "tie type")
    if kind not in ("n", "p"):
        line.fail(1, "the tie type must be n or p")
    stick.ties.append(Tie(kind, line.net(2), line.row))
    line.end(3)


def _ring(stick, line):
    kind = line.word(1, "ring type")
    if kind not in ("n", "p"):
        line.fail(1, "the ring type must be n or p")
    net = line.net(2)
    first, last = line.span(3, "c", "column span")
    bottom, top = line.number(4, "bottom edge"), line.number(5, "top edge")
    if top <= bottom:
        line.fail(5, "the top edge must lie above the bottom edge")
    stick.rings.append(Ring(kind, net, first, last, bottom, top, line.row))
    line.end(6)


def _point(line):
    point = (line.net(1), line.integer(2, "c", "column"), line.integer(3, "t", "track"), line.row)
    line.end(4)
    return point


def _contact(stick, line):
    stick.contacts.append(Contact(*_point(line)))


def _via(stick, line):
    stick.vias.append(Via(*_point(line)))


def _wire2(stick, line):
    _wire(stick, line, layer=2)


def _wire(stick, line, layer=1):
    net = line.net(1)
    first = line.word(2, "column or track")
    if first.startswith("c"):
        column = line.span(2, "c", "column")
        track = line.span(3, "t", "track span")
    elif first.startswith("t"):
        track = line.span(2, "t", "track")
        column = line.span(3, "c", "column span")
    else:
        line.fail(2, f"a wire starts with a column (cN) or a track (tN), not '{first}'")
    if column[0] != column[1] and track[0] != track[1]:
        line.fail(3, "a wire runs along one column or one track")

    # pins are Metal1 only
    direction = ""
    if len(line.words) > 4 and layer == 1:
        direction = line.word(4, "pin direction")
        if direction not in DIRECTIONS:
            line.fail(4, f"the pin direction must be one of {', '.join(DIRECTIONS)}")
        if net in SUPPLIES:
            line.fail(4, f"{net} is a supply pin and takes no direction")
    line.end(5 if layer == 1 else 4)
    stick.wires.append(Wire(net, column, track, direction, line.row, layer,
                            line.words[1][1], len(line.text) + 1))


_HANDLERS = {
    "cell": _cell,
    "columns": _columns,
    "class": _class,
    "strip": _strip,
    "tie": _tie,
    "ring": _ring,
    "contact": _contact,
    "wire": _wire,
    "wire2": _wire2,
    "via": _via,
}


# ----------------------------------------------------------------------------
# Pins against the schematic
# ----------------------------------------------------------------------------

def schematic_ports(path, cell):
    """Port names of the one .subckt of the cell in a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise StickError(str(path), None, None, f"cannot read the schematic of {cell} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise StickError(str(path), None, None, f"the schematic of {cell} is not UTF-8 text") from None

    try:
        lines = statements(text)
    except NetlistError as error:
        raise StickError(str(path), None, None, str(error)) from None
    found = [words[2:] for words in lines if words[0].lower() == ".subckt" and words[1:2] == [cell]]
    if not found:
        raise StickError(str(path), None, None, f"the schematic holds no .subckt {cell}")
    if len(found) > 1:
        raise StickError(str(path), None, None, f"the schematic holds {len(found)} .subckt {cell}")
    words = found[0]
    ports = []
    for word in words:
        if word.lower() == "params:":
            break
        if "=" not in word:
            ports.append(word)
    for port in ports:
        if ports.count(port) > 1:
            raise StickError(str(path), None, None, f"the .subckt {cell} lists the port {port} twice")
    return ports


def check_pins(stick, ports, schematic):
    """The pins of the diagram and its rails must be the schematic's ports, no more and no fewer."""
    pins = set(stick.pins()) | set(SUPPLIES)
    for port in ports:
        if port in pins:
            continue
        wires = [wire for wire in stick.wires if wire.net == port and wire.layer == 1]
        if wires:
            raise StickError(stick.path, wires[0].line, wires[0].end_column,
                             f"port {port} of {schematic} has no pin, as no Metal1 wire of {port} "
                             f"gives a direction")
        raise StickError(stick.path, stick.name_line, stick.name_column,
                         f"port {port} of {schematic} has no pin, as the diagram has no Metal1 wire of {port}")

    listed = " ".join(ports)
    for wire in stick.wires:
        if wire.direction and wire.net not in ports:
            raise StickError(stick.path, wire.line, wire.net_column,
                             f"pin {wire.net} is no port of {schematic} ({listed})")
    for supply in SUPPLIES:
        if supply not in ports:
            raise StickError(stick.path, stick.name_line, stick.name_column,
                             f"the {supply} rail is a pin but no port of {schematic} ({listed})")


def read_cell(path, schematic):
    """A library cell's diagram, held to its file name and to the ports of its schematic."""
    stick = read(path)
    stem = Path(path).stem
    if stick.name != stem:
        raise StickError(stick.path, stick.name_line, stick.name_column,
                         f"cell {stick.name} differs from the file name {stem}")
    check_pins(stick, schematic_ports(schematic, stick.name), str(schematic))
    return stick
