# ============================================================================
# test_sizing.py  The sized tree cells in the committed typical Liberty
# ============================================================================
#
# The aims are those of 'Sizing of vf_inv_1 and vf_buf_4', section 1: at an
# input transition of 19 ps and a load of 23 fF, the slower delay of vf_buf_4
# is at most 130 ps, and the rise and fall delays of vf_inv_1 differ by at most
# 10 % of the smaller.

from pathlib import Path

import pytest

from vaultflop.views import compare

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "vaultflop_tt_3p30V_27C.lib"

BUFFER_SLOWER_NS = 0.130
INVERTER_IMBALANCE = 0.10


def misses(inverter: dict, buffer: dict) -> list:
    found = []
    edge, delay = compare.slower(buffer)
    if delay > BUFFER_SLOWER_NS:
        found.append(f"vf_buf_4 {edge} delay {delay * 1000:.1f} ps")
    if compare.imbalance(inverter) > INVERTER_IMBALANCE:
        found.append(f"vf_inv_1 delays differ by {compare.imbalance(inverter) * 100:.1f} %")
    return found


def delays(rise: float, fall: float) -> dict:
    return {"cell_rise": rise, "cell_fall": fall}


def test_committed_typical_liberty_meets_the_aims():
    library = compare.read(TYPICAL)
    inverter, _ = compare.figures(library, "vf_inv_1")
    buffer, _ = compare.figures(library, "vf_buf_4")
    assert misses(inverter, buffer) == []


@pytest.mark.parametrize("rise, fall", [(0.1301, 0.100), (0.100, 0.1301)])
def test_buffer_just_past_the_aim_misses(rise, fall):
    assert len(misses(delays(0.1, 0.1), delays(rise, fall))) == 1


@pytest.mark.parametrize("rise, fall", [(0.1299, 0.100), (0.100, 0.1299)])
def test_buffer_just_inside_the_aim_passes(rise, fall):
    assert misses(delays(0.1, 0.1), delays(rise, fall)) == []


@pytest.mark.parametrize("rise, fall", [(0.11011, 0.100), (0.100, 0.11011)])
def test_inverter_just_past_the_aim_misses(rise, fall):
    assert len(misses(delays(rise, fall), delays(0.1, 0.1))) == 1


@pytest.mark.parametrize("rise, fall", [(0.10989, 0.100), (0.100, 0.10989)])
def test_inverter_just_inside_the_aim_passes(rise, fall):
    assert misses(delays(rise, fall), delays(0.1, 0.1)) == []


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such Liberty file"):
        compare.read(tmp_path / "absent.lib")
