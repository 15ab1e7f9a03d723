# ============================================================================
# test_units.py  Device sizes in SPICE against the stick diagrams
# ============================================================================

import re
from collections import Counter
from pathlib import Path

import pytest

from vaultflop import template as T
from vaultflop.layout.stick import read

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
STICKS = sorted((ROOT / "cells").glob("*.stick"))


def metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([munp]?)", text)
    if not match:
        raise ValueError(f"cannot read the size '{text}'")
    return float(match[1]) * SCALE[match[2]]


def spice_devices(path):
    """(kind, gate, {drain, source}) -> (total width, length), both in metres."""
    found, lengths = Counter(), {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate, source, _, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        key = (MODELS[model], gate, frozenset((drain, source)))
        found[key] += metres(values["w"]) * float(values.get("m", "1"))
        lengths.setdefault(key, set()).add(metres(values["l"]))
    return found, lengths


def stick_devices(path):
    found = Counter()
    for kind, gate, terminals, width in read(path).devices():
        found[(kind, gate, terminals)] += width * 1e-6
    return found


@pytest.mark.parametrize("path", STICKS, ids=[path.stem for path in STICKS])
def test_sizes_match_the_stick(path):
    widths, lengths = spice_devices(ROOT / "cells" / f"{path.stem}.spice")
    drawn = stick_devices(path)
    assert set(widths) == set(drawn)
    for key, width in drawn.items():
        assert widths[key] == pytest.approx(width, rel=1e-9), key
        assert [length for length in lengths[key]] == pytest.approx([T.GATE_LENGTH * 1e-6], rel=1e-9), key


def test_bare_size_reads_as_metres():
    # the kit model reads a bare number in metres, so a missing 'u' is a 10^6 error
    assert metres("1") == 1.0
    assert metres("0.45u") == pytest.approx(0.45e-6)


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        metres("1um")


def test_a_changed_width_is_caught(tmp_path):
    spice = (ROOT / "cells" / "vf_inv_1.spice").read_text().replace("w=1u", "w=1.2u")
    (tmp_path / "vf_inv_1.spice").write_text(spice)
    widths, _ = spice_devices(tmp_path / "vf_inv_1.spice")
    assert widths != stick_devices(ROOT / "cells" / "vf_inv_1.stick")
