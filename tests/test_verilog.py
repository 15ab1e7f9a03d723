# ============================================================================
# test_verilog.py  Verilog models written from Liberty
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vaultflop.views.verilog import ViewError, main, read_cells

from setup_faults import PLACES, assert_refused, unwritable

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "verilog_cells.lib"
COMMITTED = sorted((ROOT / "verilog").glob("*.v"))

BENCH = """\
`timescale 1ns / 1ps
module bench;
  reg a = 1, b = 0;
  wire y, hi;
  case_nand2_1 nand2 (.Y(y), .A(a), .B(b));
  case_tie tie (.HI(hi));
  initial begin
    #5 b = 1;
    #1 $display("fall %0d", $realtime * 1000);
    #5 b = 0;
    #1 $display("rise %0d hi %b", $realtime * 1000, hi);
  end
  always @(y) $display("y %b at %0t", y, $realtime);
endmodule
"""


def write(tmp_path, *cells):
    assert main(["--lib", str(CASE), "--out", str(tmp_path), *cells]) == 0
    return {path.stem: path.read_text() for path in tmp_path.glob("*.v")}


# ----------------------------------------------------------------------------
# Delay rule
# ----------------------------------------------------------------------------

def test_path_delays_are_the_middle_grid_points(tmp_path):
    text = write(tmp_path)["case_nand2_1"]
    assert "(A => Y) = (0.211, 0.106);" in text
    assert "(B => Y) = (0.300, 0.150);" in text


def test_function_and_ports_follow_liberty(tmp_path):
    models = write(tmp_path)
    assert "module case_nand2_1 (Y, A, B);" in models["case_nand2_1"]
    assert "assign Y = ~(A & B);" in models["case_nand2_1"]
    assert "assign HI = 1'b1;" in models["case_tie"]
    assert "specify" not in models["case_tie"]


def test_icarus_applies_the_rise_and_fall_delays(tmp_path):
    write(tmp_path)
    (tmp_path / "bench.v").write_text(BENCH)
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "case_nand2_1.v", "case_tie.v"],
                   cwd=tmp_path, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True).stdout
    # B falls at 11 ns and Y rises 0.300 ns later, B rises at 5 ns and Y falls after 0.150 ns
    assert "y 0 at 5150" in output
    assert "y 1 at 11300" in output


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match="no Liberty file"):
        read_cells(tmp_path / "absent.lib")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE.read_text().replace("cell (case_tie) {", "cell (case_tie) {{"))
    with pytest.raises(ViewError, match="not readable"):
        read_cells(garbled)


def test_unknown_cell_fails(tmp_path):
    assert main(["--lib", str(CASE), "--out", str(tmp_path), "case_nokit_1"]) == 1


def test_arc_without_fall_table_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    text = CASE.read_text()
    start = text.index("        cell_fall")
    broken.write_text(text[:start] + text[text.index("\n      }\n", start) + 1 :])
    with pytest.raises(ViewError, match="cell_fall"):
        read_cells(broken)


@pytest.mark.parametrize("place", PLACES)
def test_command_line_refuses_an_unwritable_folder(tmp_path, place):
    out = unwritable(tmp_path, place)
    result = subprocess.run([sys.executable, "-m", "vaultflop.views.verilog", "--lib", str(CASE), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert_refused(result.returncode, result.stderr, str(out))
    assert not list(tmp_path.rglob("*.v"))


# ----------------------------------------------------------------------------
# Committed models
# ----------------------------------------------------------------------------

def test_committed_models_compile_in_icarus(tmp_path):
    assert COMMITTED, "no committed models in verilog/"
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "all.vvp"), *map(str, COMMITTED)], check=True)
