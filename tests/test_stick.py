# ============================================================================
# test_stick.py  Stick-diagram reader
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vaultflop.layout.stick import StickError, check_pins, parse, read, read_cell, schematic_ports

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted(path.stem for path in (ROOT / "cells").glob("*.stick"))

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


def test_supply_wire_takes_no_direction():
    error = error_of(INVERTER + "wire  VDD  c1  t14-t16  inout\n")
    assert (error.line, error.column) == (8, 25)
    assert "VDD is a supply pin" in str(error)


# ----------------------------------------------------------------------------
# Cells held to their file names and schematics
# ----------------------------------------------------------------------------

def copy_cells(folder, names=COMMITTED):
    cells = folder / "cells"
    cells.mkdir()
    for name in names:
        for suffix in (".stick", ".spice"):
            shutil.copy(ROOT / "cells" / f"{name}{suffix}", cells)
    return cells


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def build(folder, *names):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "vaultflop.layout", "--cells", "cells",
                           "--gds", "out/gds", "--lef", "out/lef", *names],
                          cwd=folder, env=environment, capture_output=True, text=True)


def refused(folder, message):
    result = build(folder, "vf_inv_1")
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"error: {message}"]
    assert "Traceback" not in result.stderr
    assert not (folder / "out" / "lef" / "vf_inv_1.lef").exists()


def test_wire_cut_before_its_direction_fails(tmp_path):
    cells = copy_cells(tmp_path, ["vf_inv_1"])
    edit(cells / "vf_inv_1.stick", "t5-t7        input", "t5-t7")
    refused(tmp_path, "cells/vf_inv_1.stick:14:25: port A of cells/vf_inv_1.spice has no pin, "
                      "as no Metal1 wire of A gives a direction")


def test_cell_named_apart_from_its_file_fails(tmp_path):
    cells = copy_cells(tmp_path, ["vf_inv_1"])
    edit(cells / "vf_inv_1.stick", "cell     vf_inv_1", "cell     vf_inv_2")
    refused(tmp_path, "cells/vf_inv_1.stick:5:10: cell vf_inv_2 differs from the file name vf_inv_1")


def test_pin_that_is_no_port_fails(tmp_path):
    cells = copy_cells(tmp_path, ["vf_inv_1"])
    edit(cells / "vf_inv_1.stick", "wire     A     c2  t5-t7        input",
         "wire     A     c2  t5-t7        input\nwire     B     c1  t8-t9        input")
    refused(tmp_path, "cells/vf_inv_1.stick:15:10: pin B is no port of cells/vf_inv_1.spice (Y A VDD VSS)")


def test_missing_schematic_fails(tmp_path):
    cells = copy_cells(tmp_path, ["vf_inv_1"])
    (cells / "vf_inv_1.spice").unlink()
    refused(tmp_path, "cells/vf_inv_1.spice: cannot read the schematic of vf_inv_1 (No such file or directory)")


def test_schematic_without_the_subckt_fails(tmp_path):
    cells = copy_cells(tmp_path, ["vf_inv_1"])
    edit(cells / "vf_inv_1.spice", ".subckt vf_inv_1 ", ".subckt vf_inv_2 ")
    refused(tmp_path, "cells/vf_inv_1.spice: the schematic holds no .subckt vf_inv_1")


def test_every_committed_cell_builds_its_committed_lef(tmp_path):
    copy_cells(tmp_path)
    result = build(tmp_path)
    assert (result.returncode, result.stderr) == (0, "")
    for name in COMMITTED:
        assert (tmp_path / "out" / "gds" / f"{name}.gds").is_file()
        built = (tmp_path / "out" / "lef" / f"{name}.lef").read_text()
        assert built == (ROOT / "lef" / f"{name}.lef").read_text(), name


def test_every_committed_cell_matches_its_schematic():
    for name in COMMITTED:
        stick = read_cell(ROOT / "cells" / f"{name}.stick", ROOT / "cells" / f"{name}.spice")
        assert stick.name == name


def pins_fault(ports, text=INVERTER):
    with pytest.raises(StickError) as caught:
        check_pins(parse(text, "probe.stick"), ports, "probe.spice")
    return caught.value


def test_pins_match_ports_in_any_order():
    check_pins(parse(INVERTER, "probe.stick"), ["VSS", "A", "VDD", "Y"], "probe.spice")


def test_port_without_any_wire_points_at_the_cell():
    error = pins_fault(["Y", "A", "B", "VDD", "VSS"])
    assert (error.line, error.column) == (1, 10)
    assert "port B of probe.spice has no pin, as the diagram has no Metal1 wire of B" in str(error)


def test_port_on_metal2_only_has_no_pin():
    text = INVERTER.replace("wire     A  c2  t5-t7    input", "wire2    A  c2  t5-t7")
    error = pins_fault(["Y", "A", "VDD", "VSS"], text)
    assert "no Metal1 wire of A" in str(error)


@pytest.mark.parametrize("missing", ["VDD", "VSS"])
def test_rail_that_is_no_port_fails(missing):
    ports = [port for port in ["Y", "A", "VDD", "VSS"] if port != missing]
    error = pins_fault(ports)
    assert f"the {missing} rail is a pin but no port of probe.spice" in str(error)


def test_pin_names_are_case_sensitive():
    error = pins_fault(["Y", "a", "VDD", "VSS"])
    assert "port a of probe.spice has no pin" in str(error)


def test_schematic_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text("* probe\n.SUBCKT vf_probe Y\n+ A VDD VSS params: k=1\n.ends\n")
    assert schematic_ports(path, "vf_probe") == ["Y", "A", "VDD", "VSS"]


def test_schematic_with_two_subckts_of_the_cell_fails(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text(".subckt vf_probe Y A VDD VSS\n.ends\n.subckt vf_probe Y A VDD VSS\n.ends\n")
    with pytest.raises(StickError) as caught:
        schematic_ports(path, "vf_probe")
    assert str(caught.value) == f"{path}: the schematic holds 2 .subckt vf_probe"


def test_schematic_listing_a_port_twice_fails(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text("* probe\n.subckt vf_probe Y A A VDD VSS\n.ends\n")
    with pytest.raises(StickError) as caught:
        schematic_ports(path, "vf_probe")
    assert str(caught.value) == f"{path}: the .subckt vf_probe lists the port A twice"


def test_schematic_that_is_not_text_fails(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_bytes(b"\xff\xfe.subckt")
    with pytest.raises(StickError) as caught:
        schematic_ports(path, "vf_probe")
    assert "not UTF-8 text" in str(caught.value)


def test_unwritable_output_folder_fails(tmp_path):
    copy_cells(tmp_path, ["vf_inv_1"])
    (tmp_path / "out").write_text("")
    result = build(tmp_path, "vf_inv_1")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("error: GDS folder out/gds")
