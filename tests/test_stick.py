# ============================================================================
# test_stick.py  Stick-diagram reader
# ============================================================================

from pathlib import Path

import pytest

from vaultflop.layout.stick import StickError, parse, read

ROOT = Path(__file__).resolve().parent.parent

INVERTER = """\
cell     vf_probe
columns  3
strip    p  4.56  2.00   VDD  A  Y
strip    n  0.58  1.00   VSS  A  Y
contact  A  c2  t6
wire     A  c2  t5-t7    input
wire     Y  c3  t2-t12   output
"""


def error_of(text):
    with pytest.raises(StickError) as caught:
        parse(text, "probe.stick")
    return caught.value


def test_inverter_reads():
    stick = parse(INVERTER)
    assert stick.name == "vf_probe" and stick.columns == 3
    assert [strip.kind for strip in stick.strips] == ["p", "n"]
    assert stick.pins() == {"A": "input", "Y": "output"}
    assert sorted(stick.devices(), key=str) == sorted([
        ("p", "A", frozenset({"VDD", "Y"}), 2.0),
        ("n", "A", frozenset({"VSS", "Y"}), 1.0)], key=str)


def test_every_committed_stick_reads():
    sticks = sorted((ROOT / "cells").glob("*.stick"))
    assert sticks
    for path in sticks:
        assert read(path).name == path.stem


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_garbled_number_names_line_and_column():
    error = error_of(INVERTER.replace("0.58  1.00", "0.58  one "))
    assert (error.line, error.column) == (4, 19)
    assert "probe.stick:4:19:" in str(error)


def test_unknown_statement():
    error = error_of(INVERTER + "bridge  A  c2  t6\n")
    assert (error.line, error.column) == (8, 1)


def test_missing_column_token():
    error = error_of(INVERTER.replace("VSS  A  Y", "VSS  A"))
    assert error.line == 4 and "column 3" in str(error)


def test_extra_column_token():
    error = error_of(INVERTER.replace("VSS  A  Y", "VSS  A  Y  Z"))
    assert error.line == 4 and "unexpected 'Z'" in str(error)


def test_even_run_is_refused():
    error = error_of(INVERTER.replace("VSS  A  Y", "VSS  A  ."))
    assert error.line == 4 and "odd length" in str(error)


def test_uncontacted_gate_is_refused():
    error = error_of(INVERTER.replace("VSS  A  Y", "VSS  ~A  Y"))
    assert (error.line, error.column) == (4, 31)


def test_bad_net_name():
    error = error_of(INVERTER.replace("wire     Y", "wire     3Y"))
    assert (error.line, error.column) == (7, 10)


def test_diagonal_wire_is_refused():
    error = error_of(INVERTER + "wire  Y  c2-c3  t2-t4\n")
    assert error.line == 8


def test_backward_span_is_refused():
    error = error_of(INVERTER.replace("t2-t12", "t12-t2"))
    assert error.line == 7 and "backwards" in str(error)


def test_bad_pin_direction():
    error = error_of(INVERTER.replace("output", "outward"))
    assert error.line == 7


def test_no_cell_statement():
    error = error_of(INVERTER.replace("cell     vf_probe\n", ""))
    assert "no 'cell'" in str(error)


def test_strip_before_columns():
    error = error_of("cell x\nstrip n 0.58 1.00 VSS A Y\ncolumns 3\n")
    assert error.line == 2


def test_missing_file(tmp_path):
    with pytest.raises(StickError) as caught:
        read(tmp_path / "nothing.stick")
    assert "nothing.stick" in str(caught.value) and "cannot read" in str(caught.value)


def test_metal2_wire_takes_no_pin():
    error = error_of(INVERTER + "wire2  A  c2  t5-t7  input\n")
    assert (error.line, error.column) == (8, 22)
