# ============================================================================
# test_diffusion.py  Drain types of each net, read from a netlist
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import pytest

from vaultflop.strike import diffusion
from vaultflop.strike.environment import BenchError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
GATES     = CASES / "diffusion_gates.spice"
EXTRACTED = CASES / "diffusion_gates_extracted.spice"
SCHEMATIC = ROOT / "cells" / "vf_dicedfs_1.spice"
CELL      = "diffusion_gates"


@dataclass(frozen=True)
class Item:
    net:   str
    drain: str


# ----------------------------------------------------------------------------
# Map of a hand-written netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net, types", [
    ("ns", ("N+",)),             # stack node between two NMOS
    ("ps", ("P+",)),             # stack node between two PMOS
    ("y", ("N+", "P+")),         # NAND output
    ("w", ("N+", "P+")),         # inverter output
    ("g", ()),                   # gates and a capacitor only
    ("a", ()),                   # input pin, gates only
    ("t", ("N+", "P+")),         # drain of an NMOS and source of a PMOS
])
def test_drain_types_of_a_hand_written_netlist(net, types):
    assert diffusion.drain_types(GATES, CELL)[net] == types


def test_every_net_is_in_the_map():
    assert set(diffusion.drain_types(GATES, CELL)) == {
        "y", "z", "w", "a", "b", "clk", "clkb", "vdd", "vss", "ns", "ps", "t", "g"}


def test_extracted_netlist_with_the_same_devices_gives_the_same_map():
    assert diffusion.drain_types(EXTRACTED, CELL) == diffusion.drain_types(GATES, CELL)


def test_cell_name_is_matched_in_any_case():
    assert diffusion.drain_types(GATES, CELL.upper()) == diffusion.drain_types(GATES, CELL)


def test_schematic_stack_nodes_have_one_type():
    types = diffusion.drain_types(SCHEMATIC, "vf_dicedfs_1")
    assert types["wm1_n1"] == ("N+",) and types["wm1_p1"] == ("P+",) and types["s2_p"] == ("P+",)
    assert types["mx1"] == ("N+", "P+") and types["d"] == ()


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

def write(tmp_path, body: str, name="cell.spice") -> Path:
    path = tmp_path / name
    path.write_text(f"* a test netlist\n.subckt {CELL} Y A VDD VSS\n{body}\n.ends\n", encoding="utf-8")
    return path


@pytest.mark.parametrize("line, message", [
    ("XN1 Y A VSS VSS nokit_nmos w=1u l=0.45u", r"cell.spice:4: XN1 is a nokit_nmos, not a transistor of the kit"),
    ("XI1 Y A VDD VSS vf_inv_1", r"cell.spice:4: XI1 is a vf_inv_1, not a transistor of the kit"),
    ("D1 Y VSS dantenna", r"cell.spice:4: D1 is not a transistor, capacitor or resistor"),
    ("XN1 Y A VSS sg13_hv_nmos w=1u l=0.45u", r"cell.spice:4: XN1 has 3 terminals"),
    ("XN1 Y A VSS VSS VSS sg13_hv_nmos", r"cell.spice:4: XN1 has 5 terminals"),
    ("C1 Y 1f", r"cell.spice:4: C1 is not NAME NET NET VALUE"),
    (".param w=1u", r"cell.spice:4: .param inside"),
])
def test_device_that_is_not_a_transistor_of_the_kit_fails_with_its_line(tmp_path, line, message):
    path = write(tmp_path, "XP1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u\n" + line)
    with pytest.raises(BenchError, match=message):
        diffusion.drain_types(path, CELL)


def test_line_number_counts_comments_and_continuations(tmp_path):
    path = write(tmp_path, "XP1 Y A VDD VDD\n+ sg13_hv_pmos w=1u l=0.45u\n* a comment\n\nXN1 Y A VSS VSS nmos")
    with pytest.raises(BenchError, match=r"cell.spice:7: XN1 is a nmos"):
        diffusion.drain_types(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        diffusion.drain_types(tmp_path / "none.spice", CELL)


def test_netlist_that_is_not_text_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(BenchError, match="not a text netlist"):
        diffusion.drain_types(path, CELL)


@pytest.mark.parametrize("text, message", [
    ("+ XN1 Y A VSS VSS sg13_hv_nmos\n", "a continuation line opens the netlist"),
    (f".subckt {CELL} Y A VDD VSS\nXN1 Y A VSS VSS sg13_hv_nmos\n", "has no .ends"),
    (".subckt other Y A VDD VSS\n.ends\n", "0 definitions of diffusion_gates"),
    (f".subckt {CELL} Y\n.ends\n.subckt {CELL} Y\n.ends\n", "2 definitions of diffusion_gates"),
    ("", "0 definitions"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(BenchError, match=message):
        diffusion.drain_types(path, CELL)


# ----------------------------------------------------------------------------
# Choice and counts
# ----------------------------------------------------------------------------

TYPES = {"ns": ("N+",), "ps": ("P+",), "y": ("N+", "P+"), "g": ()}


def test_split_keeps_only_drain_types_that_the_net_has():
    wanted = [Item("ns", "N+"), Item("ns", "P+"), Item("ps", "N+"), Item("ps", "P+"),
              Item("y", "N+"), Item("y", "P+"), Item("g", "N+"), Item("g", "P+")]
    kept, left = diffusion.split(wanted, TYPES)
    assert kept == [Item("ns", "N+"), Item("ps", "P+"), Item("y", "N+"), Item("y", "P+")]
    assert left == [Item("ns", "P+"), Item("ps", "N+"), Item("g", "N+"), Item("g", "P+")]


def test_net_is_found_in_any_case():
    assert diffusion.has(TYPES, "NS", "N+") and not diffusion.has(TYPES, "NS", "P+")


def test_unknown_net_fails():
    with pytest.raises(BenchError, match="nokit_net is not a net of the drain map"):
        diffusion.split([Item("nokit_net", "N+")], TYPES)


def test_unknown_drain_type_fails():
    with pytest.raises(BenchError, match="is not N\\+ or P\\+"):
        diffusion.has(TYPES, "y", "N-")


@pytest.mark.parametrize("order", [1, -1])
def test_counts_follow_the_net_order_whatever_the_order_of_the_items(order):
    left = [Item("ps", "N+"), Item("ns", "P+"), Item("ps", "N+"), Item("g", "P+"), Item("g", "N+")]
    assert diffusion.counts(left[::order], ("ns", "ps", "g")) == [
        ("ns", "P+", 1), ("ps", "N+", 2), ("g", "N+", 1), ("g", "P+", 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_nets_outside_the_order_come_last_by_name(order):
    left = [Item("zz", "P+"), Item("aa", "P+"), Item("ns", "P+")]
    assert [net for net, _, _ in diffusion.counts(left[::order], ("ns",))] == ["ns", "aa", "zz"]


def test_summary_in_words():
    left = [Item("ps", "N+"), Item("ns", "P+"), Item("ps", "N+")]
    assert diffusion.summary(left, ("ns", "ps")) == "ns P+ 1, ps N+ 2"
    assert diffusion.summary([], ("ns",)) == "none"
