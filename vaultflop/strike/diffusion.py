# ============================================================================
# diffusion.py  Drain types of each net of a cell, read from its netlist
# ============================================================================

"""
An N+ drain collects electrons and pulls its net down, a P+ drain collects
holes and pulls it up, so a strike on a net is one that can happen only with
a diffusion type that the net has: N+ where the source or drain of an NMOS
touches it, P+ where a PMOS does. The map is read from the schematic or from
an extracted netlist, whose devices are the drawn ones, so that both give the
same answer for the same devices. The bulk terminal is a well or substrate
tie, not a diffusion of the net, and a net that only reaches gates,
capacitors or resistors has no drain type.
"""

from collections import Counter
from pathlib import Path

from vaultflop.strike.environment import BenchError
from vaultflop.strike.prepare import _statements

DRAINS      = ("N+", "P+")
TRANSISTORS = {
    "sg13_hv_nmos": "N+",
    "sg13_hv_pmos": "P+",
    "sg13_lv_nmos": "N+",
    "sg13_lv_pmos": "P+",
}


def _body(path: Path, cell: str) -> tuple:
    """Ports of the cell and (line number, tokens) of each statement inside it."""
    # The reader of the strike engine's preparation, which numbers the lines.
    statements = [(number, text.split()) for number, text in _statements(path, "netlist")]
    starts = [index for index, (_, tokens) in enumerate(statements)
              if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise BenchError(f"{path}: {len(starts)} definitions of {cell}, expected one")
    opening = statements[starts[0]][1]
    ports = [token for token in opening[2:] if "=" not in token]
    body = []
    for number, tokens in statements[starts[0] + 1:]:
        if tokens[0].lower() == ".ends":
            return ports, body
        if tokens[0].startswith("."):
            raise BenchError(f"{path}:{number}: {tokens[0]} inside {cell}")
        body.append((number, tokens))
    raise BenchError(f"{path}: {cell} has no .ends")


def drain_types(path, cell: str) -> dict:
    """Every net of the cell, in lower case, to the drain types that it has, N+ before P+."""
    path = Path(path)
    ports, body = _body(path, cell)
    found = {port.lower(): set() for port in ports}
    for number, tokens in body:
        plain = [token for token in tokens[1:] if "=" not in token]
        kind = tokens[0][0].lower()
        if kind in "cr":
            if len(plain) != 3:
                raise BenchError(f"{path}:{number}: {tokens[0]} is not NAME NET NET VALUE")
            for net in plain[:2]:
                found.setdefault(net.lower(), set())
            continue
        if kind not in "xm" or len(plain) < 2:
            raise BenchError(f"{path}:{number}: {tokens[0]} is not a transistor, capacitor or resistor")
        model = plain[-1].lower()
        if model not in TRANSISTORS:
            raise BenchError(f"{path}:{number}: {tokens[0]} is a {plain[-1]}, not a transistor of the kit")
        if len(plain) != 5:
            raise BenchError(f"{path}:{number}: {tokens[0]} has {len(plain) - 1} terminals, "
                             "not drain, gate, source and bulk")
        drain, gate, source, bulk = (net.lower() for net in plain[:4])
        for net in (gate, bulk):
            found.setdefault(net, set())
        for net in (drain, source):
            found.setdefault(net, set()).add(TRANSISTORS[model])
    return {net: tuple(drain for drain in DRAINS if drain in types) for net, types in found.items()}


def has(types: dict, net: str, drain: str) -> bool:
    """Whether net has a diffusion of the drain type."""
    if drain not in DRAINS:
        raise BenchError(f"drain {drain!r} is not N+ or P+")
    if net.lower() not in types:
        raise BenchError(f"{net} is not a net of the drain map")
    return drain in types[net.lower()]


def split(wanted: list, types: dict) -> tuple:
    """Items with .net and .drain, kept where the net has the drain type and left out where not."""
    kept, left = [], []
    for item in wanted:
        (kept if has(types, item.net, item.drain) else left).append(item)
    return kept, left


def counts(left: list, order=()) -> list:
    """(net, drain, count) of the items left out, nets in the order given and then by name."""
    tally = Counter((item.net, item.drain) for item in left)
    place = {net: index for index, net in enumerate(order)}
    keys = sorted(tally, key=lambda key: (place.get(key[0], len(place)), key[0], DRAINS.index(key[1])))
    return [(net, drain, tally[net, drain]) for net, drain in keys]


def summary(left: list, order=()) -> str:
    """Strikes left out, by net and drain type, in words."""
    if not left:
        return "none"
    return ", ".join(f"{net} {drain} {count}" for net, drain, count in counts(left, order))
