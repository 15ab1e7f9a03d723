# ============================================================================
# vf_fill_1.py  Filler cell, no devices
# ============================================================================

from vaultflop.netlist.devices import Inout, module


@module
class vf_fill_1:
    VDD = Inout()
    VSS = Inout()
